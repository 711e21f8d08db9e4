# The sense chain on the extracted core

## 1 Slope lost to the amplifier wiring

With sense_core extracted from its first whole layout and the filter diode and stage-1 load as sized on the schematic (W=1.4 and W=2.4), the low-range slope fell by about 15 % at every corner. The crossing bench at the twelve crossings (`signoff sim` with the layout key set, extracted sense_core, other blocks schematic) read 2.89 to 4.18 mV/mVpp, below the 3.0 limit at ss, 125 C, 1.62 V. The transfer at tt read slope_low 3.64 and linearity_high 4.84 % FS.

Cause: the wiring on the amplifier's coupling nodes (the long columns of RA, RB, G2A and G2B) loads each of the three coupling dividers by 3 to 4 %, and the detector squares its drive, so the loss counts twice. Removing that wiring from a copy of the extracted netlist restored the schematic output (design note on the layout).

Fix: the gain was re-centred on the extracted core. The stage-1 load diodes went from W=2.4 to W=1.9, about 12 % more gain with a swing that stage 1 carries easily, and the filter diode from W=1.4 to W=1.2. The crossings then read 3.36 to 5.23 mV/mVpp, and the transfer at tt slope_low 4.47, slope_high 0.929, linearity 3.75 % (low) and 4.32 % (high), extracted sense_core.

## 2 Filter diode alone

A first fix narrowed only the filter diode, from W=1.4 to W=1.0. The crossings read 3.47 to 5.04 mV/mVpp, but linearity_high at tt rose to 5.29 % FS, over its 5 % limit. The narrower diode runs deeper in strong inversion, where the filter's square root no longer offsets the bend at the top of the rectifier law. Fix: the gain split of section 1, in which the extra gain comes mostly from stage 1 and straightens the law instead.

## 3 Layout rewritten under a running sign-off

A `signoff run signoff/sense_core.toml` started beside `make mismatch` failed DRC, LVS and extraction with "there is no file build/layout/sense_core.gds". The mismatch target depends on the build, whose layout step removes the GDS before Magic writes it again. Fix: no layout build runs beside a sign-off (the README says so). CI runs the build once before either configuration.

## 4 Gain at the top of the window with the short wiring

With the core redrawn in the order of the signal, the extracted wiring fell from 5,993 to 2,239 fF, and the core_output bench read 107.7, 115.8 and 101.6 mV at tt, ss_cold and ff_hot (extracted, run layout/signoff_final), 0.2 mV under the 116 mV limit at ss_cold. Cause: the narrower stage 1 load and filter diode of section 1 still make up for wiring that is no longer there. A copy of the cells with the stage 1 load at W=2.4, the filter diode at W=1.4 and its boost diode at W=5.6 (four times the filter diode), drawn with the same script at those sizes, read 85.4, 93.5 and 79.4 mV (extracted, run layout/trial/signoff2), near the middle of the window. Fix: those sizes return to the schematics, and the unit sizes of the layout script follow them.

Those sizes are now the design's. With the start-up changes and the narrower stage-2 pair, the clean-clone run at commit e73d828 read core_output 88.99, 94.04 and 83.74 mV at tt, ss_cold and ff_hot, and 2,402 fF of extracted wiring (`signoff extract` of the same layout).
