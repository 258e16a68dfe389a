module ec_counter #(
  parameter int WIDTH = 16,
  parameter int RAW   = 24
) (
  input  logic             comp,
  input  logic             clk,
  input  logic             pd,
  input  logic             frame,
  output logic [WIDTH-1:0] count
);

  // event side: a Gray-coded count of comp's rising edges
  // comp runs only when pulses arrive, so nothing is handed back to this side; the clk side
  // takes differences of a free-running count instead of clearing it. One comp edge moves
  // exactly one bit, so a sample taken mid-edge reads the old or the new count.
  logic [RAW-1:0] events, events_gray;

  always_ff @(posedge comp or posedge pd) begin
    if (pd) begin
      events      <= '0;
      events_gray <= '0;
    end else begin
      events      <= events + 1'b1;
      events_gray <= (events + 1'b1) ^ ((events + 1'b1) >> 1);
    end
  end

  // clk side: two-flop synchroniser on the Gray code
  logic [RAW-1:0] gray_meta, gray_sync;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= events_gray;
      gray_sync <= gray_meta;
    end
  end

  logic [RAW-1:0] seen;

  for (genvar bit_index = 0; bit_index < RAW; bit_index++) begin : gray_to_binary
    assign seen[bit_index] = ^gray_sync[RAW-1:bit_index];
  end

  // frame: freeze the count since the last frame, saturated, and start the next
  // the raw count wraps after 2^RAW events, so one frame must hold fewer than that
  // (3.3 s at 5 MHz for RAW = 24).
  logic [RAW-1:0] frame_start, frame_events;

  assign frame_events = seen - frame_start;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      frame_start <= '0;
      count       <= '0;
    end else if (frame) begin
      frame_start <= seen;
      count       <= (|frame_events[RAW-1:WIDTH]) ? {WIDTH{1'b1}} : frame_events[WIDTH-1:0];
    end
  end

endmodule
