// Logic of eight DQ slices: gears, read FIFOs, ZQ control, training and registers.
module kayem_logic #(parameter int PINS = 8) (
  // CLOCKS AND RESET
  input  logic                 wclk,                // 800 MHz word clock, tx_clk divided by two in tx_clock
  input  logic                 tx_clk,              // TX 1.6 GHz clock
  input  logic                 rst_n,               // asynchronous assert

  // REGISTER PORT, wclk
  input  logic                 reg_write,
  input  logic                 reg_read,
  input  logic [7:0]           reg_address,
  input  logic [31:0]          reg_write_data,
  output logic [31:0]          reg_read_data,

  // MISSION WORDS, wclk
  input  logic [PINS*16-1:0]   write_word,
  output logic [PINS*16-1:0]   read_word,
  output logic                 read_valid,

  // SERIALISERS, tx_clk
  output logic [PINS*8-1:0]    tx_bits,             // d0..d7 of each pin, d0 first on the line

  // DESERIALISERS, each pin on its own rclk
  input  logic [PINS-1:0]      rclk,                // deserialiser divider's quadrature output
  input  logic [PINS*8-1:0]    rx_bits,             // r0..r7, r0 first in time
  input  logic [PINS*2-1:0]    rx_monitor,          // rm0 (cycle of r0), rm1 (cycle of r4)

  // SLICE CODES, wclk
  output logic [PINS*7-1:0]    data_phase,          // dc0..dc6
  output logic [PINS*7-1:0]    monitor_phase,       // mc0..mc6
  output logic [PINS*5-1:0]    vref_code,           // vc0..vc4
  output logic [PINS*5-1:0]    threshold_code,      // tc0..tc4
  output logic [PINS-1:0]      cal,                 // preamp input tied to Vref (trim)
  output logic [PINS-1:0]      monitor_enable,      // men: monitor, its DAC and its interpolator
  output logic [5:0]           pull_up_legs,        // pu0..pu5: ZQ pull-up code when driving or terminating, else 0
  output logic [5:0]           pull_down_legs,      // pd0..pd5: ZQ pull-down code when driving, else 0

  // ZQ REPLICA
  output logic [5:0]           zq_pull_up,          // replica codes under search
  output logic [5:0]           zq_pull_down,
  output logic                 zq_select_pull_down, // sel_pd
  output logic                 zq_chop,             // chop: comparator inputs swapped
  output logic                 zq_clock,            // comparator clock
  input  logic                 zq_decision          // comparator q: 1 when its inp is above inn
);

  // RESET SYNCHRONISERS
  logic [1:0] word_reset;
  logic [1:0] tx_reset;
  logic       word_rst_n;
  logic       tx_rst_n;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) word_reset <= '0;
    else        word_reset <= {word_reset[0], 1'b1};

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) tx_reset <= '0;
    else        tx_reset <= {tx_reset[0], 1'b1};

  assign word_rst_n = word_reset[1];
  assign tx_rst_n   = tx_reset[1];

  // REGISTERS
  logic             start;
  logic             low_energy;
  logic             align;
  logic             drive;
  logic             terminate;
  logic             write_prbs;
  logic [5:0]       pull_up_min, pull_up_max, pull_down_min, pull_down_max;
  logic [11:0]      ones_low, ones_high;
  logic [3:0]       vref_per_step;
  logic [15:0]      marker;
  logic [2:0]       map_pin;
  logic [5:0]       pull_up_code, pull_down_code;
  logic             zq_start, zq_busy, zq_done, zq_fail;
  logic [5:0]       zq_pull_up_result, zq_pull_down_result;
  logic             training, done, aligned, align_fail;
  logic [PINS-1:0]  time_out;
  logic [PINS*7-1:0] held_phase;
  logic [PINS*5-1:0] held_vref, held_threshold;
  logic [PINS-1:0]   trained;
  logic [PINS*7-1:0] trained_phase;
  logic [PINS*5-1:0] trained_vref, trained_threshold;
  logic [PINS*6-1:0] trimmed_zero, eye_height, eye_width;
  logic [4:0]        map_threshold, map_column, map_start;
  logic [6:0]        map_phase;
  logic [2:0]        map_step;
  logic [11:0]       map_monitor_ones, map_data_ones, map_disagreements, map_recurrence;

  registers #(.PINS(PINS)) u_registers (
    .clk               (wclk),
    .rst_n             (word_rst_n),
    .write             (reg_write),
    .read              (reg_read),
    .address           (reg_address),
    .write_data        (reg_write_data),
    .read_data         (reg_read_data),
    .start             (start),
    .low_energy        (low_energy),
    .align             (align),
    .drive             (drive),
    .terminate         (terminate),
    .write_prbs        (write_prbs),
    .pull_up_min       (pull_up_min),
    .pull_up_max       (pull_up_max),
    .pull_down_min     (pull_down_min),
    .pull_down_max     (pull_down_max),
    .ones_low          (ones_low),
    .ones_high         (ones_high),
    .vref_per_step     (vref_per_step),
    .marker            (marker),
    .map_pin           (map_pin),
    .pull_up_code      (pull_up_code),
    .pull_down_code    (pull_down_code),
    .zq_done           (zq_done),
    .zq_pull_up        (zq_pull_up_result),
    .zq_pull_down      (zq_pull_down_result),
    .busy              (training | zq_busy),
    .done              (done),
    .zq_fail           (zq_fail),
    .aligned           (aligned),
    .align_fail        (align_fail),
    .time_out          (time_out),
    .data_phase        (held_phase),
    .vref_code         (held_vref),
    .monitor_threshold (held_threshold),
    .trained           (trained),
    .trained_phase     (trained_phase),
    .trained_vref      (trained_vref),
    .trained_threshold (trained_threshold),
    .trimmed_zero      (trimmed_zero),
    .eye_height        (eye_height),
    .eye_width         (eye_width),
    .map_threshold     (map_threshold),
    .map_column        (map_column),
    .map_phase         (map_phase),
    .map_start         (map_start),
    .map_step          (map_step),
    .map_monitor_ones  (map_monitor_ones),
    .map_data_ones     (map_data_ones),
    .map_disagreements (map_disagreements),
    .map_recurrence    (map_recurrence)
  );

  // WRITE PATH
  logic [15:0]        prbs_bits;
  logic [PINS*16-1:0] tx_word;

  prbs #(.WIDTH(16)) u_prbs (
    .clk    (wclk),
    .rst_n  (word_rst_n),
    .enable (write_prbs),
    .bits   (prbs_bits)
  );

  // Off the line the serialiser sends ones, so the pull-up legs that terminate conduct.
  // write_word enters 500 ps into the word clock and tx_gear takes it half a word later on
  // tx_clk, so it meets one gate on its way: the choice between it and the ones or PRBS is
  // registered on wclk beforehand (the PRBS a word later, which changes no property of it).
  // Through the two gates of the choice made from the controls directly it missed setup by
  // 1.69 ps at the slow library; a register on write_word itself would need hold buffers on
  // every bit, as the word clock tree is deep, and they congested the router.
  logic              use_word;
  logic [15:0]       fill_word;

  always_ff @(posedge wclk) begin
    use_word  <= drive && !write_prbs;
    fill_word <= !drive ? '1 : write_prbs ? prbs_bits : '0;
  end

  assign tx_word = (write_word & {PINS{{16{use_word}}}}) | {PINS{fill_word}};

  tx_gear #(.PINS(PINS)) u_tx_gear (
    .tx_clk     (tx_clk),
    .wclk       (wclk),
    .rst_n      (tx_rst_n),
    .word_rst_n (word_rst_n),
    .word       (tx_word),
    .bits       (tx_bits)
  );

  // READ PATH
  logic [PINS*16-1:0] fifo_word;
  logic [PINS*4-1:0]  fifo_monitor;
  logic [PINS-1:0]    fifo_valid;
  logic [PINS*4-1:0]  sampler_bits;

  for (genvar p = 0; p < PINS; p++) begin : pin
    rx_fifo u_rx_fifo (
      .rclk         (rclk[p]),
      .wclk         (wclk),
      .rst_n        (rst_n),
      .bits         (rx_bits[8*p +: 8]),
      .monitor      (rx_monitor[2*p +: 2]),
      .word         (fifo_word[16*p +: 16]),
      .monitor_word (fifo_monitor[4*p +: 4]),
      .valid        (fifo_valid[p])
    );

    // Data sampler 0 takes word bits 0, 4, 8 and 12 before any alignment rotation.
    for (genvar k = 0; k < 4; k++) begin : sampler
      assign sampler_bits[4*p + k] = fifo_word[16*p + 4*k];
    end
  end

  rx_gear #(.PINS(PINS)) u_rx_gear (
    .wclk       (wclk),
    .rst_n      (word_rst_n),
    .word       (fifo_word),
    .valid      (fifo_valid),
    .align      (align),
    .marker     (marker),
    .read_word  (read_word),
    .read_valid (read_valid),
    .aligned    (aligned),
    .align_fail (align_fail)
  );

  // ZQ
  zq_control u_zq_control (
    .clk              (wclk),
    .rst_n            (word_rst_n),
    .start            (zq_start),
    .pull_up_min      (pull_up_min),
    .pull_up_max      (pull_up_max),
    .pull_down_min    (pull_down_min),
    .pull_down_max    (pull_down_max),
    .pull_up_held     (pull_up_code),
    .pull_down_held   (pull_down_code),
    .pull_up_code     (zq_pull_up_result),
    .pull_down_code   (zq_pull_down_result),
    .busy             (zq_busy),
    .done             (zq_done),
    .fail             (zq_fail),
    .replica_pull_up  (zq_pull_up),
    .replica_pull_down(zq_pull_down),
    .select_pull_down (zq_select_pull_down),
    .chop             (zq_chop),
    .compare_clock    (zq_clock),
    .decision         (zq_decision)
  );

  // TRAINING
  sequencer #(.PINS(PINS)) u_sequencer (
    .clk               (wclk),
    .rst_n             (word_rst_n),
    .start             (start),
    .ones_low          (ones_low),
    .ones_high         (ones_high),
    .vref_per_step     (vref_per_step),
    .map_pin           (map_pin),
    .busy              (training),
    .done              (done),
    .time_out          (time_out),
    .zq_start          (zq_start),
    .zq_done           (zq_done),
    .held_phase        (held_phase),
    .held_vref         (held_vref),
    .held_threshold    (held_threshold),
    .trained           (trained),
    .trained_phase     (trained_phase),
    .trained_vref      (trained_vref),
    .trained_threshold (trained_threshold),
    .trimmed_zero      (trimmed_zero),
    .eye_height        (eye_height),
    .eye_width         (eye_width),
    .data_phase        (data_phase),
    .monitor_phase     (monitor_phase),
    .vref_code         (vref_code),
    .threshold_code    (threshold_code),
    .cal               (cal),
    .sampler_bits      (sampler_bits),
    .monitor_bits      (fifo_monitor),
    .valid             (fifo_valid),
    .map_threshold     (map_threshold),
    .map_column        (map_column),
    .map_phase         (map_phase),
    .map_start         (map_start),
    .map_step          (map_step),
    .map_monitor_ones  (map_monitor_ones),
    .map_data_ones     (map_data_ones),
    .map_disagreements (map_disagreements),
    .map_recurrence    (map_recurrence)
  );

  // LEGS AND MONITOR POWER
  // Training reads the DRAM, so the termination is on while it runs whatever terminate says.
  always_ff @(posedge wclk or negedge word_rst_n)
    if (!word_rst_n) begin
      pull_up_legs   <= '0;
      pull_down_legs <= '0;
      monitor_enable <= '0;
    end else begin
      pull_up_legs   <= (drive || terminate || training) ? pull_up_code : 6'd0;
      pull_down_legs <= drive ? pull_down_code : 6'd0;
      monitor_enable <= {PINS{training || !low_energy}};
    end

endmodule
