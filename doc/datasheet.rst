.. ------------------------------------------------------------------------------
.. datasheet.rst : gotripplecheck supply-ripple monitor datasheet
.. ------------------------------------------------------------------------------

gotripplecheck supply-ripple monitor
====================================

gotripplecheck watches the ripple on the regulated 1.8 V rail of a SKY130
power-management chip with an integrated buck.  The rail is both its supply
and its input.  It senses 10 to 50 mVpp on its low range and 50 to 250 mVpp on
its high range, from 5 to 50 MHz, and gives a pass/fail read on every cycle
of a 20 MHz clock against a threshold trimmed to 30 mVpp.

1 Function
----------

A MIM capacitor (Cc) couples the rail into gate A of the first PMOS
differential pair, while gate B sits at the same low bias through a matched
res_high_po.  On the high range a second capacitor (Catt) is switched onto
gate A, which makes a 5:1 capacitive attenuator, so both ranges drive the
rectifier alike.  Two PMOS-input stages with diode-connected nfet_01v8_lvt
loads, the second AC-coupled from the first and re-biased low, raise the
ripple by about 16 at 20 MHz.  A full-wave MOS rectifier, an NMOS pair into a
diode-connected PMOS, runs between weak and strong inversion, so its current
grows close to the square of the drive.  A 5:2 current-division mirror feeds
a filter diode with a MIM capacitor and a second R2 C2 pole, which gives the
detector output DET.  A matched replica of rectifier and filter at zero drive
gives the baseline REP.

A unity-gain buffer holds the foot of a 6-bit res_high_po string (FOOT) at REP
and sinks the string current, which the DAC reference sets from VREF across
matched res_high_po (3 mV a code).  The string gives the threshold THR, and a
StrongARM latch compares DET with THR on every rising clock edge.  FAIL is
high while the ripple is above the threshold.  Every bias is mirrored from the
bench current IBIAS.  The trim search (trim_search, SystemVerilog) finds the
code at which a 30 mVpp reference ripple flips the comparator.

The block diagram is shown below.

.. code-block:: text

    VDD rail --Cc--+-- input_network --- amplifier ---AC--- detector (signal) --- DET ---+
                   |   RANGE: Catt        stage 1 -AC- stage 2  rectifier, 5:2 mirror,    |
                   |                                            diode || Cf, R2 C2        +-- latch_comparator -- FAIL
                   |         VR --- detector (replica) --- REP --- buffer --- FOOT        |        CLK
                   |                                                   dac_string --- THR-+
    IBIAS -- bias_tree -- mirrored currents, SETTLE    VREF -- dac_reference -- Idac, buffer
                                                                 CODE[5:0], TRIM <- trim_search <- FAIL

The blocks and their files are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - sense_core
     - cells/sense_core.sp (drawn by layout/sense_core.tcl)
     - input network, amplifier, signal and replica detectors, VB1, VB2, VPLATE and VR generators
   * - bias_tree
     - cells/bias_tree.sp
     - mirrors of IBIAS, enable and SETTLE timer
   * - dac_reference
     - cells/dac_reference.sp
     - Idac from VREF, threshold buffer (FOOT at REP)
   * - dac_string
     - cells/dac_string.sp
     - 6-bit string, code and TRIM drivers on quiet supplies
   * - latch_comparator
     - cells/latch_comparator.sp
     - StrongARM latch with kickback cancellation and output latch
   * - trim_search
     - rtl/trim_search.sv
     - binary search of the trim code and load of a stored code

2 Pins
------

The top cell (cells/gotripplecheck.sp) has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply, input
     - regulated rail, 1.62 to 1.98 V, and the ripple that is sensed
   * - VSS
     - supply
     - ground
   * - IBIAS
     - input
     - bias current, 10 uA into the pin
   * - VREF
     - input
     - reference voltage for the DAC current, 0.600 V
   * - EN
     - input
     - enable, active high
   * - RANGE
     - input
     - low for 10 to 50 mVpp, high for 50 to 250 mVpp
   * - CLK
     - input
     - comparator clock, 20 MHz
   * - CODE5 to CODE0
     - input
     - threshold code, 3 mV of DET - REP a code, from trim_search
   * - TRIM
     - input
     - high during the search, raises the threshold by half a code
   * - FAIL
     - output
     - high when the ripple is above the threshold; valid from 10 ns after a rising CLK edge to the next rising edge; held low while EN is low

FAIL is held low while EN is low, and a low FAIL reads as pass.  The host
must therefore qualify FAIL with EN.  The power bench reads FAIL before
each of 20 rising CLK edges with EN low and 30 mVpp on the rail, at every
corner (row fail_disabled).

The trim search has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the comparator clock
   * - rst_n
     - input
     - asynchronous reset, active low; CODE returns to 29
   * - start
     - input
     - a rising edge starts a search
   * - load
     - input
     - copies stored_code into code, with TRIM low
   * - stored_code[5:0]
     - input
     - the trimmed code from the chip's non-volatile trim store
   * - fail
     - input
     - FAIL of the monitor, captured on the falling clock edge
   * - code[5:0]
     - output
     - CODE5 to CODE0 of the monitor
   * - trim
     - output
     - TRIM of the monitor
   * - done
     - output
     - high once a search or a load has finished
   * - out_of_range
     - output
     - high when code 63 still fails

3 Operating conditions
----------------------

The monitor is specified over the conditions below.  The three corners of
sign-off are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 125 C, low R and C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - IBIAS
     -
     - 10
     -
     - uA
   * - VREF
     -
     - 0.600
     -
     - V
   * - CLK
     -
     - 20
     -
     - MHz
   * - Ripple frequency
     - 5
     -
     - 50
     - MHz
   * - Ripple, low range
     - 10
     -
     - 50
     - mVpp
   * - Ripple, high range
     - 50
     -
     - 250
     - mVpp

4 Electrical characteristics
----------------------------

The following table gives every row of the specification and the
project's own rows at every corner, from the whole ``signoff run`` of both
configurations that ``.ci/run`` made on a clean clone at commit f2ea154
(38.8 minutes on 8 cores, 218.3 CPU minutes).  The chain configuration
ended SIGNOFF OPEN with overload_recovery on the pending list, and
sense_core ended SIGNOFF PASS.  The Simulated column
says what each figure was simulated on: sense_core extracted from its
layout and the other blocks as schematics, the schematics alone, the model,
or the logic.  The flatness, start_up, crossing and transfer benches run
bias_tree and sense_core alone with the comparator and buffer gates as
loads.  Sign-off's own netlist label (Netlist) reads schematic for every
figure of the chain configuration, because four of its five blocks stay
schematics.  A corner with several values (the crossings of temperature
and supply, the mismatch samples) shows their range.  Stretch rows gate
nothing, and bandwidth_100 is missed.

Every figure was read once its circuit had settled, and each bench prints
its check: two successive 0.4 us means of DET - REP that agree within
0.2 % (flatness, start_up) or within the larger of 0.2 % and 0.1 mV
(transfer, crossing, core_output), and in the trim bench the 28 and 32 mVpp
levels and the zero-ripple level before the detection step within 1 mV.
DET - REP is within 1 % of its settled level 3 us after EN at every corner
(row start_up), so reads are valid from 3 us after EN.  The untrimmed error
is taken from the search's reads (the codes that read pass and fail at
30 mVpp and the local slope between 28 and 32 mVpp), so it holds the
comparator's offset in the chip's THR network (-2.0, -1.9 and -0.5 mV
at tt, ss_cold and ff_hot from the same reads, each the middle of two reads
one code apart).

.. Generated by scripts/results_table.py from sign-off's spec records; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Simulated
     - Netlist
     - Status
   * - slope_low
     - 3 to 5.5
     - mV/mVpp
     - 3.972
     - 4.108
     - 3.816
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - slope_high
     - 0.6 to 1.1
     - mV/mVpp
     - 0.8481
     - 0.8663
     - 0.8498
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - crossing_slope
     - 3 to 5.5
     - mV/mVpp
     - 3.689 to 4.282 (4 runs)
     - 4.053 to 4.672 (4 runs)
     - 3.314 to 3.776 (4 runs)
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - linearity_low
     - at most 5
     - % FS
     - 3.767
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - linearity_high
     - at most 5
     - % FS
     - 3.36
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - flatness_low
     - -3 to 3
     - dB
     - -0.3008
     - -0.05845
     - -1.145
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - flatness_high
     - -3 to 3
     - dB
     - 0.6581
     - 0.626
     - 0.8039
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - bandwidth_100 (stretch)
     - -3 to 3
     - dB
     - -3.043
     - -1.38
     - -5.809
     - extracted sense_core, other blocks schematic
     - schematic
     - missed on the schematic (stretch)
   * - detect_time
     - at most 1000
     - ns
     - 350
     - 350
     - 350
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - trim
     - at most 0
     - reads
     - 0
     - 0
     - 0
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - trim_mismatch
     - at most 0
     - reads
     - 0 to 0 (6 runs)
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - untrimmed_error (stretch)
     - none
     - mVpp
     - 1.479
     - -0.6921
     - 3.78
     - extracted sense_core, other blocks schematic
     - schematic
     - measured on the schematic (stretch)
   * - trim_tight (stretch)
     - at most 0
     - reads
     - 0
     - 0
     - 0
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic (stretch)
   * - function_typ
     - at most 0
     - reads
     - 0
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - function
     - at most 0
     - reads
     - 0
     - 0
     - 0
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - power
     - at most 1.2
     - mW
     - 1.001
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - reference_stability
     - at least 60
     - deg
     - 73.63
     - 71.32
     - 75.07
     - schematic
     - schematic
     - met on the schematic
   * - model_agreement
     - at most 5
     - % FS
     - 1.729
     - 2.529
     - 1.145
     - model
     - schematic
     - met on the schematic
   * - logic_bench
     - at most 0
     - failures
     - 0
     - 
     - 
     - logic
     - configured
     - met
   * - logic_reset
     - at most 0
     - outputs
     - 0
     - 
     - 
     - logic
     - configured
     - met
   * - logic_route
     - at most 0
     - violations
     - 0
     - 
     - 
     - logic
     - configured
     - met
   * - logic_setup
     - at least 0
     - ns
     - 13.68
     - 
     - 
     - logic
     - configured
     - met
   * - logic_hold
     - at least 0
     - ns
     - 0.138
     - 
     - 
     - logic
     - configured
     - met
   * - buffer_stability
     - at least 60
     - deg
     - 89.54
     - 96.65
     - 80.72
     - schematic
     - schematic
     - met on the schematic
   * - start_up
     - at most 1
     - %
     - 0.2798
     - 0.6261
     - 0.2229
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - start_up_gates
     - at most 2
     - mV
     - 0.476
     - 0.492
     - 0.442
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - mission_trim
     - at most 0
     - reads
     - 0
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - mission_drift
     - at most 2
     - mVpp
     - 1.426
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - mission_slow_round_up
     - at most 0
     - reads
     - 
     - 0
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - mission_trip_error (stretch)
     - at most 1
     - mVpp
     - 1.365
     - 
     - 
     - extracted sense_core, other blocks schematic
     - schematic
     - missed on the schematic (stretch)
   * - fail_disabled
     - at most 0
     - reads
     - 0
     - 0
     - 0
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - range_recovery
     - at most 1500
     - ns
     - 0
     - 0
     - 0
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic
   * - overload_recovery
     - at most 1500
     - ns
     - 1450
     - 2100
     - 1050
     - extracted sense_core, other blocks schematic
     - schematic
     - missed on the schematic
   * - range_false_reads (stretch)
     - at most 0
     - reads
     - 0
     - 0
     - 0
     - extracted sense_core, other blocks schematic
     - schematic
     - met on the schematic (stretch)
   * - core_output
     - 53 to 116
     - mV
     - 91.97
     - 101.1
     - 82.53
     - extracted sense_core, other blocks schematic
     - layout
     - met

5 Model
-------

The model (model/) describes the chain by its equations, and the model
bench fits every parameter to short block runs of bias_tree, the extracted
sense_core and latch_comparator at the corner it runs at:

- the attenuator from the AC response at gate A on both ranges, as the
  divider of Cc against Cp, the re-bias conductance and, on the high range,
  Catt behind the range switch;
- each gain stage and coupling network from the AC response at its output;
- the tanh compression from the RMS drive at the rectifier gates at 30 and
  50 mVpp (low range) and 150 and 250 mVpp (high range);
- the rectifier's EKV law from a DC sweep of a forced drive at its gates,
  and the filter diode's EKV law from current added at the filter node;
- the two filter poles from a step of the forced drive;
- the replica offset from DET - REP at zero drive;
- the comparator offset from two slow input ramps, and its noise;
- the noise of amplifier, rectifier and filter from .noise.

A ripple waveform is carried through the complex gain harmonic by harmonic,
compressed, rectified and averaged, and the filter diode's law turns the
mean current into DET - REP.  The bench then runs a settled transistor
transfer of the same netlist and prints model_agreement, the largest
difference at the five amplitudes of each range in percent of the
transistors' top output.  Every figure that the model prints is a model
figure, although sign-off lists model_agreement as schematic (section 4).

The following table gives the comparison at each corner, from the CI run of commit c32eda8 (figures labelled model), which was not made again for this circuit.  The CI run of commit f3591df gives model_agreement 2.05, 2.84 and 1.34 % FS at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - model_agreement (limit at most 5)
     - % FS
     - 2.02
     - 2.87
     - 1.64
   * - Slope of the model, low range
     - mV/mVpp
     - 4.29
     - 4.19
     - 4.42
   * - Slope of the model, high range
     - mV/mVpp
     - 0.899
     - 0.867
     - 0.952
   * - Gain, rail to rectifier gates, 20 MHz
     - V/V
     - 15.46
     - 15.62
     - 15.92
   * - Comparator offset
     - mV
     - 0.49
     - 0.16
     - 0.71
   * - Noise at the comparator input (estimate)
     - mV rms
     - 0.37
     - 0.29
     - 0.49

The model reads within 1.6 to 2.9 % of full scale of the transistors at
every corner.  The model's comparator offset is fitted from slow ramps of
DET about THR with the chip's own THR network (dac_reference and dac_string
at code 29, TRIM low, the detector's 2.5 pF second pole on DET and REP),
which gives +0.2 to +0.7 mV.  The trim bench's search reads bracket the
trip in the running chip within one code, at +0.1, -2.9 and -0.2 mV, with
ripple on the rail and TRIM high.  They agree with the ramps within that
bracket at tt and ff_hot, and lie 3.1 mV lower at ss_cold, which is not yet
separated.  These figures and the plots below come from the core of
commit c32eda8.  The model records were made again from the model bench
runs on the circuit of commit 0b97f91 (before the mission-drift changes, 11 of its 12
mismatch samples, one failing its law sweep), but the plots were not
drawn again.

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.  It is 0.37 mV rms at tt,
0.29 mV at ss_cold and 0.49 mV at ff_hot (commit c32eda8) at the comparator input, or about
0.07 to 0.12 mVpp of ripple at 30 mVpp.

Records too long for CI come from the model (`make model-records`, doc/model_records.rst
and the CSV files in doc/model/).  The following plots show the transfer of
both ranges at 20 MHz (lines, model) with the transistor points of the
model bench, and the flatness from 1 to 200 MHz (lines, model) with the
transistor figures of the flatness bench (marks).  The model lines and the
transfer plot's points come from the model records of commit 0b97f91,
before the mission-drift changes, and the flatness marks from the CI run
of commit f2ea154 (extracted core).

.. image:: plots/transfer.png

.. image:: plots/flatness.png

The trim search run on the tt model over 10,000 mismatch draws (seed
20261224) with the sigmas of 11 mismatch samples of the block runs leaves
the trimmed trip within -0.60 to +0.57 mVpp of 30 mVpp (model records of
the circuit of commit 0b97f91, before the mission-drift changes).  That
spread is the trim's quantisation and the noise estimate, because the
search absorbs every offset it is given.  The threshold buffer's and the
DAC's offsets are not in the model.  The trim bench's transistor record
(doc/mismatch.rst, extracted core, the trim bench of ``make mismatch``
over its 24 fixed-seed samples at commit f2ea154, run seven at a time) has no wrong read at 28, 29, 31 or 32 mVpp in any
sample, trim codes 19 to 31, an untrimmed error of -1.33 to +7.55 mVpp
(sigma 2.40 mVpp) and a trimmed trip of 29.12 to 31.21 mVpp (sigma
0.62 mVpp), read from each sample's settled 28 and 32 mVpp levels with the
comparator's offset left out.  The untrimmed spread is wider than on the
circuit before the mission-drift changes (sigma 1.97 mVpp over 10
samples), because the threshold buffer's random offset grew (design note
on the DAC, section 7).

.. image:: plots/trip_spread.png

A triangular buck ripple reads lower than a sine of the same peak-to-peak
value, because the detector follows the mean square of its drive: about
two thirds at the bottom of each range, rising to about 0.73 to 0.77 at the
top as the amplifier compresses (model, doc/model_records.rst).  No
transistor run checks this yet.

.. image:: plots/waveform.png

6 Trim
------

The trip point is trimmed at production test with a 30 mVpp reference
ripple on VDD, on the low range.  trim_search finds the smallest code at
which a read at 30 mVpp passes, with TRIM high, which raises the threshold
by half a code during the search, so that the final code rounds to the
nearest.  The steps are as follows.

1. Assert EN with RANGE low, and wait for start-up: DET - REP is within
   1 % of its settled level 3 us after EN at every corner (row start_up,
   section 4).
2. Apply 30 mVpp of ripple to VDD through the tester's source, with the
   waveform and frequency that the rail will carry in use.  The trip holds
   for that ripple.  A code trimmed with a sine trips higher for a
   triangular ripple (section 5): trimmed on a 20 MHz sine, the tt die
   trips at about 37 mVpp of a 20 MHz triangle (model records, triangular
   against sine ripple, made at commit e69e9ef on the circuit before the
   mission-drift changes, model figure).  At other frequencies the trip
   moves with the flatness of section 4.
3. Raise start.  TRIM rises and the filter settles for 40 cycles.
4. The search applies each trial code MSB first and reads FAIL 8 cycles
   after it, on the falling clock edge, so each bit takes 9 cycles.
5. done rises with the final code and TRIM low, 94 cycles (4.7 us at
   20 MHz) after TRIM rose.  out_of_range flags a reference that code 63
   still fails.
6. Store code in the chip's non-volatile trim store.  In the field, load
   copies the stored code back into code after a reset.

The following table gives the search's timing at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Time
   * - start seen to TRIM high
     - 1
     - 50 ns
   * - filter settling with TRIM high
     - 40
     - 2.0 us
   * - each bit, code step to its read
     - 9
     - 450 ns
   * - whole search, TRIM high to done
     - 94
     - 4.7 us
   * - extra read of code 0, when every trial passed
     - 9
     - 450 ns

The search was run in the transistor-level trim bench at every corner and
over mismatch (rows trim, trim_mismatch and trim_tight in section 4).  Its
Icarus testbench and reset test are the rows logic_bench and logic_reset.
The stock OpenROAD flow (sky130hd, Liberty corners ss_100C_1v60 and
ff_n40C_1v95, 5 % derate) routes it into 245 cells and 5,012 um2 of die
area.  It has no routing violation, and its worst slacks are 13.68 ns for
setup (the release of rst_n into the falling-edge FAIL register, at the slow
corner) and 0.138 ns for hold (at the fast corner), from the same CI run.

Four faults are planted as patches applied to a copy, and every one was
caught in that run: the range switches driven from the inverted RANGE
(function_typ), the signal detector's mirror drawn with twice the replica's
units (core_output of sense_core, 207 to 244 mV against at most 116 mV), a
common-centroid rectifier unit wired to the other side (LVS of sense_core),
and a search that keeps a bit on a pass read (logic_bench).  With the mirror slip the model bench's replica offset moves
from 0.0 to 101.6 mV at tt, and its model_agreement from 2.8 to 5.7 % FS
(a run of the model bench on a patched copy of the third milestone's core,
not part of CI and not made again).

7 Mission mode
--------------

In the field the stored code is loaded through trim_search's load input,
with TRIM low, at whatever temperature and rail level the chip has.  The
mission bench trims once at 27 C and 1.8 V and reads the stored code and
the next one up at that point, which gives the trip where the code was
found and one code's step.  It then loads the stored code and reads 28 and
32 mVpp at 20.625 MHz on the low range at -40 and 125 C and 1.62 and
1.98 V.  Each level is held 2 us and its last 0.8 us is judged, and the
trip is interpolated between the settled 28 and 32 mVpp levels of
DET - REP, so it leaves the comparator's offset out while the reads hold
it.  The drift of a point is its trip less the trim point's, with the
same code.  The tt die runs in CI (rows mission_trim and mission_drift),
and the ss and ff dies, each trimmed at its own 27 C and 1.8 V, are run
by ``make crossings``.  The following table gives the trip and drift in
mVpp after one trim (mission bench, commit e115f2b, extracted core).

.. list-table::
   :header-rows: 1

   * - Die
     - Code
     - Trim point
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 125 C, 1.62 V
     - 125 C, 1.98 V
     - Step
     - Drift plus half a code
   * - tt
     - 27
     - 30.50
     - 30.64 (+0.15)
     - 29.43 (-1.07)
     - 31.36 (+0.87)
     - 29.67 (-0.83)
     - 0.72
     - 1.43
   * - ss
     - 30
     - 30.14
     - 30.49 (+0.34)
     - 29.09 (-1.06)
     - 31.20 (+1.05)
     - 29.67 (-0.48)
     - 0.66
     - 1.39
   * - ff
     - 23
     - 30.16
     - 30.07 (-0.09)
     - 29.03 (-1.13)
     - 30.97 (+0.81)
     - 29.47 (-0.69)
     - 0.81
     - 1.54

No read is wrong at any point on any die.  Which of the two codes beside
the crossing a die stores depends on the search's rounding and on the
comparator's offset (the tt die's search above ended at code 27, which
trips 0.50 mVpp above 30 mVpp), so the mission_slow bench (row
mission_slow_round_up, in CI) trims the ss die, loads the code that rounds
up and the next one up, and reads both at 125 C and 1.62 V, where the
trip rises most.  Code 30 trips at 31.20 mVpp there and code 31 at
31.83 mVpp, and every read is right.  With the largest drift, 1.13 mVpp
on the ff die from 1.8 to 1.98 V at -40 C, and its 0.81 mVpp step, a code
a whole step from the crossing still reads right at every point.  The
trip stays within the aimed 1 mVpp (stretch row mission_trip_error) on
the ff die only, with 1.36 and 1.20 mVpp at the worst points of the tt
and ss dies.  What is left is the fall of the trip from 1.8 to 1.98 V,
about 1.1 mVpp on every die, which is the output conductance of the two
amplifier pairs (design note on rail tracking, section 7).

8 Range changes and overload
----------------------------

RANGE may change with ripple present.  When the high-range switch opens,
Catt keeps its share of the ripple at that instant and gate A steps by
about -0.76 of the instantaneous ripple, which decays with about 0.37 us.
The chain bench switches from high to low on a ripple peak at 250 mVpp
(every read fails) and at 20 mVpp with the default code (every read
passes), and from low to high at 20 mVpp.  No read after either change was
false at any corner (row range_recovery, CI run of commit f2ea154).

After an overload of the low range, DET falls back with the filter's slow
pole.  Following a 1.5 us overload at 250 mVpp, reads at 28 mVpp, the
highest level that must pass, are false for 1450 ns at tt, 1050 ns at
ff_hot and 2100 ns at ss_cold (CI run of commit f2ea154), against the
1500 ns of row overload_recovery.  Reads at 20 mVpp are right at once.
The recovery at ss_cold is on the pending list.

9 Power
-------

The following table gives the rail power at 30 mVpp and 20 MHz with CLK
running, with EN high (1.6 us after EN rises) and with EN low (the
settled disabled state, read from the operating point), from the power
bench on the extracted core.  The limit of 1.2 mW applies at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN high (mW)
     - EN low (uW)
   * - tt
     - 1.001
     - 0.028
   * - ss_cold
     - 0.872
     - 0.024
   * - ff_hot
     - 1.137
     - 8.32

The figures come from the CI run of commit f2ea154.  At tt the monitor
draws 556 uA.  At the crossings it draws 0.862 to 1.139 mW (crossing
record, section 7).

While EN is low every bias branch is off and FAIL is held low.  After EN
falls, the rail power decays towards the disabled figure roughly as 1/t
over tens of microseconds (design note on amplifier headroom, section 7.2).

10 Layout
---------

The analog core (sense_core: input network, amplifier, both detectors and
their bias generators) is drawn by layout/sense_core.tcl with Magic's device
generators, from explicit tables of units, rows, tracks and columns.  The
rows follow the signal from the input network at the bottom through both
stages and the rectifier to the detector mirrors and filters at the top, so
each coupling node runs only to its neighbour row.  Every matched pair is
split into units and placed common centroid or interdigitated with dummies,
side A and the signal detector on the left, side B and the replica on the
mirrored tracks on the right.  Each detector's output units sit at the
centroid of its own diode's units, and no capacitor plate lies over the
detector rows.  The Catt plate generator has its own row below the input
network.  The MIM capacitors stand in two columns beside the rows,
with metal4 over each top plate only on its contact pad.  The core measures
74,897 um2 (219.3 by 341.5 um), over the plan's 0.07 mm2 (pending:
core_area), passes Magic and KLayout DRC with zero errors and netgen LVS,
and its extracted netlist (capacitance only, 2,940 fF of wiring in 749
capacitors, CI run of commit f2ea154) is
simulated in every bench that reaches it.  The other blocks (bias_tree,
dac_reference, dac_string, latch_comparator) are not drawn, so the area of
the whole IP is not yet known.

.. image:: plots/sense_core_layout.png

11 Open items
-------------

Every locked row of the specification is met at every corner it names.  The
following items stay open on signoff/pending, each a project row, outside
the locked corners or beyond the specification.

- After a 1.5 us overload of the low range at 250 mVpp, reads at 28 mVpp
  stay false for 2100 ns at ss_cold against 1500 ns (row
  overload_recovery, section 8).
- The stored code's trip stays 1.36 and 1.20 mVpp from 30 mVpp at its
  worst point on the tt and ss dies, against the aimed 1 mVpp, which the
  ff die meets (section 7).
- Linearity at ff_hot reads 5.11 and 4.59 % against the 4 % design target,
  while the 5 % limit applies at tt.
- At ss, 125 C, 1.62 V the coupled gates and Catt plates are 3.8 mV from
  their final level 1.5 us after EN, and DET - REP is 1.99 % from its
  settled level 3 us after EN (4.6 mV and 1.72 % at ff, 125 C, 1.98 V
  with high R and C), against 2 mV and 1 % at the locked corners
  (crossing record, section 7, extracted core).
- Started in the high range, the gates and plates settle through 57.5 kohm
  and were 2.6 mV off 1.5 us after EN at ss_cold (start_up bench with RANGE
  high, extracted core of commit c32eda8, not run again).  The start-up
  figures above hold for a start in the low range.
- Start-up is shown with 2 pF on IBIAS and 0.2 ns EN edges, as the
  benches drive them.  With 5 pF on IBIAS or a 100 ns EN rise at ss_cold the
  first reads or SETTLE came late (core of commit c32eda8), because the
  IBIAS pin drives every sink gate and its start kick comes from EN.
- The residual ripple of DET at 5 MHz and 50 mVpp was 2.4 to 3.6 mV peak
  (core of commit c32eda8), against the plan's 2 mV, since the filter
  current doubled for the overload recovery.
- The model's triangle reading and trimmed-trip spread have no transistor
  run beside them, and its tests do not yet catch every factor-of-2 or
  sign slip.
- sense_core measures 74,897 um2 against the plan's 0.07 mm2 (section 10).
- In the 1.49 V trough of 250 mVpp at 5 MHz on a 1.62 V rail at ss, the
  amplifier tails fall short of saturation by 13 to 45 mV (with 6 um VB2
  bars, schematic decks of the review of the mission-drift changes),
  against the plan's every
  device saturated there.  No row fails, and DET - REP at
  250 mVpp, 5 MHz reads 2.4 % low at -40 C.
- sense_core is not yet ready to place: its pins are labels, its supplies
  are metal1 columns, and no LEF is written.
- Magic's extraction adds the metal4-to-metal3 overlap beside the kit's
  MIM model where metal4 covers a plate, so metal4 is drawn only on each
  plate's contact pad.
