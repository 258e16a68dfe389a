// d_cosim lists a vector's bits most significant first:
// inputs [frame comp pd clk], outputs [count15 .. count0 done cal acq park trim5 .. trim0].
module ec_ctrl_cosim (
  input  logic [3:0]  din,
  output logic [25:0] dout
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

  ec_counter counter (
    .comp  (din[2]),
    .clk   (din[0]),
    .pd    (din[1]),
    .frame (din[3]),
    .count (dout[25:10])
  );

endmodule
