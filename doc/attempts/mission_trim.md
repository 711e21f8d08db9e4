# Attempts on the mission-mode trip

The row mission_trim asks that the code trimmed at 27 C and 1.8 V reads right at 28 and 32 mVpp at -40 and 125 C and 1.62 and 1.98 V, on every die, and the aim is a trip within 1 mVpp of 30 mVpp (stretch row mission_trip_error). Every figure below comes from the mission bench (`signoff sim ... mission`, extracted sense_core, other blocks schematic), on the tt die in the sign-off configuration and on the ss and ff dies through the crossing configuration of `make crossings`.

## Before any attempt

Commit 4f36b2a, tt die, stored code 30: trips 31.60, 28.15, 32.16 and 27.67 mVpp at (-40 C, 1.62 V), (-40 C, 1.98 V), (125 C, 1.62 V) and (125 C, 1.98 V), with 6 and 16 wrong reads at 125 C. DET - REP at 30 mVpp rose 14 % (-40 C) and 22 % (125 C) from 1.62 to 1.98 V, and THR - REP fell 3.5 %.

## Attempt 1: drains that follow the rail

The tail and VR sinks were cascoded, and the rectifier pair, the VR diode and the detector mirror went to L=1 at their old densities (design note on rail tracking, section 3). The gate bias generators were resized at the same time for headroom (design note on amplifier headroom, section 7). Results at commit fae08c4:

| Die | Code | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V | Wrong reads | Largest error |
|---|---|---|---|---|---|---|---|
| tt | 29 | 30.87 | 28.81 | 31.78 | 28.82 | 0 | 1.78 mVpp |
| ss | 32 | 31.05 | 28.71 | 33.60 | 29.28 | 16 | 3.60 mVpp |
| ff | 26 | 30.79 | 28.91 | 31.32 | 28.88 | 0 | 1.32 mVpp |

The tt and ff dies hold within 2 mVpp. The ss die trips at 33.6 mVpp at 125 C and 1.62 V, where DET - REP at 32 mVpp is 84.2 mV against 100.8 mV at 1.98 V: the amplifier pairs lose drain margin and gain there. What is left on every die is the output conductance of the amplifier pairs, which grows at 125 C, and the offset of the threshold buffer, which moves 2.6 to 2.9 mV over the rail (design note on rail tracking, sections 2 and 4).

## Attempt 2: a threshold buffer whose offset does not follow the rail

The buffer's input pair was changed to a pfet_01v8_lvt pair on an nfet_01v8 mirror, so that both of its drains sit at an nfet gate level, within 25 mV of each other. FOOT - REP then moved 0.3 to 0.4 mV over the rail instead of 2.6 to 2.9 mV (whole-chip operating point at code 29, tt, schematic buffer, run on a copy of commit 3d38f41). With matched input devices the tt die got worse (largest error 2.03 mVpp), because the old offset's temperature drift had been offsetting part of the detector's. With the REP-side device made 80 um against 64 um, which sets FOOT about 10 mV below REP and lets that offset grow by 3.5 mV from -40 to 125 C, the mission bench gave the results below (run on that copy).

| Die | Code | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V | Wrong reads | Largest error |
|---|---|---|---|---|---|---|---|
| tt | 31 | 30.85 | 29.32 | 31.73 | 29.18 | 0 | 1.73 mVpp |
| ss | 34 | 30.89 | 29.04 | 33.59 | 29.38 | 16 | 3.59 mVpp |
| ff | 27 | 30.17 | 28.92 | 31.05 | 29.09 | 0 | 1.08 mVpp |

The change was not adopted. It gains 0.14 mVpp on the tt die and nothing on the ss die, where the miss is the detector's gain, and it costs 11 to 21 % more rail ripple on THR - REP (threshold_ripple bench, 0.026 against 0.022 V/V at tt), because FOOT's ripple now adds to the code drivers' instead of partly cancelling it. The deliberate input mismatch would also tie the trip's temperature drift to a sized offset that process moves. The term left on every die is the rise of DET - REP with the rail through the amplifier pairs.

## Attempt 3: the stage-2 pair's drain margin on the slow die

On the ss die at 125 C almost all the loss of DET - REP lies between 1.8 and 1.62 V (75.3, 88.4 and 90.6 mV at 1.62, 1.8 and 1.98 V, extracted core), where the stage-2 pair comes within 0.17 V of its drain at the ripple's peak (design note on rail tracking, section 6). Stage-2 loads at a lower density gained little, because for a fixed stage gain the load's overdrive is set by the pair's gm/ID. VB2's drop was lowered from 0.27 to about 0.19 V (two 10 um bars), which gives the pair that margin and leaves the stage-2 tail about 65 mV above its VDSAT there. Results at commit 44c1c16 (mission bench, extracted core):

| Die | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V | Wrong reads | Largest error |
|---|---|---|---|---|---|---|
| tt | 30.96 | 28.98 | 31.51 | 28.97 | 0 | 1.51 mVpp |
| ss | 31.06 | 28.86 | 31.93 | 29.38 | 0 | 1.93 mVpp |

Every die now holds the trip within 2 mVpp, the ss die by 0.07 mVpp at 125 C and 1.62 V, and none within the aimed 1 mVpp. What is left is the output conductance of both amplifier pairs. A cascode on the pairs must find its voltage in the pair or the loads, since the stage-2 tail has no more to give.

## The measure after attempt 3

The mission bench now reads the stored code and the next one up at the trim point as well, so each point's drift from the trim point is seen apart from the search's rounding, and the mission_slow bench reads the slow die's code that rounds up, and the next one, at 125 C and 1.62 V. Their first runs (commit 24fa26c, extracted core) gave the tt die drifts of +0.62, -1.37, +1.17 and -1.37 mVpp at the four points with a step of 0.71 mVpp, and the ss die's code 33 a trip of 32.58 mVpp at 125 C and 1.62 V (16 wrong reads). The aim from here is a drift plus half a code within 2 mVpp on every die, with the reads right for either code beside the crossing.

## Attempt 4: drain margin for both pairs

The drift at 125 C and 1.62 V is the pairs' drain margin, and the one at 1.98 V their output conductance. The stage-2 tail went to half density (XMT 160 um, its diode 10 um), so that a smaller VB2 drop leaves it in saturation, and the VB2, VB1 and VPLATE drops were lowered. Each variant was read with single read runs of the mission bench at a fixed code (a probe script outside the repository, every block schematic, ss die, runs of 2026-12-26 on a copy of commit 2cc0c3b). The following table gives the drift of code 33 from the trim point to 125 C, 1.62 V and of code 32 to -40 C, 1.98 V.

| Variant | 125 C, 1.62 V (mVpp) | -40 C, 1.98 V (mVpp) |
|---|---|---|
| As at commit 2cc0c3b | +1.31 | -1.28 |
| Stage-2 tail at half density, VB2 bars 6 um | +0.98 | -1.13 |
| The same with VB2 bars 4 um | +1.03 | -1.21 |
| VB2 bars 6 um, VB1 and VPLATE drops lowered by a quarter | +0.72 | -1.08 |
| The same with VB2 bars 8 um | +0.77 | -1.07 |
| The same with the VB1 drop lowered by half | +0.63 | -1.07 |
| The same with the stage-1 tail at half density | +0.77 | -1.21 |

The fourth row was taken. The sixth gains 0.09 mVpp at one point, and was not taken because the stage-1 tail's margin in the ripple trough was not checked for it. On the tt and ff dies the taken variant moved the balance to the high rail: drifts of +0.74, -1.04, +0.49 and -1.53 mVpp on the tt die (code 29) and +0.70, -1.03, +0.35 and -1.59 mVpp on the ff die (code 26), against +0.65, -1.18, +0.85 and -1.40 mVpp on the tt die before (same probe, schematic). The threshold buffer's offset, which moved 2.6 to 2.9 mV with the rail, had been cancelling part of the low rail's loss.

## Attempt 5: with a threshold buffer whose offset holds over the rail

The buffer of attempt 2, a pfet_01v8_lvt pair on an nfet_01v8 mirror with matched devices, was put beside attempt 4. Its first sizing (10/4 at 0.1 uA/um) left its tail 57 mV from source to drain at ss, -40 C, 1.62 V (schematic operating point), so the pair went to 40/1, which leaves 0.21 V and keeps FOOT - REP within -0.20 to -0.93 mV on the ss die and +0.22 to -0.46 mV on the ff die over both temperatures and rails. With 6 um VB2 bars the mission bench gave drifts plus half a code of 1.44, 1.39 and 1.58 mVpp on the tt, ss and ff dies (commit 94cd795, extracted core), but the chain at ss_cold then got no value, because DET - REP had not settled 2 us after a 250 mVpp overload of the low range (design review, finding Z1). 8 um bars settle it. An 80/2 pair on a 4/2 mirror, tried for the buffer's random offset (finding Z4), raised the slow die's next code to 32.03 mVpp at 125 C, 1.62 V with 2 wrong reads, and was not kept. The following table gives the mission bench's results as kept (commit e115f2b, extracted core, other blocks schematic). Drifts are in mVpp from the trim point with the same code.

| Die | Code | Trim point | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V | Step | Drift plus half a code | Wrong reads |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 30.50 | +0.15 | -1.07 | +0.87 | -0.83 | 0.72 | 1.43 | 0 |
| ss | 30 | 30.14 | +0.34 | -1.06 | +1.05 | -0.48 | 0.66 | 1.39 | 0 |
| ff | 23 | 30.16 | -0.09 | -1.13 | +0.81 | -0.69 | 0.81 | 1.54 | 0 |

On the slow die the code that rounds up (30) trips 31.20 mVpp at 125 C and 1.62 V, and the next code up 31.83 mVpp, with no wrong read (mission_slow bench, same commit). A code a whole step from the crossing, the worst the rounding can give, stays within 2 mVpp at every point on every die: the largest drift plus step is 1.94 mVpp (ff die, -40 C, 1.98 V). The trip's largest distance from 30 mVpp is 1.36, 1.20 and 0.97 mVpp on the tt, ss and ff dies, so the aimed 1 mVpp (stretch row mission_trip_error) is met on the ff die only. What is left on every die is the fall of the trip from 1.8 to 1.98 V at -40 C, about 1.1 mVpp: the pairs' output conductance, which a cascode on each pair would take out.

## A branch not kept

Before attempt 4, pfet_01v8_lvt cascodes on both pairs with a folded-cascode threshold buffer gave drifts plus half a code of 1.50, 1.54 and 1.76 mVpp on the tt, ss and ff dies (mission bench, extracted core, on a working branch). Its sources and layout were lost before they were merged, and its own review had left the folded buffer's start-up overshoot at ss, -40 C open, so the figures stand here only as a record that the cascodes were tried.
