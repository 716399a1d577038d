// Registers and sequencer fed with replayed sampler and monitor streams for the training cases.
module sequencer_bench #(parameter int PINS = 8) (
  input  logic                rst_n,

  // REGISTER PORT
  input  logic                reg_write,
  input  logic                reg_read,
  input  logic [7:0]          reg_address,
  input  logic [31:0]         reg_write_data,
  output logic [31:0]         reg_read_data,

  // STREAMS, 127 words of four cycles a pin, rewritten by the testbench when codes change
  input  logic [PINS*508-1:0] sampler_stream,
  input  logic [PINS*508-1:0] monitor_stream,
  input  logic [PINS-1:0]     stream_valid,

  // SLICE CODES
  output logic [PINS*7-1:0]   data_phase,
  output logic [PINS*7-1:0]   monitor_phase,
  output logic [PINS*5-1:0]   vref_code,
  output logic [PINS*5-1:0]   threshold_code,
  output logic [PINS-1:0]     cal,
  output logic [PINS*25-1:0]  codes,             // every slice code, to wake the testbench
  output logic                point_counted,     // a point's counts are final
  output logic                busy
);

  localparam int ZQ_CYCLES = 40;

  // WORD CLOCK
  // The clock runs here rather than from the testbench, which would cost a callback an edge.
  logic clk = 1'b0;
  always #625 clk = ~clk;

  logic        start, low_energy, align, drive, terminate, write_prbs;
  logic [5:0]  pull_up_min, pull_up_max, pull_down_min, pull_down_max;
  logic [11:0] ones_low, ones_high;
  logic [3:0]  vref_per_step;
  logic [15:0] marker;
  logic [2:0]  map_pin;
  logic [5:0]  pull_up_code, pull_down_code;
  logic        zq_start, zq_done, done;
  logic [PINS-1:0]   time_out, trained;
  logic [PINS*7-1:0] held_phase, trained_phase;
  logic [PINS*5-1:0] held_vref, held_threshold, trained_vref, trained_threshold;
  logic [PINS*6-1:0] trimmed_zero, eye_height, eye_width;
  logic [4:0]  map_threshold, map_column, map_start;
  logic [6:0]  map_phase;
  logic [2:0]  map_step;
  logic [11:0] map_monitor_ones, map_data_ones, map_disagreements, map_recurrence;

  registers #(.PINS(PINS)) u_registers (
    .clk (clk), .rst_n (rst_n),
    .write (reg_write), .read (reg_read), .address (reg_address),
    .write_data (reg_write_data), .read_data (reg_read_data),
    .start (start), .low_energy (low_energy), .align (align), .drive (drive),
    .terminate (terminate), .write_prbs (write_prbs),
    .pull_up_min (pull_up_min), .pull_up_max (pull_up_max),
    .pull_down_min (pull_down_min), .pull_down_max (pull_down_max),
    .ones_low (ones_low), .ones_high (ones_high), .vref_per_step (vref_per_step),
    .marker (marker), .map_pin (map_pin),
    .pull_up_code (pull_up_code), .pull_down_code (pull_down_code),
    .zq_done (zq_done), .zq_pull_up (pull_up_code), .zq_pull_down (pull_down_code),
    .busy (busy), .done (done), .zq_fail (1'b0), .aligned (1'b0), .align_fail (1'b0),
    .time_out (time_out),
    .data_phase (held_phase), .vref_code (held_vref), .monitor_threshold (held_threshold),
    .trained (trained), .trained_phase (trained_phase), .trained_vref (trained_vref),
    .trained_threshold (trained_threshold),
    .trimmed_zero (trimmed_zero), .eye_height (eye_height), .eye_width (eye_width),
    .map_threshold (map_threshold), .map_column (map_column), .map_phase (map_phase),
    .map_start (map_start), .map_step (map_step),
    .map_monitor_ones (map_monitor_ones), .map_data_ones (map_data_ones),
    .map_disagreements (map_disagreements), .map_recurrence (map_recurrence)
  );

  // ZQ STAND-IN
  // The search itself is tested with zq_control; here it only takes time and keeps the codes.
  logic [7:0] zq_count;
  logic       zq_running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      zq_count   <= '0;
      zq_running <= 1'b0;
      zq_done    <= 1'b0;
    end else begin
      zq_done <= 1'b0;
      if (zq_start) begin
        zq_running <= 1'b1;
        zq_count   <= '0;
      end else if (zq_running) begin
        zq_count <= zq_count + 8'd1;
        if (zq_count == 8'(ZQ_CYCLES)) begin
          zq_running <= 1'b0;
          zq_done    <= 1'b1;
        end
      end
    end

  // STREAM REPLAY
  // Every code change restarts the replay at word 0, so each point's window starts at the
  // same place in the stream the testbench wrote for it.
  logic [6:0]  replay;
  logic [PINS*4-1:0] sampler_bits, monitor_bits;
  logic [PINS*25-1:0] last_codes;
  logic               codes_changed;

  assign codes = {data_phase, monitor_phase, vref_code, threshold_code, cal};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      replay     <= '0;
      last_codes <= '0;
    end else begin
      last_codes <= codes;
      if (codes_changed || replay == 7'd126) replay <= '0;
      else replay <= replay + 7'd1;
    end

  assign codes_changed = codes != last_codes;

  for (genvar p = 0; p < PINS; p++) begin : pin
    assign sampler_bits[4*p +: 4] = sampler_stream[508*p + 4*replay +: 4];
    assign monitor_bits[4*p +: 4] = monitor_stream[508*p + 4*replay +: 4];
  end

  sequencer #(.PINS(PINS)) u_sequencer (
    .clk (clk), .rst_n (rst_n),
    .start (start), .ones_low (ones_low), .ones_high (ones_high),
    .vref_per_step (vref_per_step), .map_pin (map_pin),
    .busy (busy), .done (done), .time_out (time_out),
    .zq_start (zq_start), .zq_done (zq_done),
    .held_phase (held_phase), .held_vref (held_vref), .held_threshold (held_threshold),
    .trained (trained), .trained_phase (trained_phase), .trained_vref (trained_vref),
    .trained_threshold (trained_threshold),
    .trimmed_zero (trimmed_zero), .eye_height (eye_height), .eye_width (eye_width),
    .data_phase (data_phase), .monitor_phase (monitor_phase), .vref_code (vref_code),
    .threshold_code (threshold_code), .cal (cal),
    .sampler_bits (sampler_bits), .monitor_bits (monitor_bits), .valid (stream_valid),
    .map_threshold (map_threshold), .map_column (map_column), .map_phase (map_phase),
    .map_start (map_start), .map_step (map_step),
    .map_monitor_ones (map_monitor_ones), .map_data_ones (map_data_ones),
    .map_disagreements (map_disagreements), .map_recurrence (map_recurrence)
  );

  assign point_counted = u_sequencer.evaluate;

endmodule
