.. ------------------------------------------------------------------------------
.. crossings.rst : block benches at the crossings of the corners
.. ------------------------------------------------------------------------------

Crossings
=========

Before the corners were closed, the shortest bench of each block was run
once at the crossings that the specification's ranges allow, outside CI.
The corners are those of the sign-off configuration and five crossings,
kept in tests/cases/crossing_corners.toml.  Every figure below comes from
``scripts/crossings.sh`` (``make crossings``) at commit 94bd1c2, with
sense_core extracted from its layout and every other block as schematic.

1 Crossing corners
------------------

The following table gives the crossing corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Rail (V)
     - Temperature (C)
     - R and C
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot_low
     - ss
     - 1.62
     - 125
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - low
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_highrc
     - ff
     - 1.98
     - 125
     - high

2 Results
---------

The crossing bench (bias_tree and sense_core, 10, 30 and 50 mVpp at
20 MHz on the low range) gives the slope of sense_core.  The reference_loop
bench gives the phase margins of the DAC reference loop and of the threshold
buffer (worst of codes 0 and 63 with TRIM low and high).  The
threshold_ripple bench gives the worst gain from the rail to THR - REP from
5 to 50 MHz, and the shift of FOOT - REP from 0 to 250 mVpp.  The following
table gives each figure at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot_low
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - slope_low (mV/mVpp, limit 3.0 to 5.5)
     - 4.06
     - 3.36
     - 3.82
     - 3.94
     - 4.82
   * - deviation of the three points (% FS)
     - 2.6
     - 5.5
     - 6.5
     - 2.4
     - 6.2
   * - reference loop phase margin (deg, limit 60)
     - 71.3
     - 74.5
     - 75.7
     - 72.9
     - 73.7
   * - buffer phase margin (deg, limit 60)
     - 78.4
     - 75.2
     - 67.9
     - 74.0
     - 73.7
   * - rail to THR - REP, 5 to 50 MHz (V/V)
     - 0.016
     - 0.015
     - 0.023
     - 0.019
     - 0.016
   * - FOOT - REP shift, 0 to 250 mVpp (mV)
     - -0.03
     - -0.09
     - -0.11
     - -0.04
     - -0.09

Every figure with a limit in this table meets it.  The slope at
ss_hot_low (3.36) is the lowest of all the runs, because stage 2 compresses
the top of the low range there (design note on amplifier headroom).  The
deviation of three points is printed for information only, because
linearity is specified at tt.

3 Whole circuit
---------------

The chain bench (whole circuit from EN, both ranges, reads at code 20) is
the shortest bench that exercises latch_comparator, and the power bench
gives the rail power.  Both were run by ``scripts/crossings.sh chain power``
at the same commit.  The following table gives the chain's wrong reads
(function, limit 0) and the power at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wrong reads of 69
     - Power (mW)
   * - ss_cold
     - 0
     - 0.794
   * - ss_hot_low
     - 5
     - 0.837
   * - ff_hot_low
     - 0
     - 0.842
   * - ss_cold_lowrc
     - not measured
     - 0.791
   * - ff_hot_highrc
     - 10
     - 1.089

At ss_hot_low the five wrong reads lie at 7.70 to 7.90 us and at
ff_hot_highrc the ten lie at 7.70 to 8.15 us, in the zero-ripple segment
that follows 250 mVpp on the low range (a five-fold overload).  The chain
recovers from that overload in about 1.75 us and 2.0 us there, against the
1.5 us after which the bench judges reads.  Both cases are listed in
signoff/pending and were not mended.  The chain at ss_cold_lowrc timed out
after 30 minutes, because its run had been given the lowest CPU priority
while the whole CI run took the machine, so it gave no figure.

4 Crossings of the redrawn core
-------------------------------

sense_core was redrawn in signal order and its start-up mended, so the two
benches that read it alone and cost least were run again at the crossings
with ``scripts/crossings.sh start_up flatness``, on the extracted core with
VB1 and VB2 at 40 uA.  Those runs drew each bias resistor as four 31.3 um
units, and the final design draws two 14.7 um units of two bars each, which
extract to the same drop.  The crossing_slope row itself ran at all twelve
points in the whole run at commit e73d828 (3.27 to 5.00 mV/mVpp at ss, 3.47
to 4.28 at ff, 3.72 to 4.70 at tt).  The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - start_up (%)
     - Within 1 % from (us)
     - start_up_gates (mV)
     - flatness_low (dB)
     - flatness_high (dB)
   * - ss_cold
     - 0.60
     - 2.2
     - 9.6
     - -1.27
     - -0.87
   * - ss_hot_low
     - 1.27
     - 3.2
     - 5.3
     - -2.41
     - -1.03
   * - ff_hot_low
     - 0.09
     - 2.4
     - 1.7
     - -2.19
     - -0.88
   * - ss_cold_lowrc
     - 0.10
     - 2.0
     - 4.4
     - -1.11
     - -0.77
   * - ff_hot_highrc
     - 3.60
     - 3.8
     - 33.1
     - -2.32
     - -0.93

Flatness stays within its 3 dB limit at every crossing.  start_up misses
its 1 % at 3 us at ss_hot_low and ff_hot_highrc, where the high resistor
corner lengthens the coupling and VB1 time constants, and the gates miss
their 2 mV wherever VB1 is slow.  Both stand on signoff/pending.  The chain
was not run again at the crossings in that record.  Sections 2 to 4 keep
the figures of earlier cores, and section 5 gives those of the final one.

5 Crossings of the final core
-----------------------------

The plate generator, the faster detector filter with the stage-2 overload
clamps, the stage-1 load gate resistors and the IBIAS start kick changed
sense_core and bias_tree, so every bench of ``scripts/crossings.sh`` and
the start_up and flatness benches were run again at the five crossings, on
the extracted core.  The crossing, flatness, reference_loop,
threshold_ripple and power benches ran at commit ce14038, before the IBIAS
kick, which moves only the first microsecond after EN.  The chain and
start_up benches ran with the kick (commit 57cb777 and its working tree
before that commit).  The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot_low
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - slope_low (mV/mVpp, limit 3.0 to 5.5)
     - 4.05
     - 3.32
     - 3.65
     - 3.75
     - 4.78
   * - deviation of the three points (% FS)
     - 2.1
     - 2.1
     - 5.6
     - 2.7
     - 4.9
   * - flatness_low (dB, limit 3)
     - 0.05
     - -0.95
     - -1.02
     - -0.17
     - -0.53
   * - flatness_high (dB, limit 3)
     - 0.38
     - 0.27
     - 0.23
     - 0.14
     - 0.76
   * - reference loop phase margin (deg, limit 60)
     - 71.3
     - 74.5
     - 75.7
     - 72.9
     - 73.7
   * - buffer phase margin (deg, limit 60)
     - 78.4
     - 75.2
     - 67.9
     - 74.0
     - 73.7
   * - rail to THR - REP, 5 to 50 MHz (V/V)
     - 0.030
     - 0.019
     - 0.024
     - 0.027
     - 0.016
   * - FOOT - REP shift, 0 to 250 mVpp (mV)
     - -0.04
     - -0.12
     - -0.10
     - -0.03
     - -0.11
   * - power (mW)
     - 0.952
     - 1.005
     - 1.008
     - 0.953
     - 1.295
   * - chain wrong reads of 69 (limit 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - last fail read after the 250 mVpp overload (us after the change)
     - none
     - 1.10
     - none
     - none
     - 1.25
   * - start_up, DET - REP 3 us after EN (%, limit 1)
     - 0.27
     - 1.15
     - 0.06
     - 0.03
     - 1.08
   * - start_up_gates, 1.5 us after EN (mV, limit 2)
     - 0.48
     - 4.28
     - 0.41
     - 0.12
     - 6.76

The chain has no wrong read at any crossing.  After the five-fold overload
of the low range its reads are right 1.10 and 1.25 us after the change at
the two hot crossings with high R and C, against 1.75 and 2.0 us in
section 3 and the 1.5 us after which the bench judges reads.  "none" means
that the first clocked read, 1.05 us after the change, is already right.
Flatness now lies within 1.1 dB at every crossing.  start_up and
start_up_gates miss their limits at ss_hot_low and ff_hot_highrc, where
the delayed start of the gate bias generators is slowest, and both stand on
signoff/pending.  The power at ff_hot_highrc (1.295 mW) lies above the
1.2 mW that the specification sets at the typical corner only.

6 Crossings after the mission-mode changes
------------------------------------------

The cascoded tail and VR sinks, the rectifier and detector mirror at L=1,
the resized gate bias generators and the new chain schedule (code 29,
range changes both ways, a second overload read at 28 mVpp) changed what
the crossings see.  The chain, flatness and start_up benches were run
again at four of the five crossings, and the mission bench on the ss and
ff dies, on the extracted core of commit 0b97f91.  The ff_hot_highrc
crossing, the start_up bench at ss_cold_lowrc, and the crossing,
reference_loop, threshold_ripple and power benches at the crossings were
not run again, because their runs were stopped to leave the machine to
the final CI run.  The crossing bench's slope at the four points of each
locked corner is in that CI run instead (3.41 to 4.72 mV/mVpp).  The
following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot_low
     - ff_hot_low
     - ss_cold_lowrc
   * - chain wrong reads of 70 (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - false reads after a range change (range_recovery)
     - 0
     - 0
     - 0
     - 0
   * - last false read at 28 mVpp after the overload (ns, target 1500)
     - none recovered by 2150
     - 2100
     - 1100
     - 1200
   * - smallest margin to THR at a segment end (mV)
     - 27.0
     - 27.7
     - 45.8
     - 43.1
   * - flatness_low (dB, limit 3)
     - -0.05
     - -1.02
     - -1.13
     - -0.31
   * - flatness_high (dB, limit 3)
     - 0.57
     - 0.78
     - 0.45
     - 0.37
   * - start_up, DET - REP 3 us after EN (%, limit 1)
     - 0.55
     - 1.04
     - 0.17
     - not run
   * - start_up_gates, 1.5 us after EN (mV, limit 2)
     - 0.75
     - 6.21
     - 0.75
     - not run

At ss_cold the reads at 28 mVpp were still false when the recovery window
ended, 2.2 us after the overload, and the last one came 2.15 us after it.
start_up and start_up_gates miss at ss_hot_low, where the delayed start of
the gate bias generators is slowest (pending: crossing_start_up).

The mission bench trims each die at its own 27 C and 1.8 V.  The
following table gives the trip of the stored code in mVpp.

.. list-table::
   :header-rows: 1

   * - Die
     - Code
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 125 C, 1.62 V
     - 125 C, 1.98 V
     - Wrong reads
   * - ss (ss_cold corner's models)
     - 32
     - 31.06
     - 28.86
     - 31.93
     - 29.38
     - 0
   * - ff (ff_hot corner's models)
     - 26
     - 30.95
     - 29.10
     - 31.39
     - 29.10
     - 0

7 Crossings after the mission-drift changes
-------------------------------------------

The stage-2 tail at half density, the lower VB1, VB2 and VPLATE drops and
the threshold buffer's new input stage change what the crossings see.
The crossing, chain and start_up benches ran at commit e115f2b, with
sense_core extracted and every other block as schematic.  The
reference_loop, threshold_ripple and power benches ran at commit 94cd795,
which differs from it only in the VB2 bars (6 against 8 um), with the
buffer the same.  Every run is ``signoff sim build/crossings/crossings.toml
BENCH --corner CORNER``, as ``scripts/crossings.sh`` runs it, with the
runs spread over separate copies of the tree so that they could run side
by side.  The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot_low
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
   * - crossing_slope (mV/mVpp, 3 to 5.5)
     - 4.05
     - 4.33
     - 3.48
     - 3.65
     - 4.29
   * - chain wrong reads of 70 (limit 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - false reads after a range change (range_recovery)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - last false read at 28 mVpp after the overload (ns, target 1500)
     - 2100
     - 1950
     - 950
     - 1100
     - 1950
   * - smallest margin to THR at a segment end (mV)
     - 29.1
     - 30.5
     - 52.9
     - 46.1
     - 28.6
   * - start_up, DET - REP 3 us after EN (%, limit 1)
     - 0.64
     - 1.99
     - not run
     - not run
     - 1.72
   * - start_up_gates, 1.5 us after EN (mV, limit 2)
     - 0.49
     - 3.81
     - not run
     - not run
     - 4.62
   * - buffer phase margin (deg, limit 60)
     - 96.7
     - 87.3
     - 81.5
     - 88.7
     - 88.6
   * - buffer crossover (MHz)
     - 6.4 to 6.6
     - 4.7 to 4.8
     - 5.6 to 5.7
     - 6.8 to 6.9
     - 5.2 to 5.4
   * - reference loop phase margin (deg, limit 60)
     - 71.3
     - 74.5
     - 75.7
     - 72.9
     - 73.7
   * - rail to THR - REP, worst 5 to 50 MHz (V/V)
     - 0.031
     - 0.030
     - 0.035
     - 0.037
     - 0.025
   * - FOOT - REP, 1.62 and 1.98 V rail (mV)
     - -0.20, -0.34
     - -0.81, -0.93
     - -0.33, -0.49
     - 0.13, -0.01
     - -0.91, -1.03
   * - supply power, enabled (mW, limit 1.2)
     - 0.869
     - 0.911
     - 0.904
     - 0.862
     - 1.139

The start_up row at ss_cold is the locked corner's own run (``signoff sim
signoff/gotripplecheck.toml start_up --corner ss_cold``, commit 94cd795).
start_up and start_up_gates miss at ss_hot_low and ff_hot_highrc, where
the delayed start of the gate bias generators is slowest (pending:
crossing_start_up).  The gates now come closer (3.81 against 6.21 mV at
ss_hot_low) and DET - REP further (1.99 against 1.04 %) than in section 6.
The recovery from the low-range overload misses its target at ss_cold,
ss_hot_low and ff_hot_highrc (pending: overload_recovery), and at ss_cold
the reads now recover within the window, 2.1 us after the overload.

The mission bench trims each die at its own 27 C and 1.8 V (``signoff sim
signoff/gotripplecheck.toml mission --corner ss_cold`` and ``--corner
ff_hot``, commit e115f2b).  The following table gives the trip of the
stored code in mVpp, with its drift from the trim point.

.. list-table::
   :header-rows: 1

   * - Die
     - Code
     - Trim point
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 125 C, 1.62 V
     - 125 C, 1.98 V
     - Wrong reads
   * - ss (ss_cold corner's models)
     - 30
     - 30.14
     - 30.49 (+0.34)
     - 29.09 (-1.06)
     - 31.20 (+1.05)
     - 29.67 (-0.48)
     - 0
   * - ff (ff_hot corner's models)
     - 23
     - 30.16
     - 30.07 (-0.09)
     - 29.03 (-1.13)
     - 30.97 (+0.81)
     - 29.47 (-0.69)
     - 0
