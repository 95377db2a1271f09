// ------------------------------------------------------------------------------
// sequencer_tb.sv   self-checking testbench of the sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_PERIOD    = 20.0;
  localparam real LATCH_DELAY     = 1.5;
  localparam real THRESHOLD_MV    = 600.0;
  localparam int  SWEEP_CYCLES    = 48;
  localparam int  CYCLES_PER_CODE = 6;
  localparam int  MAX_MESSAGES    = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test;
  logic [2:0] band;
  logic       cmp = 1'b0;
  logic [2:0] code;
  logic [7:0] pass;
  logic       done;

  int failures        = 0;
  int unknown_outputs = 0;
  int messages        = 0;

  sequencer dut (
    .clk   (clk),
    .rst_n (rst_n),
    .test  (test),
    .band  (band),
    .cmp   (cmp),
    .code  (code),
    .pass  (pass),
    .done  (done)
  );

  // ============================================================================
  // Tester clock
  // ============================================================================
  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // ============================================================================
  // Detector and comparator model
  // ============================================================================
  // The detector reading lags the bank by two clock edges: the decision on edge n
  // sees the code that was on the bank between edges n-2 and n-1. The SR latch
  // then updates cmp LATCH_DELAY after the edge.
  real        amplitude_mv [8];
  logic [2:0] code_late1;
  logic [2:0] code_late2;

  always @(negedge clk) begin
    code_late2 <= code_late1;
    code_late1 <= code;
  end

  always @(posedge clk)
    cmp <= #(LATCH_DELAY) (amplitude_mv[code_late2] > THRESHOLD_MV);

  task automatic set_amplitudes(input logic [7:0] pattern);
    for (int k = 0; k < 8; k++)
      amplitude_mv[k] = pattern[k] ? THRESHOLD_MV + 100.0 + 10.0 * k
                                   : THRESHOLD_MV - 100.0 - 10.0 * k;
  endtask

  // ============================================================================
  // Checks
  // ============================================================================
  task automatic fail(input string what);
    failures++;
    if (messages < MAX_MESSAGES) begin
      messages++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic count_unknown();
    logic [11:0] outputs;
    outputs = {code, pass, done};
    for (int i = 0; i < 12; i++)
      if ($isunknown(outputs[i]))
        unknown_outputs++;
  endtask

  task automatic expect_outputs(input logic [2:0] code_expected,
                                input logic [7:0] pass_expected,
                                input logic       done_expected,
                                input string      where);
    count_unknown();
    if (code !== code_expected)
      fail($sformatf("%s: code %b, expected %b", where, code, code_expected));
    if (pass !== pass_expected)
      fail($sformatf("%s: pass %b, expected %b", where, pass, pass_expected));
    if (done !== done_expected)
      fail($sformatf("%s: done %b, expected %b", where, done, done_expected));
  endtask

  // ============================================================================
  // Sequences
  // ============================================================================
  task automatic hold_reset(input int cycles, input string where);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      expect_outputs(3'd0, 8'd0, 1'b0, where);
    end
  endtask

  // rst_n rises on a falling edge, as the tester drives it
  task automatic run_sweep(input logic [7:0] pattern, input int cycles,
                           input string where);
    logic [7:0] latched;
    @(negedge clk);
    rst_n = 1'b1;
    for (int n = 1; n <= cycles; n++) begin
      @(negedge clk);
      if (n < SWEEP_CYCLES) begin
        latched = pattern & ((8'd1 << (n / CYCLES_PER_CODE)) - 8'd1);
        expect_outputs(3'(n / CYCLES_PER_CODE), latched, 1'b0,
                       $sformatf("%s, edge %0d", where, n));
      end else begin
        expect_outputs(band, pattern, 1'b1, $sformatf("%s, edge %0d", where, n));
      end
    end
  endtask

  task automatic assert_reset(input string where);
    @(negedge clk);
    #(CLOCK_PERIOD / 4.0);
    rst_n = 1'b0;
    #1;
    expect_outputs(3'd0, 8'd0, 1'b0, where);
  endtask

  localparam logic [7:0] PATTERN_FIRST  = 8'b0101_0101;
  localparam logic [7:0] PATTERN_SECOND = 8'b1010_1010;

  initial begin
    test  = 1'b0;
    band  = 3'd0;
    rst_n = 1'b1;
    set_amplitudes(PATTERN_FIRST);

    // reset with no clock edge
    #2;
    rst_n = 1'b0;
    #1;
    expect_outputs(3'd0, 8'd0, 1'b0, "reset before any clock edge, normal mode");
    test = 1'b1;
    #1;
    expect_outputs(3'd0, 8'd0, 1'b0, "reset before any clock edge, test mode");
    test = 1'b0;

    // normal-mode mux
    for (int value = 0; value < 8; value++) begin
      band = 3'(value);
      #1;
      expect_outputs(3'(value), 8'd0, 1'b0, $sformatf("normal mode in reset, band %0d", value));
    end
    @(negedge clk);
    rst_n = 1'b1;
    for (int value = 7; value >= 0; value--) begin
      band = 3'(value);
      @(negedge clk);
      expect_outputs(3'(value), 8'd0, 1'b0, $sformatf("normal mode, band %0d", value));
    end

    // test mode held in reset
    band = 3'd5;
    @(negedge clk);
    rst_n = 1'b0;
    test  = 1'b1;
    hold_reset(8, "test mode in reset");

    // first sweep
    run_sweep(PATTERN_FIRST, SWEEP_CYCLES + 6, "first sweep");
    for (int value = 0; value < 8; value++) begin
      band = 3'(value);
      @(negedge clk);
      expect_outputs(3'(value), PATTERN_FIRST, 1'b1, $sformatf("after sweep, band %0d", value));
    end

    // no restart without rst_n
    set_amplitudes(PATTERN_SECOND);
    band = 3'd2;
    for (int n = 0; n < SWEEP_CYCLES + 12; n++) begin
      @(negedge clk);
      expect_outputs(3'd2, PATTERN_FIRST, 1'b1, $sformatf("second pass without reset, cycle %0d", n));
    end
    test = 1'b0;
    repeat (3) @(negedge clk);
    test = 1'b1;
    for (int n = 0; n < SWEEP_CYCLES + 12; n++) begin
      @(negedge clk);
      expect_outputs(3'd2, PATTERN_FIRST, 1'b1, $sformatf("test toggled without reset, cycle %0d", n));
    end

    // reset clears a finished sweep
    assert_reset("reset after a finished sweep");
    hold_reset(6, "held in reset after a finished sweep");

    // reset in the middle of a sweep
    run_sweep(PATTERN_SECOND, 21, "interrupted sweep");
    assert_reset("reset in the middle of a sweep");
    hold_reset(6, "held in reset after an interrupted sweep");

    // second sweep
    band = 3'd6;
    run_sweep(PATTERN_SECOND, SWEEP_CYCLES + 6, "second sweep");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // watchdog
  initial begin
    #(CLOCK_PERIOD * 2000);
    $fatal(1, "testbench did not finish in 2000 clock periods");
  end

endmodule
