# Selection monitor on the gate-level netlist

In a run of `bash flow/run.sh` while the flow was built, the synthesised sequencer failed 50 checks of the logic testbench in Icarus, with 9 selections counted in each test instead of 6. In the netlist sel and sel_hi come from separate flip-flops, and Icarus updates them in separate delta cycles of one time step. The testbench's monitor fired on each of them, so a change such as (001, high) to (010, low) was also counted as (001, low). The RTL updates both in one assignment, which hid it.

The monitor now records a selection 1 ns after sel or sel_hi changes. Every check and expected value is unchanged. The RTL and the netlist both pass in the sign-off run, and a scratch run of the logic bench on a copy of the RTL with sel_hi inverted still gave 61 failures.
