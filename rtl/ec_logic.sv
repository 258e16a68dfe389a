module ec_logic (
  input  logic        clk,
  input  logic        pd,
  input  logic        comp,
  input  logic        frame,
  output logic        park,
  output logic        acq,
  output logic        cal,
  output logic [5:0]  trim,
  output logic        done,
  output logic [15:0] count
);

  ec_ctrl control (
    .clk  (clk),
    .pd   (pd),
    .comp (comp),
    .park (park),
    .acq  (acq),
    .cal  (cal),
    .trim (trim),
    .done (done)
  );

  ec_counter #(
    .WIDTH (16)
  ) counter (
    .comp  (comp),
    .clk   (clk),
    .pd    (pd),
    .frame (frame),
    .count (count)
  );

endmodule
