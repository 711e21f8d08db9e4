.. ------------------------------------------------------------------------------
.. design_review.rst : review findings of the plan and their coverage
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who read only the
specification and the plan, worked concrete cases through it by hand, and
reported faults with a failing case each.  The table below keeps one row for
each finding (R1 to R11 of the review record, then the cases of the second
review as S1 onwards).  "Covered now" means that the named bench runs in
``signoff run`` today and prints the figure; its pass or miss at each corner
is in the results table of the README.

1 Findings
----------

The following table gives each finding, its severity, the fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector law (square-law rectifier into a square-root filter
       diode) is quadratic at the bottom of a range, so 200 mV at 50 mVpp
       gave a best-fit slope near 4.7 and the old drive rule gave 7.3,
       above the 5.5 limit.
     - serious
     - Output budgeted from the law (about 170 mV at 50 mVpp for slope
       4.0).
     - Covered now: transfer at all three corners, which also prints the
       intercept and lowest output of each range.
   * - R2
     - Slope grows as the 1.2 to 1.45 power of the rail-to-rectifier gain,
       so a +/-20 % gain spread fails the slope window at both ends.
     - serious
     - Each stage gain is a pfet/lvt gm/ID ratio at a fixed current
       density, so temperature and process terms largely cancel.
     - Covered now: transfer at ss_cold and ff_hot, and crossing_slope.
       The hand run at tt with every lvt diode width scaled so that the
       rail-to-rectifier gain moves to 0.88 and 1.12 of its value gave
       slope_low 3.51 and 4.85 (4.18 nominal), schematic (design note on
       amplifier headroom, section 4).
   * - R3
     - Slope 5.5 with 3 sigma offsets needs code 64, and "result plus one"
       wrapped to 0, so every read after trim failed.
     - serious
     - trim_search stores the lowest passing code, saturates at 63 with
       out_of_range and never wraps.
     - Covered now: trim prints trim_code at every corner and mismatch
       sample.  trim_logic has cases where FAIL stays high on every trial.
   * - R4
     - One filter pole leaves 4 to 9 mV of 2f ripple on DET, and benches
       with ripple and CLK both at 20 MHz hid it by reading one phase.
     - serious
     - Second matched pole R2 C2 on DET and REP, and the reads run at
       20.625 MHz.
     - Covered now: trim and chain at 20.625 MHz, transfer prints the
       peak-to-peak of DET.
   * - R5
     - With Catt's switched plate on gate A, RANGE rising stepped gate A
       alone by -0.8 VB1 and recovered over 1.6 us.
     - serious
     - Catt keeps its bottom plate on VSS and its top plate at VB1 level
       in both ranges, with a matched copy on gate B.  The top plate now
       returns to VB1 through its own resistor (see the architecture
       changes).
     - Covered now: chain prints the peak of gate A less gate B after the
       range edge.
   * - R6
     - At EN the coupling capacitors start discharged and the rectifier
       reads the common-mode error as ripple for longer than 1.5 us.
     - serious
     - Settle switches short every re-bias resistor while SETTLE is high,
       0.3 to 0.8 us after EN.  The first cut also needed fast gate-bias
       generators (design note on bias start-up).
     - Covered now: chain at every corner prints ready_ns.
   * - R7
     - A THR capacitor to VSS dips REP on every code step, so the search
       keeps a wrong MSB.
     - serious
     - The THR capacitor is connected between THR and REP.
     - Covered now: trim prints thr_settling_mv, the largest THR - REP
       error at a search read.
   * - R8
     - The CPU budget was undercounted (230 to 259 CPU minutes).
     - serious
     - Amplitudes stepped upwards, one range change a bench, the range
       fault aimed at function_typ.
     - Covered now: the runtime table in the runtime document.
   * - R9
     - Storing the lowest passing code biases the trip by up to one LSB.
     - minor
     - TRIM adds half an LSB to THR during the search.
     - Covered now: trim prints wrong_reads_tight and trim_code.  The
       model's trimmed trip spread is not built yet.
   * - R10
     - With the OTA holding the PMOS copy's gate, rail ripple raises Idac
       and REP by about 49 mV at 250 mVpp.
     - minor
     - The OTA drives an NMOS whose current flows through a PMOS diode on
       the rail, and the copy's gate comes from that diode.
     - Covered now: transfer prints rep_shift_mv (REP at 250 mVpp high
       less REP at zero ripple).  It reads +0.03, +0.07 and -0.32 mV at
       tt, ss_cold and ff_hot with the extracted sense_core (CI run of
       commit 2b337de), inside the 2 mV of the plan.  The DAC no longer
       reaches REP (the threshold buffer).  The chain's reads at 250 mVpp
       stay right at every corner run.
   * - R11
     - Catt of 8 pF gave a range ratio of 0.216.  res_high_po sheet
       resistance was misquoted.
     - minor
     - Catt is 4 (Cc + Cp), and every resistor is sized from the kit's
       325 ohm per square body plus its head resistance.
     - Covered now: transfer (slope_high against slope_low) and flatness.
   * - S1
     - The trimmed code held in trim_search registers is lost at power-off,
       and no 30 mVpp reference exists in the field to search again.
     - serious
     - trim_search has a stored_code input and a load input.  Load copies
       the stored code into CODE with TRIM low.  The stored code itself
       comes from the chip's non-volatile trim store, outside this IP.
     - Covered now: the trim_logic testbench searches, resets, reloads the
       code and checks CODE and TRIM.

2 Findings after the first whole circuit
----------------------------------------

The first whole circuit was run again at tt, ss_cold, ff_hot and the
crossings.  Its faults carry the ids M2-1 to M2-6.  The changes that answer
them (doc "Changes to the plan", section 2) were reviewed in turn by one
reviewer who read only the specification, the plan and the change and
worked the failing cases through it by hand.  Its findings carry the ids C1
to C7.  The following table gives each finding, its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2-1
     - REP is the replica's high-impedance output and also the junction of
       ISRC and ISNK.  At ss_cold and zero ripple DET - REP read 82.7, 25.5
       and 9.3 mV at 2, 3 and 4 us after EN, so the search stored code 34
       where about 31 was due, and the chain's first reads failed.
     - serious
     - A unity-gain buffer holds the string foot at REP and sinks the
       string current, so REP drives only a gate.
     - trim prints rep_drift_mv at every corner (the excursion of REP
       itself over the search, 1.0 mV at ss_cold, extracted sense_core).
       It is not DET - REP at zero ripple, because the search runs at
       30 mVpp and a zero-ripple window over its span would double the
       bench.  transfer prints zero_output_mv (-0.9 mV at tt), and function
       (chain) reads no wrong read at ss_cold, extracted sense_core.
   * - M2-2
     - At 50 mVpp and tt, DET - REP carried 8.8 mVpp of ripple, mostly
       from the DAC into REP (code-line drivers at 0.14 to 0.17 V/V), and
       THR - REP about 30 mVpp of comparator kickback.
     - serious
     - Quiet supply for the code and TRIM drivers, and the buffer of M2-1
       with Miller compensation.
     - threshold_ripple (rail to THR - REP, 5 to 50 MHz: 0.015 to
       0.023 V/V at the crossings, against 0.14 to 0.17 before), and trim
       printing the ripple of DET - THR at the rising CLK edges (0.27 mV
       at ss_cold, extracted sense_core).
   * - M2-3
     - The search read 200 ns after a code step, and THR - REP settled in
       276 ns at ss_cold (0.55 to 0.62 LSB of error at the read).
     - minor
     - The search reads 8 cycles after a step.
     - trim prints thr_settling_mv at every corner (design limit 0.25 LSB,
       0.75 mV): 0.24 mV at ss_cold (extracted sense_core) and 0.73 mV at
       ff_hot (schematic, before extraction), where the ripple on THR at
       the read sets the floor.
   * - M2-4
     - At ss, 1.62 V, 125 C both amplifier pairs were in triode and the
       chain read nothing.  At ff, 1.62 V, 125 C the slope fell to 2.46.
     - serious
     - Stage 1 load diodes share their current with bleed sinks.  Stage 2
       gets its headroom from a low-drop tail and pair (C1).
     - crossing_slope (12 runs a whole run, 3.41 to 4.72 mV/mVpp on the
       extracted core in the CI run of commit 2b337de), and the crossing
       runs of doc "Crossings".
   * - M2-5
     - flatness_low -2.43 dB at ss_cold and linearity 4.25 and 4.78 % at
       tt left little room for extraction.
     - minor
     - Design targets on the schematic (flatness within 2 dB, linearity
       at most 4 %, slopes 3.4 to 5.0 and 0.68 to 1.0, detection at most
       700 ns).
     - The whole run on the extracted core (CI run of commit 2b337de):
       every locked limit met.  Flatness lies within 1.1 dB and every
       slope within its target, but linearity at ff_hot reads 5.07 and
       4.56 % (low and high range), outside the 4 % target though the
       limit applies at tt only (pending: extraction_margins).
   * - M2-6
     - The whole run took 131 CPU minutes before extraction, model and
       flow.
     - minor
     - Benches no longer than the circuit needs once it settles.
     - doc "Run time" and the CI log of the final clean-clone run.
   * - C1
     - A 60 % bleed on stage 2 cuts its load diode off before the top of
       each range.  Stage 2 swings 0.25 V a side at 50 mVpp, which needs a
       diode gm/ID of about 3 or less, so the bled diode (x of 1.35 to 2.3)
       gives only 0.27 to 0.43 V of the 0.5 V differential needed.
     - serious
     - Bleed on stage 1 only.  Stage 2 keeps a full-current diode and gets
       its headroom from a low-drop tail and pair.
     - transfer (slopes and linearity at every corner) and crossing_slope.
   * - C2
     - A buffer compensated by a capacitor from the sink gate to a rail has
       its second pole at 0.07 to 1.8 MHz and leaves FOOT at 40 to
       80 kohm at 20 MHz, so the comparator's kickback (about 9 fC an
       edge) moves THR by 50 to 78 mV for 0.15 to 2 us.
     - serious
     - Miller compensation with a nulling resistor, crossover at least
       5 MHz.
     - buffer_stability (phase margin at codes 0 and 63, TRIM low and
       high, every corner) and the DET - THR ripple at the CLK edges.
   * - C3
     - At ss_cold on a 1.49 V rail with REP near 0.95 V the buffer's
       FOOT-side input device has 0.1 V or less of VDS, and a triode edge
       in the rail trough would rectify ripple into FOOT.
     - minor
     - Input pair at 0.1 to 0.3 uA/um and pfet mirror at 0.3 uA/um or
       less.
     - FOOT - REP printed at 0 and 250 mVpp.
   * - C4
     - The buffer's systematic offset (-3 to +13 mV at L of 0.5 um) was not
       budgeted, and at the edge of the code window it moves the trimmed
       code outside 10 to 50.
     - minor
     - Input pair of about 2 um length; FOOT - REP printed over the rail
       range.
     - trim_code at every corner and mismatch sample.
   * - C5
     - The quiet supply's time constant (1 us) does not recover a 20 to
       60 mV droop within the 400 ns read delay, as the change first said.
     - minor
     - Text corrected.  The droop only slows the switches, and each trial
       keeps its settling margin.
     - thr_settling_mv at every corner.
   * - C6
     - With a bleed, the tail mirror's error lands on the diode current
       2.5-fold, and the diode's gm/ID tracks the pair's less well at
       125 C.
     - minor
     - Pair and diode sized together; the tail reference sees the tail's
       own drain voltage, or L of at least 1 um.
     - transfer at every corner and crossing_slope.
   * - C7
     - The longer search and the extracted core take the run past its 200
       CPU minutes unless benches shrink.
     - minor
     - Benches trimmed to what the circuit needs, measured in doc "Run
       time".
     - The CI log.

3 Findings of the review of the second and third milestones
------------------------------------------------------------

The landed design was read again as netlists, layout, model and documents,
and short decks were run on copies of it.  Its findings carry the ids M4-1
to M4-8.  The changes that answer them are in doc "Changes to the plan",
section 3, and were reviewed in turn by one reviewer who read only the
specification, the plan and the change; its findings carry the ids V1
onwards.  The following table gives each finding, its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4-1
     - flatness read each frequency after 1.2 us, before the filter had
       settled.  Held 8 us at ff_hot the low range read -3.43 dB against
       the bench's -2.64 dB.
     - serious
     - One run a point from EN on bias_tree and sense_core, read once two
       successive 0.4 us means agree within 0.2 %, else run longer, and a
       point that never agrees fails.  Then more 50 MHz gain at ff_hot
       from the shorter wiring and a narrower stage-2 pair.
     - flatness_low, flatness_high and bandwidth_100 at every corner, each
       point printed with its two windows and a settled flag.  In the
       clean-clone run at commit c32eda8 (extracted sense_core) the low
       range reads -0.31, +0.06 and -0.95 dB at tt, ss_cold and ff_hot,
       within the 2 dB design target, after the stage-1 load gate
       resistors of section 4 of the change record.
   * - M4-2
     - The comparator's in-circuit offset is three to four times the
       fixture's, and the untrimmed error assumed none.
     - serious
     - The untrimmed trip is taken from the search's reads: the codes
       that read pass and fail at 30 mVpp, with the local slope between 28
       and 32 mVpp.  The THR-side kickback capacitor was retuned (W 5.6 to
       8 um) with the real dac_reference and dac_string at code 29, and the
       model fits its comparator offset in that network.
     - trim prints untrimmed_error from reads (-0.71, -0.77 and -1.33 mVpp
       at tt, ss_cold and ff_hot) and comparator_offset_mv from the search
       bracket (-1.68, -1.82 and -1.65 mV), and the model bench its
       offset in the THR network (-0.01, -0.59 and +0.21 mV), all in the
       run at commit e73d828.  The 1.6 to 1.8 mV between bracket and
       ramp, with ripple on and TRIM high, is not yet separated.
   * - M4-3
     - The floorplan ran RA and RB 271 um, with 168 to 190 fF on each
       coupling node, and schematic sizes made up for it.
     - serious
     - sense_core redrawn in signal order from an explicit table of rows,
       tracks and columns, with matched nets on mirrored tracks.  The
       stage-1 load (W=2.4) and the filter diode (W=1.4) are back at their
       sizes before extraction.
     - sense_core's sign-off in the run at commit c32eda8 (DRC, LVS,
       core_output 85 to 95 mV, both faults), 69,932 um2 and 2,682 fF of
       extracted wiring with the plate generator and the gate resistors,
       against 65,600 um2 and 5,993 fF before the redraw, and every
       extracted row of the whole run.  Slopes 4.11 to 4.36 and 0.86 to
       0.94, linearity 3.43 and 3.16 % and flatness within 1 dB keep their
       design targets.  The crossing slopes at ss, 125 C (3.33 and 5.10)
       do not (extraction_margins).
   * - M4-4
     - The detector mirrors' outputs sat 5.79 and 1.93 um from their
       diodes' centroids, one replica unit half under a plate edge.
     - serious
     - Each 1:5 output at its own diode's centroid, no plate over the
       detector rows.
     - The layout of sense_core (doc "sense_core layout", section 3), LVS
       and the centroid fault in sense_core's sign-off.  The replica
       offset over the mismatch samples of the model bench at tt spreads
       -6.0 to +6.8 mV (sigma 4.1 mV, 11 of 12 samples, make
       model-records on the circuit of commit 0b97f91) since the rectifier
       and mirror went to L=1, inside the plan's 5 mV.  It was 8.9 mV on
       the core of commit c32eda8.
   * - M4-5
     - VB1 still rose 7 us after EN at ff_hot, and DET - REP was 2.7 %
       low 3 us after EN.  No row watched start-up.
     - serious
     - Settle switches on the Catt plates, VB1 and VB2 at 40 uA with a
       quarter of their resistance, and a switched 4x filter diode under
       the start-up boost.
     - start_up (project row, every corner): DET - REP within 0.21,
       0.27 and 0.05 % of its settled level 3 us after EN at tt, ss_cold
       and ff_hot, and start_up_gates 0.71, 0.48 and 0.64 mV against
       2 mV, in the clean-clone run at commit c32eda8 (see V1).
   * - M4-6
     - The triangle reading and the trimmed-trip spread are model records
       with no transistor counterpart.
     - minor
     - Left to the fifth milestone.
     - Open, on the pending list (model_records_on_transistors).
   * - M4-7
     - The model's tests pass with a doubled noise estimate, swapped
       sigmas, a flipped flatness sign or an inverted triangle ratio.
     - minor
     - Left to the fifth milestone.
     - Open, on the pending list (model_known_answer_cases).
   * - M4-8
     - The whole run took 229 CPU minutes, half of it the trim bench, and
       would not land on a 2-core machine in 120 minutes.
     - serious
     - Benches as long as the circuit needs: bias_tree and sense_core
       alone where the figure is DET - REP (flatness, start_up, crossing,
       transfer with the clock held low), step limits of 1 to 2 ns checked
       against 0.5 ns on one netlist, the chain clocked only where it is
       read, KLU and a 1 ns step in the trim bench.
     - The clean-clone run at commit c32eda8: 112.3 CPU minutes and
       18.7 minutes on 8 cores, against 140 at commit e73d828 and 229 to
       250 CPU minutes before (doc "Run time"), after the trim bench was
       reordered and the comparator ramps, start_up steps and mirror fault
       were cut.
   * - V1
     - The gates miss the plan's start-up budget (within 2 mV of their bias
       1.5 us after EN): about 10 mV at ss_cold and ff_hot, because VB1
       still carries about 33 pF when SETTLE ends and the Catt plates then
       relax through 115 kohm.
     - serious
     - The Catt plates return to VPLATE, a generator of their own, and
       are held on it in the low range (review section 4, W1 and W6).
     - start_up_gates (project row, at every corner): 0.71, 0.48 and
       0.64 mV in the run at commit c32eda8.
   * - V2
     - start_up misses 1 % at the crossings ss, 125 C, 1.62 V and ff,
       125 C, 1.98 V, high R and C.
     - serious
     - Mended at ss, 125 C, 1.62 V by the faster detector filter, and
       moved by the plate generator and the IBIAS kick (W1, W6).
     - start_up at the crossings (doc "Crossings", section 5): 1.15 % and
       1.08 %, still over 1 %, open on the pending list as
       crossing_start_up.
   * - V3
     - start_up took the gates' final level at 4 us, where VB1 still moved,
       and read 1.3 to 1.5 us after EN.
     - minor
     - Final level from 12 us, window centred 1.5 us after EN.  The Catt
       plates, the stage-2 gates and a high-range start are not probed,
       because their inner net names differ between the schematic and the
       extracted core.
     - start_up_gates.
   * - V4
     - The stage-1 load and filter diode back at W=2.4 and W=1.4 lower the
       slope by about 18 % unless the shorter wiring wins it back.
     - serious
     - Slopes measured on the redrawn core at every corner and crossing.
     - transfer and crossing_slope in the whole run.
   * - V5
     - A quarter-length res_high_po is not a quarter of the resistance,
       because its end resistance stays, so VB1 and VB2 sat lower.  VB1's
       sinks leave saturation at ss_cold on a 1.49 V rail.
     - serious
     - Two 14.7 um resistors in parallel, each drawn as two bars like the
       old 31.3 um one, so the extracted drop is the old one.  The sink
       compliance was mended later (R4-4): VB1's diode at 2.2 uA/um raises
       VB1 by 33 mV at ss_cold.
     - crossing_slope at ss, 125 C, 1.62 V (2.79 before the mend, 4.26 in
       the CI run of commit 2b337de, extracted).
   * - V6
     - The plan's supply budget still lists 15 uA for the re-bias
       generators.
     - minor
     - The supply at tt is 565 uA (1.017 mW at 1.8 V, power bench in the
       CI run of commit 2b337de), 15 % under the 1.2 mW limit, and
       replaces the earlier 455 uA (0.82 mW).
     - power at tt.
   * - V7
     - flatness printed a run length 4 us too long for a point that never
       settled, and no settled flag.
     - minor
     - The bench prints the length run and a settled flag, and measure.py
       refuses a point without it.
     - The flatness cases of the pytest run.

4 Findings of the reviews of the start-up and overload changes
--------------------------------------------------------------

The plate generator, the delayed start of the gate bias generators and the
reordered trim bench (doc "Changes to the plan", section 3) were reviewed
by one reviewer who read only the specification, the plan and the change.
The changes for overload recovery and flatness (section 4 of the same
document) were reviewed in turn by another.  Their findings carry the ids
W1 onwards and X1 onwards.  The following table gives each finding, its
severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At 125 C the delayed ENB is slow and VPLATE charged the plates
       from below with a time constant of about 0.37 us.  At ss, 125 C,
       1.62 V start_up_gates read 6.05 mV and start_up 1.56 %, and at ff,
       125 C, 1.98 V with high R and C the plates were 10.1 mV off.
     - serious
     - VPLATE at 50 uA and VB1 at 30 uA, the same total.  A start taken
       from the sinks was tried and came later at 125 C.  The IBIAS kick
       added afterwards for the threshold's start (W6) starts the sinks
       before the generators and takes part of the gain back.
     - start_up at the crossings (doc "Crossings", section 5): 4.28 mV and
       1.15 % at ss, 125 C, 1.62 V, 6.76 mV and 1.08 % at ff, 125 C,
       1.98 V with high R and C.  Open on the pending list
       (crossing_start_up).
   * - W2
     - Started in the high range at ss_cold, the gates and plates are
       8.2 mV off 1.5 us after EN, because the hold switch is off and the
       gate-and-plate node settles through 57.5 kohm.
     - minor
     - Not mended.  The change record states that the 2 mV start-up
       budget applies to the low range.  The error is common mode, and
       DET - REP at 150 mVpp is within 0.55 % 3 us after EN.  A chain run
       that starts in the high range (X2) shows one wrong read.
     - With the IBIAS kick the same start reads 2.61 mV (start_up bench
       with RANGE high, ss_cold, extracted core).  Open, on the pending
       list (high_range_start_up).
   * - W3
     - signoff/pending still listed start_up_gates, and crossing_start_up
       gave figures from before the change.
     - minor
     - The pending list was rewritten from this session's runs.
     - signoff/pending against doc "Crossings", section 5.
   * - W4
     - The mirror-ratio fault patch applied only with fuzz after the
       sense_core port list changed.
     - minor
     - Every fault patch regenerated against the final tree, and each is
       checked with ``git apply --check``.
     - The faults check of both configurations in the CI run.
   * - W5
     - The trim bench's comment gave the clock gate 0.7 us of lead, where
       the gate opens 0.49 us before each judged window.
     - minor
     - Comment corrected.  The reviewer's gated and ungated runs at
       ss_cold agree within 0.03 mV and give the same code.
     - The trim bench at every corner.
   * - W6
     - With the plate generator's sinks the IBIAS node carries 83 unit
       gates, and the chain at ss_cold read one wrong read at 1.70 us,
       because THR - REP stayed below zero until 1.5 us after EN.  Found
       by the crossing record of the chain, not by the reviewers.
     - serious
     - A 1.8 pF capacitor from EN to the IBIAS node brings the sinks up
       at once, with the SETTLE capacitor re-centred (bias start-up design
       note, section 11).
     - function at ss_cold in the CI run, and the chain at the crossings.
   * - X1
     - The residual ripple of DET at 5 MHz and 50 mVpp is 2.83, 2.40 and
       3.64 mV peak at tt, ss_cold and ff_hot, against the plan's 2 mV,
       because the filter current doubled while Cf R2 C2 stayed.  At
       20 MHz it is 0.20 to 0.26 mV, inside its 0.5 mV.
     - minor
     - Not mended.  A Cf of about 10 pF restores it at the cost of
       0.005 mm2 and a slower overload recovery.  No row reads at 5 MHz
       near the trip.
     - Open, on the pending list (residual_ripple_5mhz).
   * - X2
     - A chain run that starts in the high range gives one wrong read
       1.5 us after EN at ss_cold, with DET 25 to 99 mV above THR from
       1.0 to 1.7 us.  The core of commit 79586cd shows the same, so the
       overload change did not cause it.  A change from the high range at
       250 mVpp to the low range at 0 crosses zero 1.45 us after the edge
       at ff, 125 C, 1.98 V with high R and C.
     - minor
     - Not mended.  The chain starts in the low range, as the plan's
       schedule does, and the range changes both ways belong to the
       mission-mode work.
     - Open, on the pending list (high_range_start_up).

The IBIAS kick of W6 was reviewed in turn by a third reviewer who read only
the specification, the plan and that change.  Its findings carry the ids K1
onwards.  The following table gives them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The kick makes start-up worse at the hot crossings: at ss, 125 C,
       1.62 V start_up_gates goes from 2.28 to 4.28 mV and start_up from
       0.29 to 1.16 %, at ff, 125 C, 1.98 V with high R and C the gates
       from 3.40 to 6.76 mV.  IBIAS overshoots its level at 125 C
       (0.573 V against 0.563 V, still 5.9 mV high 0.3 us after EN).
     - serious
     - Not mended.  A kick that stops at a level copied from a replica
       diode, or a smaller one with the threshold's start made faster in
       the DAC reference, is the mend to try.  The locked corners meet
       both rows.
     - start_up at the crossings (doc "Crossings", section 5), open on
       the pending list (crossing_start_up).
   * - K2
     - SETTLE now depends on the EN edge: with a 100 ns EN rise at
       ss_cold it falls 0.85 us after the edge's midpoint, outside 0.3 to
       0.8 us, and with a 1 us rise the gates are 6.9 mV off 1.5 us after
       EN.  The bench's edge is 0.2 ns.
     - minor
     - Not mended.  Driving the kick from an inverter on the die would
       fix the edge, but every inverter here runs on the rail, whose ripple
       would then reach IBIAS.
     - Open, on the pending list (enable_edge).
   * - K3
     - The kick is a fixed charge shared with whatever sits on the IBIAS
       pin.  With 5 pF on IBIAS instead of the bench's 2 pF, two judged
       reads of the chain at ss_cold are wrong, and with 10 pF eight are
       (twelve before the kick), with SETTLE 1.27 us after EN.  The 83
       sink gates on the pin make start-up depend on the source's
       capacitance with or without the kick.
     - serious
     - Not mended.  The pin should drive a small diode and the sink gate
       line a buffer or a replica precharge, and the largest IBIAS source
       capacitance must be stated and benched.
     - Open, on the pending list (ibias_source_capacitance).

5 Findings of the review of milestone 4
---------------------------------------

The landed main of milestone 4 was reviewed again, and the findings carry
the ids R4-1 onwards.  R4-1 to R4-8 concern mission mode, range changes,
start-up, bias and the records.  R4-9 belongs to the model's tests and
R4-10 to R4-14 to the layout of sense_core, and they stay open on the
pending list.  The following table gives each finding of the first group,
its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The code trimmed at 27 C and 1.8 V did not hold the trip over the
       rail: 31.60 and 28.15 mVpp at -40 C and 1.62 and 1.98 V, 32.16
       and 27.67 mVpp at 125 C, with 22 wrong reads at tt (mission
       bench, commit 4f36b2a).
     - serious
     - A mission bench that trims once and reads the stored code at the
       four points.  The tail and VR sinks cascoded, and the rectifier
       and detector mirror at L=1 (changes to the plan, section 5).  A
       rail-independent threshold buffer was tried and not adopted
       (attempts on the mission-mode trip, attempt 2).
     - mission_trim at tt in CI, met with no wrong read.  The ss die
       misses at 125 C and 1.62 V and the 1 mVpp aim is missed (pending:
       mission_slow_die, mission_trip_aim).
   * - R4-2
     - No bench switched from the high to the low range with ripple
       present.
     - serious
     - The chain reads at code 29 and switches from high to low on a
       ripple peak at 250 and 20 mVpp, and from low to high at 20 mVpp.
       Gate A steps by -86.7 and -6.9 mV at tt, against -94.4 and
       -7.55 mV worked from the netlist.
     - range_recovery at every corner: no false read after either edge
       (range_false_reads 0).
   * - R4-3
     - start_up_gates did not watch the Catt plates, and the plates were
       slow to settle.
     - serious
     - The plates have their own generator, held off until its sink
       conducts, and start_up_gates watches the plates and the stage-2
       gates (section 4, W1).
     - start_up_gates at every corner.
   * - R4-4
     - The VB2 diode was not at its pair's density, and VB1's sinks left
       saturation in a 250 mVpp trough on a 1.62 V rail.
     - serious
     - VB2's diode at the stage-2 pair's density on 36 uA (a 0.27 V drop,
       because 0.3 V cut the crossing slope at ss, 125 C, 1.62 V to
       2.85).  VB1 and VPLATE diodes at 2.2 uA/um, which raises VB1 by
       33 mV at ss_cold, so its sinks keep 31 mV over VDSAT in the trough
       at 5 MHz (design note on amplifier headroom, section 7).
     - crossing_slope at ss, 125 C, 1.62 V, and the chain at ss, 125 C,
       1.62 V in the crossing record.
   * - R4-5
     - The model records, the mismatch record and the datasheet's
       untrimmed error came from an older core.
     - minor
     - make model-records and make mismatch run again on the final
       circuit, and the mismatch record gives each sample's trimmed trip.
       The mismatch run was stopped after 10 of its 24 samples to leave
       the machine to the final CI run, so the record holds those 10.
     - The mismatch and model records named in the datasheet.  The 24
       samples stay open (pending: mismatch_record_samples).
   * - R4-6
     - Power was stated at tt with EN high only, the supply budget in the
       documents was wrong, and FAIL's state while EN is low was not
       stated.
     - minor
     - The power bench reads the disabled power from the operating point
       with EN low and counts FAIL reads there, then the enabled power.
       The datasheet gives both at every corner, and states that FAIL is
       held low while EN is low.
     - power at tt and fail_disabled at every corner.  V6's supply
       budget is corrected below.
   * - R4-7
     - make typ ran the six mismatch samples of trim_mismatch.
     - minor
     - make typ passes ``--samples 0``.
     - make typ: 10.7 CPU minutes at tt (commit 4f36b2a), stated in the
       README.
   * - R4-8
     - The pending list missed open items, and the review table carried
       stale figures.
     - minor
     - The pending list rewritten from the records, with V5 closed by
       R4-4, and the stale figures of R10, M2-4, M2-5, V5 and V6
       brought up to the final run.
     - Reading signoff/pending against the records.

6 Findings of the review of the mission-mode changes
----------------------------------------------------

The changes of section 5 of "Changes to the plan" were reviewed by one
reviewer who read only the specification, the plan and the change.  The
findings carry the ids Y1 onwards.  The following table gives each
finding, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The ss die misses in mission mode: trimmed at 27 C and 1.8 V, it
       trips above 32 mVpp at 125 C and 1.62 V, and CI runs the mission
       row on the tt die only.
     - serious
     - Not mended.  The detector gain still rises with the rail through
       the amplifier pairs, most at 125 C on the ss die.  The ss and ff
       dies are run by make crossings, because three mission runs would
       take CI past its budget.
     - The crossing record, and the pending list (mission_slow_die).
   * - Y2
     - After a low-range overload the chain read at 20 mVpp, well below
       the threshold, so a slow recovery was hidden.  At 28 mVpp the
       reads were false for up to 1.95 us.
     - serious
     - The chain reads a second overload's recovery at 28 mVpp on every
       clock (overload_recovery).  The recovery itself is not yet
       shortened.
     - overload_recovery at every corner, 1600 ns at tt, on the pending
       list.
   * - Y3
     - The cascoded sinks carry 6 to 8 % less than the IBIAS diode's
       units, and the shortfall moves 2 % over temperature against the
       uncascoded branches.
     - minor
     - Not mended.  A cascode on the diode would move the other
       branches instead.  The comment states the shortfall.
     - The mission bench, which reads the trip over temperature.
   * - Y4
     - The disabled power is read from the operating point, not after EN
       falls, and fail_disabled holds by construction of the output
       NAND.  A second enable after an enabled period is not read.
     - minor
     - Not mended.  The slow fall after EN falls is stated in the design
       note on amplifier headroom (section 7.2).
     - power and fail_disabled.
   * - Y5
     - The trim and mission benches start from the settled bias, so no
       bench runs EN, start and the search in sequence.
     - minor
     - The trim procedure states the wait from EN to start (section 6 of
       the datasheet, step 1, from row start_up).
     - start_up at every corner.
   * - Y6
     - The IBIAS kick comment counted 73 unit gates, without the three
       cascodes.
     - minor
     - Comment corrected.
     - Reading bias_tree.

7 Findings of the review of the mission-drift changes
-----------------------------------------------------

The changes of section 6 of "Changes to the plan" were reviewed by one
reviewer who read only the specification, the plan and the change (with
6 um VB2 bars).  The first row is the fault that led to the change.  The
findings carry the ids Z1 onwards.  The following table gives each
finding, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z0
     - Slow die, round-up code 33: 32.58 mVpp at 125 C, 1.62 V.  Trim
       rounding and drift were unbudgeted.
     - serious
     - Pair drain margin, rail-flat buffer offset.
     - mission_drift, mission_slow_round_up.
   * - Z1
     - chain at ss_cold: DET - REP at 20 mVpp moves 6.50 mV between the
       last two windows 2 us after a 250 mVpp overload of the low range,
       against 6.38 mV allowed, so the chain's rows get no value
       (extracted core).
     - serious
     - VB2 bars back from 6 to 8 um.  The chain at ss_cold then settles
       (settle ratio 0.72) with no wrong read, and the slow die's next
       code still reads right at 125 C, 1.62 V (31.83 mVpp).
     - function, function_typ and range_recovery at ss_cold.
   * - Z2
     - With 250 mVpp at 5 MHz present from EN, high range, ss_cold, FOOT
       - REP is +116 mV 1.50 us after EN (+27 mV before) and settles
       within 1.5 mV at 1.8 us (1.6 us before).  A read at 1.50 us passes
       at 250 mVpp (reviewer's deck, schematic core).
     - moderate
     - Not mended.  Reads are stated valid from 3 us after EN (datasheet
       section 4, row start_up).
     - start_up at every corner.
   * - Z3
     - In the 1.494 V trough of 250 mVpp at 5 MHz on a 1.62 V rail at ss
       the stage-1 tail keeps 109 mV against its 133 mV VDSAT at -40 C
       and 168 against 181 mV at 125 C, and the stage-2 tail 75 against
       97 and 91 against 136 mV (with 6 um VB2 bars, reviewer's decks,
       schematic).  The plan asks for
       every device saturated at 1.49 V.  DET - REP at 250 mVpp, 5 MHz
       falls 2.4 % at -40 C.
     - moderate
     - Not mended.  The stage-2 tail was already short there before the
       change (118 against 132 mV).  No row fails.  Listed on the pending
       list as trough_headroom.
     - slope_high, linearity_high and crossing_slope at the corners.
   * - Z4
     - The buffer's random offset grew from 3.2 to 4.1 mV sigma (40
       samples at tt and ss, reviewer's decks, schematic), and its comment
       claimed the same matching.
     - minor
     - Comment corrected.  The threshold_ripple bench over 12 samples at
       tt (schematic, commits e115f2b and 2cc0c3b) gives 4.6 mV against
       2.5 mV before, which the trim takes up.
       An 80/2 pair with a 4/2 mirror gave 2.1 mV but raised the slow
       die's next code to 32.03 mVpp at 125 C, 1.62 V, with 2 wrong
       reads, so it was not kept.
     - trim_mismatch at tt.
   * - Z5
     - sense_core grew from 213.1 to 219.3 um wide, 74,897 um2 against
       the plan's 0.07 mm2, which the core already exceeded.
     - minor
     - Not mended.  Listed on the pending list as core_area.
     - sense_core's area figure.
