// SAR wrapper for d_cosim

module sar_cosim (
  input  logic [3:0]  in_vec,
  output logic [12:0] out_vec
);

  // Bits MSB first, in the order the d_cosim instance lists its nodes
  sar core (
    .rst_n  (in_vec[3]),
    .clk    (in_vec[2]),
    .gcmp   (in_vec[1]),
    .ocmp   (in_vec[0]),
    .done   (out_vec[12]),
    .cal    (out_vec[11]),
    .strobe (out_vec[10]),
    .gtrim  (out_vec[9:5]),
    .otrim  (out_vec[4:0])
  );

endmodule
