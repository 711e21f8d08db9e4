.. ------------------------------------------------------------------------------
.. architecture_changes.rst : where the design departs from the plan
.. ------------------------------------------------------------------------------

Changes to the plan
===================

The design follows the block plan except where listed here.  Each change
keeps every limit of the specification and the intent of the review
finding it touches.

1 Changes
---------

The following table lists each change with its reason.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Block
     - Plan
     - Design and reason
   * - input_network
     - Catt top plate switched, break-before-make, between gate A (high
       range) and VB1 (low range).
     - Catt top plate switched to gate A in the high range and returned to
       VB1 through its own 115 kohm in both ranges.  The plate still sits
       at VB1 level whenever the range changes, so no DC step reaches gate
       A, but VB1 no longer carries 27 pF and settles within SETTLE.  One
       switch per side replaces two, so no break-before-make logic is
       needed.  In the high range the two resistors are in parallel, which
       moves the high-range coupling corner from about 84 kHz to 170 kHz.
   * - sense_core
     - VB1 and VB2 as fixed low levels.
     - VB1 and VB2 follow the rail at DC: each is a PMOS diode at the
       pair's current density less a 0.3 V resistor drop.  The tail then
       keeps 0.3 V at every corner.  A fixed level cannot serve both
       ss_cold, where the pair needs about 1.2 V of source-gate voltage
       under a 1.49 V instantaneous rail, and ff_hot, where the same fixed
       gate level would put the pair source below its drain.  Below the
       coupling corners the gate bias follows the rail, as both gates
       return to it through matched resistors, so the ripple stays common
       mode.
   * - bias_tree
     - Sinks of 2 uA multiples for re-bias diodes (15 uA in all).
     - VB1, VB2 and VR take 10 uA each, so their nodes settle within
       SETTLE after EN (design note on bias start-up).
   * - dac_reference
     - The OTA forces VREF across Rref (200 units) through an NMOS
       follower.
     - The OTA forces VREF / 2, from a divider, across one half of Rref
       (100 units), and a matched degenerated NMOS on the other half sinks
       ISNK.  The LSB is still VREF / 200 at any resistor corner.  At
       ss_cold under a 1.49 V rail the PMOS diode needs about 1.0 V, which
       left no drain room for a follower at 0.6 V.
   * - dac_string
     - THR capacitor of about 1 pF, switches driven straight by the code
       bits.
     - 0.6 pF, because the 0 to 32 step took about 255 ns at ss_cold with
       1 pF.  Both polarities of every bit and of TRIM come from rail
       inverters, and the half unit has a matched pair of foot switches, so
       the TRIM step is half an LSB.

2 Changes for the corners
-------------------------

The runs of the first whole circuit at ss_cold and at the crossings showed
four faults in the plan itself, listed in the project's review table as
M2-1 to M2-4.  The changes below answer them, as amended after their own
review (findings C1 to C7 of the review table).  Each keeps the detector
law, the replica's match to the signal detector and every limit of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Block
     - Plan
     - Change and reason
   * - dac_reference, dac_string
     - The string sits on REP.  ISRC enters its top and a matched ISNK
       leaves REP, so the string adds no net current to the replica.
     - A unity-gain buffer holds the string foot (FOOT) at REP and sinks
       the string current.  REP then drives only the buffer's gate, so the
       replica filter carries exactly the load and start-up of the signal
       filter, and no difference of ISRC and ISNK, at start-up or from rail
       ripple, reaches it.  ISNK is removed.  The buffer is an
       nfet_01v8_lvt pair of long devices (L of about 2 um, at 0.1 to
       0.3 uA/um, for REP between about 0.55 and 0.95 V) with a pfet mirror
       load at 0.3 uA/um or less, driving an nfet sink whose drain is FOOT.
       The sink stage is Miller-compensated from its gate to FOOT through a
       nulling resistor, with a crossover of at least 5 MHz, so the
       comparator's kickback on THR clears within a few nanoseconds.  A
       sink-gate capacitor to a rail would put the second pole below
       2 MHz and leave FOOT at tens of kilohms at 20 MHz.  FOOT = REP plus
       the buffer's offset, systematic and random, which adds to the
       replica offset and is trimmed.  The THR capacitor moves from THR-REP
       to THR-FOOT.  The phase margin is printed at every corner, at codes
       0 and 63 with TRIM low and high, and FOOT - REP at both ends of the
       rail range and at 0 and 250 mVpp.
   * - dac_string
     - Code and TRIM inverters on the rail.
     - The code inverters run from a quiet supply VQ inside dac_string,
       the rail through res_high_po (about 25 kohm) into cap_mim_m3_1
       (40 pF), a corner near 160 kHz.  The nfet switch gates that the
       inverters hold high then no longer carry the rail ripple into the
       taps (rail to THR - REP 0.14 to 0.17 V/V in the first cut, 0.021 to
       0.027 V/V with 20 pF).  A 0 to 63 step draws about 0.9 pC from VQ,
       more than the review's estimate, which is why the capacitor is
       large and the resistor small.  The TRIM inverters have their own
       quiet supply VT (about 50 kohm into 10 pF), because the foot
       switches carry Idac and their drop followed the droop of VQ at
       every code step.
   * - trim_search
     - 4 cycles from a code step to its read.
     - 8 cycles (400 ns).  THR - REP settled in 276 ns for 0 to 63 at
       ss_cold in the first cut, so 4 cycles left 0.55 to 0.62 LSB of
       error.  The search grows from 64 to 88 cycles (4.4 us at 20 MHz).
       thr_settling_mv stays measured as THR - REP, so that the buffer's
       recovery is included.
   * - amplifier, stage 1
     - Diode-connected nfet_01v8_lvt loads carry the whole device current.
     - Each load diode shares its device current with an nfet sink (a
       bleed) that takes 64 % of it.  The sink copies one tail unit whose
       drain a pfet cascode on VB1 holds at the tail's own level, so bleed
       and tail keep their ratio when the rail moves.  The diode then runs
       at 36 uA, and at W=2.4 took 0.83 V of VGS at tt against 1.11 V
       unbled (schematic).  It was later narrowed to W=1.9 for the gain
       that the extracted wiring costs (design note on the extracted
       core), and returned to W=2.4 once the core was redrawn with short
       wiring.  Stage 1
       swings only about 60 mV a side at full scale, so its diodes stay far
       from cut-off.  The stage carries most of the gain (gm ratio about
       7.2) at a 200 uA tail, which keeps its output pole near 100 MHz.
   * - amplifier, stage 2
     - As stage 1.
     - No bleed.  Stage 2 swings about 0.2 V a side at full scale, which
       needs a diode gm/ID near 3 or less to stay linear, so its overdrive,
       and with it VGS, cannot fall by a bleed (a 60 % bleed cut the diode
       off and read 13.6 % FS of deviation at tt).  It runs at a lower gain
       (about 3.5) with a wider diode, at 0.92 V of VGS at tt against
       1.06 V before.  The stage-2 pair keeps 0.14 V of drain margin at
       ss, 1.62 V, 125 C.  The bias tree's sinks are W=4, L=2 units, which
       halves the pull of the rail on the tail currents.

3 Changes for start-up and settled figures
------------------------------------------

The review of the second and third milestones found that figures were read
before the circuit had settled and that start-up was slower than recorded
(findings M4-1 and M4-5 of the review table).  The changes below answer
them.  None of them moves the detector law, the replica's match to the
signal detector or any limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Block
     - Plan
     - Change and reason
   * - sense_core
     - VB1 and VB2 from 10 uA into 30 kohm.
     - VB2 at 40 uA into two 14.7 um resistors in parallel, each drawn
       as two bars like the old 31.3 um one, with a pfet diode four times
       as wide, so the level is unchanged and its source resistance is a
       quarter.  VB1 at 30 uA, with one 14.7 um and one 31.3 um resistor
       in parallel, both drawn as two bars, and a pfet diode three times
       as wide.  One quarter-length resistor would not do, because the end
       resistance does not scale with length.  VB1 charges both gates
       within SETTLE, and at 10 uA, when it also carried the Catt plates,
       it was still rising 7 us after EN at ff_hot.  VB2 takes the kick of
       the stage-1 outputs through the coupling capacitors at EN, and at
       10 uA it held the stage-2 bias 30 mV off for over 2 us at ss_cold,
       which reached the rectifier gates as a common-mode drift.  The
       three gate and plate generators take 120 uA, so the re-bias
       generators of the supply budget take 130 uA instead of 15 uA and
       the budget's total at tt is about 495 uA (0.89 mW).
   * - input_network
     - Catt top plates return to VB1 through their own 115 kohm.
     - A settle switch beside each return resistor, as on the gates, so
       the plates reach VB1 within SETTLE instead of through a 1.5 us time
       constant that held VB1 down for as long.
   * - detector
     - While SETTLE is high a 4x mirror copy joins the filter current and
       R2 is shorted.
     - A 4x copy of the filter diode is switched in beside it for the same
       time, so the boosted current meets the quiescent current density
       and the filter nodes reach their quiescent level.  Without it DET
       and REP settled about 0.1 V high at tt and fell back through the
       diode at its quiescent current for over 2 us after SETTLE, and
       DET - REP converged with them.
   * - amplifier, stage 2
     - Input pair of 100 um at 0.67 uA/um, lvt load W=2.8.
     - Input pair of 64 um at 1 uA/um, lvt load W=2.5.  Through the
       coupling capacitor the stage-2 gates load the stage-1 output, whose
       pole sets the 50 MHz gain, and in weak inversion the width adds
       capacitance and little gm.  The narrower load keeps the gain.  The
       settled flatness at ff_hot on the extracted core moved from -2.72 to
       -2.05 dB.
   * - benches
     - flatness on the top cell, with one schedule of five frequencies.
     - flatness runs bias_tree and sense_core with their loads (the
       comparator and buffer gates and the wiring between blocks), one run
       a point from EN, and reads the mean of DET - REP over the last
       0.4 us of the run once the 0.4 us before it agrees within 0.2 %.
       A run that does not agree is run again 4 us longer, at most twice,
       and a point still moving fails its row.  DET - REP does not depend
       on the DAC or the comparator except through those loads, and the
       top cell costs about fifteen times the CPU time a microsecond.
   * - benches
     - No start-up row.
     - start_up runs bias_tree and sense_core from EN with 30 mVpp at
       20 MHz on the low range and prints the error of DET - REP 3 us
       after EN against its settled level (project row start_up, at most
       1 %), and, in a run at zero ripple, the distance of each coupled
       gate and bias from its final level 1.5 us after EN (project row
       start_up_gates, at most 2 mV).
   * - sense_core, input_network
     - Catt top plates return to VB1 through their own 115 kohm, with a
       settle switch beside each.
     - The plates return to VPLATE, a generator at VB1's density and
       drop with 25 sink units of its own in bias_tree (50 uA), and in the
       low range a hold switch (W=1 um, gate RB) ties each plate to
       VPLATE.  VB1 then carries only the gates, about 8 pF.  With the
       plates on VB1 the gates were still 9.7 mV off 1.5 us after EN at
       ss_cold, and with the plates on their own generator but held only
       through 115 kohm the plates were 24.6 mV off.  At 40 uA, the same
       as VB1, VPLATE charged the plates from VSS with a time constant of
       about 0.35 us at 125 C, and the plates were 6.0 mV (ss, 125 C,
       1.62 V) and 10.1 mV (ff, 125 C, 1.98 V, high R and C) low 1.5 us
       after EN on the extracted core, so VPLATE takes 10 uA of VB1's
       share and reads 2.3 and 3.4 mV there.  The plate generator adds
       40 uA in all, and the power bench at tt reads 1.097 mW against
       1.026 mW before it.  The 2 mV start-up budget applies to the low
       range.  In the high range each gate and its plate (about 16 pF)
       settle through 57.5 kohm and were 8.2 mV off 1.5 us after EN at
       ss_cold, in common mode (gates A and B within 0.02 mV), while
       DET - REP at 150 mVpp was within 0.55 % 3 us after EN.
   * - sense_core
     - The gate bias generators start with EN.
     - ENB falls through one long NMOS (L=8 um) into 0.5 pF, so the VB1,
       VB2 and VPLATE generators start about 0.1 us after EN, once the
       bias_tree sinks conduct.  Started with EN they charged the plates
       and gates above their level before any sink drew current.  A
       start taken from the VR diode gate came later than the delayed
       ENB at 125 C and left the gates below their level instead.  VB2's
       capacitor is 2 pF instead of 5 pF, so it recovers from the stage-1
       kick within SETTLE.  The SETTLE capacitor went to 22.7 um square
       for the extra sink load, and then to 27 um with the IBIAS kick of
       the next row, which brings the sinks up at EN, so that the
       generators now start after the sinks.
   * - bias_tree
     - The IBIAS diode is charged by the bench current alone.
     - A 1.8 pF MIM capacitor from EN to the IBIAS node couples about
       2.9 pC into it as EN rises, so every sink conducts at once, and the
       SETTLE capacitor is 27 um square so that SETTLE still falls 0.57 to
       0.72 us after EN.  With the plate generator's sinks the node carries
       83 unit gates, and the DAC reference came up so late that THR - REP
       was below zero until 1.5 us after EN at ss_cold, where the chain
       judges its first reads.
   * - benches
     - trim runs the search, the trimmed reads, and then a step from zero
       to 50 mVpp.
     - The step from a settled zero comes first, at the default code 29
       with TRIM low, while the search has not yet started, and the search
       starts as the step ends.  Zero ripple is held from EN to 3.4 us,
       so that the judged zero reads from 2.6 us lie about 1 us after the
       threshold has started (THR - REP is right from about 1.5 us after
       EN at ss_cold).  After the trimmed reads a zero would take 3.2 us to settle
       from the 32 mVpp level, because DET falls slowest towards the
       quiescent diode.  CLK is held low where no read is judged, as in
       chain, and the ripple at the comparator is read over the judged 28
       and 32 mVpp windows, whose starts lie an odd multiple of half the
       1.6 us beat apart, instead of a separate 1.6 us window.  The bench
       simulates 16.9 us instead of 20.2 us.
   * - model
     - Comparator offset from two ramps of 14 mV each way.
     - 6 mV each way first, and 14 mV only when a trip lies outside.  The
       offset at a corner is about 2 mV, so the narrow ramps take half the
       time.
   * - faults
     - The detector mirror-ratio fault fails a transistor row of the
       chain.
     - It fails core_output in the configuration of the drawn core, where
       the detector output at 30 mVpp leaves its window at every corner
       (207 to 244 mV against at most 116 mV).  The chain at tt took
       about 4 CPU minutes for the same catch.

4 Changes for overload recovery and flatness
--------------------------------------------

The chain bench at the hot crossings with high R and C read fail for up to
1.85 us after a 250 mVpp overload of the low range, and flatness_low read
-2.08 dB at ff_hot on the extracted core.  The changes below answer both
(design note on overload recovery and flatness).  None of them moves the
detector law or the replica's match to the signal detector.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Block
     - Plan
     - Change and reason
   * - detector
     - Mirror 1:N with N from 4 to 8 into the filter diode, C2 with R2 as a
       second pole of 150 to 300 ns.
     - Division 5:2 (N = 2.5), the filter diode twice as wide at the same
       current density, C2 of 2.5 pF and R2 of 84.2 um, so R2 C2 is kept.
       The filter diode drains C2 through R2 as well as Cf, and DET fell
       back from an overload with a time constant near 0.68 us at ff,
       1.98 V, 125 C with high R and C.  With twice the filter gm and half
       the C2 it falls with about 0.4 us there.  The
       start-up boost keeps its 16 uA, now twice the filter current, with
       its diode at the same density.
   * - amplifier, stage 2
     - Diode loads alone.
     - An nfet from the rail to each output, gated by the other output
       (W=4, L=0.5).  In overload one diode cuts off and the output means
       fall, which the coupling capacitors carry to the rectifier gates as
       a common-mode rise after the overload.  The clamp holds the low
       output about 0.7 V below the high one, while a full-scale swing
       reaches about 0.4 V.
   * - amplifier, coupling
     - Each coupling corner 0.35 to 0.5 MHz, about 0.42 MHz.
     - About 0.47 MHz into stage 2 and 0.49 MHz into the rectifier, so the
       common-mode shift of the rectifier gates after an overload decays
       faster.
   * - amplifier, stage 1
     - Diode-connected lvt loads.
     - Each load's gate returns to its drain through 20 um of
       res_high_po, which offsets the output pole near 100 MHz.
       flatness_low at ff_hot moved from -2.08 to -1.09 dB on the
       extracted core.

5 Changes for mission mode
--------------------------

The plan trims the threshold once, at production test, and does not say how
the trip moves when the stored code is loaded at another temperature and
rail level.  With the blocks as planned the trip of the tt die moved from
28.2 to 32.2 mVpp over -40 to 125 C and 1.62 to 1.98 V, and 22 reads at
28 and 32 mVpp were wrong (mission bench, commit 4f36b2a).  The detector
gain rose 14 to 22 % over the rail, about half of it from devices whose
drains follow the rail (design note on rail tracking).  The following table
lists the changes, with the bias and bench changes made at the same time.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Block
     - Plan
     - Change and reason
   * - bias_tree
     - Sinks of 2 uA units mirrored from IBIAS.
     - The two amplifier tail groups and the VR group each sit under an
       lvt cascode (W=80, L=0.5) gated from IBIAS, so their drains no
       longer follow the rail.  At L=2 alone the tails and VR rose 5 %
       from 1.62 to 1.98 V.  The cascode needs no bias branch.
   * - detector
     - Rectifier pair and mirror sized for the law only.
     - The rectifier pair, the VR diode and the PMOS mirror go to L=1 at
       their old current densities, because the rectifier's drain and the
       mirror's output drain follow the rail while their references do
       not.  The rise of DET - REP over the rail fell from 14.3 to 7.1 %
       at -40 C and from 21.9 to 12.3 % at 125 C (schematic, tt).
   * - sense_core, gate bias generators
     - Each generator a PMOS diode at its pair's density less a 0.3 V drop.
     - VB2's diode at the stage-2 pair's density (1.04 uA/um) on 36 uA, so
       its drop is 0.27 V.  The full 0.3 V cut the crossing slope at ss,
       125 C, 1.62 V to 2.85.  VB1 and VPLATE diodes at 2.2 uA/um on 24
       and 40 uA, which raises VB1 by 33 mV at ss_cold, so VB1's sinks stay
       saturated in the trough of a 250 mVpp ripple on a 1.62 V rail
       (design note on amplifier headroom, section 7).
   * - benches
     - Trim at production test only, range changes from low to high.
     - A mission bench trims once at 27 C and 1.8 V and reads the stored
       code, loaded with TRIM low, at -40 and 125 C and 1.62 and 1.98 V
       (row mission_trim).  The chain reads at the default code 29 and
       switches from high to low on a ripple peak at 250 and 20 mVpp and
       from low to high at 20 mVpp (row range_recovery).  The power bench
       reads the disabled state from the operating point with EN low and
       counts FAIL reads there (row fail_disabled).  The trim and mission
       runs start from the operating point with EN high, since start-up
       has its own bench.

6 Changes for the stored code's drift
-------------------------------------

After section 5 the slow die still held the trip at 125 C and 1.62 V only
with the code its search happened to give.  The next code up, which the
comparator's offset or the tester's set-up can give the same die, tripped
at 32.58 mVpp there (mission_slow bench, commit 24fa26c, extracted core).  The plan
budgets neither the trim's rounding nor the drift of the trip from the
trim point.  The mission bench now prints that drift and the row
mission_drift holds it, plus half a code, within 2 mVpp.  The following
table lists the changes.  The second column gives the design as built
before them.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Block
     - Before
     - Change and reason
   * - amplifier
     - Stage-2 tail mirrored 1:16 at the stage-1 tail's density.
     - The stage-2 tail runs at half that density (160 um, diode
       10 um), so its VDSAT leaves room for a smaller VB2 drop.
   * - sense_core, gate bias generators
     - VB2 drop about 0.19 V, VB1 and VPLATE drops about 0.24 V
       (design note on rail tracking, section 6).
     - VB2 drop 0.185 V at ss, 125 C, 1.62 V (two 8 um bars, 0.226 V
       before), VB1 and VPLATE drops a quarter lower.  The pairs gain
       about 40 and 70 mV of drain margin there, where their loss of gain
       raised the trip.
   * - dac_reference, threshold buffer
     - FOOT buffer with an nfet_01v8_lvt pair on a pfet_01v8_lvt mirror
       (design note on the DAC, section 4).
     - pfet_01v8_lvt input pair (40/1) on an nfet_01v8 mirror in place of
       an nfet_01v8_lvt pair on a pfet_01v8_lvt mirror.  Both input drains
       sit at an nfet gate level, so the offset no longer moves with the
       rail (2.6 to 2.9 mV before, at most 0.14 mV now, schematic
       operating points at ss and ff).
   * - benches
     - Trim at production test, reads at the stored code.
     - The mission bench reads the stored code and the next one up at the
       trim point, and prints each point's drift (row mission_drift).
       The mission_slow bench reads the slow die's code that rounds up,
       and the next, at 125 C and 1.62 V (row mission_slow_round_up).
