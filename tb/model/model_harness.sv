// Clocks, replayed sampler streams and the ZQ comparator around the logic, for training on the model.
module model_harness #(
  parameter int PINS  = 8,
  parameter int WORDS = 1016                    // rclk cycles in a stream, eight PRBS7 periods of r0..r7
) ();

  localparam int TX_HIGH_PS    = 312;           // 1.6 GHz in whole picoseconds
  localparam int TX_LOW_PS     = 313;
  localparam int RCLK_DELAY_PS = 200;           // rclk against tx_clk, the same on every pin
  localparam int CLOCK_TO_Q_PS = 20;
  localparam int RESOLVE_PS    = 100;           // comparator decision after its clock

  // CLOCKS AND RESET
  logic            tx_clk = 1'b0;
  logic            wclk /* verilator public_flat_rw */ = 1'b0;
  wire  [PINS-1:0] rclk;
  logic            rst_n  = 1'b0;
  logic [31:0]     cycle /* verilator public_flat_rw */ = '0;  // word clocks since reset

  always begin
    #TX_HIGH_PS tx_clk = 1'b1;
    #TX_LOW_PS  tx_clk = 1'b0;
  end

  // The word clock is tx_clk divided by two, as in tx_clock, with a divider's clock-to-q.
  always @(posedge tx_clk) wclk <= #CLOCK_TO_Q_PS ~wclk;

  initial #20000 rst_n = 1'b1;

  always @(posedge wclk) cycle <= cycle + 32'd1;

  // REGISTER PORT, DRIVEN FROM PYTHON
  logic        reg_write      /* verilator public_flat_rw */ = 1'b0;
  logic        reg_read       /* verilator public_flat_rw */ = 1'b0;
  logic [7:0]  reg_address    /* verilator public_flat_rw */ = '0;
  logic [31:0] reg_write_data /* verilator public_flat_rw */ = '0;
  logic [31:0] reg_read_data  /* verilator public_flat_rw */;

  // LOGIC
  logic [PINS*16-1:0] read_word;
  logic               read_valid;
  logic [PINS*8-1:0]  tx_bits;
  wire  [PINS*8-1:0]  rx_bits;
  wire  [PINS*2-1:0]  rx_monitor;
  logic [PINS*7-1:0]  data_phase;
  logic [PINS*7-1:0]  monitor_phase;
  logic [PINS*5-1:0]  vref_code;
  logic [PINS*5-1:0]  threshold_code;
  logic [PINS-1:0]    cal;
  logic [PINS-1:0]    monitor_enable;
  logic [5:0]         pull_up_legs;
  logic [5:0]         pull_down_legs;
  logic [5:0]         zq_pull_up;
  logic [5:0]         zq_pull_down;
  logic               zq_select_pull_down;
  logic               zq_chop;
  logic               zq_clock;
  logic               zq_decision = 1'b0;

  kayem_logic #(.PINS(PINS)) u_logic (
    .wclk                (wclk),
    .tx_clk              (tx_clk),
    .rst_n               (rst_n),
    .reg_write           (reg_write),
    .reg_read            (reg_read),
    .reg_address         (reg_address),
    .reg_write_data      (reg_write_data),
    .reg_read_data       (reg_read_data),
    .write_word          ('0),
    .read_word           (read_word),
    .read_valid          (read_valid),
    .tx_bits             (tx_bits),
    .rclk                (rclk),
    .rx_bits             (rx_bits),
    .rx_monitor          (rx_monitor),
    .data_phase          (data_phase),
    .monitor_phase       (monitor_phase),
    .vref_code           (vref_code),
    .threshold_code      (threshold_code),
    .cal                 (cal),
    .monitor_enable      (monitor_enable),
    .pull_up_legs        (pull_up_legs),
    .pull_down_legs      (pull_down_legs),
    .zq_pull_up          (zq_pull_up),
    .zq_pull_down        (zq_pull_down),
    .zq_select_pull_down (zq_select_pull_down),
    .zq_chop             (zq_chop),
    .zq_clock            (zq_clock),
    .zq_decision         (zq_decision)
  );

  // CODES SEEN BY THE MODEL
  // Python waits on this one vector, so it runs only when some code moves. Python reaches only
  // the signals marked public_flat_rw, because the harness is built without --public-flat-rw.
  wire [PINS*26+20-1:0] codes /* verilator public_flat_rw */ =
    {data_phase, monitor_phase, vref_code, threshold_code, cal, monitor_enable, pull_up_legs,
     zq_pull_up, zq_pull_down, zq_select_pull_down, zq_chop};

  // ZQ COMPARATOR
  logic zq_level /* verilator public_flat_rw */ = 1'b0;  // the model's decision at the codes now held

  always @(posedge zq_clock) zq_decision <= #RESOLVE_PS zq_level;

  // SAMPLER STREAMS
  // Python rewrites a pin's streams when its codes change. Each pin replays them on rclk,
  // changing the bits on the falling edge so that they are steady at the FIFO's rising edge.
  // Every pin's rclk has the same phase, because each distinct edge time costs the simulator a
  // pass over the whole logic; the FIFO's phase cases belong to the logic bench.
  localparam int POSITION_BITS = $clog2(WORDS);
  localparam logic [POSITION_BITS-1:0] LAST = POSITION_BITS'(WORDS - 1);

  logic                     read_clock = 1'b0;
  logic [POSITION_BITS-1:0] position   = '0;

  initial begin
    #RCLK_DELAY_PS;
    forever begin
      #TX_HIGH_PS read_clock = 1'b1;
      #TX_LOW_PS  read_clock = 1'b0;
    end
  end

  always @(negedge read_clock) position <= (position == LAST) ? '0 : position + 1'b1;

  assign rclk = {PINS{read_clock}};

  for (genvar p = 0; p < PINS; p++) begin : lane
    logic [8*WORDS-1:0] data_stream    /* verilator public_flat_rw */ = '0;
    logic [2*WORDS-1:0] monitor_stream /* verilator public_flat_rw */ = '0;
    logic [7:0]         bits           = '0;
    logic [1:0]         monitor        = '0;

    always @(negedge read_clock) begin
      bits    <= data_stream[8*position +: 8];
      monitor <= monitor_stream[2*position +: 2];
    end

    assign rx_bits[8*p +: 8]    = bits;
    assign rx_monitor[2*p +: 2] = monitor;
  end

endmodule
