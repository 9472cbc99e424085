`timescale 1ns/1ps

// Self-checking testbench of lna60_seq around a behavioural window comparator
module lna60_seq_tb;

  localparam time ClockPeriod = 100ns;
  localparam time WakeSettle = 1700ns;
  localparam time SelectSettle = 350ns;
  localparam int MaxTestCycles = 50;

  logic clk, rst_n, pd, test_start, cmp;
  logic test_en, sel_hi, test_done;
  logic [2:0] sel, pass;

  int failures = 0;
  int unknown_outputs = 0;
  int stopped_clock_failures = 0;
  logic stopped_clock_case = 1'b0;

  lna60_seq dut (.*);

  // clock with a stop control
  logic clock_running = 1'b0;
  initial clk = 1'b0;
  always #(ClockPeriod / 2) if (clock_running) clk = ~clk;

  // analog model
  // Each stage current is given in percent of its nominal value. The comparator
  // shows the opposite of its settled answer until both the wake and the
  // selection have settled, so an early sample reads the wrong verdict.
  logic [2:0][7:0] stage_percent = {3{8'd100}};
  time enable_time = 0;
  time select_time = 0;

  always @(posedge test_en) enable_time = $time;
  always @(sel or sel_hi) select_time = $time;

  function automatic logic settled_cmp();
    logic [7:0] edge_percent;
    edge_percent = sel_hi ? 8'd120 : 8'd80;
    case (sel)
      3'b001: return stage_percent[0] < edge_percent;
      3'b010: return stage_percent[1] < edge_percent;
      3'b100: return stage_percent[2] < edge_percent;
      default: return 1'b0;
    endcase
  endfunction

  always #5ns begin
    if (!test_en || pd)
      cmp = 1'b0;
    else if ($time - enable_time < WakeSettle || $time - select_time < SelectSettle)
      cmp = ~settled_cmp();
    else
      cmp = settled_cmp();
  end

  // checks
  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (stopped_clock_case) stopped_clock_failures++;
      $display("FAIL at %0d ns: %s", $time, message);
    end
  endtask

  function automatic int unknown_bits();
    logic [10:0] outputs;
    outputs = {test_en, sel_hi, test_done, sel, pass};
    unknown_bits = 0;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits++;
  endfunction

  function automatic logic all_clear();
    return test_en === 1'b0 && sel === 3'b000 && sel_hi === 1'b0 && test_done === 1'b0 && pass === 3'b000;
  endfunction

  // selection monitor
  // In a netlist sel and sel_hi come from separate flip-flops, which switch in
  // separate delta cycles of one time step. We record a selection 1 ns after
  // the change, so such a step is not counted as an extra selection.
  logic [3:0] selections [16];
  int selection_count = 0;
  logic reset_seen = 1'b0;

  always @(sel or sel_hi) begin
    #1ns;
    if (test_en === 1'b1 && sel !== 3'b000) begin
      if (selection_count < 16) selections[selection_count] = {sel, sel_hi};
      selection_count++;
    end
  end

  always @(posedge clk) begin
    if (reset_seen && unknown_bits() != 0) unknown_outputs++;
    if (test_en === 1'b1 && !$onehot0(sel)) begin
      failures++;
      $display("FAIL at %0d ns: sel %b is not one-hot", $time, sel);
    end
    if (test_en === 1'b0 && (sel !== 3'b000 || sel_hi !== 1'b0)) begin
      failures++;
      $display("FAIL at %0d ns: selection %b/%b held without test_en", $time, sel, sel_hi);
    end
  end

  // stimulus helpers
  // Inputs change 30 ns after a rising clock edge, away from both edges.
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #30ns;
  endtask

  task automatic pulse_start();
    test_start = 1'b1;
    wait_cycles(3);
    test_start = 1'b0;
  endtask

  task automatic run_test(input string name, input logic [2:0] expected_pass);
    int cycles;
    logic started;
    logic [5:0][3:0] expected_order = {4'b1001, 4'b1000, 4'b0101, 4'b0100, 4'b0011, 4'b0010};

    selection_count = 0;
    test_start = 1'b1;
    cycles = 0;
    started = 1'b0;
    while (!(started && test_done === 1'b1) && cycles < 2 * MaxTestCycles) begin
      @(posedge clk);
      #1ns;
      cycles++;
      if (test_en === 1'b1) started = 1'b1;
      if (cycles == 3) test_start = 1'b0;
      if (cycles == 10) check(test_en === 1'b1 && test_done === 1'b0 && pass === 3'b000, {name, ": test_en high, test_done low and pass clear during the test"});
    end
    #29ns;

    check(test_done === 1'b1, {name, ": test_done rises"});
    check(cycles < MaxTestCycles, $sformatf("%s: test takes %0d cycles, under %0d", name, cycles, MaxTestCycles));
    check(pass === expected_pass, $sformatf("%s: pass %b, expected %b", name, pass, expected_pass));
    check(test_en === 1'b0, {name, ": test_en low at the end"});
    check(selection_count == 6, $sformatf("%s: %0d selections made", name, selection_count));
    for (int i = 0; i < 6; i++)
      check(selections[i] === expected_order[i], $sformatf("%s: selection %0d is %b", name, i, selections[i]));

    wait_cycles(20);
    check(test_done === 1'b1 && pass === expected_pass, {name, ": verdict held"});
  endtask

  task automatic start_and_interrupt(input int cycles_into_test);
    test_start = 1'b1;
    wait_cycles(3);
    test_start = 1'b0;
    wait_cycles(cycles_into_test);
    check(test_en === 1'b1, "test running before the interruption");
  endtask

  // cases
  initial begin
    rst_n = 1'b1;
    pd = 1'b0;
    test_start = 1'b0;

    // reset with no clock
    #20ns rst_n = 1'b0;
    #20ns;
    unknown_outputs += unknown_bits();
    check(all_clear(), "reset without a clock clears every output");
    reset_seen = 1'b1;

    clock_running = 1'b1;
    wait_cycles(3);
    unknown_outputs += unknown_bits();
    rst_n = 1'b1;
    wait_cycles(5);
    unknown_outputs += unknown_bits();
    check(all_clear(), "outputs low after reset release");

    // nominal, twice
    run_test("nominal", 3'b111);
    test_start = 1'b1;
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    #30ns;
    check(test_done === 1'b0 && test_en === 1'b1 && pass === 3'b000, "second start clears test_done and pass");
    test_start = 1'b0;
    wait (test_done === 1'b1);
    wait_cycles(2);
    check(pass === 3'b111, "second nominal test passes");

    // one stage off by 35 percent
    for (int stage = 0; stage < 3; stage++) begin
      for (int k = 0; k < 2; k++) begin
        stage_percent = {3{8'd100}};
        stage_percent[stage] = k == 0 ? 8'd135 : 8'd65;
        run_test($sformatf("stage %0d at %0d percent", stage, stage_percent[stage]), 3'b111 & ~(3'b001 << stage));
      end
    end
    stage_percent = {3{8'd100}};

    // start while powered down
    pd = 1'b1;
    wait_cycles(3);
    check(all_clear(), "pd clears the verdict");
    pulse_start();
    wait_cycles(60);
    check(all_clear(), "start ignored while pd is high");
    test_start = 1'b1;
    wait_cycles(3);
    pd = 1'b0;
    wait_cycles(60);
    check(all_clear(), "start held high through pd release is ignored");
    test_start = 1'b0;
    wait_cycles(4);
    run_test("first test after power-down", 3'b111);

    // power-down in the middle of a test
    start_and_interrupt(25);
    pd = 1'b1;
    #1ns;
    check(all_clear(), "pd in a test clears every output at once");
    wait_cycles(5);
    pd = 1'b0;
    wait_cycles(60);
    check(all_clear(), "no verdict after pd in a test");

    // pd pulse with the clock stopped
    stopped_clock_case = 1'b1;
    start_and_interrupt(10);
    clock_running = 1'b0;
    #200ns;
    pd = 1'b1;
    #20ns;
    check(all_clear(), "pd with the clock stopped clears every output");
    pd = 1'b0;
    #200ns;
    check(all_clear(), "outputs stay low after pd with the clock stopped");
    clock_running = 1'b1;
    wait_cycles(60);
    check(all_clear(), "no verdict after pd with the clock stopped");

    // pd pulse between two clock edges
    start_and_interrupt(10);
    @(posedge clk);
    #20ns pd = 1'b1;
    #10ns pd = 1'b0;
    check(all_clear(), "pd pulse between clock edges clears every output");
    @(posedge clk);
    #1ns;
    check(test_en === 1'b0, "test_en stays low on the next clock edge");
    wait_cycles(60);
    check(all_clear(), "no verdict after a pd pulse between clock edges");

    // rst_n pulse with the clock stopped
    run_test("before reset pulse", 3'b111);
    start_and_interrupt(10);
    clock_running = 1'b0;
    #200ns;
    rst_n = 1'b0;
    #20ns;
    check(all_clear(), "rst_n with the clock stopped clears every output");
    unknown_outputs += unknown_bits();
    rst_n = 1'b1;
    #200ns;
    clock_running = 1'b1;
    wait_cycles(60);
    check(all_clear(), "no verdict after rst_n with the clock stopped");
    unknown_outputs += unknown_bits();
    stopped_clock_case = 1'b0;

    // recovery
    run_test("after every interruption", 3'b111);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("stopped_clock_failures = %0d", stopped_clock_failures);
    $finish;
  end

  // watchdog
  initial begin
    #2ms;
    $display("FAIL: watchdog expired");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("stopped_clock_failures = %0d", stopped_clock_failures + stopped_clock_case);
    $finish;
  end

endmodule
