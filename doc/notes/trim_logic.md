# Trim logic notes

The trim search (rtl/trim_search.sv) is checked in Icarus by its testbench and reset test (scripts/run_trim_logic.sh), and runs in ngspice 45 through d_cosim with Icarus in tests/cases/trim_cosim.sp. The failures met while bringing these up are recorded below with their cause and fix.

## 1 Unknown test on a concatenation in Icarus

On the first testbench run every case stored code 63 with `out_of_range` set, because the model threshold stayed at 0 mV and every read came out fail. Icarus 13.0 returns 1 from `$isunknown({code, trim})` when every bit is known, while `$isunknown(code)` and `$isunknown(trim)` each return 0. The model tested the concatenation to hold THR at zero before reset. Each signal is now tested on its own, and the reset test counts unknown outputs one signal at a time for the same reason.

## 2 Module path in the d_cosim model card

ngspice lowercases the `sim_args` string of the d_cosim model card and does not expand environment variables in it. Both `sim_args=["$ROOT/build/rtl/trim_search.vvp"]` and a path with capital letters failed with `Unable to open input file`. The `cd` command of the control block does expand `$ROOT` and keeps its case, and d_cosim opens the module only when the analysis starts. The deck therefore gives the lowercase path relative to the repository root and runs `cd $ROOT` before `tran`. This was checked from two folders, with a root path containing capital letters, and with ROOT unset (which fails as described in the next section). After the `cd`, any relative file that the deck writes lands in the repository root.

## 3 Missing module file

When the .vvp file cannot be opened, ngspice prints `Unable to open input file`, carries on with every d_cosim output at 0, and exits with status 0. In 4 of 19 such runs the process hung instead until a timeout (30 s or 120 s) stopped it. The deck voids its figures when TRIM or `done` never rises, and the module must be built (`make rtl_cosim`, target in rtl/rtl.mk) before any deck that uses it. A run that uses d_cosim needs a time limit. No hang was seen in 18 runs with the module present.

## 4 Time-step tolerance with XSPICE devices

With any XSPICE `A` device in the circuit, ngspice sets `trtol` to 1 for the run and prints `Reducing trtol to 1 for xspice 'A' devices`. A `.option trtol=7` line is overridden. The control variable `set xtrtol=7` keeps the usual value (`Override trtol to 7 for xspice 'A' devices`). In the logic-only deck this changed the number of time points from 50588 to 49437. Its effect on the run time of a transistor-level deck has not been measured.

## 5 Search left without its default code under a gated clock

The reordered trim bench first held CLK low from 0 to 2.11 us to save run time. Every zero-ripple read then failed at tt, ss_cold and ff_hot (16 wrong reads each, `signoff sim ... trim --samples 0`, extracted core), and the samples printed code 0. The reset of trim_search is asynchronous on the falling edge of rst_n, and rst_n starts low at time 0, so Icarus saw no edge and no clock edge arrived while reset was low. The registers stayed unknown and the output bridges drove them as 0. Fix: the gate lets CLK run until 0.21 us, past the release of reset at 0.15 us, so the search resets to its default code 29 as it would with a running clock.

## 6 Zero reads taken too early

A first reordered schedule judged the zero-ripple reads from 1.4 us after EN. At tt DET - REP still moved 4 mV between the two halves of that window, so measure.py refused the run, and ss_cold failed as well (same runs, extracted core). Fix: zero ripple until 3.4 us with the reads judged from 2.6 us, then the step to 50 mVpp. At 1.4 us the filter outputs were still coming up after SETTLE.
