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
M2-1 to M2-4.  The changes below answer them.  Each keeps the detector law,
the replica's match to the signal detector and every limit of the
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
       nfet_01v8_lvt pair (REP lies between about 0.55 and 0.95 V over the
       corners) with a pfet mirror load, driving an nfet sink whose drain is
       FOOT, compensated at the sink gate.  FOOT = REP + the buffer offset,
       which adds to the replica offset and is trimmed (budget 3 mV at
       3 sigma, 1 LSB).  The THR capacitor moves from THR-REP to THR-FOOT,
       so the charge of a code step is taken by the buffer.  Its phase
       margin is printed by the reference_loop bench at every corner.
   * - dac_string
     - Code and TRIM inverters on the rail.
     - The inverters run from a quiet supply VQ inside dac_string, the rail
       through res_high_po (about 200 kohm) into cap_mim_m3_1 (about 5 pF),
       a corner near 160 kHz.  The nfet switch gates that the inverters hold
       high then no longer carry the rail ripple into the taps (0.14 to
       0.17 V/V in the first cut).  The drop across the resistor is leakage
       times R, under 20 mV at ff_hot with the L=0.5 logic.  A code step
       draws its gate charge from the capacitor, and VQ recovers well
       within the search's read delay.
   * - trim_search
     - 4 cycles from a code step to its read.
     - 8 cycles (400 ns).  THR - FOOT settled in 276 ns for 0 to 63 at
       ss_cold in the first cut, so 4 cycles left 0.55 to 0.62 LSB of
       error.  The search grows from 64 to 88 cycles (4.4 us at 20 MHz).
   * - amplifier
     - Diode-connected nfet_01v8_lvt loads carry the whole device current.
     - Each load diode shares its device current with an nfet sink of about
       60 % of it, mirrored from the stage's own tail reference.  The gain
       is gm(pair) / gm(diode).  For the same gain at 40 % of the current
       the diode is 2.5 times wider, and its overdrive falls to about 0.4 of
       the old one.  At ss, 1.62 V, 125 C the load took 1.25 V of VGS at
       about 50 uA/um (stage-1 pair with 35 mV across it).  The change
       returns about 0.3 V to the pair.  The gain then depends on the ratio
       of the sink to the tail current as well as on gm/ID, and both are
       ratios of IBIAS through matched mirrors.
