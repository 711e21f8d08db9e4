# Rail tracking of the trimmed trip

## 1 Design

The code stored at the trim (27 C, 1.8 V) must hold the trip within 2 mVpp at any temperature and rail level of mission mode. The trip holds when the ratio of DET - REP at 30 mVpp to THR - REP at the stored code stays constant, because the trim takes out its value at 27 C and 1.8 V. Every device whose drain follows the rail while its reference device does not moves that ratio. The sense chain has three such groups: the bias_tree sinks of the amplifier tails and of VR, whose drains sit one PMOS diode below the rail, the rectifier pair, whose drain node is the PMOS diode of the detector, and the detector mirror output, which drives the filter diode against a diode-connected reference. The threshold has one, the input pair of the threshold buffer (section 5).

All figures in this note come from short probe decks of bias_tree and sense_core (schematic) with the crossing bench's fixture, a 20.625 MHz ripple of 30 mVpp applied from EN and read over 7.2 to 8.0 us after the start (the two 0.8 us windows agree within 0.04 mV), and from an operating point of the whole chip at code 30 with TRIM low. The sign-off header and ngspice settings are the same as those of `signoff sim`. Runs were made at tt on commit 91e16d9 (before) and on commit d59617d (after).

## 2 Split before the mend

The following table gives the peak-to-peak differential swing of each stage and DET - REP at 30 mVpp, commit 91e16d9, schematic, tt.

| Node | -40 C, 1.62 V | -40 C, 1.98 V | Rise | 125 C, 1.62 V | 125 C, 1.98 V | Rise |
|---|---|---|---|---|---|---|
| Gate A - gate B (mVpp) | 27.6 | 27.6 | 0.0 % | 27.8 | 27.8 | 0.1 % |
| Stage-1 output (mVpp) | 165.3 | 170.4 | 3.1 % | 166.7 | 174.0 | 4.4 % |
| Stage-2 output (mVpp) | 453.9 | 480.6 | 5.9 % | 487.6 | 534.5 | 9.6 % |
| Rectifier gates (mVpp) | 446.1 | 472.4 | 5.9 % | 479.6 | 525.7 | 9.6 % |
| DET - REP (mV) | 89.0 | 101.8 | 14.3 % | 84.5 | 103.1 | 21.9 % |
| THR - REP, code 30 (mV) | 87.6 | 84.5 | -3.5 % | 83.0 | 80.3 | -3.2 % |

The quiescent operating points of the suspects are given in the next table (same runs).

| Device | Quantity | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V |
|---|---|---|---|---|---|
| bias_tree XA1 (tail sink unit) | VDS (V) | 0.399 | 0.755 | 0.654 | 1.012 |
| | ID (uA) | 1.921 | 2.004 | 2.000 | 2.053 |
| bias_tree XVR1 (VR sink unit) | VDS (V) | 0.374 | 0.730 | 0.600 | 0.958 |
| detector XMRA (rectifier) | VDS (V) | 0.508 | 0.862 | 0.806 | 1.161 |
| | ID (uA) | 9.18 | 10.29 | 10.25 | 10.96 |
| | gds (uS) | 1.86 | 1.68 | 1.29 | 1.19 |
| detector XMPM (mirror output) | VDS (V) | 0.827 | 1.168 | 0.865 | 1.206 |
| | gds (uS) | 1.80 | 1.96 | 1.63 | 1.65 |
| detector XMF (filter diode) | ID (uA) | 6.84 | 8.33 | 8.29 | 9.42 |
| stage-1 pair XMA | VDS (V) | 0.527 | 0.862 | 0.453 | 0.793 |
| | gds (uS) | 24.6 | 21.8 | 24.2 | 19.2 |
| stage-2 pair XMA | VDS (V) | 0.451 | 0.784 | 0.332 | 0.670 |
| | gds (uS) | 17.5 | 15.1 | 19.5 | 13.8 |

The share of each group was found by replacing it with an ideal element in a copy of the cells: the three sink groups by a current copy of sinks held at their 1.8 V drain level, the rectifier drain by a source at its 1.8 V level, and the mirror output drain by a source that follows the diode's drain. The following table gives the rise of DET - REP from 1.62 to 1.98 V as each term is removed in turn.

| Ideal in the copy | Rise at -40 C | Rise at 125 C |
|---|---|---|
| None | 14.3 % | 21.9 % |
| Tail and VR sinks | 9.9 % | 18.0 % |
| and rectifier drain | 8.3 % | 16.7 % |
| and mirror output drain | 5.9 % | 13.6 % |

What remains comes from the rectifier gates, which still rise 3.5 and 7.8 %, and the detector output grows as about the 1.7th power of its drive. That rise is the output conductance of the two PMOS pairs, whose sources follow the rail through the tail while their drains are held by the lvt diodes. At 125 C and 1.62 V the stage-2 pair has 0.33 V across it and its gds falls from 19.5 to 13.8 uS over the range, against 207 uS of load.

## 3 Mend

The tail and VR sinks each get an lvt cascode on IBIAS (W=80, L=0.5), so their drains sit 0.15 V (ss_cold) to 0.2 V (ff_hot) above VSS at every rail level. The gate needs no bias branch. The cascode leaves the drain node 0.24 V of margin at ss_cold on 1.62 V (ib1 at 0.386 V against 0.146 V at the sink). The sinks no longer match the diode's drain level, so the amplifier and VR currents fall by about 5 % (stage-1 tail 187 to 178 uA at tt, -40 C, 1.62 V) and the supply power falls with them.

The rectifier pair and the VR diode go from L=0.5 to L=1 and the detector PMOS mirror from L=0.35 to L=1, each at its old current density (W scaled with L), which halves and thirds their drain pull. The drawing changes only the two unit sizes in the sense_core script. The drawn core passes DRC and LVS (`signoff run signoff/sense_core.toml --only lvs`, then `--only drc`), and its area grows to 72,979 um2, mostly in the taller mirror row. The larger rectifier gates take about 4 % of the drive through the coupling capacitors, and the longer mirror raises the detector gain by about as much, so DET - REP at 30 mVpp is unchanged at tt.

## 4 Results

The following table gives DET - REP at 30 mVpp, THR - REP at code 30 and the trip that they imply with the code trimmed at 27 C and 1.8 V, at tt, schematic. The trip is 30 mVpp moved by the difference between the scaled threshold and DET - REP, divided by the local slope from 28 and 32 mVpp.

| Point | DET - REP before (mV) | After (mV) | THR - REP (mV) | Trip before (mVpp) | Trip after (mVpp) |
|---|---|---|---|---|---|
| 27 C, 1.8 V | 93.83 | 90.77 | 84.99 | 30.00 | 30.00 |
| -40 C, 1.62 V | 89.03 | 89.57 | 87.56 | 31.72 | 30.88 |
| -40 C, 1.98 V | 101.75 | 95.93 | 84.51 | 28.30 | 28.81 |
| 125 C, 1.62 V | 84.53 | 83.99 | 82.97 | 31.51 | 31.03 |
| 125 C, 1.98 V | 103.07 | 94.33 | 80.33 | 27.44 | 28.28 |

The rise of DET - REP over the rail is now 7.1 % at -40 C and 12.3 % at 125 C, and the trip spread falls from 4.3 to 2.8 mVpp. The trip holds within 2 mVpp at every point at tt, but not within 1 mVpp.

The locked rows were run on the extracted core after the change. The following table gives them (`signoff sim signoff/gotripplecheck.toml BENCH --corner CORNER`, extracted sense_core).

| Row | Corner | Figure | Design target |
|---|---|---|---|
| slope_low | tt | 4.084 mV/mVpp | 3.4 to 5.0 |
| slope_high | tt | 0.872 mV/mVpp | 0.68 to 1.0 |
| linearity_low, linearity_high | tt | 3.73, 3.45 % FS | at most 4 |
| flatness_low, flatness_high | tt | -0.31, +0.18 dB | within 2 dB |
| bandwidth_100 | tt | -2.40 dB | stretch |
| start_up, start_up_gates | tt | 0.18 %, 0.63 mV | |
| start_up, start_up_gates | ss_cold | 0.27 %, 0.48 mV | |
| crossing_slope | tt, four points | 3.78 to 4.77 mV/mVpp | 3.0 to 5.5 |
| crossing_slope | ss_cold, four points | 3.56 to 4.75 mV/mVpp | 3.0 to 5.5 |
| crossing_slope | ff_hot, four points | 3.49 to 4.31 mV/mVpp | 3.0 to 5.5 |
| power | tt | 1.0585 mW | at most 1.1 |

## 5 Open terms

The threshold buffer offset (FOOT - REP) moves from -2.5 to -5.4 mV at -40 C and from -5.8 to -8.4 mV at 125 C over the rail, and it is the whole rail dependence of THR - REP (THR - FOOT moves by 0.13 mV). The drain of the diode-side input device follows the rail (0.69 to 1.03 V) while the output side stays at the sink's gate level (0.40 V). Lengthening the pair to L=8 moved nothing, and the mirror at L=8 took 0.8 mV off but put a pole near 2 MHz on the mirror node. A fix must hold the two drains of the pair at one level, for instance with an output stage that returns the OTA output to a PMOS gate level.

The output conductance of the two PMOS pairs needs a cascode whose gate follows the tail, because the pair source follows the rail and the load holds the drain. That is the largest term left at 125 C.

## 6 Stage-2 headroom on the slow die

On the ss die the stored code read 16 wrong reads at 125 C and 1.62 V, where the trip stood at 33.60 mVpp (mission bench on the crossings configuration, `--corner ss_cold`, commit 8e2213b, extracted core). The detector output there fell 15 % below its level at 1.8 V, while from 1.8 to 1.98 V it rose by only 2 %, so the loss is a headroom edge at the low rail and not a slope over the whole range.

### 6.1 Split

The following table gives the swing of each stage at 30 mVpp on the ss die at 125 C, from short probe decks made from the run folders of `signoff sim signoff/gotripplecheck.toml crossing --corner ss_cold --at temp=125 --at vdd=1.62,1.98 --schematic` (EN held at VDIG, ripple read over 5.2 to 6.0 us), commit 8e2213b, schematic.

| Node | 1.62 V | 1.98 V | Rise |
|---|---|---|---|
| Gate A - gate B (mVpp) | 27.9 | 28.0 | 0.2 % |
| Stage-1 output (mVpp) | 167.0 | 172.8 | 3.5 % |
| Stage-2 gates (mVpp) | 157.3 | 163.3 | 3.8 % |
| Stage-2 output (mVpp) | 476.8 | 522.9 | 9.7 % |
| Rectifier gates (mVpp) | 454.7 | 498.7 | 9.7 % |
| DET - REP (mV) | 87.0 | 102.4 | 17.7 % |

The stage-2 gain rises 5.7 % over the rail and the stage-1 gain 3.2 %. The quiescent operating points of the same runs are given in the next table (BSIM VDSAT, gm and gds).

| Device | Quantity | 1.62 V | 1.98 V |
|---|---|---|---|
| Stage-1 pair XMA | VDS, VDSAT (V) | 0.413, 0.131 | 0.760, 0.128 |
| | gm, gds (uS) | 1124, 23.7 | 1110, 17.4 |
| Stage-1 tail XMT | VDS, VDSAT (V) | 0.339, 0.181 | 0.357, 0.179 |
| Stage-1 load XLA | VGS (V), gm (uS) | 0.866, 152 | 0.860, 150 |
| Stage-2 pair XMA | VDS, VDSAT (V) | 0.286, 0.134 | 0.634, 0.130 |
| | gm, gds (uS) | 728, 20.3 | 723, 12.4 |
| | VDS at the 30 mVpp peak (V) | 0.171 | 0.506 |
| Stage-2 tail XMT | VDS, VDSAT (V) | 0.316, 0.180 | 0.336, 0.178 |
| Stage-2 load XLA | VGS, VDSAT (V) | 1.014, 0.454 | 1.007, 0.449 |
| | gm (uS) | 199 | 197 |

The stage-2 load carries 64 uA at 26 uA/um, so it needs 1.01 V of VGS, and the tail takes the VB2 drop plus about 50 mV. What is left for the stage-2 pair at 1.62 V is 0.29 V, and on the upper peak of a 30 mVpp swing only 0.17 V, where its gds is still falling steeply with VDS although BSIM reports it saturated. The stage-1 pair keeps 0.28 V of margin, and its rise is plain output conductance.

### 6.2 Mend

The VB2 resistors go from 14.7 to 10 um bars, which lowers the drop at 36 uA from 0.27 to about 0.19 V and hands about 80 mV from the stage-2 tail to the stage-2 pair. The tail then keeps about 65 mV over its VDSAT at ss, 125 C, 1.62 V (extracted). Lower-density stage-2 loads were weighed first and gain little, because the load overdrive is fixed by the stage gain and the pair's gm/ID. With the stage-2 loads at W=3.0 and the gain returned by the stage-1 loads at W=2.0, the load VGS fell by 58 mV only, and DET - REP at 125 C, 1.62 V against its 27 C, 1.8 V level rose from 0.861 to 0.891, against 0.901 for a 12 um VB2 bar alone (probe decks as in section 6.1, schematic). The drawing changes only the two VB2 bars of the rectifier resistor row (key rvb2 in the sense_core script). The core passes LVS and DRC (`signoff run signoff/sense_core.toml --only lvs`, then `--only drc`, commit 44c1c16).

The following table gives DET - REP at 30 mVpp on the ss die (`signoff sim signoff/gotripplecheck.toml crossing --corner ss_cold --at temp=-40,27,125 --at vdd=1.62,1.8`, extracted core). The first column is commit 8e2213b, the second a 12 um bar on the same tree, the third commit 44c1c16.

| Point | 14.7 um (mV) | 12 um (mV) | 10 um (mV) |
|---|---|---|---|
| -40 C, 1.62 V | 89.92 | 89.98 | 89.87 |
| -40 C, 1.8 V | 94.37 | 94.15 | 93.87 |
| 27 C, 1.62 V | 85.20 | 85.72 | 85.77 |
| 27 C, 1.8 V | 90.99 | 90.87 | 90.63 |
| 125 C, 1.62 V | 75.29 | 79.85 | 80.93 |
| 125 C, 1.8 V | 88.41 | 88.71 | 88.63 |

### 6.3 Results

The following table gives the trips of the stored code on the ss die (`signoff sim build/crossings/crossings.toml mission --corner ss_cold`, extracted core).

| Point | Trip, 8e2213b (mVpp) | Trip, 44c1c16 (mVpp) | DET - REP at 32 mVpp, 44c1c16 (mV) |
|---|---|---|---|
| -40 C, 1.62 V | 31.05 | 31.06 | 99.0 |
| -40 C, 1.98 V | 28.71 | 28.86 | 106.2 |
| 125 C, 1.62 V | 33.60 | 31.93 | 90.8 |
| 125 C, 1.98 V | 29.28 | 29.38 | 100.3 |
| Wrong reads | 16 | 0 | |

The trip now holds within 2 mVpp at every point on the ss die, but at 125 C and 1.62 V only by 0.07 mVpp. What is left there is the output conductance of both pairs. At ss, 125 C on the extracted core the stage-1 swing still falls 2.7 % and the stage-2 gain 1.9 % from 1.8 to 1.62 V, and the detector roughly doubles that in DET - REP. A cascode on each pair removes it, but it must fit in the headroom of section 6.1, and the stage-2 tail has no more to give.

On the tt die the trips are 30.96, 28.98, 31.51 and 28.97 mVpp at the four points, against 30.87, 28.81, 31.78 and 28.82 before, with no wrong read (`signoff sim signoff/gotripplecheck.toml mission --corner tt`, commit 44c1c16, extracted core).

The locked rows after the change are given in the following table (`signoff sim signoff/gotripplecheck.toml BENCH --corner CORNER`, commit 44c1c16, extracted sense_core). The before column is the same run at commit 8e2213b.

| Row | Corner | Before | After |
|---|---|---|---|
| slope_low, slope_high | tt | 4.081, 0.871 mV/mVpp | 4.053, 0.859 mV/mVpp |
| linearity_low, linearity_high | tt | 3.73, 3.43 % FS | 3.73, 3.32 % FS |
| slope_low, slope_high | ff_hot | 3.930, 0.861 mV/mVpp | 3.886, 0.847 mV/mVpp |
| flatness_low, flatness_high | tt | -0.39, +0.56 dB | -0.38, +0.58 dB |
| flatness_low, flatness_high | ff_hot | -1.11, +0.35 dB | -1.10, +0.39 dB |
| bandwidth_100 (stretch) | tt, ff_hot | -2.98, -5.59 dB | -2.99, -5.63 dB |
| start_up, start_up_gates | tt | | 0.31 %, 1.26 mV |
| start_up, start_up_gates | ff_hot | | 0.42 %, 1.18 mV |
| crossing_slope, four points | ss_cold | 3.66 at 125 C, 1.62 V | 4.14 to 4.72 mV/mVpp |
| crossing_slope, four points | ff_hot | | 3.41 to 3.85 mV/mVpp |
| power | tt | 1.022 mW (commit fae08c4) | 1.017 mW |

## 7 Drift from the trim point

Section 6 left the slow die at 125 C and 1.62 V within 0.07 mVpp of the limit with the code its search gave. A die whose search rounds the other way, or whose comparator offset moves the search by a code, stored the next code up, which tripped at 32.58 mVpp there (mission_slow bench, commit 24fa26c, extracted core). The mission bench now prints each point's drift from the trim point with the same code, so the drift is judged apart from the rounding: drift plus half a code within 2 mVpp (row mission_drift), and both codes beside the crossing read right on the slow die (row mission_slow_round_up).

### 7.1 Mend

Two terms were taken out, as the attempts on the mission-mode trip record (attempts 4 and 5).

- The pairs' drain margin. The stage-2 tail runs at half density (0.83 uA/um), so VB2's drop can fall from 0.226 to 0.185 V at ss, 125 C, 1.62 V (8 um bars), and the VB1 and VPLATE drops fall by a quarter. There the stage-2 pair sits 0.43 V from source to drain at rest and the stage-1 pair 0.49 V, against 0.39 and 0.41 V before (schematic operating point). 6 um VB2 bars gave the stage-2 pair 0.48 V, but DET - REP at ss_cold then had not settled 2 us after a 250 mVpp overload of the low range (chain bench), so the bars are 8 um.
- The threshold buffer's offset. Its nfet pair on a pfet mirror had its two drains 0.3 to 1.0 V apart with the rail between them, so FOOT - REP moved 2.6 to 2.9 mV over the rail, about 0.6 mVpp of trip. A pfet_01v8_lvt pair on an nfet_01v8 mirror puts both drains at an nfet gate level, and FOOT - REP moves at most 0.14 mV over the rail at each temperature (design note on the DAC, section 7).

### 7.2 Results

The following table gives the drift in mVpp from the trim point with the stored code (mission bench, commit e115f2b, extracted core, other blocks schematic).

| Die | Code | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V | Drift plus half a code |
|---|---|---|---|---|---|---|
| tt | 27 | +0.15 | -1.07 | +0.87 | -0.83 | 1.43 |
| ss | 30 | +0.34 | -1.06 | +1.05 | -0.48 | 1.39 |
| ff | 23 | -0.09 | -1.13 | +0.81 | -0.69 | 1.54 |

The largest term left is the fall of the trip from 1.8 to 1.98 V, about 1.1 mVpp on every die, which is the pairs' output conductance at the high rail. With a code step of 0.66 to 0.81 mVpp, a die whose code lies a whole step from the crossing keeps the reads right at every point, by 0.06 mVpp on the ff die at -40 C, 1.98 V in the worst placement of the crossing (ff step 0.81 plus drift 1.13 mVpp).
