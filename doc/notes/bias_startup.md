# Gate-bias start-up

## 1 VB1 slewed for over 10 us after EN

The first cut fed VB1 from a 2 uA sink through a PMOS diode and 150 kohm, and both Catt top plates sat on VB1 in the low range through the low-range switches. VB1 therefore carried about 35 pF. After EN it fell from the rail at 0.06 V/us, and DET - REP swung by up to 0.3 V at zero ripple for the whole 14 us of a scratch transient of bias_tree and sense_core at tt (DAC and comparator not present, run outside the committed benches).

Cause: a weak bias generator driving the attenuator capacitance. Fix: each Catt top plate now returns to VB1 through its own 115 kohm, and the low-range switches are gone, so VB1 carries only its 1 pF decoupling and, during SETTLE, the two gate nodes. The VB1 and VB2 generators run at 10 uA into 30 kohm, and while EN is low a series switch opens the generator and the node is held at VSS, so it is charged by the diode at start-up instead of being discharged by the sink. VR moved from 2 uA to 10 uA for the same reason. The same scratch transient then settled at all three corners.

## 2 Stage-1 start-up kicked VB2 at ss_cold

At EN the stage-1 outputs rise by about 1 V, which couples through the two 2 pF coupling capacitors and the closed settle switches into VB2. With 1 pF on VB2 the node rose to 0.63 V and decayed for about 1.5 us, and the drifting stage-2 common mode reached the rectifier gates through the second coupling network. In the scratch transient at ss_cold, DET - REP at zero ripple peaked at 55 mV 1.2 us after EN, against 60 mV for code 20.

Cause: the rectifier's sensitivity to common-mode error at its gates (about 10 mV of DET per mV at ss_cold) and the slow recovery of VB2. Fix: 5 pF on VB2 and 4 um settle switches on the stage-2 and rectifier gates. The same run then peaked at 22 mV. The remaining drift is the recovery of VB2 through its sink, whose compliance is small at ss_cold (VB2 is about 0.18 V there).

## 3 Parameter named ln in a scratch deck

A stage sweep deck named a length parameter `ln`, which ngspice parses as the natural logarithm, and every device failed to load. Parameters in the decks use whole words.

## 4 Filter outputs took 2 us to reach their level

The quiescent filter current of 4 uA charges Cf and C2 (10 pF together) from zero, so DET and REP rose together over about 2 us after EN. Their difference stayed small, but REP is also the foot of the threshold string and the comparator's common mode, and the DAC sink pulled it further down while the reference was still starting (a chain run at tt on the first DAC draft showed REP at 0.3 V 3 us after EN).

Cause: a slow common-mode start of the filter. Fix: while SETTLE is high a 4x mirror copy adds 16 uA to each filter diode and a switch shorts R2, in the signal and the replica detector alike. In the scratch transient of bias_tree and sense_core, REP reached 0.88 V (tt) and 0.73 V (ss_cold) 0.4 us after EN and stayed within 50 mV of its final level afterwards.

## 5 DET - REP was 2.7 % low 3 us after EN

The review of the extracted core showed VB1 still rising 7 us after EN at ff_hot (time constant about 2.5 us) and DET - REP 2.7 % low 3 us after EN. A start_up run of bias_tree and sense_core on the schematic with the Catt plates on their own return resistors gave VB1 still 30 mV low 3 us after EN at tt.

Cause: the two Catt plates (about 25 pF) charged through their 115 kohm returns after SETTLE and held VB1, fed from 10 uA through 30 kohm, down for as long. Fix: settle switches on both Catt plates, as on the gates, and VB1 at 40 uA into 7.5 kohm, so the node charges about 33 pF within SETTLE.

## 6 VB2 held the stage-2 bias off at ss_cold

With VB1 mended, the start_up run at ss_cold still read DET - REP 2.4 % high 3 us after EN, with an overshoot to 125 mV against 121 mV settled. VB2 rose to 0.46 V at SETTLE from the stage-1 kick of section 2 and fell back to 0.17 V over more than 2 us, and the stage-2 outputs followed it into the rectifier gates.

Cause: the 10 uA VB2 generator recovers the kick slowly where its sink has little compliance. Fix: VB2 at 40 uA into 7.5 kohm as well. The same run then read 0.07 % at ss_cold.

## 7 The filter boost overshot the quiescent level

The start-up boost of section 4 drives each filter diode at 20 uA while SETTLE is high, so Cf and C2 settle at the diode's voltage for 20 uA, about 0.1 V above its quiescent level at tt. After SETTLE both outputs fell back through the diode at 4 uA, which took over 2 us, and DET - REP rose with a time constant of about 0.55 us. The start_up run at tt read 1.25 % low 3 us after EN.

Cause: the boost current met the diode at five times its quiescent density. Fix: a 4x copy of the filter diode is switched in beside it while SETTLE is high, so the boosted node sits at its quiescent level. The start_up runs on the schematic then read 0.59 % (tt), 0.35 % (ss_cold) and 0.35 % (ff_hot) 3 us after EN, and DET - REP was within 1 % from 2.8 us after EN at every corner.

## 8 A quarter-length bias resistor lowered the slope at ss, 125 C, 1.62 V

The first 40 uA generators used one 7.825 um res_high_po (a quarter of 31.3 um) for RV1 and RV2, drawn as two bars. The resistor's end resistance does not scale with its length, so the schematic read about 8.6 kohm instead of 7.5 kohm, and the extracted pair of bars, each with its own ends, read more again. VB1 and VB2 then sat lower, the stage-2 pair lost drain margin at ss, 125 C, 1.62 V, and the crossing bench on the extracted core read slope_low 2.79, under the locked 3.0.

Cause: a resistor ratio set by length alone on a device with fixed end resistance. Fix: each generator uses resistors with the same share of end resistance as the 10 uA generator, whose 31.3 um resistor is drawn as two bars. Four 31.3 um resistors in parallel gave a crossing slope of 3.24 but widened the core to 71,007 um2, over its 0.07 mm2, so each generator now has two 14.7 um resistors in parallel, each drawn as two bars, which extract to the same drop. The same crossing then read 3.27 (5.00 at 1.98 V), and the core measures 64,300 um2.
