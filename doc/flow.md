# Sequencer flow

The sequencer `lna60_seq` is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform, with the sg13g2_stdcell library. `bash flow/run.sh [DIR]` runs it in DIR (default `build/flow`, or `$SIGNOFF_DIR` under signoff). The flow's own work folder `DIR/orfs` is deleted first, so nothing is reused from an earlier run. `NUM_CORES` sets the flow's threads and defaults to 2.

The clock is 100 MHz (10 ns on `clk`), ten times the test clock the sequencer needs. The SDC derates every cell and net delay by 5%, early and late, so setup and hold checks both see it. Timing is analysed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session, and hold is repaired with a margin of 0.1 ns.

| Port group | Constraint | Reason |
|---|---|---|
| test_start, rst_n, pd | input delay 3 ns (30%) | driven by the tester, which the testbench models as changing 30 ns into a 100 ns cycle |
| cmp | input delay 5 ns (50%) | asynchronous comparator output into a synchroniser, so the delay only bounds the wire to the first flop |
| all outputs | output delay 3 ns (30%), 10 fF | select switches of the comparator and the tester |

## Settings for the platform

| Setting | Value | Why |
|---|---|---|
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 applies to the clock nets |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | set with the tracks, as signoff's help on closing (section ihp-sg13g2) advises |
| FILL_CELLS | sg13g2_fill_1, 2, 4, 8 | decap cells break rule M1.b of the kit's DRC |
| OR_SEED | 7 | the detailed router's only seed, fixed |
| TMPDIR | /tmp | yosys-abc can hang with a long TMPDIR |

## Figures

`flow/run.sh` prints these on stdout after the flow.

| Figure | Source |
|---|---|
| setup_slack_ns | worst setup slack of the slow and fast corners after routing, extraction and fill |
| hold_slack_ns | worst hold slack of the two corners, at the same point |
| route_violations | violations left by the detailed router (`detailedroute__route__drc_errors`) |
| gate_failures, gate_unknown_outputs, gate_stopped_clock_failures | the logic testbench on the synthesised netlist |

The slack of each corner is written by `flow/corner_slack.tcl` at the end of the final report, into `6_corner_slack.rpt`. The script prints the worse corner and checks that it matches the flow's own metric, which is taken over both corners at once. Any figure that is missing or cannot be read stops the script with a message and a non-zero exit.

## Gate-level simulation

The synthesised netlist (`1_2_yosys.v`) runs in Icarus with the same testbench as the RTL, through `bash benches/logic.sh --netlist FILE --prefix gate_`. Icarus does not accept the specify blocks of the kit's cell models (it reports `ifnone` on edge-sensitive paths as unsupported), so `logic.sh` simulates a copy without them, in its own work folder. The flip-flop models read D, CLK and RESET_B through the `delayed_*` nets of their timing checks, and in the copy these nets are tied to the ports.

In a netlist, sel and sel_hi come from separate flip-flops, which Icarus switches in separate delta cycles of one time step. The testbench's selection monitor therefore records a selection 1 ns after a change. Before this, the monitor counted the intermediate value, for example sel 001 with sel_hi already low, as an extra selection, and each test reported 9 selections instead of 6 (a run of `bash flow/run.sh` while the flow was built, RTL testbench unchanged). All other checks passed on the netlist.

## Planted fault

`tests/faults/cmp_synchroniser_stage_dropped.patch` removes the second flip-flop of the cmp synchroniser. Each verdict then comes from the first cycle of the next selection. In the sign-off run's fault check (CI, 22 December 2026) the logic bench reported 6 failures with it, from the three 65 percent cases, each with a wrong pass and a wrong held verdict. Without it the same run reported none.
