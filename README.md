# gotripplecheck

gotripplecheck is an on-die supply-ripple monitor for the regulated 1.8 V rail of a SKY130 power-management chip with an integrated buck. The rail is both its supply and its input. A MIM capacitor couples the rail into two PMOS-input gain stages, a full-wave MOS rectifier running between weak and strong inversion turns the amplified ripple into a current that grows with the square of its amplitude, and a current-division mirror filter makes a DC level (DET). A matched zero-signal replica gives the baseline (REP). A unity-gain buffer holds the foot of a 6-bit resistor string (FOOT) at REP and sinks the string current, so the string gives the threshold (THR) without loading the replica, and a StrongARM latch compares DET with THR on every rising edge of the 20 MHz clock. FAIL is high while the ripple is above the threshold. The low range covers 10 to 50 mVpp and the high range, with a 5:1 capacitive attenuator switched in, 50 to 250 mVpp, from 5 to 50 MHz. A binary search (trim_search) trims the trip point to 30 mVpp at production test, and a stored code can be loaded back in the field.

```
 VDD rail ──Cc──┬─ input_network ── amplifier ──AC── detector (signal) ── DET ─────────────┐
   (input and   │   RANGE: Catt    stage 1 ─AC─ stage 2   rectifier, mirror 1:5,            │  latch_comparator ── FAIL
    supply)     │                                        diode ‖ Cf, R2 C2                 │        │ CLK
                │            VR ── detector (replica) ── REP ── buffer ── FOOT ── dac_string ── THR┘
 IBIAS ── bias_tree ── mirrored currents, SETTLE   VREF ── dac_reference ── Idac, buffer     │ CODE[5:0], TRIM
```

The analog core (sense_core: input network, amplifier, both detectors and their bias generators) is drawn by a Magic script and simulated extracted in every bench of the whole chain. The other blocks are schematics.

## 1 Results

Every figure below is a schematic figure (no layout is drawn yet). Each comes from one whole `signoff run signoff/gotripplecheck.toml` made by `bash .ci/run` on a clean clone, with every analog block as transistors, which ended SIGNOFF OPEN. The following table gives each row at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| slope_low (mV/mVpp) | 3.0 to 5.5 | 4.29 | 3.84 | 4.59 | met |
| slope_high (mV/mVpp) | 0.6 to 1.1 | 0.865 | 0.831 | 0.926 | met |
| linearity_low (% FS) | at most 5 | 4.25 | | | met |
| linearity_high (% FS) | at most 5 | 4.78 | | | met |
| flatness_low (dB) | -3 to 3 | -0.73 | -2.43 | 0.06 | met |
| flatness_high (dB) | -3 to 3 | -0.44 | -0.34 | 0.05 | met |
| bandwidth_100, stretch (dB) | -3 to 3 | -3.54 | -5.15 | -3.71 | missed, gates nothing |
| detect_time (ns) | at most 1000 | 350 | 400 | 300 | met |
| trim (wrong reads) | 0 | 0 | 8 | 0 | pending at ss_cold |
| trim_mismatch, 6 samples at tt (wrong reads) | 0 | 0 in each | | | met |
| untrimmed_error, stretch (mVpp) | none | 0.48 | -1.60 | 1.61 | printed |
| trim_tight, stretch (wrong reads) | 0 | 9 | 15 | 6 | missed, gates nothing |
| function_typ (wrong reads) | 0 | 0 | | | met |
| function (wrong reads) | 0 | 0 | 10 | 0 | pending at ss_cold |
| power (mW) | at most 1.2 | 0.785 | | | met |
| reference_stability (deg) | at least 60 | 80.9 | 77.3 | 83.4 | met |
| logic_bench (failures) | 0 | 0 | | | met |
| logic_reset (unknown outputs) | 0 | 0 | | | met |
| model_agreement | at most 5 % FS | | | | pending, model not built |
| logic_route, logic_setup, logic_hold | 0, at least 0 | | | | pending, flow not run |

The two planted faults (range switch polarity, search keeping a bit on a pass read) were each caught in the same run. The reasons for every open item are in signoff/pending.

## 2 Use

Two commands do all the set-up on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout, the sky130A PDK under $PDK_ROOT and the `signoff` command installed):

| Command | What it does |
|---|---|
| `make typ` | builds the trim search for co-simulation and the sense_core layout, and runs the transfer and trim benches at tt (the transfer, linearity and detection rows) |
| `bash .ci/run` | installs the Python packages it needs, builds everything from source, runs the pytest cases, runs `signoff run` whole on signoff/gotripplecheck.toml and signoff/sense_core.toml, and prints signoff/pending |

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification from the project's own benches, and the drawn core's DRC, LVS and extraction. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of rows not yet met and parts not yet built.

The following table lists the other targets.

| Target | What it does |
|---|---|
| `make layout` | draws sense_core into build/layout/sense_core.gds (never committed) |
| `make crossings` | each block's shortest bench at the crossing corners (doc/crossings.rst) |
| `make mismatch` | the trim bench over 24 fixed-seed mismatch samples at tt, written to doc/mismatch.rst |
| `make tables` | the sizing tables in tables/ (gm/ID, gm/gds, fT and VGS against ID/W, comparator delay) at each corner |
| `make trim_logic` | the trim search's Icarus testbench and reset test |
| `make test` | the pytest cases of the measurement code |

Note that `make layout` rewrites the GDS that a running `signoff` reads, so it must not run beside one.

## 3 Contents

The following table lists where each part lies.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell gotripplecheck.sp |
| layout/ | the Magic script that draws sense_core, and its plot |
| benches/ | ngspice testbenches, their shared fixture, and measure.py, which turns what a bench prints into figures |
| rtl/ | trim_search.sv, its testbench and reset test |
| tables/ | sizing sweep decks, their generator and the generated tables |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| scripts/ | the trim logic runner, the crossing runs, and the generators of the mismatch record and the results table |
| tests/ | pytest cases, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review table, changes to the plan, crossings, mismatch record, run time, design notes |
