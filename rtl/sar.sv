// Calibration SAR

module sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       gcmp,
  input  logic       ocmp,
  output logic [4:0] gtrim,
  output logic [4:0] otrim,
  output logic       cal,
  output logic       strobe,
  output logic       done
);

  localparam logic [4:0] MIDSCALE = 5'b10000;

  logic       released;
  logic       searching;
  logic       holding;
  logic [2:0] position;
  logic [4:0] trial;
  logic [4:0] gtrim_next;
  logic [4:0] otrim_next;

  // Store the trim words with their MSB inverted, so that every flop clears
  // to zero. The Verilator model starts with all flops at zero and sees no
  // falling edge when RST_N is low from time zero, and must still come up in
  // the reset state.
  logic [4:0] gtrim_q;
  logic [4:0] otrim_q;

  assign gtrim = gtrim_q ^ MIDSCALE;
  assign otrim = otrim_q ^ MIDSCALE;

  // Decide the trial bit, set the next one
  assign trial      = MIDSCALE >> position;
  assign gtrim_next = (gcmp ? gtrim : gtrim & ~trial) | (trial >> 1);
  assign otrim_next = (ocmp ? otrim : otrim & ~trial) | (trial >> 1);

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;

  // Start, five decisions, hold, freeze
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      searching <= 1'b0;
      holding   <= 1'b0;
      done      <= 1'b0;
      position  <= 3'd0;
      gtrim_q   <= 5'b00000;
      otrim_q   <= 5'b00000;
    end else if (searching) begin
      gtrim_q <= gtrim_next ^ MIDSCALE;
      otrim_q <= otrim_next ^ MIDSCALE;
      if (position == 3'd4) begin
        searching <= 1'b0;
        holding   <= 1'b1;
      end else begin
        position <= position + 3'd1;
      end
    end else if (holding) begin
      holding <= 1'b0;
      done    <= 1'b1;
    end else if (released && !done) begin
      searching <= 1'b1;
    end

  assign cal = ~done;

  // Gate strobe with the low clock phase
  assign strobe = searching & ~clk;

endmodule
