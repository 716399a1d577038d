// The logic's top with its clocks and each pin's deserialiser words replayed on its own rclk.
module training_top_bench #(parameter int PINS = 2) (
  input  logic                  rst_n,

  // REGISTER PORT
  input  logic                  reg_write,
  input  logic                  reg_read,
  input  logic [7:0]            reg_address,
  input  logic [31:0]           reg_write_data,
  output logic [31:0]           reg_read_data,

  // STREAMS, 254 entries of r0..r7, rm0 and rm1 a pin, rewritten when codes change
  input  logic [PINS*2540-1:0]  entry_stream,

  // SLICE AND ZQ
  output logic [PINS*7-1:0]     data_phase,
  output logic [PINS*7-1:0]     monitor_phase,
  output logic [PINS*5-1:0]     vref_code,
  output logic [PINS*5-1:0]     threshold_code,
  output logic [PINS-1:0]       cal,
  output logic [PINS-1:0]       monitor_enable,
  output logic [5:0]            pull_up_legs,
  output logic [5:0]            pull_down_legs,
  output logic [5:0]            zq_pull_up,
  output logic [5:0]            zq_pull_down,
  output logic                  zq_select_pull_down,
  output logic                  zq_chop,
  output logic                  zq_clock,
  input  logic                  zq_decision,
  output logic [PINS*25-1:0]    codes,              // every slice code, to wake the testbench
  output logic                  point_counted,      // a point's counts are final
  output logic                  busy
);

  // CLOCKS
  // tx_clk at 1.6 GHz, wclk divided from it, and each rclk at its own phase.
  logic             tx_clk = 1'b0;
  logic             wclk = 1'b0;
  logic [PINS-1:0]  rclk = '0;

  always begin
    #312 tx_clk = 1'b1;
    #313 tx_clk = 1'b0;
  end

  always @(posedge tx_clk) wclk <= ~wclk;

  for (genvar p = 0; p < PINS; p++) begin : clock
    initial begin
      #(200 + 131 * p);
      forever begin
        rclk[p] = 1'b1;
        #312 rclk[p] = 1'b0;
        #313;
      end
    end
  end

  // REPLAY
  // Each pin's replay restarts at entry 0 when its codes change. Entries change on rclk's
  // falling edge, so the FIFO's rising edge always finds them settled.
  logic [PINS*8-1:0] rx_bits;
  logic [PINS*2-1:0] rx_monitor;

  assign codes = {data_phase, monitor_phase, vref_code, threshold_code, cal};

  for (genvar p = 0; p < PINS; p++) begin : pin
    logic [7:0]  index;
    logic [24:0] pin_codes, seen_codes;
    logic [9:0]  entry;

    assign pin_codes = {data_phase[7*p +: 7], monitor_phase[7*p +: 7], vref_code[5*p +: 5],
                        threshold_code[5*p +: 5], cal[p]};
    assign entry = entry_stream[2540*p + 10*index +: 10];

    always @(negedge rclk[p]) begin
      seen_codes <= pin_codes;
      if (pin_codes != seen_codes || index == 8'd253) index <= '0;
      else index <= index + 8'd1;
    end

    initial index = '0;
    assign rx_bits[8*p +: 8]    = entry[7:0];
    assign rx_monitor[2*p +: 2] = entry[9:8];
  end

  kayem_logic #(.PINS(PINS)) u_logic (
    .wclk (wclk), .tx_clk (tx_clk), .rst_n (rst_n),
    .reg_write (reg_write), .reg_read (reg_read), .reg_address (reg_address),
    .reg_write_data (reg_write_data), .reg_read_data (reg_read_data),
    .write_word ('0), .read_word (), .read_valid (), .tx_bits (),
    .rclk (rclk), .rx_bits (rx_bits), .rx_monitor (rx_monitor),
    .data_phase (data_phase), .monitor_phase (monitor_phase), .vref_code (vref_code),
    .threshold_code (threshold_code), .cal (cal), .monitor_enable (monitor_enable),
    .pull_up_legs (pull_up_legs), .pull_down_legs (pull_down_legs),
    .zq_pull_up (zq_pull_up), .zq_pull_down (zq_pull_down),
    .zq_select_pull_down (zq_select_pull_down), .zq_chop (zq_chop), .zq_clock (zq_clock),
    .zq_decision (zq_decision)
  );

  assign busy          = u_logic.training;
  assign point_counted = u_logic.u_sequencer.evaluate;

endmodule
