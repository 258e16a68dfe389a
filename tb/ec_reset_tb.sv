`timescale 1ns / 1ps

module ec_reset_tb;

  logic        clk = 1'b0;
  logic        pd;
  logic        comp;
  logic        frame;
  logic        park, acq, cal, done;
  logic [5:0]  trim;
  logic [15:0] count;

  bit clock_on = 1'b0;

  always #50 if (clock_on) clk = ~clk;

  ec_logic logic_under_test (
    .clk   (clk),
    .pd    (pd),
    .comp  (comp),
    .frame (frame),
    .park  (park),
    .acq   (acq),
    .cal   (cal),
    .trim  (trim),
    .done  (done),
    .count (count)
  );

  int unknowns = 0;

  // every 25 ns over the cycles given, each output bit that is ever x or z counts once
  task automatic check(input string name, input int cycles);
    logic [25:0] outputs, unknown;
    unknown = '0;
    for (int sample = 0; sample <= 4 * cycles; sample++) begin
      #(sample > 0 ? 25 : 1);
      outputs = {count, done, cal, acq, park, trim};
      for (int index = 0; index < 26; index++)
        if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    end
    unknowns += $countones(unknown);
    if (unknown != 0)
      $display("%s: %0d outputs unknown, {count done cal acq park trim} %b", name, $countones(unknown), unknown);
    else
      $display("%s: none unknown", name);
  endtask

  task automatic pulses(input int number);
    repeat (number) begin
      #37 comp = 1'b1;
      #41 comp = 1'b0;
    end
  endtask

  initial begin
    // power-up: clock stopped, comparator unpowered, pd rising from unknown
    pd = 1'bx;
    comp = 1'bz;
    frame = 1'b0;
    #5 pd = 1'b1;
    check("pd at power-up, clock stopped, comp undriven", 5);
    clock_on = 1'b1;
    check("pd held, clock running, comp undriven", 5);
    comp = 1'bx;
    check("pd held, comp unknown", 5);

    // release with comp low, then pd from the search with comp going unknown
    comp = 1'b0;
    @(negedge clk);
    #10 pd = 1'b0;
    check("released, comp low", 5);
    fork
      pulses(120);
      repeat (110) @(posedge clk);
    join
    #30 pd = 1'b1;
    comp = 1'bx;
    check("pd from the search, comp unknown", 5);

    // pd from counting, after a frame has been read
    comp = 1'b0;
    @(negedge clk);
    #10 pd = 1'b0;
    repeat (185) @(posedge clk);
    pulses(25);
    @(negedge clk) frame = 1'b1;
    @(negedge clk) frame = 1'b0;
    pulses(5);
    #20 pd = 1'b1;
    comp = 1'bz;
    check("pd from counting, comp undriven", 5);

    // pd for 20 ns in the search, comp driven
    comp = 1'b0;
    @(negedge clk);
    #10 pd = 1'b0;
    repeat (120) @(posedge clk);
    #30 pd = 1'b1;
    #20 pd = 1'b0;
    check("after a 20 ns pd in the search", 5);

    $display("logic.unknowns = %0d", unknowns);
    $finish;
  end

endmodule
