# Model notes

The behavioural model (model/) describes the sensing chain by its equations: the input attenuator, two gain stages with their coupling corners, the tanh compression at the rectifier gates, the EKV law of the full-wave rectifier pair, the filter diode's EKV law and its two poles, the replica offset, and the comparator's offset and noise. The model bench (`signoff sim signoff/gotripplecheck.toml model --corner CORNER`) fits every parameter to short block runs of bias_tree, the extracted sense_core and latch_comparator at that corner, then compares the model's DET - REP with a settled transistor transfer of the same netlist. Each failure met while building it is listed below with its cause and fix.

## 1 Transfer bench read before the filter had settled

The first comparison at tt put the model 3 to 7 mV above the transistors at every low-range amplitude. The first cut of the model bench used the transfer bench's schedule and read 11.74, 43.43, 88.82, 138.78 and 187.70 mV at 10 to 50 mVpp, 0.8 to 1.2 us after each step. With 2 us steps the same netlist (bias_tree and the extracted sense_core, tt) reads 13.44, 48.33, 95.22, 145.48 and 194.15 mV (`signoff sim signoff/gotripplecheck.toml model --corner tt`). The slow filter pole is about 350 ns, so 0.8 us leaves some 10 % of each step, and the first high-range point follows a fall from full scale through a diode whose current drops. The transfer bench and the model bench's own transfer now hold each amplitude 2 us, and the first high-range point 4 us, and read the last 0.4 us.

## 2 High-range attenuator

A single high-pass fitted to the gate response of the high range missed it by up to 8.9 dB, and by 4 % at 20 MHz. Catt's top plate is re-biased through its own resistor, which sets a second corner, and the range switch's Ron sets a zero near 200 MHz. The attenuator is now the admittance divider of Cc against Cp, G and, on the high range, Catt with its own conductance behind Ron. It fits the low range within 0.3 % and the high range within 0.1 % from 1 to 100 MHz (AC run of the model bench at tt, extracted core).

## 3 Compression

The tanh saturation was first fitted to the peak-to-peak drive at the rectifier gates. The rectifier follows the mean square of its drive, and the amplifier's distortion flattens the peaks more than the RMS, so the model compressed too much at full scale. The fit now matches the RMS drive.

## 4 Rectifier sweep at ss_cold

A DC sweep of the forced drive from -0.9 to +0.9 V fell at ss_cold into another state of the circuit at some points, where DET and REP both sat at 0.27 V. Each sweep now starts from zero drive, where the operating point is the chip's own, runs outwards to 0.6 V only (full scale needs about 0.36 V), and drops any point whose REP has left its rest level. A sweep that keeps fewer than 80 % of its points fails the run.

## 5 Comparator ramps

At ff_hot the latch decided both ways on neighbouring reads of the slow ramp over 1.5 mV near its trip point. Chatter within 2 mV is averaged into the trip point, and wider chatter fails the run.

The first ramps spanned 8 mV each way. One of the 12 mismatch samples at tt read FAIL at every step down to -8 mV and the run failed, because the unequal input loads put the trip near -2.4 mV and the mismatch sigma is about 2.3 mV (12 samples, schematic comparator). The ramps now span 14 mV each way.

## 6 Stage 1 roll-off

With one pole for stage 1 the model's gain at 50 MHz was 2 % low and at 5 MHz 1 % high, so its flatness at 30 mVpp read about 0.9 dB below the transistors' at tt. Stage 1 from the gates to its outputs has two poles near 100 MHz and a zero near 135 MHz (the bleed sinks' own nodes), and with that form its fit holds within 0.4 % from 5 to 100 MHz (the same AC run).

## 7 Replica offset over mismatch

The model bench over 12 fixed-seed mismatch samples at tt (`make model-records`) gives DET - REP at zero ripple from -25.3 to +25.1 mV, a sigma of 14.3 mV, against the plan's budget of 15 mV at 3 sigma. The trim absorbs it, and the trim bench's 24 samples keep every trimmed code inside 6 bits, yet the code window of 10 to 50 is wider than the plan assumed at its top. The filter mirrors (W 5 um, L 0.35 um a unit) and the rectifier pair against the VR diode are the likely sources, and no block run has yet split them. This is on the pending list.

## 8 Fits on badly scaled parameters

The first filter-diode fit took the specific current (near 1e-7 A) and the quiescent current (near 1e-6 A) as they are, and scipy ran out of evaluations on a known synthetic law in its pytest case. The fit now works in uA and on the logarithm of the specific current, and recovers that law within 3 %.

## 9 Stop messages inside printed results

The model bench failed at ff_hot in a clean-clone run on a result line that read `point 4 0.04 1.37E-05 0.128479 0.12869342: condition met: stop when time > 1.49e-05`. ngspice writes the message of a met stop condition to stderr, unbuffered, while the printed results on stdout were block-buffered into the same log, so the message split a line. Fix: the block runs start ngspice under `stdbuf -oL`, as sign-off does for the decks, so every stdout line is whole before a message follows it.

## 10 What the model leaves out

The threshold buffer's offset (FOOT - REP) and the DAC are not in the model, so its untrimmed error lacks them, while the trimmed error does not depend on them. The noise is an estimate from .noise and is labelled so. The DC rectifier law gives 0.3 to 1.4 mV more than a forced 20 MHz sine of the same amplitude at tt, and the model reads 1 to 3 % of full scale above the transistors at every corner for that reason and for the amplifier's harmonic content.

The committed records (doc/model_records.rst, doc/model/) were made at commit 3a83d89 and later by the commands of `make model-records` run one by one without its layout rebuild, because a mismatch run of the trim bench was reading the same GDS at the time; the layout script was unchanged since the GDS was drawn.
