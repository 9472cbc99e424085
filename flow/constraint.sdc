# Timing constraints of lna60_seq at 100 MHz
current_design lna60_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on every cell and net delay, both ways, for setup and hold alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# test_start, rst_n and pd come from the tester. We budget 30% of the period
# for them, as the testbench changes them 30 ns into its 100 ns cycle. cmp comes
# from the window comparator, unrelated to clk, and feeds only a synchroniser,
# so its delay just bounds the wire to the first flop. It gets half a period.
set tester_inputs [get_ports {test_start rst_n pd}]
set_input_delay [expr {0.3 * $clk_period}] -clock clk $tester_inputs
set_input_delay [expr {0.5 * $clk_period}] -clock clk [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]

# The outputs drive the comparator's select switches and the tester, and we
# leave them 30% of the period and a 10 fF load.
set_output_delay [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
