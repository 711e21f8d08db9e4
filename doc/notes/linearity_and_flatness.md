# Linearity and flatness in the whole circuit

## 1 Linearity missed at tt in the first whole-circuit run

The sense_core alone, with ideal bias sinks, gave 3.9 % FS of deviation on the low range at tt in a scratch sweep. In the whole circuit (`signoff sim signoff/gotripplecheck.toml transfer --corner tt`, schematic) the low range read 5.08 % and the high range 5.75 %, against the 5 % limit, and the top output was 7 % lower than in the sense_core sweep.

Cause: the detector law is quadratic at the bottom of a range, and the rectifier ran at too little drive relative to its bias for the straight part of the law to dominate. Fix: more drive and less filter-diode overdrive, at nearly the same slope. The stage-2 lvt loads went from W=2 to W=1.7, the filter diode from W=1 to W=1.4, and Catt from 81.9 um to 79.8 um square, which brings the range ratio from 0.191 to about 0.2. The same bench then gave 4.25 % (low) and 4.78 % (high) at tt, with slopes of 4.29 and 0.865 mV/mVpp.

## 2 Flatness read the enable transient at ss_cold and ff_hot

In the first whole sign-off run the low-range flatness read -5.2 dB at ss_cold and +5.9 dB at ff_hot, while the high range read within 0.4 dB. The 5 MHz point was the bench's first step, measured 1.5 to 1.9 us after EN, while the threshold DAC's enable transient still moved REP (0.198 V at ss_cold and 0.029 V at ff_hot, against about 0.1 V once settled).

Cause: the bench's first settle was shorter than the circuit's start-up at those corners. Fix: the first step now runs 2.9 us from EN. The next whole run read -2.43 dB (ss_cold) and +0.06 dB (ff_hot). The start-up itself stays open, because the chain bench still reads it as wrong reads at ss_cold.

## 3 Flatness was read before the filter had settled

The review of the extracted core held each frequency of the whole chip for 8 us at ff_hot and read -3.43 dB on the low range, while the bench, which held each frequency 1.2 us and averaged its last 0.4 us, printed -2.64 dB. After a fall of the output the filter takes about 3 us to settle, because the filter diode's current drops with the output.

Cause: a fixed schedule shorter than the filter's fall. Fix: the flatness bench runs each point from EN on bias_tree and sense_core and reads the last 0.4 us of the run once the 0.4 us before it agrees within 0.2 %, else the run is repeated 4 us longer, and a point that never agrees fails. On the extracted core of the third milestone it reads -3.39 dB at ff_hot (5 MHz 97.2 mV, 50 MHz 65.8 mV), within 0.04 dB of the review's whole-chip run, and -2.51 dB at tt and -2.02 dB at ss_cold.

Two slips were met while writing the bench. Its first point lines were tagged `settle`, which is also a node name, so ngspice's table of initial node voltages added lines that the parser refused. And `vector(5)` in the control language counts 0 to 4 rather than giving zeros, so the range of the last three points came out as 1, 2 and 1. The lines are now tagged `flat`, and the range vector is `0 * vector(5)` before its two ones are set.

## 4 Transfer and crossing were read before the filter had settled

The transfer bench held each amplitude 2 us and averaged its last 0.4 us. After each step DET - REP still rose by about 0.7 mV in the last 0.2 us of the hold (a tail time constant near 0.5 us), and the zero-ripple point still rang 2.4 us after EN. On one extracted core at tt (`signoff sim` of transfer, both decks on the same netlist) the fixed schedule printed slope_low 4.159 and slope_high 0.876 mV/mVpp with deviations of 3.66 and 3.49 % FS, against 4.168, 0.880, 3.54 and 3.29 % FS once every point had settled. The crossing bench, which held each amplitude 1.5 us, was further off. At ss, 125 C and 1.62 V (extracted core) it read 10.0, 65.1 and 144.0 mV at 10, 30 and 50 mVpp (slope 3.35), against 11.2, 83.3 and 166.1 mV settled (slope 3.87), because the step from 10 to 30 mVpp takes 6.2 us to settle there.

Cause: fixed holds sized at tt for a filter whose fall and whose slow tail depend on the filter diode's current. Fix: transfer, crossing, core_output and the model's transistor transfer hold each condition until the means of DET - REP over its last two 0.4 us windows agree within 0.2 % of the later one or 0.1 mV, whichever is larger. The deck checks every 0.2 us by halting the transient (`stop when time > T`), measuring, and resuming, and it changes the amplitude (a DC source behind a 1 ns RC) and RANGE with `alter` at the halt. A point that has not settled 12 us after its step ends the run and its figure is refused.

Three slips of the control language were met on the way. `let v = ( 0, 1 )` gives a scalar, so the schedule is built with `compose`. `stop at $&t` does not parse the printed value, while `stop when time > $&t` does. A new `stop` adds to the old ones, so `delete all` comes before it.

## 5 Flatness at ff_hot with the redrawn core

With the core redrawn in signal order and the stage-1 load and filter diode back at W=2.4 and W=1.4, the settled flatness bench read -2.72 dB at ff_hot on the extracted core, 0.28 dB inside the limit. On the schematic the same bench read -0.90 dB, so the wiring still costs about 1.8 dB there, mostly as load on the stage outputs.

Cause: the stage-1 output pole, loaded through the coupling capacitor by the 100 um stage-2 pair. That pair runs at 0.67 uA/um, in weak inversion, where its width adds gate capacitance and little gm. Fix: the stage-2 pair is 64 um wide and its lvt load narrows from W=2.8 to W=2.5 to keep the gain. On the schematic at ff_hot this moved the low range from -0.90 to -0.46 dB, and on the extracted core from -2.72 to -2.05 dB, with -1.50 dB at tt and -1.20 dB at ss_cold. After the bias resistors of the start-up note (section 8) were made four parallel units, the same bench read -1.59, -1.27 and -2.17 dB at tt, ss_cold and ff_hot.
