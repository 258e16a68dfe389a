`timescale 1ns / 1ps

module ec_logic_tb;

  localparam real STEP_MV  = 0.52;
  localparam real NOISE_MV = 0.02;

  // The trials sit on midpoints between codes (the half-step cell), so the search must give the
  // code nearest the offset. Within five sigma of the model's noise of a midpoint the neighbour
  // is accepted too, as the comparator can then decide either way.
  localparam real MARGIN_CODES = 5.0 * NOISE_MV / STEP_MV;

  // sequence in clk edges after pd release: two release flops, then the states as designed
  localparam int BIAS_START     = 3;
  localparam int BIAS_CYCLES    = 20;
  localparam int ACQUIRE_CYCLES = 75;
  localparam int ACQ_CYCLES     = 50;
  localparam int SEARCH_CYCLES  = 48;
  localparam int SETTLE_CYCLES  = 35;
  localparam int ACQUIRE_START  = BIAS_START + BIAS_CYCLES;
  localparam int SEARCH_START   = ACQUIRE_START + ACQUIRE_CYCLES;
  localparam int SETTLE_START   = SEARCH_START + SEARCH_CYCLES;
  localparam int RUN_START      = SETTLE_START + SETTLE_CYCLES;

  localparam int MID_SCALE = 32;

  logic        clk   = 1'b0;
  logic        pd    = 1'b1;
  logic        frame = 1'b0;
  logic        comp;
  logic        park, acq, cal, done;
  logic [5:0]  trim;
  logic [15:0] count;
  logic [25:0] dout;

  // comp from the model, inverted around chosen clk edges, or driven straight by a burst
  logic model_comp;
  logic flip  = 1'b0;
  logic burst = 1'b0;
  bit   burst_mode = 1'b0;

  assign comp = burst_mode ? burst : (model_comp ^ flip);

  always #50 clk = ~clk;

  ec_channel_model #(.STEP_MV(STEP_MV)) model (
    .pd   (pd),
    .cal  (cal),
    .trim (trim),
    .comp (model_comp)
  );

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

  ec_ctrl_cosim wrapper (
    .din  ({frame, comp, pd, clk}),
    .dout (dout)
  );

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // clk edges since pd release
  int edge_number = 0;

  always @(posedge clk or posedge pd)
    if (pd) edge_number <= 0;
    else    edge_number <= edge_number + 1;

  // edges around which comp is inverted
  bit flip_edges[0:255];

  always @(negedge clk)
    flip = !pd && edge_number < 255 && flip_edges[edge_number + 1];

  task automatic clear_flips();
    for (int n = 0; n < 256; n++) flip_edges[n] = 1'b0;
  endtask

  // comparator edges as the counter should see them
  int  edges = 0;
  real edge_times[$];

  always @(posedge comp)
    if (pd === 1'b0) begin
      edges++;
      edge_times.push_back($realtime);
    end

  // the co-simulation wrapper carries the same logic
  int wrapper_mismatches = 0;

  always @(negedge clk)
    if (dout !== {count, done, cal, acq, park, trim}) begin
      if (wrapper_mismatches == 0)
        $display("FAIL %0t: wrapper dout %b against %b", $realtime, dout, {count, done, cal, acq, park, trim});
      wrapper_mismatches++;
    end

  // reference search: slot k keeps its bit when x > trial code, inverted where asked
  function automatic int search(real x, logic [5:0] inverted);
    int code = MID_SCALE;
    int mask;
    bit keep;
    for (int slot = 0; slot < 6; slot++) begin
      mask = MID_SCALE >> slot;
      keep = (x > code) ^ inverted[slot];
      if (!keep) code &= ~mask;
      code |= mask >> 1;
    end
    return code;
  endfunction

  // offset in codes, shifted so the search's midpoints fall on whole numbers
  function automatic real position(real offset_mv);
    return offset_mv / STEP_MV + MID_SCALE;
  endfunction

  // expected {park, acq, cal, done} after edge n
  function automatic logic [3:0] flags(int n);
    if (n < BIAS_START)    return 4'b1000;
    if (n < ACQUIRE_START) return 4'b1010;
    if (n < SEARCH_START)  return {1'b0, n < ACQUIRE_START + ACQ_CYCLES, 2'b10};
    if (n < SETTLE_START)  return 4'b0010;
    if (n < RUN_START)     return 4'b0000;
    return 4'b0001;
  endfunction

  function automatic int phase(int n);
    if (n < BIAS_START)    return 0;
    if (n < ACQUIRE_START) return 1;
    if (n < SEARCH_START)  return 2;
    if (n < SETTLE_START)  return 3;
    if (n < RUN_START)     return 4;
    return 5;
  endfunction

  string phase_names[6] = '{"release", "BIAS", "ACQUIRE", "SEARCH", "SETTLE", "RUN"};

  // pd held: the power-down outputs, at once and over a few cycles
  task automatic hold_power_down(input string name, input int cycles);
    bit ok = 1'b1;
    for (int sample = 0; sample <= 4 * cycles; sample++) begin
      #(sample > 0 ? 25 : 1);
      ok &= {park, acq, cal, done} === 4'b1000 && trim === 6'(MID_SCALE) && count === 16'd0;
    end
    check(ok, $sformatf("%s: outputs with pd high", name));
  endtask

  // one wake from pd release: every output at every edge against the sequence, then the code;
  // with stop_edge the wake ends 1 ns after that edge, and with released pd has just fallen
  int final_code;

  task automatic wake(input string name, input real offset_mv, input int run_cycles,
                      input int stop_edge = 0, input bit released = 1'b0,
                      input logic [5:0] inverted = 6'd0);
    bit   wrong[6];
    string first[6];
    logic [5:0] previous, frozen;
    logic [3:0] expected;
    int   last, slot_edge, mask, low, high;
    real  x;

    last = stop_edge > 0 ? stop_edge : RUN_START + run_cycles;
    x = position(offset_mv);
    low = search(x - MARGIN_CODES, inverted);
    high = search(x + MARGIN_CODES, inverted);
    for (int index = 0; index < 6; index++) wrong[index] = 1'b0;
    model.offset_mv = offset_mv;
    edges = 0;
    edge_times.delete();
    if (!released) begin
      @(negedge clk);
      #10 pd = 1'b0;
    end
    previous = trim;
    for (int n = 1; n <= last; n++) begin
      @(posedge clk);
      #1;
      expected = flags(n);
      slot_edge = n - SEARCH_START;
      if ({park, acq, cal, done} !== expected) begin
        if (!wrong[phase(n)]) first[phase(n)] = $sformatf("edge %0d {park acq cal done} %b, expected %b", n, {park, acq, cal, done}, expected);
        wrong[phase(n)] = 1'b1;
      end
      if (n <= SEARCH_START) begin
        if (trim !== 6'(MID_SCALE)) begin
          if (!wrong[phase(n)]) first[phase(n)] = $sformatf("edge %0d trim %0d, expected mid-scale", n, trim);
          wrong[phase(n)] = 1'b1;
        end
      end else if (n <= SETTLE_START) begin
        // the code moves only at the end of a slot, which leaves the next trial bit set
        mask = (slot_edge % 8 == 0 && n < SETTLE_START) ? MID_SCALE >> (slot_edge / 8) : 0;
        if ((slot_edge % 8 != 0 && trim !== previous) || (mask != 0 && (trim & ((mask << 1) - 1)) != mask)) begin
          if (!wrong[3]) first[3] = $sformatf("edge %0d trim %b after %b", n, trim, previous);
          wrong[3] = 1'b1;
        end
        frozen = trim;
      end else if (trim !== frozen) begin
        if (!wrong[phase(n)]) first[phase(n)] = $sformatf("edge %0d trim %0d moved from %0d", n, trim, frozen);
        wrong[phase(n)] = 1'b1;
      end
      previous = trim;
    end
    for (int index = 0; index < 6; index++)
      if (wrong[index]) check(1'b0, $sformatf("%s: %s %s", name, phase_names[index], first[index]));
    if (stop_edge == 0) begin
      final_code = trim;
      check(trim >= low && trim <= high,
            $sformatf("%s: offset %.3f mV (%.2f codes) gave code %0d, expected %0d to %0d",
                      name, offset_mv, x - MID_SCALE, trim, low, high));
    end
  endtask

  // one clk cycle of frame; count is read at the next falling edge
  real strobe_time;

  task automatic strobe(output int value);
    @(negedge clk);
    frame = 1'b1;
    @(posedge clk);
    strobe_time = $realtime;
    @(negedge clk);
    frame = 1'b0;
    value = count;
  endtask

  function automatic int edges_between(real start, real stop);
    int total = 0;
    foreach (edge_times[index])
      if (edge_times[index] >= start && edge_times[index] < stop) total++;
    return total;
  endfunction

  // a frame of pulses with a quiet guard before its strobe: the count is exact
  task automatic quiet_frame(input string name, input int cycles, input bit pulses_reach);
    int value, pulses_before, edges_before;
    pulses_before = model.pulses;
    edges_before = edges;
    model.pulses_on = 1'b1;
    repeat (cycles) @(posedge clk);
    model.pulses_on = 1'b0;
    repeat (6) @(posedge clk);
    strobe(value);
    check(value == edges - edges_before,
          $sformatf("%s: frame read %0d, comp rose %0d times", name, value, edges - edges_before));
    if (pulses_reach)
      check(value == model.pulses - pulses_before,
            $sformatf("%s: frame read %0d, %0d pulses sent", name, value, model.pulses - pulses_before));
  endtask

  task automatic bursts(input int number);
    repeat (number) begin
      #5 burst = 1'b1;
      #5 burst = 1'b0;
    end
  endtask

  // flip comp around edge `cycle` of a search slot
  task automatic flip_at(input int slot, input int cycle);
    flip_edges[SEARCH_START + 8 * slot + cycle] = 1'b1;
  endtask

  task automatic vote_case(input int number, input string what, input logic [5:0] inverted);
    real offset_mv;
    // offset in the middle of code 45, so every decision is clear of the noise
    offset_mv = (45.5 - MID_SCALE) * STEP_MV;
    wake($sformatf("vote %0d (%s)", number, what), offset_mv, 5, 0, 1'b0, inverted);
    clear_flips();
    pd = 1'b1;
    hold_power_down($sformatf("vote %0d", number), 2);
  endtask

  int  stop_edges[11]  = '{10, 40, 80, 98, 100, 106, 117, 141, 145, 160, 190};
  int  frame_cycles[6] = '{20, 50, 100, 200, 400, 31};
  int  burst_sizes[6]  = '{65534, 65535, 65536, 70000, 10, 0};
  int  value, total, exact, neighbour, points;
  real offset, residual, first_strobe, previous_strobe;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    model.noise_mv = NOISE_MV;
    clear_flips();
    #200;

    // offset sweep beyond both ends of the trim range, pulses throughout
    exact = 0;
    neighbour = 0;
    points = 0;
    for (offset = -36.0 * STEP_MV; offset <= 36.0 * STEP_MV; offset += 0.37 * STEP_MV) begin
      wake($sformatf("sweep %0d", points), offset, 10);
      if (final_code == search(position(offset), 6'd0)) exact++;
      else neighbour++;

      // first frame: every comparator edge since release, the search's included
      model.pulses_on = 1'b0;
      repeat (6) @(posedge clk);
      strobe(value);
      check(value == edges, $sformatf("sweep %0d: first frame read %0d, comp rose %0d times since release", points, value, edges));
      residual = offset - (final_code - 31.5) * STEP_MV;
      quiet_frame($sformatf("sweep %0d", points), 50, residual > -STEP_MV && residual < STEP_MV);
      model.pulses_on = 1'b1;
      pd = 1'b1;
      hold_power_down($sformatf("sweep %0d", points), 2);
      points++;
    end
    $display("sweep: %0d offsets from %.2f to %.2f mV, %0d codes at the nearest step, %0d at a neighbour inside the noise margin",
             points, -36.0 * STEP_MV, 36.0 * STEP_MV, exact, neighbour);

    // votes and single samples
    for (int slot = 3; slot < 6; slot++) begin
      flip_at(slot, 2 + slot % 3);
      flip_at(slot, 6);
    end
    vote_case(0, "two of five votes inverted in each voting slot", 6'b000000);
    flip_at(5, 2);
    flip_at(5, 4);
    flip_at(5, 6);
    vote_case(1, "three of five votes inverted in the last slot", 6'b100000);
    flip_at(4, 3);
    flip_at(4, 4);
    flip_at(4, 5);
    vote_case(2, "three of five votes inverted in slot 4", 6'b010000);
    flip_at(3, 2);
    flip_at(3, 3);
    flip_at(3, 6);
    vote_case(3, "three of five votes inverted in slot 3", 6'b001000);
    for (int slot = 3; slot < 6; slot++) begin
      flip_at(slot, 0);
      flip_at(slot, 1);
      flip_at(slot, 7);
    end
    vote_case(4, "comp inverted outside the vote windows", 6'b000000);
    // single-sample slots read comp at their sixth edge, 600 ns after the trial code
    for (int slot = 0; slot < 3; slot++)
      for (int cycle = 0; cycle < 8; cycle++)
        if (cycle != 6) flip_at(slot, cycle);
    vote_case(5, "comp inverted away from the single samples", 6'b000000);
    flip_at(0, 6);
    vote_case(6, "slot 0's sample inverted", 6'b000001);
    flip_at(1, 6);
    vote_case(7, "slot 1's sample inverted", 6'b000010);
    flip_at(2, 6);
    vote_case(8, "slot 2's sample inverted", 6'b000100);

    // power-down during the wake, then a clean restart with another offset
    foreach (stop_edges[index]) begin
      wake($sformatf("pd at edge %0d", stop_edges[index]), 9.3 * STEP_MV, 0, stop_edges[index]);
      #29 pd = 1'b1;
      hold_power_down($sformatf("pd at edge %0d", stop_edges[index]), 3);
      wake($sformatf("restart after edge %0d", stop_edges[index]), -(7.4 + index) * STEP_MV, 5);
      pd = 1'b1;
      hold_power_down($sformatf("restart after edge %0d", stop_edges[index]), 2);
    end

    // pd high for 20 ns between edges, and for 95 ns over an edge
    wake("pd glitch", 3.2 * STEP_MV, 0, 115);
    #29 pd = 1'b1;
    hold_power_down("pd glitch", 0);
    #19 pd = 1'b0;
    wake("restart after pd glitch", -20.6 * STEP_MV, 5, 0, 1'b1);
    pd = 1'b1;
    hold_power_down("restart after pd glitch", 2);
    wake("pd over an edge", 3.2 * STEP_MV, 0, 120);
    #29 pd = 1'b1;
    hold_power_down("pd over an edge", 0);
    #94 pd = 1'b0;
    wake("restart after pd over an edge", 12.5 * STEP_MV, 5, 0, 1'b1);

    // counter: Poisson frames read and cleared, counts against the pulses sent
    model.pulses_on = 1'b0;
    repeat (6) @(posedge clk);
    strobe(value);
    foreach (frame_cycles[index])
      quiet_frame($sformatf("poisson frame %0d", index), frame_cycles[index], 1'b1);

    // 100 fC pulses, spaced for their longer time over threshold
    model.charge_fc = 100.0;
    model.dead_ns = 200.0;
    quiet_frame("100 fC frame", 100, 1'b1);
    model.charge_fc = 4.0;
    model.dead_ns = 100.0;

    // frames strobed while pulses arrive: only edges near a strobe may move to the next frame
    total = 0;
    strobe(value);
    first_strobe = strobe_time;
    previous_strobe = strobe_time;
    model.pulses_on = 1'b1;
    for (int index = 0; index < 12; index++) begin
      repeat (17 + 3 * index) @(posedge clk);
      strobe(value);
      total += value;
      check(value >= edges_between(previous_strobe, strobe_time - 300.0) &&
            value <= edges_between(previous_strobe - 300.0, strobe_time),
            $sformatf("busy frame %0d: read %0d, %0d to %0d edges", index, value,
                      edges_between(previous_strobe, strobe_time - 300.0),
                      edges_between(previous_strobe - 300.0, strobe_time)));
      previous_strobe = strobe_time;
    end
    model.pulses_on = 1'b0;
    repeat (6) @(posedge clk);
    strobe(value);
    total += value;
    check(total == edges_between(first_strobe, strobe_time),
          $sformatf("busy frames: %0d read in all, %0d edges", total, edges_between(first_strobe, strobe_time)));

    // saturation, from bursts straight on comp
    burst_mode = 1'b1;
    foreach (burst_sizes[index]) begin
      bursts(burst_sizes[index]);
      repeat (4) @(posedge clk);
      strobe(value);
      check(value == (burst_sizes[index] > 65535 ? 65535 : burst_sizes[index]),
            $sformatf("burst of %0d edges read %0d", burst_sizes[index], value));
    end

    // frame held two cycles: the second edge reads the cycle between them
    bursts(7);
    repeat (4) @(posedge clk);
    @(negedge clk);
    frame = 1'b1;
    @(negedge clk);
    check(count == 7, $sformatf("two-cycle frame: first edge read %0d, expected 7", count));
    @(negedge clk);
    frame = 1'b0;
    check(count == 0, $sformatf("two-cycle frame: second edge read %0d, expected 0", count));

    // pd clears the count; the first frame after release counts from there
    bursts(50);
    #20 pd = 1'b1;
    #1 check(count == 0, $sformatf("count %0d with pd high", count));
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10 pd = 1'b0;
    bursts(9);
    repeat (4) @(posedge clk);
    strobe(value);
    check(value == 9, $sformatf("first frame after pd read %0d, expected 9", value));
    burst_mode = 1'b0;

    check(wrapper_mismatches == 0, $sformatf("wrapper differed from the logic at %0d clk edges", wrapper_mismatches));
    $display("pulses: %0d reached the comparator, %0d arrived with cal or pd high", model.pulses, model.blocked);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL: time-out");
    $fatal(1, "time-out");
  end

endmodule
