// Read gear, turning each pin's FIFO words into aligned words by bit rotation and whole-word delay.
module rx_gear #(
  parameter int PINS   = 8,
  parameter int SKEW   = 3,                   // whole words of delay a pin can be given
  parameter int WINDOW = 64                   // word clocks after align to find every marker
) (
  input  logic               wclk,
  input  logic               rst_n,
  input  logic [PINS*16-1:0] word,
  input  logic [PINS-1:0]    valid,
  input  logic               align,
  input  logic [15:0]        marker,
  output logic [PINS*16-1:0] read_word,
  output logic               read_valid,
  output logic               aligned,
  output logic               align_fail
);

  localparam int TIME_BITS  = $clog2(WINDOW + 1);
  localparam int DELAY_BITS = $clog2(SKEW + 1);
  localparam int STRIDE     = PINS * 17;          // valid over 16 data bits, per pin

  logic [STRIDE-1:0]          current;
  logic [(SKEW+1)*STRIDE-1:0] history;            // older words, the previous one lowest
  logic [(SKEW+2)*STRIDE-1:0] line;
  int                         newer;
  int                         older;
  logic [PINS*16-1:0]         rotated;
  logic [PINS-1:0]            rotated_valid;

  logic [PINS*4-1:0]          rotation;
  logic [PINS*DELAY_BITS-1:0] delay;
  logic [PINS-1:0]            match;
  logic [PINS*4-1:0]          match_rotation;
  logic [PINS-1:0]            found;
  logic [PINS*4-1:0]          found_rotation;
  logic [PINS*TIME_BITS-1:0]  found_time;
  logic                       searching;
  logic                       applying;
  logic [TIME_BITS-1:0]       elapsed;
  logic [TIME_BITS-1:0]       latest;
  logic                       too_wide;

  // WORD HISTORY
  always_comb
    for (int p = 0; p < PINS; p++) current[17*p +: 17] = {valid[p], word[16*p +: 16]};

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) history <= '0;
    else        history <= {history[SKEW*STRIDE-1:0], current};
  end

  assign line = {history, current};

  // ROTATION AND DELAY
  // A pin delayed by d words takes words d + 1 and d of the line, the older in the low half,
  // and shifts them down by its rotation so that the marker's first bit lands on bit 0.
  always_comb begin
    for (int p = 0; p < PINS; p++) begin
      newer = STRIDE * int'(delay[DELAY_BITS*p +: DELAY_BITS]) + 17 * p;
      older = newer + STRIDE;
      rotated[16*p +: 16] = 16'({line[newer +: 16], line[older +: 16]} >> rotation[4*p +: 4]);
      rotated_valid[p]    = line[newer + 16] && line[older + 16];
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      read_word  <= '0;
      read_valid <= 1'b0;
    end else begin
      read_word  <= rotated;
      read_valid <= &rotated_valid;
    end
  end

  // MARKER SEARCH
  // Rotations are tried from the top down so that the earliest start in time wins.
  always_comb begin
    for (int p = 0; p < PINS; p++) begin
      match[p] = 1'b0;
      match_rotation[4*p +: 4] = '0;
      for (int r = 15; r >= 0; r--) begin
        if (16'({current[17*p +: 16], history[17*p +: 16]} >> r) == marker) begin
          match[p] = current[17*p + 16] && history[17*p + 16];
          match_rotation[4*p +: 4] = 4'(r);
        end
      end
    end
  end

  always_comb begin
    latest   = '0;
    too_wide = 1'b0;
    for (int p = 0; p < PINS; p++)
      if (found_time[TIME_BITS*p +: TIME_BITS] > latest) latest = found_time[TIME_BITS*p +: TIME_BITS];
    for (int p = 0; p < PINS; p++)
      if (latest - found_time[TIME_BITS*p +: TIME_BITS] > TIME_BITS'(SKEW)) too_wide = 1'b1;
  end

  // ALIGN SEQUENCE
  // align must come before the marker reaches any pin, and every pin must show it within WINDOW
  // word clocks, the last at most SKEW word clocks after the first. That holds for any spread of
  // up to 16 x SKEW bits between pins (48 by default), and for some spreads up to 16 x SKEW + 15.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      searching      <= 1'b0;
      applying       <= 1'b0;
      elapsed        <= '0;
      found          <= '0;
      found_rotation <= '0;
      found_time     <= '0;
      rotation       <= '0;
      delay          <= '0;
      aligned        <= 1'b0;
      align_fail     <= 1'b0;
    end else if (align) begin
      searching  <= 1'b1;
      applying   <= 1'b0;
      elapsed    <= '0;
      found      <= '0;
      aligned    <= 1'b0;
      align_fail <= 1'b0;
    end else if (searching) begin
      elapsed <= elapsed + 1'b1;
      for (int p = 0; p < PINS; p++) begin
        if (match[p] && !found[p] && elapsed != TIME_BITS'(WINDOW)) begin
          found[p] <= 1'b1;
          found_rotation[4*p +: 4] <= match_rotation[4*p +: 4];
          found_time[TIME_BITS*p +: TIME_BITS] <= elapsed;
        end
      end

      if (&found) begin
        searching <= 1'b0;
        if (too_wide) begin
          align_fail <= 1'b1;
        end else begin
          applying <= 1'b1;
          rotation <= found_rotation;
          for (int p = 0; p < PINS; p++)
            delay[DELAY_BITS*p +: DELAY_BITS] <= DELAY_BITS'(latest - found_time[TIME_BITS*p +: TIME_BITS]);
        end
      end else if (elapsed == TIME_BITS'(WINDOW)) begin
        searching  <= 1'b0;
        align_fail <= 1'b1;
      end
    end else if (applying) begin
      // read_word takes the new settings on this edge
      applying <= 1'b0;
      aligned  <= 1'b1;
    end else if (aligned && !(&valid)) begin
      aligned <= 1'b0;
    end
  end

endmodule
