# Trim flow notes

The trim search (rtl/trim_search.sv) is taken from RTL to GDS on sky130hd by the OpenROAD flow scripts, run by scripts/run_trim_flow.sh. The flow settings, the SDC and the Tcl hooks are in flow/trim_search/, and every output is written under build/flow/. Each run starts again from synthesis, then times the routed block in a separate OpenROAD session for each corner and prints the figures below.

## 1 Figures

The script prints three figures, read from the final results as follows.

| Figure | Source |
| --- | --- |
| `violations` | DRC violations left by detailed routing (5_route_drc.rpt, which must agree with the route metrics), plus the nets that fail the antenna check after routing |
| `setup_slack_ns` | Least setup or recovery slack over the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners |
| `hold_slack_ns` | Least hold or removal slack over the same corners |

Both corners use the SPEF that the flow extracts from 6_final.odb with its own OpenRCX rules, with the 5 % derate of the SDC. Slacks are rounded down to 1 ps.

## 2 First results

The first complete run gave the results below, in about 2 min 10 s on two cores.

| Figure | Value | Limiting path |
| --- | --- | --- |
| `violations` | 0 | |
| `setup_slack_ns` | 13.683 | `rst_n` release to `fail_sample` (recovery at the falling edge), slow |
| `hold_slack_ns` | 0.138 | `stored_code[3]` to `code[3]`, fast |

Note that the release of `rst_n` is checked against the falling edge at `fail_sample`, so it is a half-cycle path like FAIL itself. FAIL reaches `fail_sample` with 14.1 ns of slack at the slow corner.

## 3 Padding of tie cells

The first run stopped in detailed placement with DPL-0039 (`did not match any masters`). The padding hook passed the result of `get_lib_cells` to `set_placement_padding -masters`, which takes master names as a pattern. The hook now names `sky130_fd_sc_hd__conb_1` directly.

## 4 One Icarus co-simulation per ngspice process

A first mission deck ran the search and the four read runs in one ngspice process, changing temperature with `reset` and `option temp` between transients. The search ran, but every later transient warned "mismatched XSPICE/co-simulator input counts: 11/0" and read code 0, because the d_cosim shim starts Icarus once per process and the reloaded device found no ports. Fix: benches/mission.py runs each transient as its own ngspice process through the sign-off header and netlist. `option temp` must follow `reset`, which re-reads the header's `.temp`; a diode and sky130 devices set that way gave the same operating point as the same temperature set in the header.
