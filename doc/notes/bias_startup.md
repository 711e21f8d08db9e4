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

## 9 Gates and Catt plates 1.5 us after EN

The coupled gates and biases must be within 2 mV of their final level 1.5 us after EN at zero ripple. The start_up bench at 9d0dc72 read 9.66 mV at ss_cold (extracted core), with VB1 3.4 mV and gates A and B 9.6 mV above their final level, against 1.9 mV at tt and 9.0 mV at ff_hot in the clean-clone run at e73d828.

Cause: VB1 carried both gates and, through the settle switches, both Catt plates, about 33 pF on a generator whose output resistance is about 10 kohm. The sinks of bias_tree follow the IBIAS diode, which takes about 0.3 us to reach its level, so VB1 first rose above its level while no sink drew current (0.224 V at 0.4 us after EN at ss_cold, against 0.157 V settled, schematic) and was still about 28 mV high when SETTLE fell, 0.715 us after EN. The gates kept that error and relaxed through 115 kohm with a time constant near 0.64 us, and the plates through their own 115 kohm with one near 2 us. The comments of sense_core and bias_tree stated that VB1 starts from below and that SETTLE falls about 0.5 us after EN, and both were wrong.

Fix: the plates get a generator of their own, VPLATE, and VB1 carries only the gates. The following table lists the devices that were added or changed.

| Device | Size | Reason |
|---|---|---|
| MVP, MVPS, RVPA, RVPB | as MV1, MV1S, RV1A, RV1B (40 uA) | a copy of the VB1 generator, so the plates sit at gate level in either range |
| 20 sink units on VPLATE in bias_tree | 2 uA each, as for VB1 | the generator's current |
| MVPD | as MV1D | holds VPLATE at VSS while EN is low |
| RTA, RTB, STA, STB | return and settle switch moved from VB1 to VPLATE | VB1 no longer carries the plates |
| LTA, LTB | nfet W = 1 um, L = 0.15 um, gate RB | hold each plate on VPLATE in the low range |
| ENN | nfet W = 0.42 um, L = 8 um (was 0.5 by 0.15 um) | ENB falls in about 0.1 us |
| CEN | cap_mim_m3_1, 16 by 16 um (0.5 pF), ENB to VSS | sets that delay |
| CV2 | 31.6 by 31.6 um (was 50 by 50 um) | VB2 recovers faster from the stage-1 kick |
| CT in bias_tree | 22.7 by 22.7 um (was 23.5 by 23.5 um) | SETTLE falls as before with the extra sink load |

The plates are held on VPLATE in the low range because, returned through 115 kohm alone, they were still 24.6 mV off 1.5 us after EN at ss_cold with the 40 uA generator. A 10 uA generator at the same density and drop (31.3 um resistor) was too slow from below even with the hold: the plate was 14.7, 78 and 123 mV low at ss_cold, tt and ff_hot, and with a 20 uA one it was 3.7 mV high, 10.7 and 17.7 mV low. With 40 uA and the hold, the plate was 2.4 mV off at ss_cold, because the generator charged the plates to 0.31 V before the sinks drew current. The slow fall of ENB starts the three gate bias generators about 0.1 us after EN, which cuts that overshoot at ss_cold and costs little at ff_hot, where the plates come up from below. The stage-2 gates, 2.1 mV off at ss_cold as drawn, came to 0.6 mV with CV2 at 2 pF. Those trials were scratch transients of bias_tree and sense_core on the schematic, outside the committed benches.

The start_up bench now also watches VPLATE, both plates and both stage-2 gates. The following table gives the largest error among the watched nodes and the error of DET - REP 3 us after EN (start_up bench, `signoff sim`).

| Corner | Gates and biases, schematic (mV) | Gates and biases, extracted (mV) | DET - REP, schematic (%) | DET - REP, extracted (%) |
|---|---|---|---|---|
| tt | 0.36 | 0.50 | 0.24 | 0.24 |
| ss_cold | 0.99 | 0.87 | 0.47 | 0.63 |
| ff_hot | 0.63 | 1.08 | 0.38 | 0.50 |

On the extracted core the worst node is gate B at tt, stage-2 gate B at ss_cold and a Catt plate at ff_hot. SETTLE now falls 0.72, 0.66 and 0.63 us after EN at ss_cold, tt and ff_hot (schematic). The 40 uA generator raises the power bench at tt to 1.097 mW (extracted core), against 1.026 mW before and the design's own ceiling of 1.1 mW. The crossing bench at ss_cold and tt, both at 125 C and 1.62 V, reads slope_low 3.28 and 3.73 mV/mVpp (extracted core). The transfer bench at tt reads slope_low 4.17 and slope_high 0.878 mV/mVpp, the chain bench at tt has no wrong read, the flatness bench reads -2.05 and -1.20 dB on the low range at ff_hot and ss_cold, and the model bench at tt agrees within 2.42 % FS (extracted core). The core measures 67,183 um² and passes DRC, LVS, core_output and the centroid fault in `signoff run signoff/sense_core.toml`.

In the high range the plates sit on the gates and return to VPLATE through RTA and RTB, so the gates settle to the mean of VB1 and VPLATE, which match by construction. Start-up in the high range was not run.

## 10 The plates were slow at 125 C

At 125 C the Catt plates missed the 2 mV start-up budget. The start_up bench on the extracted core read 6.05 mV at ss_hot_low (ss, 125 C, 1.62 V, high R and C) and 10.1 mV at ff_hot_highrc (ff, 125 C, 1.98 V, high R and C), with VPLATE and both plates below their level in both runs.

Cause: VPLATE charges both plates (about 25 pF) from VSS through a source resistance of about 14 kohm at ss, 125 C (resistor, diode and enable switch), so it rises with a time constant of about 0.35 us and has 0.4 to 0.77 V to cover. The gate bias generators overshoot while the sinks are still starting, but the plate generator comes up from below at every corner, so the full step decays through that time constant. In the schematic run at ss_hot_low, VPLATE was 35 mV low when SETTLE fell and 3.6 mV low 1.5 us after EN.

Fix: 10 uA of VB1's 40 uA moves to VPLATE. The supply current is unchanged, and both levels stay at the same density and drop. The following table lists the devices that changed.

| Device | Size | Reason |
|---|---|---|
| MV1, MV1S | pfet W = 30 um (6 fingers of 5) and W = 12 um (3 fingers of 4) | 30 uA at the stage-1 pair density |
| RV1B | 31.3 um res_high_po drawn as two bars (was 14.7 um) | a 10 uA branch with the drop of a 20 uA branch of 14.7 um |
| MVP, MVPS | pfet W = 50 um (10 fingers) and W = 20 um (5 fingers) | 50 uA at the same density |
| RVPC | 31.3 um res_high_po, two bars, added | the third branch of VPLATE |
| sinks of bias_tree | 15 units on VB1, 25 units on VPLATE (was 20 and 20) | the new currents |

The 31.3 um branch is the resistor of the first 10 uA generators, whose two bars of 15.65 um extract to the drop of two bars of 7.35 um at twice the current, as section 8 found. A 4-bar chain of 29.4 um would have matched the share of end resistance exactly, but it widened the input resistor row to 74.9 um and the core to 70,381 um², over its 0.07 mm². The core now measures 68,945 um².

The split was chosen from schematic runs of the start_up bench at tt, ss_cold, ff_hot, ss_hot_low and ff_hot_highrc. The following table gives the largest error among the watched nodes 1.5 us after EN for each split that was run.

| VB1, VB2, VPLATE (uA) | tt (mV) | ss_cold (mV) | ff_hot (mV) | ss_hot_low (mV) | ff_hot_highrc (mV) |
|---|---|---|---|---|---|
| 40, 40, 40 (before) | 0.36 | 0.99 | 0.63 | 3.99 | 7.55 |
| 20, 40, 60 | 2.66 | 3.82 | not run | 1.27 | 0.95 |
| 40, 20, 60 | 4.51 | 8.42 | 1.94 | 10.3 | 6.42 |
| 30, 40, 50 | 1.09 | 1.47 | 0.54 | 1.59 | 2.28 |

At 20 uA VB1 comes down from its overshoot too slowly at ss_cold and tt, and the gates keep the error that it has when SETTLE falls. At 20 uA VB2 leaves the stage-2 gates up to 10 mV off. Two other changes were tried on the schematic with the 20, 40, 60 split and dropped. A switch that joined VB1 to VPLATE while SETTLE was high held the gates 4.2 mV off at ss_cold, because VB1 then had to pull the plates down from the overshoot. A start taken from the VR diode (a pfet copy of MVRD charging an inverter that EN low resets) started the gate bias generators later than the delayed ENB, because the VR diode gate must fall by a threshold before the copy conducts. At ss_hot_low it fell about 0.1 us later, and the gates were 4.4 mV (tt) and 15.7 mV (ff_hot_highrc) low 1.5 us after EN. The delayed ENB therefore stays.

The following table gives the start_up bench on the extracted core (`signoff sim`, extracted sense_core, bias_tree schematic) after the change, with the figures before it.

| Corner | Gates and biases (mV) | Before (mV) | DET - REP at 3 us (%) | Before (%) |
|---|---|---|---|---|
| tt | 1.33 | 0.51 | 0.21 | 0.21 |
| ss_cold | 1.57 | 0.85 | 0.56 | 0.62 |
| ff_hot | 0.63 | 1.08 | 0.44 | 0.44 |
| ss_hot_low | 2.25 | 6.05 | 1.56 | 1.56 |
| ff_hot_highrc | 3.38 | 10.1 | 3.47 | 3.45 |
| ff_hot_low | 1.05 | not run | 0.26 | not run |
| ss_cold_lowrc | 0.32 | not run | 0.19 | not run |

The worst node is gate B at tt and ss_cold, and a Catt plate at ss_hot_low and ff_hot_highrc, where the plates are still 2.3 and 3.4 mV low. Those two crossings stay over the 2 mV budget, and DET - REP at 3 us stays over 1 % there, as it was before the plate generator existed (1.27 and 3.60 %). That error comes from the coupling networks, which hold the ripple's phase when SETTLE falls and recover with their own time constants, and not from the bias generators. A faster plate generator needs more current than the supply budget leaves, since the power bench at tt reads 1.097 mW against the design's ceiling of 1.1 mW. The same bench reads 1.097 mW after the change. The crossing bench at ss_cold, 125 C, 1.62 V reads slope_low 3.27 mV/mVpp (extracted core, 3.28 before). `signoff run signoff/sense_core.toml` passes DRC, LVS, extraction, core_output and both faults. The start-up with EN pulsed low for 0.2 us was not run again.

In the high range the hold switches are off and each plate sits on its gate, so the gate and plate node of each side (about 16 pF) returns through RA or RB and RTA or RTB in parallel (57.5 kohm) and settles with a time constant near 0.9 us. That node carries no bias of its own, and its error is common mode. With RANGE high from EN at ss_cold (extracted core), the gates and plates were 8.2 mV above their final level 1.5 us after EN, gates A and B agreed within 0.02 mV, and DET - REP at 150 mVpp was within 0.55 % of its settled level 3 us after EN. The 2 mV start-up budget therefore applies to the low range only. In the high range the error is common mode at both gates of the first pair, which rejects it, and a high-range start is judged by DET - REP instead.

## 11 The threshold started late at ss_cold

With the plate generator's 20 sink units and the detector and amplifier changes for overload recovery, the chain at ss_cold (whole circuit, extracted core, `signoff sim ... chain`, run with the crossing records) read one wrong read at 1.70 us, the first judged read of the zero-ripple segment. A short copy of the chain deck that printed the internal levels every 0.1 us showed DET - REP within 10 mV of zero from 0.8 us, and THR - REP below zero from 1.0 to 1.6 us after EN (down to -96 mV) before it settled at the 60 mV of code 20 by 2.0 us.

Cause: the IBIAS diode node carries 83 unit gates (about 5 pF) and is charged by the 10 uA bench current alone, so every sink, the DAC reference's among them, came up about 0.5 us after EN at ss_cold. The threshold buffer and the DAC reference then started after the detector, and the foot buffer held FOOT about 0.15 V below REP while the string current was still missing.

Fix: a 1.8 pF MIM capacitor from EN to the IBIAS node, which couples about 2.9 pC into it as EN rises, so the sinks conduct at once. The SETTLE capacitor grows from 22.7 to 27 um square, so that SETTLE still falls 0.72, 0.62 and 0.57 us after EN at ss_cold, tt and ff_hot (probe copy of the chain deck, schematic bias_tree). THR - REP is then right from about 1.5 us after EN at ss_cold, and the chain at ss_cold has no wrong read (ready from 1.3 us). The start_up bench reads 0.48, 0.71 and 0.64 mV for the gates and 0.27, 0.21 and 0.05 % for DET - REP at ss_cold, tt and ff_hot (extracted core). A kick of 1.25 pF left the threshold 0.1 us from the first judged read, and one of 2.45 pF took the hot crossings further from their start-up budget.

The kick starts the sinks before the gate bias generators, whose start waits for the delayed ENB, so the hot crossings start from further below. At ss, 125 C, 1.62 V the start_up bench reads 4.28 mV and 1.15 % (2.28 mV and 0.29 % without the kick), and at ff, 125 C, 1.98 V with high R and C 6.76 mV and 1.08 % (3.40 mV and 1.19 %). Both crossings stay on the pending list.
