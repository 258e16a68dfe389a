// d_cosim lists a vector's bits most significant first:
// inputs [comp pd clk], outputs [done cal acq park trim5 .. trim0].
module ec_ctrl_cosim (
  input  logic [2:0] din,
  output logic [9:0] dout
);

  ec_ctrl control (
    .clk  (din[0]),
    .pd   (din[1]),
    .comp (din[2]),
    .trim (dout[5:0]),
    .park (dout[6]),
    .acq  (dout[7]),
    .cal  (dout[8]),
    .done (dout[9])
  );

endmodule
