// SAR reset test with unknown inputs

`timescale 1ns / 1ps

module sar_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       gcmp = 1'bx;
  logic       ocmp = 1'bx;
  wire  [4:0] gtrim;
  wire  [4:0] otrim;
  wire        cal;
  wire        strobe;
  wire        done;

  sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .gcmp   (gcmp),
    .ocmp   (ocmp),
    .gtrim  (gtrim),
    .otrim  (otrim),
    .cal    (cal),
    .strobe (strobe),
    .done   (done)
  );

  // Output bits, in the order GTRIM, OTRIM, CAL, STROBE, DONE
  wire [12:0] outputs = {gtrim, otrim, cal, strobe, done};
  logic [12:0] unknown = '0;
  int checks = 0;

  function automatic string bit_name(input int index);
    if (index >= 8) return $sformatf("gtrim[%0d]", index - 8);
    if (index >= 3) return $sformatf("otrim[%0d]", index - 3);
    if (index == 2) return "cal";
    if (index == 1) return "strobe";
    return "done";
  endfunction

  task automatic check_known(input string when);
    checks++;
    for (int index = 0; index < 13; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        $display("unknown %s (%b) at %0.1f ns, %s", bit_name(index), outputs[index], $realtime, when);
        unknown[index] = 1'b1;
      end
  endtask

  initial begin
    // Assert reset with every other input unknown
    #10 rst_n = 1'b0;
    #1 check_known("reset asserted");

    // Move the unknown clock through 0 and 1 as well, with reset held
    repeat (4) begin
      #100 clk = 1'b0;
      #1 check_known("in reset, CLK 0");
      #100 clk = 1'bx;
      #1 check_known("in reset, CLK x");
      #100 clk = 1'b1;
      #1 check_known("in reset, CLK 1");
      #100 clk = 1'bx;
      #1 check_known("in reset, CLK x");
    end
    #100 gcmp = 1'bz;
    ocmp = 1'bz;
    #1 check_known("in reset, comparators floating");

    // Known inputs, then release in the low phase
    #100 clk = 1'b0;
    gcmp = 1'b0;
    ocmp = 1'b1;
    #400 rst_n = 1'b1;
    #1 check_known("after release");

    // A whole calibration and a few cycles after DONE
    for (int cycle = 0; cycle < 14; cycle++) begin
      #499 clk = 1'b1;
      #1 check_known($sformatf("edge %0d, CLK high", cycle + 1));
      #250 gcmp = cycle[0];
      ocmp = cycle[1];
      #249 clk = 1'b0;
      #1 check_known($sformatf("edge %0d, CLK low", cycle + 1));
    end
    if (done !== 1'b1) $display("DONE is %b after the calibration", done);

    $display("%0d checks of %0d output bits", checks, 13);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
