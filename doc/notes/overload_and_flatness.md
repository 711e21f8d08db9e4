# Overload recovery and flatness

## 1 Recovery from a low-range overload

The chain bench holds 250 mVpp on the low range, five times its full scale, from 4.2 to 6.2 us, then drops the ripple to zero and judges every read from 1.5 us after the change. On the core of commit 9d0dc72 the chain bench at the two hot crossings with high R and C (`signoff sim` of a copy of signoff/gotripplecheck.toml with tests/cases/crossing_corners.toml appended, extracted sense_core, other blocks schematic) read fail for too long after the overload. The following table gives those runs.

| Crossing | Wrong reads | Last wrong read after the overload |
|---|---|---|
| ss, 1.62 V, 125 C, high R and C | 2 | 1.55 us |
| ff, 1.98 V, 125 C, high R and C | 8 | 1.85 us |

### 1.1 Cause

Period means of the inner nodes, saved from the same runs, show two terms of about equal weight. VB1, VB2 and VR moved by less than 7 mV and are not among them.

The first is the detector filter. At the end of the overload DET - REP stood at 673 mV at ff, 1.98 V, 125 C against 190 mV at 50 mVpp, and it fell with a time constant near 0.68 us, also once the rectifier current was back at rest. The filter diode drains C2 through R2 as well as Cf, so the two poles load each other, and the slow one lies near the sum of Cf/gm, C2/gm and R2 C2 rather than near either pole. At high R and C and 125 C that sum reaches about 0.65 us.

The second is the amplifier. While the whole tail current is steered to one side, the other diode load cuts off, and each output spends longer low than high. The stage-2 output means fell by 85 to 99 mV during the overload, and the stage-1 means by about as much. The coupling capacitors keep that charge when the overload ends, so both rectifier gates rose about 60 mV above VR together and decayed through their re-bias resistors (about 0.55 us at that corner). The rectifier reads a common-mode rise of its gates as ripple, while the replica, whose gates sit on VR, does not.

Two trials on a shortened copy of the chain deck (the overload from 1.7 to 3.7 us, CLK running throughout, extracted netlist edited) separated the terms at ff, 1.98 V, 125 C. Pulsing the amplifier's settle switches for 150 ns at the end of the overload moved the last wrong read from 1.85 to 1.50 us. Halving C2 and doubling R2, with a 1:4 division, moved it to 1.55 us, and both together to 1.15 us.

### 1.2 Fix

Both terms are reduced, and neither the filter's ripple at 20 MHz nor the gain changes noticeably. The following table lists the changes.

| Block | Change | Reason |
|---|---|---|
| detector | mirror division 5:2 instead of 1:5, filter diode W 1.4 to 2.8 at the same 2.9 uA/um | twice the filter gm with the same law, so Cf and C2 drain twice as fast |
| detector | C2 5 to 2.5 pF (35.36 um), R2 42.1 to 84.2 um | R2 C2 kept, while the load of C2 on the filter diode halves |
| detector | boost diode kept at W=5.6, now twice the filter diode | start-up boost current unchanged, boosted level still the quiescent one |
| amplifier_stage (stage 2) | nfet clamp from the rail to each output, gate on the other output, W=4 L=0.5 | the low output is held about 0.7 V below the high one, so its mean shifts less in overload |
| amplifier | R1A, R1B 176.7 to 159 um (0.47 MHz), R2A, R2B 176.7 to 150.2 um (0.49 MHz) | the common-mode shift on the rectifier gates decays faster, within the 0.35 to 0.5 MHz budget |

The clamp was first drawn at W=8 and L=1. Its gate loaded the stage-2 outputs enough to cost 0.12 dB of flatness at ff_hot, so the clamp now has the same W/L at a quarter of the gate area. A full-scale swing reaches about 0.4 V between the outputs at ff, 1.98 V, 125 C, well below the clamp's threshold. The 5:2 division halves the ripple attenuation of the filter, and the ripple on DET at the top amplitude of each range stays below 1 mV peak-to-peak in the transfer runs at every corner.

A replica whose gates follow the common mode of the rectifier gates (a resistive divider between them) removed the amplifier term altogether in a trial (1.10 us with the filter change alone), but the divider must be about four times the re-bias resistance to keep the high-pass corner, which is about 1,400 um of poly and does not fit the core.

### 1.3 Results

The chain bench now gives no wrong read at any of the five corners below. The recovery time is the time after the change of the last wrong read. CLK runs only from 1.0 us after each change, so where every read from then on is right, the time at which the period mean of DET - THR falls below zero is given instead.

| Corner | Wrong reads | Recovery | Run |
|---|---|---|---|
| tt | 0 | 0.95 us (DET - THR) | chain, tt, extracted |
| ss_cold | 0 | 1.0 us (DET - THR) | chain, ss_cold, extracted |
| ff_hot | 0 | 0.8 us (DET - THR) | chain, ff_hot, extracted |
| ss, 1.62 V, 125 C, high R and C | 0 | 1.10 us | chain, ss_hot_low, extracted |
| ff, 1.98 V, 125 C, high R and C | 0 | 1.25 us | chain, ff_hot_highrc, extracted |

The slowest case keeps 0.25 us to the 1.5 us after which reads are judged, against a design aim of 1.2 us. What is left there is about half filter and half the common-mode shift of the rectifier gates.

## 2 Flatness on the extracted core

On the core of commit 9d0dc72 the flatness bench read -2.08 dB on the low range at ff_hot (extracted), against a design target of 2 dB. The stage-1 output pole near 100 MHz is the largest term. The node carries about 100 fF of extracted wiring beside the pair drains and the stage-2 gates seen through the coupling capacitor, and more current or a narrower stage-2 pair would have moved the bias generators, which are sized to the pairs' current density.

Fix: the gate of each stage-1 lvt load returns to its drain through 20 um of res_high_po (about 22 kohm). Above 1 / (Rg Cgs) the load's admittance falls, so its impedance rises with frequency and offsets the output pole. The DC gain and the operating point are unchanged. The value was set on the extracted core, where the gate node carries about 19 fF of wiring beside the device's own Cgs. Twice the value peaked to +1.5 dB on the low range and +1.9 dB on the high range at ss_cold. The resistors are drawn at the outer ends of the input resistor row, and the gate nets have a column of their own in each channel.

The following table gives the flatness bench before and after (`signoff sim signoff/gotripplecheck.toml flatness`, extracted sense_core, other blocks schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| flatness_low before (dB) | -1.52 | -1.22 | -2.08 |
| flatness_low after (dB) | -0.45 | -0.09 | -1.09 |
| flatness_high before (dB) | -0.97 | -0.82 | -0.69 |
| flatness_high after (dB) | 0.12 | 0.32 | 0.31 |
| bandwidth_100 after (dB) | -2.68 | -1.41 | -4.76 |

## 3 Slopes, linearity and output

The gain at 20 MHz rose by about 1.5 % with the gate resistors, and the other changes leave the law unchanged. The following table gives the transfer bench (`signoff sim signoff/gotripplecheck.toml transfer`, extracted sense_core, other blocks schematic), with the figures of commit 9d0dc72 in brackets. Linearity is specified at tt only, and the other corners are given for information.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slope_low (mV/mVpp) | 4.200 (4.164) | 4.104 (4.065) | 4.346 (4.324) |
| slope_high (mV/mVpp) | 0.886 (0.878) | 0.858 (0.850) | 0.937 (0.931) |
| deviation_low_pct (% FS) | 3.46 (3.52) | 2.37 | 4.61 |
| deviation_high_pct (% FS) | 3.18 (3.25) | 2.17 | 4.22 |

The core_output row of the sense_core configuration reads 89.8, 95.1 and 84.2 mV at tt, ss_cold and ff_hot (88.99, 94.04 and 83.74 before). Supply power at tt is 1.048 mW (power bench, extracted), against 1.026 mW before, for the larger filter current.

The crossing bench (`signoff sim signoff/gotripplecheck.toml crossing --corner CORNER --at temp=-40,125 --at vdd=1.62,1.98`, extracted) gives the following low-range slopes.

| Corner | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V |
|---|---|---|---|---|
| tt | 3.78 | 4.26 | 3.75 | 4.75 |
| ss, high R and C | 4.04 | 4.61 | 3.31 | 5.08 |
| ff, low R and C | 3.48 | 3.90 | 3.64 | 4.30 |

Two points miss the design window of 3.4 to 5.0 (limits 3.0 to 5.5). The ss process at 125 C spans 3.31 to 5.08 between 1.62 and 1.98 V, a ratio of 1.53, against 1.47 for the window, so no gain setting holds both. The three points at 1.62 V keep their linearity (2.2 % of the three points, against 4.7 % at 1.98 V), so the output is low at every amplitude rather than compressed at the top. The likely cause is the drain margin of the pairs, which is smallest at ss, 1.62 V, 125 C (0.24 V for stage 1 and 0.14 V for stage 2, design note on amplifier headroom). There the pairs' output conductance rises and the stage gain falls, and that margin is set by the VB1 and VB2 generators. The operating point at that crossing was not probed further here.

The trim bench (`signoff sim signoff/gotripplecheck.toml trim --samples 0`, extracted) gives the following figures, with those of commit 9d0dc72 in brackets. Its mismatch samples were not run. The model bench at tt gives model_agreement 2.23 % FS (2.40 before).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong_reads, 28 and 32 mVpp | 0 (0) | 0 (0) | 0 (0) |
| wrong_reads_tight, 29 and 31 mVpp | 0 (0) | 0 (0) | 0 (0) |
| detect_ns | 300 (400) | 350 (500) | 250 (350) |
| untrimmed_error_mvpp | -0.68 (-0.71) | -0.73 (-0.77) | -1.30 (-1.33) |

## 4 Start-up

The start_up row reads 0.16, 0.24 and 0.05 % at tt, ss_cold and ff_hot (0.68, 0.68 and 0.38 % before), because the filter settles faster. start_up_gates is unchanged (1.9, 9.7 and 9.0 mV), since it depends only on the gate biases.

## 5 Faults and model

The planted faults on the detector mirror and on the range switches were regenerated against the new files and are the same slips as before. A signoff run of the faults (tt) read 39 and 10 wrong reads in the chain, where the clean design reads none. The model's comparator fixture now loads its inputs as the new detector does (DET 2.5 pF, REP through 92 kohm into 2.5 pF).

## 6 Recovery read at 28 mVpp

After the range-change segments went in, the chain read the recovery from the low-range overload at 20 mVpp, about 34 mV below the threshold, so every read was right at once. Read at 28 mVpp, the highest level that must pass, the same recovery gave false fail reads for up to 1.95 us at tt (a copy of the chain deck, commit 8e2213b). Cause: DET falls back from the overload with the filter's slow pole, and near the threshold that tail is what the reads see. Fix so far: the chain reads a second 1.5 us overload's recovery at 28 mVpp on every clock (row overload_recovery): 1650 ns at tt, 1200 ns at ff_hot, not recovered within 2.2 us at ss_cold (CI run of commit f3591df, extracted core). The recovery itself is not shortened; an extended boost or SETTLE after an overload is the mend to try.
