// ------------------------------------------------------------------------------
// sequencer.sv   test-mode band sweep and pass-bit latch
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic [2:0] band,
  input  logic       cmp,
  output logic [2:0] code,
  output logic [7:0] pass,
  output logic       done
);

  localparam logic [2:0] LAST_CYCLE = 3'd5;
  localparam logic [2:0] LAST_CODE  = 3'd7;

  logic [2:0] step;
  logic [2:0] cycle;
  logic       cmp_meta;
  logic       cmp_sync;

  // comparator synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // sweep counter and pass latch
  // Edges are counted from the edge that set the code (E0, or the release of
  // rst_n for code 0). The detector has not settled on E0 to E2, so the decision
  // of E3 is the one kept: cmp_meta takes it on E4, cmp_sync on E5, and pass[step]
  // on E6, which is also the edge that moves step on. rst_n must be released away
  // from the rising clk edge (the tester drives it on the falling edge).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= '0;
      cycle <= '0;
      pass  <= '0;
      done  <= 1'b0;
    end else if (test && !done) begin
      if (cycle == LAST_CYCLE) begin
        cycle      <= '0;
        pass[step] <= cmp_sync;
        step       <= step + 3'd1;
        done       <= (step == LAST_CODE);
      end else begin
        cycle <= cycle + 3'd1;
      end
    end
  end

  // mode mux
  assign code = (test && !done) ? step : band;

endmodule
