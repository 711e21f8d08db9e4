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
