# Range changes with ripple present

## 1 Gate step at a high-to-low change

In the high range each Catt top plate is joined to its gate through the range switch, so the plate follows the gate's share of the rail ripple. When RANGE falls, the plate hold closes and the range switch opens. Gate A keeps the charge that it held at that instant and from then on follows the rail through Cc alone, with about 0.94 of the ripple instead of about 0.2. Its mean therefore steps by about -0.755 of the ripple at the instant of the edge (calculated from the netlist), which is -7.55 mV at 20 mVpp and -94.4 mV at 250 mVpp on a positive peak. Gate B carries no ripple, so the step is differential. It decays through the 115 kohm re-bias with about 0.37 us.

The step is largest on a ripple peak, so the chain bench places both of its high-to-low edges on positive peaks. A low-to-high change leaves no such step wherever it falls in the ripple cycle. The plate sits at VPLATE, a copy of VB1, and joining it to the gate keeps the charge that the high range itself holds, so only an offset between VPLATE and VB1, or a plate not yet back at VPLATE after a recent high-to-low change, moves the gate.

## 2 Testbench

The chain bench reads the whole monitor at the default code 29. It changes range from high to low at 250 mVpp (6.218 us) and at 20 mVpp (12.182 us), each on a positive ripple peak, and from low to high at 20 mVpp (10.2 us). CLK runs from each high-to-low edge to the end of its segment, so every read after the edge is seen. The following figures describe the edges.

| Figure | Meaning |
|---|---|
| range_false_reads | reads after a high-to-low edge that differ from the expected read (fail at 250 mVpp, pass at 20 mVpp) |
| range_recovery_ns | time from the edge to the last false read, the slower edge, 0 when none |
| range_margin_mv | nearest approach of DET - REP to THR - REP after either edge |
| gate_step_20_mv, gate_step_250_mv | gate A less gate B averaged over one ripple period after the edge, less the same mean before it |

The project row range_recovery holds the last false read within 1.5 us of the edge at every corner. The stretch row range_false_reads asks for none at all.

The whole chain moved from code 20 to code 29 rather than stepping the code inside the run, because a code step would add a threshold settle to the schedule. To keep the run short, the high range at zero ripple is no longer read. The high range now reads pass at 20 mVpp (about 4 mVpp at the pair), the low-range overload recovers to 20 mVpp instead of zero, and the change to the high range at 250 mVpp comes with the ripple step from 50 mVpp.

The new schedule simulates the same 14.2 us. CLK runs for 9.0 us instead of 8.0 us, since the two high-to-low edges add 2.0 us and each gated window now opens 0.25 us ahead of its judged reads instead of 0.5 us. In the runs of section 3 every read from the first decision after a gate opened was right at all three corners. Run beside the deck of commit 91e16d9 under the same load, the chain took 416.7 against 403.8 CPU seconds at tt, 426.6 against 420.9 at ss_cold and 277.3 against 280.3 at ff_hot (user and system time of each `signoff sim`, on a machine shared with other runs, where the same deck took 213 to 404 s at tt with the load).

## 3 Results

Every read after both edges was right at all three corners. The following table gives the runs (`signoff sim signoff/gotripplecheck.toml chain --corner CORNER`, commit 0d7b0b0, extracted sense_core, other blocks schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong_reads of judged_reads | 0 of 70 | 0 of 70 | 0 of 70 |
| range_false_reads | 0 | 0 | 0 |
| range_recovery_ns | 0 | 0 | 0 |
| range_margin_mv | 36.5 | 37.2 | 33.1 |
| gate_step_20_mv | -6.92 | -6.99 | -6.94 |
| gate_step_250_mv | -84.1 | -86.0 | -83.4 |
| margin_mv (smallest of the seven segments) | 34.4 | 30.5 | 34.8 |
| ready_ns | 1150 | 1350 | 750 |

The measured steps are 7 to 12 % below the calculated ones, and the step's decay over the averaging period alone accounts for about 8 %. After the 20 mVpp edge DET - REP rose no higher than 45.5 mV at tt, 2.6 mV above its settled level and 36.5 mV below THR - REP. The smallest margin of every corner is in the 20 mVpp segment 2 us after the overload, where DET - REP is still falling (59.1 to 55.0 mV over the last two 0.2 us windows at ss_cold).

The range-polarity fault at tt (the planted patch applied to a copy at commit 0d7b0b0, layout drawn again) gave 10 wrong reads, every judged read of the 50 mVpp segment (margin_mv -69.9 mV), so function_typ still catches it.

## 4 Not covered

Only positive peaks were run for the high-to-low change, and a trough gives a step of the other sign. No low-to-high change follows a high-to-low one within the 1.5 us or so in which the plate is still off VPLATE (calculated, not run). The crossings of the specification's ranges were not run with the new schedule. The overload recovery at the hot crossings with high R and C (design note on overload recovery and flatness, section 1) was judged at zero ripple and is now judged at 20 mVpp, nearer the threshold.
