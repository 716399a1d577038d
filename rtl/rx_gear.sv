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

  logic [PINS*16-1:0]         previous;
  logic [PINS-1:0]            previous_valid;
  logic [PINS*17-1:0]         rotated;            // valid over 16 data bits, per pin
  logic [PINS*17-1:0]         held [SKEW];
  logic [PINS*17-1:0]         chosen;
  logic [PINS-1:0]            chosen_valid;

  logic [PINS*4-1:0]          rotation;
  logic [PINS*DELAY_BITS-1:0] delay;
  logic [PINS-1:0]            match;
  logic [PINS*4-1:0]          match_rotation;
  logic [PINS-1:0]            found;
  logic [PINS*4-1:0]          found_rotation;
  logic [PINS*TIME_BITS-1:0]  found_time;
  logic                       searching;
  logic [TIME_BITS-1:0]       elapsed;
  logic [TIME_BITS-1:0]       latest;
  logic                       too_wide;

  // BIT ROTATION
  // A marker that starts at bit r of the previous word is rotated down to bit 0, which costs
  // every pin one word of latency.
  always_comb begin
    for (int p = 0; p < PINS; p++) begin
      rotated[17*p +: 16] = 16'({word[16*p +: 16], previous[16*p +: 16]} >> rotation[4*p +: 4]);
      rotated[17*p + 16]  = valid[p] && previous_valid[p];
    end
  end

  // WHOLE-WORD DELAY
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      previous       <= '0;
      previous_valid <= '0;
      for (int k = 0; k < SKEW; k++) held[k] <= '0;
    end else begin
      previous       <= word;
      previous_valid <= valid;
      held[0]        <= rotated;
      for (int k = 1; k < SKEW; k++) held[k] <= held[k-1];
    end
  end

  always_comb begin
    for (int p = 0; p < PINS; p++) begin
      chosen[17*p +: 17] = rotated[17*p +: 17];
      for (int k = 1; k <= SKEW; k++)
        if (delay[DELAY_BITS*p +: DELAY_BITS] == DELAY_BITS'(k)) chosen[17*p +: 17] = held[k-1][17*p +: 17];
      chosen_valid[p] = chosen[17*p + 16];
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      read_word  <= '0;
      read_valid <= 1'b0;
    end else begin
      for (int p = 0; p < PINS; p++) read_word[16*p +: 16] <= chosen[17*p +: 16];
      read_valid <= &chosen_valid;
    end
  end

  // MARKER SEARCH
  // Rotations are tried from the top down so that the earliest start in time wins.
  always_comb begin
    for (int p = 0; p < PINS; p++) begin
      match[p] = 1'b0;
      match_rotation[4*p +: 4] = '0;
      for (int r = 15; r >= 0; r--) begin
        if (16'({word[16*p +: 16], previous[16*p +: 16]} >> r) == marker) begin
          match[p] = rotated[17*p + 16];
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
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      searching      <= 1'b0;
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
          aligned  <= 1'b1;
          rotation <= found_rotation;
          for (int p = 0; p < PINS; p++)
            delay[DELAY_BITS*p +: DELAY_BITS] <= DELAY_BITS'(latest - found_time[TIME_BITS*p +: TIME_BITS]);
        end
      end else if (elapsed == TIME_BITS'(WINDOW)) begin
        searching  <= 1'b0;
        align_fail <= 1'b1;
      end
    end else if (aligned && !(&valid)) begin
      aligned <= 1'b0;
    end
  end

endmodule
