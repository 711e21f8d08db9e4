# Amplifier headroom

## 1 Design

Each gain stage stacks three devices under the rail: the pfet tail, held 0.3 V below the rail by the VB generator, the PMOS pair, and the lvt diode load. The pair needs its saturation voltage (about 0.1 V) plus the upward swing of its output, and the diode needs its threshold plus an overdrive that also sets how far the output can fall before the diode cuts off. The stage gain is gm(pair) / gm(diode), so for a given gain the diode overdrive is fixed by the current it carries.

Stage 1 swings little (about 60 mV a side at 50 mVpp), so it is bled. Beside each lvt diode an nfet sink takes 64 % of the device current. The sink copies the tail through one tail unit whose drain is held at the tail level by a pfet cascode on VB1, so bleed and tail keep their ratio when the rail moves. The diode then reaches the gain at 36 uA and 0.83 V of VGS at tt, where the unbled first cut needed 1.11 V. Stage 1 also runs a 200 uA tail, which keeps its output pole near 100 MHz with the stage-2 gates as load, and its VB1 diode runs at the new pair density of 1 uA/um.

Stage 2 swings about 0.2 V a side at full scale and is not bled (section 3.1). It runs at a lower gain (about 3.5) with a wider diode, which takes 0.92 V of VGS at tt against 1.06 V in the first cut. Stage 1 carries the rest of the gain (gm ratio 7.2). The bias tree's sinks are L=2 units, which halves the pull of the rail on the tail and VR currents.

The following table gives the quiescent drain margin (VDS less VDSAT, from BSIM) of the amplifier devices, from an operating point of bias_tree and sense_core in a scratch deck with the sign-off's ngspice settings, schematic.

| Device | tt | ss, 1.62 V, 125 C | ss, 1.49 V, -40 C | ff, 1.62 V, 125 C |
|---|---|---|---|---|
| Stage 1 pair (V) | 0.55 | 0.24 | 0.30 | 0.39 |
| Stage 2 pair (V) | 0.47 | 0.14 | 0.22 | 0.28 |
| Stage 1 tail (V) | 0.15 | 0.17 | 0.13 | 0.11 |
| Stage 2 tail (V) | 0.16 | 0.18 | 0.14 | 0.12 |

Every device is saturated at rest at each point. At ss, 1.62 V, 125 C the stage-2 pair meets the upper peak of a full-scale swing (about 0.17 V) with less than its margin, so the top of the low range compresses there by about 17 % against 8 % at 1.98 V. That is the largest single term in the spread of the crossing slopes (section 2).

## 2 Results

Every figure is schematic. The following table gives the transfer figures at each corner, from `signoff sim signoff/gotripplecheck.toml transfer --corner CORNER --out build/amp/transfer_CORNER` (transfer_tt3 at tt), with the first cut at tt for comparison.

| Figure | First cut, tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| slope_low (mV/mVpp) | 4.26 | 4.18 | 4.07 | 4.40 |
| slope_high (mV/mVpp) | 0.865 | 0.847 | 0.813 | 0.906 |
| deviation_low_pct (% FS) | 4.43 | 3.74 | 2.83 | 4.78 |
| deviation_high_pct (% FS) | 4.74 | 4.20 | 3.66 | 4.89 |
| zero_output_mv (mV) | 1.03 | -0.35 | 3.89 | -0.49 |

The first-cut column was run the same way on a copy of the work tree holding the first-cut amplifier, sense_core and bias_tree.

The flatness figures come from `signoff sim signoff/gotripplecheck.toml flatness --corner CORNER --out build/amp/flatness_CORNER`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| flatness_low_db (dB) | -0.66 | -0.73 | -0.96 |
| flatness_high_db (dB) | -0.27 | -0.18 | 0.12 |
| flatness_100_low_db (dB) | -3.05 | -2.73 | -4.10 |

Supply power at tt is 0.933 mW (`signoff sim signoff/gotripplecheck.toml power --corner tt --out build/amp/power_tt2`), against 0.785 mW for the first cut. The stage-1 tail and the bleed reference add about 80 uA.

Detection was measured in a scratch deck of bias_tree and sense_core with the crossing bench's loads, as the time from a step of 0 to 50 mVpp at 20 MHz (low range, 2.9 us after EN) until DET - REP reaches its settled 30 mVpp level from the transfer run at the same corner. It took 326 ns (tt), 382 ns (ss_cold) and 279 ns (ff_hot), to which the comparator adds at most one clock period.

The crossing slopes below come from `signoff sim signoff/gotripplecheck.toml crossing --corner CORNER --at temp=-40,125 --at vdd=1.62,1.98 -j 1 --out build/amp/crossing_CORNER` for each corner.

| Corner | -40 C, 1.62 V | -40 C, 1.98 V | 125 C, 1.62 V | 125 C, 1.98 V |
|---|---|---|---|---|
| tt | 3.68 | 4.20 | 3.82 | 4.71 |
| ss, high R and C | 3.86 | 4.49 | 3.46 | 4.93 |
| ff, low R and C | 3.43 | 3.87 | 3.70 | 4.35 |

The first cut read 0.009 (tt), -0.15 (ss) and 1.79 (ff) at 125 C and 1.62 V, where both pairs fell into triode.

## 3 Failures met during design

### 3.1 Bleed in stage 2

With the same 60 % bleed in both stages the low-range slope at tt rose to 8.4 mV/mVpp and the deviation to 13.6 % FS (scratch transfer of bias_tree and sense_core). On the falling half of a full-scale swing the stage-2 diode cut off, the sink pulled the output down to about 0.13 V, and the rectifier saw far more than the linear drive. Any bleed lowers the diode overdrive, and with it the swing it can carry, by the same factor as it lowers VGS. A 21 % bleed still cost 0.6 % FS of linearity at tt. Fix: stage 2 is unbled and runs at a lower gain with a wider diode, and stage 1 takes the rest of the gain.

### 3.2 Stage 2 in triode with stage 1 bled alone

Bleeding stage 1 only left stage 2 with 0.1 V across its pair at ss, 1.62 V, 125 C, and the slope there fell to 0.61 mV/mVpp. Fix: the gain split of section 1, which returns 0.14 V to the stage-2 pair.

### 3.3 Supply pull of the bleed reference

A first bleed reference was a plain copy of the tail pfet, whose drain sat about 1 V below the rail while the tail sits 0.3 V below it. Channel-length modulation then raised the bleed by 8.6 % from 1.62 to 1.98 V against 6.2 % for the tail. Fix: a pfet cascode on VB holds the copy's drain at the tail level.

### 3.4 Stage-1 bandwidth after the gain shift

Moving gain into stage 1 at the old 133 uA tail put its output pole near 70 MHz, and flatness_low read -1.94 dB at ff_hot in a scratch run. Fix: the 200 uA tail with the bleed taking the extra current. The scratch run then read -1.07 dB.

### 3.5 Short-channel lvt loads

An lvt diode at L=0.15 or 0.25 saved under 0.1 V of VGS at tt and lost most of its gm at ss, 125 C, where the slope fell to 0.58 mV/mVpp. The loads stay at L=1.

### 3.6 Scratch decks without the sign-off's ngspice settings

The sign-off runs ngspice with `ngbehavior=hsa`. Scratch decks run without it read the bled stage's gain 4.5 % high and the low-range slope 9 % high. Scratch decks now carry the same .spiceinit. The scratch figures of sections 3.1 to 3.5 were made before this and read high by about that much, which does not change their conclusions.

## 4 Gain sensitivity

The lvt diodes of both stages were widened or narrowed together on copies of the work tree (factor 1.135 and 0.892 on every diode width), which moves the rail-to-rectifier gain at tt to 0.88 and 1.12 of its value in an AC run. `signoff sim signoff/gotripplecheck.toml transfer --corner tt` on each copy gave the following figures. The slope moves by about 16 % for 12 % of gain, so it grows as the 1.3 power of the gain, and a gain 12 % low at the corner with the lowest crossing slope would leave it near 3.0.

| Gain | slope_low | slope_high | deviation_low_pct | deviation_high_pct |
|---|---|---|---|---|
| 0.88 | 3.51 | 0.712 | 4.37 | 4.85 |
| 1.00 | 4.18 | 0.847 | 3.74 | 4.20 |
| 1.12 | 4.85 | 0.981 | 3.15 | 3.58 |

## 5 Open items

VB1 still settles slowly after EN. Both Catt top plates (about 13 pF each) charge through their 115 kohm from the VB1 generator, so VB1 rises with a time constant near 1.7 us, and in a scratch transient of bias_tree and sense_core at tt (first-cut amplifier) gate A trailed it by 15 mV and VB1 stood 110 mV below its final level 1.5 us after EN. The start-up rule (every coupled gate within 2 mV of its bias 1.5 us after EN) is therefore not met by gate A and gate B. A separate return for the Catt plates would remove the load from VB1.

## 6 Sizes after extraction

The figures above were made with the stage-1 diodes at W=2.4 and the filter diode at W=1.4, on the schematic. Once sense_core was drawn and extracted, both were narrowed (W=1.9 and W=1.2) to win back the slope that the amplifier wiring costs. The figures of the final sizes, on the extracted core, are in the README results and the design note on the extracted core.

## 7 Gate bias generators and their sinks

VB1 and VB2 each come from a PMOS diode and a resistor drop under the rail, and each is held by 2 uA sinks of the bias tree whose drains sit at the bias itself. At ss_cold on a 1.62 V rail VB1 stood near 0.14 V (extracted), and a ripple trough pulls it further down, because VB1 follows the rail by about half at 5 MHz and a third at 20 MHz. The sinks' VDSAT there is 74 mV.

The sizes of commit 78bdb63 are these:

| Generator | Diode density | Pair density | Current | Drop |
|---|---|---|---|---|
| VB1 | 2.2 uA/um | 1 uA/um | 24 uA | 0.24 V |
| VPLATE | 2.2 uA/um | (copy of VB1) | 40 uA | 0.24 V |
| VB2 | 1.04 uA/um | 1.04 uA/um | 36 uA | 0.27 V |

The resistors are unchanged, so each drop falls with its current. Twice the density adds about 64 mV to the VSG of a pfet L=0.35 at 125 C and 46 mV at -40 C (scratch operating point at ss), and the stage-1 tail's VDSAT grows the same way (0.14 V cold, 0.18 V hot). The tail therefore keeps its margin when hot, and at ss_cold VB1 sits 33 mV higher. A wider, lower-density sink unit was weighed first and gains little: its current reaches 90 % of the saturated value at 71 mV against 85 mV for the unit in use (ss_cold, scratch sweep of one device), because the unit already runs near weak inversion.

The following table gives the margins in the trough of a 250 mVpp ripple at 1.62 V on the high range, from a scratch deck of bias_tree and sense_core with the core fixture loads (`signoff sim` on a scratch copy of the sign-off configuration, 3.5 us after EN, minimum over the last 1 us, extracted core, bias_tree schematic). "Before" is commit 91e16d9 and "after" is commit 78bdb63. The sink margin is VDS less the BSIM VDSAT of XV101 (VB1) or XV201 (VB2), and the tail figure is the rail less the stage-1 tail node.

| Corner, ripple | VB1 sink min VDS | VB1 sink margin | VB2 sink margin | Stage-1 tail, mean and trough |
|---|---|---|---|---|
| ss_cold, 5 MHz, before | 82 mV | 9 mV | 21 mV | 0.316 V, 0.210 V |
| ss_cold, 5 MHz, after | 104 mV | 31 mV | 27 mV | 0.287 V, 0.179 V |
| ss_cold, 20 MHz, before | 106 mV | 33 mV | 56 mV | 0.316 V, 0.210 V |
| ss_cold, 20 MHz, after | 139 mV | 65 mV | 67 mV | 0.285 V, 0.179 V |
| ss, 125 C, 5 MHz, before | 294 mV | 173 mV | 207 mV | 0.379 V, 0.268 V |
| ss, 125 C, 5 MHz, after | 312 mV | 191 mV | 214 mV | 0.364 V, 0.252 V |
| ff, 125 C, 5 MHz, before | 405 mV | 286 mV | 311 mV | 0.301 V, 0.194 V |
| ff, 125 C, 5 MHz, after | 416 mV | 296 mV | 313 mV | 0.294 V, 0.186 V |

The stage-1 tail's BSIM VDSAT is 0.136 V at ss_cold and 0.178 V at ff, 125 C (schematic), so in the trough at ff, 125 C, 1.62 V it keeps about 8 mV, 8 mV less than before. Every locked row run after the change was met (extracted core, commit 78bdb63):

| Run | Figures |
|---|---|
| `transfer --corner tt` | slope_low 4.21, slope_high 0.883, linearity 3.43 and 3.13 % FS |
| `crossing --corner tt` | slope_low 3.79 to 4.76 over the four points |
| `start_up --corner tt` | error_pct 0.22 %, gates_error_mv 1.33 |
| `crossing --corner ss_cold` | slope_low 3.44 to 5.10 over the four points |
| `start_up --corner ss_cold` | error_pct 0.56 %, gates_error_mv 0.80 |
| `chain --corner ss_cold` | 0 wrong reads of 69 |
| `crossing --corner ss_hot_low --at temp=125 --at vdd=1.62` (crossings configuration) | slope_low 3.44 |
| `chain --corner ss_hot_low` (crossings configuration) | 0 wrong reads of 69 |

### 7.1 VB2 at its pair's density cut the slope at ss, 125 C, 1.62 V

With the VB2 diode at the pair's density and the full 0.3 V drop, VB2 fell by 18 mV at ss_cold and 31 mV at ss, 125 C, and the stage-2 pair lost that much drain margin where it has least. crossing_slope at ss, 125 C, 1.62 V read 2.85 (extracted, limit 3.0), and a schematic run put the whole loss on VB2 (3.88 before, 3.40 with the VB2 change alone, 3.42 with both changes). Fix: VB2 runs at 36 uA through the same resistors, so its drop is 0.27 V. The slope there is now 3.44 extracted and 3.97 on the schematic. The drop was later lowered to about 0.19 V for the trimmed trip on the slow die (Rail tracking of the trimmed trip, section 6).

### 7.2 Disabled power falls slowly

With EN low the rail power falls roughly as 1/t for tens of microseconds after EN falls (1.7 uW at tt and 2.5 uW at ss_cold 13 us after EN falls, still 3 to 4 % lower in each 0.4 us window, power bench of commit 9c0d465). A bench that waits for it would be several times longer than the enabled reading, and a 5 % match would leave an upper bound only. Fix: the power bench starts from the operating point with EN low, which is the state that the slow fall ends in, reads the disabled power over two 0.4 us windows and the FAIL reads before EN rises, and reads the enabled power from 1.6 us after EN rises. At tt that gives 0.029 uW disabled and 1.022 mW enabled (commit fae08c4, extracted core). The node that discharges was not traced.

A shorter disabled phase was tried (EN rising at 0.5 us, windows of 0.2 us from 0.1 us): the first window read -0.12 uW while the second read 0.026 uW, because the ripple's first cycles from the operating point are still in the first window, so the bench keeps its windows at 0.2 to 1.0 us (tt, commit debfc12 working tree).
