# latch_comparator design notes

## 1 Design

The comparator is a StrongARM latch with an nfet_01v8 input pair (20/0.4, DET on INP), precharge PMOS on the outputs and on the input-pair drains, and a cross-coupled latch of 1/0.3 devices. Each output drives two equal inverters, which drive a NAND SR latch and the FAIL driver. CLK is gated by EN. The evaluation ends as soon as the outputs are complementary and the decision is held, rather than at the falling CLK edge. A MOS capacitor on each input, switched by the evaluation clock, cancels the channel charge that the input pair draws from INP and INN. The one on INN (THR) is 8/0.4 and the one on INP (DET) is 5.6/0.4, because THR has much less capacitance than DET during a decision.

The figures below were measured from schematic runs. The delay is measured with both inputs through 1 kohm with 1 pF to REP and FAIL loaded with 50 fF.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Delay at +1 mV, 0.8 V common mode (comparator_delay) | 1.28 ns | 1.91 ns | 1.00 ns |
| Delay at +10 mV, 0.8 V common mode | 1.19 ns | 1.79 ns | 0.93 ns |
| Delay at +1 mV, lowest common mode | 8.5 ns at 0.55 V | 9.2 ns at 0.63 V | 2.6 ns at 0.55 V |
| Supply current at 20 MHz, FAIL toggling every cycle, 0.8 V | 6.4 uA | 5.6 uA | 9.6 uA |
| Supply current with EN low (leakage) | 4 nA | 1 nA | 2.0 uA |

The offset from 30 mismatch samples (MC_MM_SWITCH=1, seeds 1 to 30, tt, 0.8 V, ideal inputs) has a mean of 0.28 mV and a sigma of 2.37 mV, so 7.1 mV at 3 sigma. The noise is an estimate, because ngspice has no periodic noise analysis. The input-referred spectrum of the input pair from .noise, biased as at the start of the evaluation, was weighted by the sinc window of the integration time taken from a transient. This gives 0.28 to 0.37 mV rms at tt and 0.8 V, and 0.42 to 0.51 mV rms at tt and 1.2 V. The lower value of each pair uses the time until the output common mode has fallen by 0.45 V, and the higher value uses the time until the drain common mode has fallen by 0.5 V.

## 2 Failures met

**Hysteresis from the SR latch.** In the first cut, the StrongARM outputs drove the NAND latch directly. The NAND input capacitance depends on the state of the latch, so each output was loaded differently after each decision. A decision at ±1 mV after one of the opposite sign came out wrong, and the ramp test gave 4.1 mV of hysteresis. The fix was two equal minimum inverters between each output and the latch. The hysteresis is now within the 0.1 mV step of the ramp.

**Kickback on THR.** The input pair draws 14 to 49 fC from each gate while the tail falls, and gives it back when the tail node rises again. THR has 1 pF to REP and up to 40 kohm to the string, whereas DET has much more capacitance. THR therefore dipped by 8 to 29 mV during the decision and still stood 5 to 17 mV high at the next edge. With the latch held for the whole high phase, the trip point moved by −8.1 to +3.4 mV, depending on the tap impedance (10 or 40 kohm) and the common mode. Ending the evaluation early removed the standing part, but left the dip, which gave −7 to −11 mV. The fix was the MOS capacitors (5.6/0.4) with source and drain on the evaluation clock, so their channel empties while the input channel forms. The trip point now moves by −1.4 to +0.9 mV at every corner, from 0.6 to 1.2 V, and with a 10 to 40 kohm tap. The net charge into an input over the high phase fell from 14 to 49 fC to below 1 fC, and THR stands 0.4 to 0.7 mV high at the next edge. After the early reset, THR is still pulled down by 13 to 35 mV for a few ns, because the capacitors take their charge back at once while the input pair returns its own slowly as the tail node rises. This happens after the decision, and has decayed by the next edge.

**Offset in the chip's THR network.** In the chip THR is the string tap behind the switch tree, with 0.6 pF to FOOT, and the buffer loop holds FOOT only slowly, so during the 0.3 ns decision THR has far less capacitance than the 1 pF of the first fixture. The trim runs bracketed the trip at DET − THR of −5.0 to −8.4 mV at tt, against −2.1 mV from that fixture. The model's comparator run now takes THR from dac_reference and dac_string at code 29 with TRIM low, REP from a DC source through 46 kohm into 5 pF (the replica's second pole) and DET through 1 kohm into 5 pF, stepped in 0.5 mV about THR. The table below gives the trip from these ramp decks (mean of a rising and a falling ramp, schematic comparator and DAC, run by hand with the model's ramp code at tt with REP at 0.806 V, ss_cold at 0.831 V and ff_hot at 0.754 V, the REP of the trim runs).

| INN capacitor | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5.6/0.4 | −5.27 mV | | |
| 8/0.4 | −0.01 mV | −0.37 mV | +0.21 mV |
| 8.4/0.4 | +0.74 mV | | |

The INN capacitor is now 8/0.4. At ff_hot with REP at 0.60 V, the low end of its range, it reads +0.71 mV. With it, the first fail read of a ramp (less than 0.5 mV of overdrive) comes 1.23 to 1.33 ns after the clock edge at tt, 1.72 to 1.84 ns at ss_cold and 1.02 to 1.11 ns at ff_hot, so the delay figures of section 1 still hold. The input pair is unchanged, and with it the mismatch and the noise estimate. The model bench at tt (`signoff sim signoff/gotripplecheck.toml model --corner tt`, schematic comparator and DAC) fits a comparator offset of −0.011 mV from these decks. In the whole chip, the trim bench's search bracket (extracted sense_core, `signoff sim signoff/gotripplecheck.toml trim --samples 0`, runs trim_v2 before and trim_v3 after the change) puts the trip at DET − THR of −7.1 mV (tt) and −8.3 mV (ss_cold) before the change, and −1.7 mV (tt), −2.6 mV (ss_cold) and −1.1 mV (ff_hot) after it. Each is the middle of the two bracketing reads, which lie about one LSB apart.

**False decisions from the simulator.** Long ramp runs with ngspice's default trapezoidal integration gave alternating decisions and trip points that were artefacts of the integration. Gear integration, trtol=1 and reltol=1e-4 all gave the same clean result, and gear was the cheapest. Every comparator bench therefore sets `.option method=gear`.

## 3 Open items

- At ss_cold, 1 mV resolves within 10 ns only above about 0.63 V of common mode (17.5 ns at 0.60 V, no decision at 0.55 V), because the threshold of the nfet_01v8 pair is about 0.61 V there. A REP at least 0.15 V above that threshold keeps the comparator inside its range.
- The noise estimate exceeds 0.5 mV rms near 1.2 V of common mode (0.51 mV at tt and 0.61 mV at ff_hot with the shorter window).
- With 250 mVpp of ripple at 20.625 MHz on VDD, ±3 mV decisions are read correctly at every corner (32 reads each at 0.8 and 1.2 V). The trip point moves with the ripple phase, by ±0.75 mV at tt and 0.8 V and by up to ±1.5 mV at ss_cold and ff_hot, so ±1 mV reads can fail. The mean trip point does not move.
- The in-circuit trip still lies 1.3 to 2.2 mV below the network fixture's. The trim bench reads with 30 mVpp on the rail and TRIM high, and the share of each has not been separated. The trim absorbs a static offset, so the threshold after trim is not moved by it.
