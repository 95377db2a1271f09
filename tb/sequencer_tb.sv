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
  localparam int  DECISION_EDGE   = 3;
  localparam int  MIN_CHECKS      = 1200;
  localparam int  MAX_MESSAGES    = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test;
  logic [2:0] band;
  logic       cmp = 1'b0;
  wire  [2:0] code;
  wire  [7:0] pass;
  wire        done;

  int failures        = 0;
  int unknown_outputs = 0;
  int messages        = 0;
  int checks          = 0;
  bit reset_seen      = 1'b0;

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

  // Rising edges since rst_n was released, the release being edge 0 of code 0.
  int edge_count;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edge_count <= 0;
    else
      edge_count <= edge_count + 1;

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

  // In edge mode the decision no longer follows the tank. It holds the wanted
  // bit only on the decision edge of each code and its inverse on every other
  // edge, so a latch one edge early or late reads the inverse.
  bit         edge_mode = 1'b0;
  logic [7:0] edge_pattern;

  function automatic logic edge_decision(input int edge_number);
    logic wanted;
    wanted = edge_pattern[(edge_number / CYCLES_PER_CODE) % 8];
    return (edge_number % CYCLES_PER_CODE == DECISION_EDGE) ? wanted : ~wanted;
  endfunction

  always @(posedge clk)
    if (edge_mode)
      cmp <= #(LATCH_DELAY) edge_decision(edge_count + 1);
    else
      cmp <= #(LATCH_DELAY) (amplitude_mv[code_late2] > THRESHOLD_MV);

  task automatic set_amplitudes(input logic [7:0] pattern);
    for (int k = 0; k < 8; k++)
      amplitude_mv[k] = pattern[k] ? THRESHOLD_MV + 100.0 + 10.0 * k
                                   : THRESHOLD_MV - 100.0 - 10.0 * k;
  endtask

  // ============================================================================
  // Reference model of the sweep
  // ============================================================================
  // Kept apart from the design's own structure: the decision that the design
  // must keep for a code is the cmp value that stands during the cycle after
  // that code's third edge, taken straight from the pin.
  logic [2:0] model_step;
  int         model_cycle;
  logic [7:0] model_pass;
  logic       model_done;
  logic       model_decision;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_step  <= '0;
      model_cycle <= 0;
      model_pass  <= '0;
      model_done  <= 1'b0;
    end else if (test && !model_done) begin
      if (model_cycle == DECISION_EDGE)
        model_decision <= cmp;
      if (model_cycle == CYCLES_PER_CODE - 1) begin
        model_cycle             <= 0;
        model_pass[model_step]  <= model_decision;
        model_step              <= model_step + 3'd1;
        model_done              <= (model_step == 3'd7);
      end else begin
        model_cycle <= model_cycle + 1;
      end
    end
  end

  wire [2:0] model_code = (test && !model_done) ? model_step : band;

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
    checks++;
    count_unknown();
    if (code !== code_expected)
      fail($sformatf("%s: code %b, expected %b", where, code, code_expected));
    if (pass !== pass_expected)
      fail($sformatf("%s: pass %b, expected %b", where, pass, pass_expected));
    if (done !== done_expected)
      fail($sformatf("%s: done %b, expected %b", where, done, done_expected));
  endtask

  // The model is compared twice a cycle, away from every stimulus change (on
  // the falling edge or a quarter period after it) and after cmp has moved.
  always @(posedge clk) begin
    #(CLOCK_PERIOD / 4.0);
    if (reset_seen)
      expect_outputs(model_code, model_pass, model_done, "model, high phase");
    #(CLOCK_PERIOD / 2.0 - 2.0);
    if (reset_seen)
      expect_outputs(model_code, model_pass, model_done, "model, low phase");
  end

  // ============================================================================
  // Sequences
  // ============================================================================
  task automatic hold_reset(input int cycles, input string where);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      expect_outputs(3'd0, 8'd0, 1'b0, where);
    end
  endtask

  // rst_n rises on a falling edge, as the tester drives it. The figures are
  // written out here, apart from the model, to catch a slip common to both.
  task automatic run_sweep(input logic [7:0] pattern, input int cycles,
                           input bit move_band, input string where);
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
      if (move_band)
        band = band + 3'd3;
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
  localparam logic [7:0] PATTERN_EDGE   = 8'b0110_1001;

  initial begin
    test  = 1'b0;
    band  = 3'd0;
    rst_n = 1'b1;
    set_amplitudes(PATTERN_FIRST);

    // reset with no clock edge
    #2;
    rst_n = 1'b0;
    reset_seen = 1'b1;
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

    // no sweep in normal mode, however long
    for (int n = 0; n < SWEEP_CYCLES + 12; n++) begin
      band = band + 3'd5;
      @(negedge clk);
      expect_outputs(band, 8'd0, 1'b0, $sformatf("normal mode out of reset, cycle %0d", n));
    end

    // test mode held in reset
    band = 3'd5;
    @(negedge clk);
    rst_n = 1'b0;
    test  = 1'b1;
    hold_reset(8, "test mode in reset");

    // first sweep, band moving underneath
    run_sweep(PATTERN_FIRST, SWEEP_CYCLES + 6, 1'b1, "first sweep");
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
    run_sweep(PATTERN_SECOND, 21, 1'b0, "interrupted sweep");
    assert_reset("reset in the middle of a sweep");
    hold_reset(6, "held in reset after an interrupted sweep");

    // second sweep
    band = 3'd6;
    run_sweep(PATTERN_SECOND, SWEEP_CYCLES + 6, 1'b0, "second sweep");

    // decision edge, cmp changing on every edge
    assert_reset("reset before the edge-mode sweep");
    edge_pattern = PATTERN_EDGE;
    edge_mode    = 1'b1;
    hold_reset(3, "held in reset before the edge-mode sweep");
    run_sweep(PATTERN_EDGE, SWEEP_CYCLES + 6, 1'b1, "edge-mode sweep");
    edge_mode = 1'b0;

    // normal mode after a sweep
    test = 1'b0;
    for (int value = 0; value < 8; value++) begin
      band = 3'(7 - value);
      @(negedge clk);
      expect_outputs(3'(7 - value), PATTERN_EDGE, 1'b1, $sformatf("normal mode after sweeps, band %0d", 7 - value));
    end

    if (checks < MIN_CHECKS)
      fail($sformatf("only %0d checks ran, expected at least %0d", checks, MIN_CHECKS));
    $display("checks = %0d", checks);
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
