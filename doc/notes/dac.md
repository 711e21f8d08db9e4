# DAC reference and string: design notes

## 1 Design

The reference forces VREF / 2 across one half of Rref (100 string units) with an OTA and a degenerated nfet, so Idac is VREF / (200 Runit) and the LSB is VREF / 200 at any resistor corner. The force current runs through a cascoded pfet diode on the rail, whose cascoded copy feeds TOP (ISRC). A matched nfet on the other half of Rref sinks Idac from REP (ISNK). Runit is 300 ohm at tt (5.73 um by 4 um of res_high_po), so Idac is 10 uA.

The string has a half unit at its foot with two matched foot switches, 64 units above it, and a binary tree of transmission gates whose pfets and nfets sit in wells tied to the string foot. Both polarities of every code bit and of TRIM come from inverters on the rail. The THR capacitor is 0.6 pF, from THR to REP.

The figures below come from plain ngspice runs at each corner, with the replica filter modelled as an nfet_01v8 diode (W=1, L=2) at 5 uA with 16 pF, 20 kohm and 10 pF. The reference_loop bench was run the same way, with the model header added to a copy of it. The signoff tool was not run on it. The following table gives the main figures at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB, end points (mV) | 2.995 | 2.992 | 2.960 |
| INL, end points (LSB) | below 0.001 | below 0.001 | -0.05 to 0.13 |
| THR - REP at code 0, TRIM low (mV) | 0.30 | 0.74 | 0.26 |
| 0 to 32 step, THR - REP within 0.5 mV (ns) | 117 | 180 | 93 |
| Phase margin of the reference loop (deg) | 81 | 77 | 83 |
| Unity-gain frequency (MHz) | 3.1 | 3.4 | 3.0 |
| ISRC - ISNK, no mismatch (%) | +0.2 | -0.4 | +1.0 |
| Supply current, enabled (uA) | 28.0 | 25.7 | 30.6 |

In 40 mismatch samples at tt (seeds 1 to 40), ISRC - ISNK has a sigma of 0.26 % and a mean of 0.01 %, which is 2.5 mV of REP for 3 sigma. In 10 samples (seeds 1 to 10) the end-point INL stays within 0.05 LSB.

## 2 Failures met during design

### 2.1 Reference headroom

The planned source follower into Rref at 0.6 V did not work at ss_cold on a 1.49 V rail. The pfet_01v8 diode needs about 1.0 V of VSG there at L of 0.5 um or more, so its drain fell to 0.5 V, below the follower source. With an ideal amplifier in its place the loop held FEEDBACK at only 0.49 to 0.51 V, and only a 0.15 um long diode (poorly matched) kept the follower saturated. The fix forces VREF / 2 from a divider, which gives 0.15 V of drain margin at 1.49 V and leaves room for the degenerated sink at REP.

### 2.2 Force against sink

With L=0.5 force and sink devices, their different drain voltages gave +3.4 % to -2.2 % of ISRC - ISNK over the corners. L=4 holds it within +1.1 % and -0.8 %. Without mirror degeneration the pfet mirror set a mismatch sigma of 0.39 %. Sixteen units of degeneration brought it to 0.22 %, and the final 25 units (75 mV) on half the gate area give 0.26 %.

### 2.3 Foot switches

Foot switches of 20 and 40 um with the nfet body on VSS left an offset of 15.7 mV at ss_cold, where REP sits near 0.9 V and both devices are weak. Switches of 100 um with both bodies on the string foot leave 0.74 mV. The half step first read 0.55 LSB at ss_cold, because one foot switch was driven from TRIM at 1.60 V and the other from the rail. A second inverter now drives both from the rail, and the half step reads 0.499 LSB.

### 2.4 THR settling at ss_cold

With a 1 pF THR capacitor the 0 to 32 step took 300 ns or more at ss_cold in the first cuts. At THR near 1.0 V and a 1.62 V rail the transmission gates are close to a dead band, and in a tree driven by the code bits half of the switches are always closed and load the taps. Tying the nfet bodies to the string foot (a p-well in a deep n-well), tapering the widths, running Idac at 10 uA and a 0.6 pF capacitor bring it to 180 ns.

### 2.5 Well on TOP

With the pfet wells on TOP, a 0 to 32 step moved REP by 3.3 mV, because the well capacitance on TOP recharges through the string into REP. The same run with the wells on the string foot moved it by 1.5 mV. In the final cells the step moves REP by up to 3.7 mV, and 200 ns later REP is 0.2 mV off.

### 2.6 Leakage at ff_hot

Minimum-length logic pfets leaked 0.2 uA/um at ff_hot, 5.6 uA in all with EN low. Logic at L=0.5 leaves 0.2 uA, nearly all of it in the 10 Mohm of the bench sink.

### 2.7 Start-up

After EN, ISNK came up about 1 us before ISRC, because the OTA slewed into large force gates and the force current then had to slew the mirror gates. REP dipped by up to 200 mV at tt. Smaller force devices, a 4 uA OTA tail, a shorter and degenerated mirror, a smaller IB capacitor and a 350 kohm lag on the sink gates reduce the REP excursion to the figures in section 3.

## 3 Open items

The following items were measured and are not yet met or not yet judged.

| Item | Measured |
|---|---|
| Rail ripple into THR - REP through the code drivers | 0.14 to 0.17 V/V from 5 to 50 MHz at tt (AC), 40 mVpp at 250 mVpp and 20 MHz at tt, 23 mVpp at ss_cold; mean shift +0.2 mV at tt, +4.0 mV at ss_cold |
| Rail ripple into REP through the DAC | 0.10 to 0.11 V/V at tt (AC); mean shift below 0.05 mV at 250 mVpp |
| Start-up excursion of REP after EN | -45 / +18 mV at tt, -75 / +17 mV at ss_cold (-14 mV 2 us after EN), +35 mV at ff_hot |
| 0 to 63 step at ss_cold | THR - REP settles in 276 ns, THR in 400 ns |
| Multi-bit steps | REP dips 34 to 62 mV for a few nanoseconds; after 31 to 32 it is 0.39 mV off 200 ns later |

The rail ripple reaches the tree through the nfet gates that the rail-level inverters hold high. With the code drivers moved to an ideal quiet supply in a scratch run, the transfer fell to 0.015 to 0.045 V/V into THR - REP and to 0.004 to 0.009 V/V into REP, so a quiet supply for the code drivers is the likely fix. It needs a supply that the block does not have today.

## 4 Foot buffer and quiet supplies

The string no longer sits on REP. A unity-gain buffer in dac_reference holds the string foot (FOOT) at REP and sinks the string current, so REP drives one gate and the replica filter carries the same load as the signal filter. ISNK and the sink half of Rref are removed, and the force half alone sets Idac, still VREF / 200 per unit at any resistor corner. The THR capacitor runs from THR to FOOT.

The buffer is a pfet_01v8_lvt pair (40/1, 1 uA a side, bodies on the tail) with an nfet_01v8 mirror (2/1), which drives an nfet_01v8 sink (20/0.5) whose drain is FOOT. FOOT sits on the mirror's diode side. The sink is Miller-compensated from its gate to FOOT by 0.45 pF through about 60 kohm of res_high_po, which puts the zero near the pole at FOOT (about 2 pF of foot switches and tree well). An nfet holds the sink gate low while EN is low. The tail is a pfet_01v8 on BIASP, 2 uA from the rail. Until commit 94cd795 the input stage was an nfet_01v8_lvt pair (10/4) on a pfet_01v8_lvt mirror (4/2) with an nfet tail, and the tables of this section and of sections 5 and 6 are of that stage. Section 7 gives the present one.

The code drivers run from VQ (about 25 kohm into 20 pF, a corner near 320 kHz), and the TRIM drivers from their own VT (about 50 kohm into 10 pF), both inside dac_string. The trim search waits 8 cycles (400 ns) from a code step to its read.

The following table gives the buffer's figures (schematic). The phase margin is the worst of codes 0 and 63 with TRIM low and high, from `signoff sim signoff/gotripplecheck.toml reference_loop --corner CORNER --out build/dac/reference_loop_CORNER`. The other rows come from `signoff sim signoff/gotripplecheck.toml threshold_ripple --corner CORNER --out build/dac/threshold_ripple_CORNER`, whose operating point is the whole top cell at code 29 with EN high and the clock stopped.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Buffer phase margin, worst case (deg) | 75.3 | 78.0 | 68.1 |
| Buffer crossover (MHz) | 8.3 to 8.5 | 10.2 to 10.4 | 6.9 to 7.1 |
| Reference loop phase margin (deg) | 73.6 | 71.3 | 75.1 |
| FOOT - REP at a 1.62 V rail (mV) | -3.73 | -1.73 | -7.05 |
| FOOT - REP at a 1.98 V rail (mV) | -6.48 | -4.74 | -9.62 |
| FOOT - REP at 250 mVpp, 20.625 MHz, mean (mV) | -5.23 | -1.78 | -9.75 |
| Shift of that mean from 0 mVpp (mV) | -0.10 | -0.05 | -0.13 |
| Rail to THR - REP, worst from 5 to 50 MHz (V/V) | 0.021 | 0.021 | 0.027 |
| Rail to FOOT - REP, worst from 5 to 50 MHz (V/V) | 0.009 | 0.012 | 0.014 |

The input stage was checked at both ends of REP in a scratch copy of the reference_loop bench with REP forced (schematic, plain ngspice). At ss_cold on a 1.49 V rail with REP at 0.95 V, the FOOT-side input device keeps 0.36 V across it and the REP-side one 0.30 V. At ff_hot with REP at 0.55 V the tail keeps 0.15 V (0.11 V at 0.50 V) at 0.1 uA/um.

The following table gives the trim bench's figures at each corner, from `signoff sim signoff/gotripplecheck.toml trim --corner CORNER --samples 0 --out build/dac/trim_CORNER` (schematic). thr_settling_mv compares THR - REP just before each search read with FOOT - REP plus (code + 1/2) LSB, both taken at the trimmed reads. rep_drift_mv is the largest excursion of REP from its value at the end of the search, over the search trials. det_thr_ripple_mv is the peak-to-peak of DET - THR at the rising CLK edges over one 1.6 us beat at the trimmed code and 30 mVpp. The trim bench now reads that figure over the judged 28 and 32 mVpp windows, whose starts lie an odd multiple of half the beat apart, each window taken about its mean and the drift of its two half means.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Wrong reads, 28 and 32 mVpp | 0 | 0 | 0 |
| Wrong reads, 29 and 31 mVpp | 0 | 0 | 0 |
| Trimmed code | 33 | 34 | 34 |
| FOOT - REP at the trimmed reads (mV) | -4.93 | -1.50 | -9.49 |
| thr_settling_mv (mV) | 0.69 | 0.54 | 0.96 |
| rep_drift_mv (mV) | 1.71 | 1.11 | 2.06 |
| det_thr_ripple_mv (mV) | 0.55 | 0.72 | 0.75 |
| detect_ns (ns) | 400 | 450 | 350 |

In the 6 fixed-seed mismatch samples at tt (`signoff sim signoff/gotripplecheck.toml trim --corner tt --samples 6 -j 2 --out build/dac/trim_mismatch`, schematic) every sample reads no wrong decision at 28 and 32 mVpp or at 29 and 31 mVpp. The trimmed code runs from 31 to 38, FOOT - REP from -8.8 to -2.6 mV and thr_settling_mv from 0.62 to 0.74 mV.

The chain bench reads no wrong decision at any corner with the buffer (`signoff sim signoff/gotripplecheck.toml chain --corner CORNER --samples 0 --out build/dac/chain_CORNER`, schematic: 0 of 69 judged reads wrong at tt, ss_cold and ff_hot).

## 5 Failures met with the foot buffer

### 5.1 Mirror headroom

With a pfet_01v8 mirror at 0.25 uA/um the diode node sat at 0.455 V at ss_cold on a 1.62 V rail, which left the FOOT-side input device 0.2 V, and 0.07 V on a 1.49 V rail. A pfet_01v8_lvt mirror at the same density needs about 0.74 V at ss_cold and leaves 0.36 V at a 1.49 V rail with REP at 0.95 V.

### 5.2 Nulling resistor

With the nulling resistor near 1/gm of the sink (about 13 kohm) and 0.45 pF, the phase margin was 46 to 51 degrees at a 5.5 MHz crossover, because the pole at FOOT sits near 16 MHz. About 60 kohm moves the zero onto that pole and gives 68 to 80 degrees with the crossover at 7 to 10 MHz.

### 5.3 Systematic offset

The lvt mirror puts the diode node 0.5 to 1.1 V above the output node, which sits at the sink's VGS. With the input pair at L=2 FOOT - REP was -6.4 mV at tt and -11.3 mV at ff_hot. L=4 brings it to -5.1 and -9.5 mV. A mirror with matched drains would need either the pfet_01v8 diode, which fails 5.1, or a cascode, for which there is no headroom at ss_cold. The offset is a fixed part of the trimmed error and moves the trimmed code by about 3 LSB.

### 5.4 Droop of VQ

The first VQ was 200 kohm into 5 pF. A 0 to 63 step draws about 0.9 pC from it, not 0.1 to 0.3 pC, because every line that rises charges up to 64 gates. VQ drooped by 185 mV and recovered with a 1 us time constant, and at ss_cold a 63 to 16 step left THR - REP 16 mV high after 400 ns. 25 kohm into 20 pF keeps the droop near 60 mV and the same step within 0.3 mV of its final value after 400 ns.

### 5.5 Foot switches on VQ

With the TRIM drivers also on VQ, the search reads at ss_cold stood 0.6 to 1.1 mV high. The foot switches carry Idac, about 80 ohm each at ss_cold, so their drop follows their gate drive, and every code step lowered it for a microsecond. The TRIM drivers now have their own VT, which only moves at the start and end of the search.

### 5.6 Threshold level taken as an average

The trim bench first took the threshold at the trimmed reads as the average of THR - REP over the read window. That average includes the dip of THR for a few nanoseconds after each decision and reads about 1 mV below the value at the sampling instants, so every search read looked about 1 mV high. The bench now samples THR - REP and FOOT - REP at the same instants as the search samples.

### 5.7 Stale co-simulation module

A bench run does not rebuild build/rtl/trim_search.vvp, so the first runs after the read delay changed still searched with 4 cycles. `make rtl_cosim` must run after every change to trim_search.sv.

### 5.8 Ripple window during filter settling

The sampled DET - THR was first taken over the filter settling time of the search (1.95 to 3.55 us at code 29). DET was still rising there by 6.7 mV at tt, so the figure measured settling, not ripple. The window now lies after the search, at the trimmed code.

## 6 Open items of the foot buffer

The following items were measured and are not yet met or not yet judged.

| Item | Measured |
|---|---|
| thr_settling_mv at most 0.75 mV with margin | tt 0.69 mV, ss_cold 0.54 mV, ff_hot 0.96 mV. At ff_hot a 0 to 63 step droops VQ by about 100 mV, which recovers with a time constant near 400 ns, and THR - FOOT follows VQ by about 20 mV/V at code 63, so THR - REP still moves by about 0.1 mV every 50 ns at the read (scratch copy of the reference_loop bench with a code step, plain ngspice). A larger VQ capacitor or a lower VQ resistance would trade against the rail ripple of the next row |
| rep_drift_mv as DET - REP at zero ripple | the trim bench runs at 30 mVpp through the search, so it prints the drift of REP alone; a zero-ripple run of the search span would double its length |
| Rail to THR - REP | 0.021 to 0.027 V/V from 5 to 50 MHz, against 0.14 to 0.17 V/V before; 200 kohm into 5 pF gave 0.013 to 0.017 V/V but drooped as in 5.4 |
| FOOT - REP within a few mV | -1.5 to -9.5 mV over the corners; trimmed, but it varies with the rail by several mV |

## 7 Input pair on an nfet mirror

The former input stage's drains sat 0.3 to 1.0 V apart, with the rail between them, so its offset moved 2.6 to 2.9 mV over the rail and moved the trimmed trip by about 0.6 mVpp between 1.62 and 1.98 V (design note on rail tracking, section 7). The pfet_01v8_lvt pair on an nfet_01v8 mirror puts both drains at an nfet gate level: the mirror diode's, at 1 uA on 2/1, and the sink's, at Idac on 20/0.5, within 30 mV of each other at every corner. A rail step then moves only the tail current, which both sides share. A 10/4 pair needed 0.75 V of VSG at ss, -40 C and left the tail 57 mV at 1.62 V, so the pair is 40/1, the same gate area for matching, which leaves the tail 0.21 V there (schematic operating point).

The following table gives the buffer's figures (schematic, commit 94cd795). The phase margin and crossover come from `signoff sim signoff/gotripplecheck.toml reference_loop --corner CORNER`, the others from the threshold_ripple bench at the same corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Buffer phase margin, worst case (deg) | 89.5 | 96.7 | 80.7 |
| Buffer crossover (MHz) | 6.2 to 6.3 | 6.4 to 6.6 | 5.8 to 5.9 |
| Reference loop phase margin (deg) | 73.6 | 71.3 | 75.1 |
| FOOT - REP at a 1.62 V rail (mV) | -0.20 | -0.20 | -0.33 |
| FOOT - REP at a 1.98 V rail (mV) | -0.32 | -0.34 | -0.46 |
| FOOT - REP at 250 mVpp, 20.625 MHz, mean (mV) | -0.39 | -0.33 | -0.57 |
| Shift of that mean from 0 mVpp (mV) | -0.13 | -0.13 | -0.10 |
| Rail to THR - REP, worst from 5 to 50 MHz (V/V) | 0.030 | 0.031 | 0.032 |
| Rail to FOOT - REP, worst from 5 to 50 MHz (V/V) | 0.013 | 0.012 | 0.017 |

At the crossing corners (crossing record, section 7, same commit, schematic buffer) the buffer's phase margin is 81.5 to 88.7 degrees and its crossover falls to 4.7 to 4.8 MHz at ss, 125 C, 1.62 V. The offset no longer cancels part of the code drivers' rail ripple, so the rail reaches THR - REP about 40 % more than before (0.030 against 0.021 V/V at tt). At 30 mVpp that is under 1 mV peak on THR - REP, which the mission and trim reads include. The random offset is larger, because the kit's pfet_01v8_lvt matches about half as well as nfet_01v8_lvt: FOOT - REP has 4.6 mV sigma against 2.5 mV before (threshold_ripple bench, 12 fixed-seed samples at tt, commits e115f2b and 2cc0c3b). The trim takes it up, and three sigma is about 4.6 codes. An 80/2 pair on a 4/2 mirror gave 2.1 mV but raised the slow die's trip at 125 C, 1.62 V (attempts on the mission-mode trip, attempt 5). The systematic offset is now -0.2 to -0.6 mV, about 4 mV above the former one, which accounts for about 1.5 codes of the fall of the trimmed codes (mission bench: tt 26, ss 30 and ff 23 against 29, 32 and 26 before, together with the amplifier changes of the same commit).
