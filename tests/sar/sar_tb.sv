// SAR testbench with a model of the trim loop

`timescale 1ns / 1ps

module sar_tb;

  localparam real HALF_PERIOD_NS = 500.0;
  localparam real LSB_PCT = 0.625;
  localparam real STEP_UV = 62.0;
  localparam int  DONE_EDGE = 8;
  localparam int  RANDOM_DICE = 40;
  localparam int  SHORT_FREEZE = 12;
  localparam int  LONG_FREEZE = 60;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       gcmp = 1'b0;
  logic       ocmp = 1'b0;
  logic [4:0] gtrim;
  logic [4:0] otrim;
  logic       cal;
  logic       strobe;
  logic       done;

  sar dut (.*);

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Die under test
  string die_name = "start-up";
  real   imbalance_pct = 0.0;
  real   offset_uv = 0.0;
  real   resolve_ns = 10.0;

  int failures = 0;
  logic watching = 1'b0;
  int edge_count = -1;
  int strobe_count = 0;
  realtime last_rise = 0.0;

  task automatic check(input logic ok, input string what);
    if (watching && !ok) begin
      failures++;
      $display("FAIL %s at %0.1f ns: %s", die_name, $realtime, what);
    end
  endtask

  // Model of the trim loop. GTRIM lowers the branch imbalance by one LSB a
  // code, OTRIM raises the op-amp offset by one step a code, both about the
  // untrimmed die at midscale. A comparison of 1 asks for a higher code.
  function automatic real imbalance_at(input logic [4:0] code);
    return imbalance_pct - LSB_PCT * (real'(code) - 16.0);
  endfunction

  function automatic real offset_at(input logic [4:0] code);
    return offset_uv + STEP_UV * (real'(code) - 16.0);
  endfunction

  function automatic logic gcmp_at(input logic [4:0] code);
    return imbalance_at(code) > 0.0;
  endfunction

  function automatic logic ocmp_at(input logic [4:0] code);
    return offset_at(code) < 0.0;
  endfunction

  // Best codes by exhaustive search: the largest code whose comparison is 1
  function automatic logic [4:0] best_gtrim();
    for (int code = 31; code >= 0; code--)
      if (gcmp_at(5'(code))) return 5'(code);
    return 5'd0;
  endfunction

  function automatic logic [4:0] best_otrim();
    for (int code = 31; code >= 0; code--)
      if (ocmp_at(5'(code))) return 5'(code);
    return 5'd0;
  endfunction

  // Resolve each comparison after STROBE rises, showing the wrong answer until then
  always @(posedge strobe) begin
    logic gcmp_decision;
    logic ocmp_decision;
    gcmp_decision = gcmp_at(gtrim);
    ocmp_decision = ocmp_at(otrim);
    gcmp = ~gcmp_decision;
    ocmp = ~ocmp_decision;
    /* verilator lint_off ZERODLY */
    #(resolve_ns);
    /* verilator lint_on ZERODLY */
    gcmp = gcmp_decision;
    ocmp = ocmp_decision;
  end

  // Scramble both comparators whenever they are not strobed. The decision is
  // held for 50 ns past the sampling edge.
  always @(posedge clk) begin
    #50;
    gcmp = 1'($urandom_range(0, 1));
    ocmp = 1'($urandom_range(0, 1));
    #200;
    gcmp = ~gcmp;
    ocmp = ~ocmp;
  end

  always @(negedge clk) begin
    #1;
    if (!strobe) begin
      gcmp = ~gcmp;
      ocmp = ~ocmp;
    end
  end

  // Watch STROBE and the words between the sampling points. The flops start
  // at random and RST_N is low from time zero with no falling edge, so
  // nothing is judged before the first reset that the bench asserts.
  always @(posedge clk) last_rise = $realtime;

  always @(posedge strobe) begin
    strobe_count++;
    check(clk === 1'b0, "STROBE rose with CLK high");
    check(edge_count >= 2 && edge_count <= 6,
          $sformatf("STROBE rose after edge %0d, outside the five decision cycles", edge_count));
  end

  always @(gtrim or otrim)
    if (rst_n === 1'b1)
      check($realtime == last_rise, $sformatf("words changed away from a rising edge, to %b %b", gtrim, otrim));

  task automatic check_reset_state(input string when);
    check(gtrim === 5'b10000 && otrim === 5'b10000,
          $sformatf("%s: GTRIM %b, OTRIM %b, not 10000", when, gtrim, otrim));
    check(cal === 1'b1, $sformatf("%s: CAL is %b", when, cal));
    check(done === 1'b0, $sformatf("%s: DONE is %b", when, done));
    check(strobe === 1'b0, $sformatf("%s: STROBE is %b", when, strobe));
  endtask

  task automatic check_cycle(input int edge_index, input logic strobe_expected, input string phase,
                             input logic [4:0] gtrim_held, input logic [4:0] otrim_held,
                             input logic [4:0] gtrim_best, input logic [4:0] otrim_best);
    logic done_expected;
    done_expected = edge_index >= DONE_EDGE;
    check(done === done_expected, $sformatf("edge %0d %s: DONE is %b", edge_index, phase, done));
    check(cal === ~done_expected, $sformatf("edge %0d %s: CAL is %b", edge_index, phase, cal));
    check(strobe === strobe_expected, $sformatf("edge %0d %s: STROBE is %b", edge_index, phase, strobe));
    check(gtrim === gtrim_held && otrim === otrim_held,
          $sformatf("edge %0d %s: words moved to %b %b within the cycle", edge_index, phase, gtrim, otrim));
    if (done_expected)
      check(gtrim === gtrim_best && otrim === otrim_best,
            $sformatf("edge %0d %s: GTRIM %b, OTRIM %b, best codes %b %b",
                      edge_index, phase, gtrim, otrim, gtrim_best, otrim_best));
  endtask

  // One calibration from reset. With abort_edge > 0, reset is asserted again
  // in the low phase after that edge and the task returns.
  task automatic run_die(input string name, input real imbalance, input real offset, input real resolve,
                         input int freeze_cycles, input int abort_edge = 0);
    logic [4:0] gtrim_best;
    logic [4:0] otrim_best;
    logic [4:0] gtrim_held;
    logic [4:0] otrim_held;
    int done_edge;
    int sampled_ones;
    int sampled_zeros;

    die_name = name;
    imbalance_pct = imbalance;
    offset_uv = offset;
    resolve_ns = resolve;
    gtrim_best = best_gtrim();
    otrim_best = best_otrim();

    // Reset for two cycles, asserted in the middle of the low phase
    @(negedge clk);
    #250;
    rst_n = 1'b0;
    edge_count = -1;
    watching = 1'b1;
    #1 check_reset_state("reset asserted");
    repeat (2) begin
      @(posedge clk);
      #250 check_reset_state("in reset, high phase");
      @(negedge clk);
      #250 check_reset_state("in reset, low phase");
    end

    // Release at a falling edge, so that DONE is due 7.5 us later
    @(negedge clk);
    rst_n = 1'b1;
    edge_count = 0;
    strobe_count = 0;
    done_edge = 0;
    sampled_ones = 0;
    sampled_zeros = 0;
    #1 check_reset_state("after release");

    for (int edge_index = 1; edge_index <= DONE_EDGE + freeze_cycles; edge_index++) begin
      @(posedge clk);
      edge_count = edge_index;
      if (edge_index > DONE_EDGE) begin
        if (gcmp) sampled_ones++;
        else sampled_zeros++;
      end
      #1;
      if (done === 1'b1 && done_edge == 0) done_edge = edge_index;
      gtrim_held = gtrim;
      otrim_held = otrim;
      check_cycle(edge_index, 1'b0, "high phase start", gtrim_held, otrim_held, gtrim_best, otrim_best);
      #248 check_cycle(edge_index, 1'b0, "high phase middle", gtrim_held, otrim_held, gtrim_best, otrim_best);
      @(negedge clk);
      #1 check_cycle(edge_index, edge_index >= 2 && edge_index <= 6, "low phase start",
                     gtrim_held, otrim_held, gtrim_best, otrim_best);
      if (edge_index == abort_edge) begin
        #200;
        rst_n = 1'b0;
        edge_count = -1;
        #1 check_reset_state($sformatf("reset asserted after edge %0d", abort_edge));
        $display("die %s: reset asserted after edge %0d", name, abort_edge);
        return;
      end
      #497 check_cycle(edge_index, edge_index >= 2 && edge_index <= 6, "low phase end",
                       gtrim_held, otrim_held, gtrim_best, otrim_best);
    end

    check(done_edge == DONE_EDGE, $sformatf("DONE rose at edge %0d after release, not %0d", done_edge, DONE_EDGE));
    check(strobe_count == 5, $sformatf("%0d strobes, not 5", strobe_count));
    check(sampled_ones > 0 && sampled_zeros > 0, "GCMP did not toggle while the words were frozen");
    $display("die %s: GTRIM %b OTRIM %b, best %b %b, DONE at edge %0d, %0d strobes",
             name, gtrim, otrim, gtrim_best, otrim_best, done_edge, strobe_count);
  endtask

  initial begin
    real imbalance;
    real offset;
    real resolve;

    // Zero, code boundaries, the ends of the range and beyond them
    run_die("zero", 0.0, 0.0, 20.0, LONG_FREEZE);
    run_die("boundary", 3 * LSB_PCT, -3 * STEP_UV, 20.0, SHORT_FREEZE);
    run_die("boundary_negative", -5 * LSB_PCT, 7 * STEP_UV, 20.0, SHORT_FREEZE);
    run_die("top_end", 15.5 * LSB_PCT, -15.5 * STEP_UV, 20.0, SHORT_FREEZE);
    run_die("top_boundary", 15 * LSB_PCT, -15 * STEP_UV, 20.0, SHORT_FREEZE);
    run_die("beyond_top", 25.0, -2500.0, 20.0, LONG_FREEZE);
    run_die("bottom_end", -15.5 * LSB_PCT, 15.5 * STEP_UV, 20.0, SHORT_FREEZE);
    run_die("bottom_boundary", -16 * LSB_PCT, 16 * STEP_UV, 20.0, SHORT_FREEZE);
    run_die("beyond_bottom", -25.0, 2500.0, 20.0, LONG_FREEZE);
    run_die("opposite_ends", 25.0, 2500.0, 20.0, SHORT_FREEZE);

    // Comparators that flip 1 ns before the sampling edge, and at once
    run_die("late_flip", 1.3, -250.0, HALF_PERIOD_NS - 1.0, LONG_FREEZE);
    run_die("late_flip_boundary", -2 * LSB_PCT, 4 * STEP_UV, HALF_PERIOD_NS - 1.0, SHORT_FREEZE);
    run_die("early_flip", -4.1, 610.0, 0.5, SHORT_FREEZE);

    // Reset asserted before, in the middle of and after the search
    run_die("abort_start", 4.0, -400.0, 20.0, 0, 1);
    run_die("after_abort_start", -3.0, 300.0, 20.0, SHORT_FREEZE);
    run_die("abort_middle", 6.0, -700.0, 20.0, 0, 4);
    run_die("after_abort_middle", -6.0, 700.0, 20.0, SHORT_FREEZE);
    run_die("abort_hold", 2.2, 150.0, 20.0, 0, 7);
    run_die("after_abort_hold", 2.2, 150.0, 20.0, LONG_FREEZE);

    // Seeded random dice, a little beyond the trim range
    for (int die = 0; die < RANDOM_DICE; die++) begin
      imbalance = real'($urandom_range(0, 24000)) / 1000.0 - 12.0;
      offset = real'($urandom_range(0, 2400)) - 1200.0;
      resolve = real'($urandom_range(1, 490));
      run_die($sformatf("random_%0d", die), imbalance, offset, resolve, SHORT_FREEZE);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
