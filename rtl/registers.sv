// Register file of the logic, laid out by rtl/registers.toml.
module registers
  import kayem_registers_pkg::*;
#(parameter int PINS = 8) (
  input  logic               clk,
  input  logic               rst_n,

  // REGISTER PORT
  input  logic               write,
  input  logic               read,
  input  logic [7:0]         address,
  input  logic [31:0]        write_data,
  output logic [31:0]        read_data,         // valid two cycles after read, held until the next

  // CONTROL
  output logic               start,
  output logic               low_energy,
  output logic               align,
  output logic               drive,
  output logic               terminate,
  output logic               write_prbs,
  output logic [5:0]         pull_up_min,
  output logic [5:0]         pull_up_max,
  output logic [5:0]         pull_down_min,
  output logic [5:0]         pull_down_max,
  output logic [11:0]        ones_low,
  output logic [11:0]        ones_high,
  output logic [3:0]         vref_per_step,
  output logic [15:0]        marker,
  output logic [2:0]         map_pin,

  // ZQ CODES
  output logic [5:0]         pull_up_code,
  output logic [5:0]         pull_down_code,
  input  logic               zq_done,
  input  logic [5:0]         zq_pull_up,        // the held codes again when the search failed
  input  logic [5:0]         zq_pull_down,

  // STATUS
  input  logic               busy,
  input  logic               done,
  input  logic               zq_fail,
  input  logic               aligned,
  input  logic               align_fail,
  input  logic [PINS-1:0]    time_out,

  // PIN CODES AND RESULTS
  output logic [PINS*7-1:0]  data_phase,
  output logic [PINS*5-1:0]  vref_code,
  output logic [PINS*5-1:0]  monitor_threshold,
  input  logic [PINS-1:0]    trained,           // take these pins' trained codes
  input  logic [PINS*7-1:0]  trained_phase,
  input  logic [PINS*5-1:0]  trained_vref,
  input  logic [PINS*5-1:0]  trained_threshold,
  input  logic [PINS*6-1:0]  trimmed_zero,
  input  logic [PINS*6-1:0]  eye_height,
  input  logic [PINS*6-1:0]  eye_width,

  // MAP READ PORT
  input  logic [4:0]         map_threshold,
  input  logic [4:0]         map_column,
  input  logic [6:0]         map_phase,
  input  logic [4:0]         map_start,
  input  logic [2:0]         map_step,
  input  logic [11:0]        map_monitor_ones,
  input  logic [11:0]        map_data_ones,
  input  logic [11:0]        map_disagreements,
  input  logic [11:0]        map_recurrence
);

  logic [31:0] control, zq_codes, zq_window, ones_band, vref_steps, marker_word, map_select;
  logic [31:0] pin_codes [PINS];

  // PORT STAGE
  // The controller's strobes, address and write data are registered as they arrive, and every
  // write, read and decode below works from these copies. Each input then reaches one register,
  // where the hold repair pads it against the word clock tree, and no decode waits behind that
  // padding, which on the inputs themselves took about 310 ps of the word clock's 1.25 ns from
  // the write and read decodes at the slow library. A write takes effect, and a read takes its
  // data, on the second word clock edge after the strobe. The address and data copies need no
  // reset, as only the strobes, which have one, let them through.
  logic        write_q, read_q;
  logic [7:0]  address_q;
  logic [31:0] write_data_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_q <= 1'b0;
      read_q  <= 1'b0;
    end else begin
      write_q <= write;
      read_q  <= read;
    end

  always_ff @(posedge clk) begin
    address_q    <= address;
    write_data_q <= write_data;
  end

  // WRITES
  // Codes are the restore values of a training, so bus writes to them are dropped while it runs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      control     <= CONTROL_RESET;
      zq_codes    <= ZQ_CODES_RESET;
      zq_window   <= ZQ_WINDOW_RESET;
      ones_band   <= ONES_BAND_RESET;
      vref_steps  <= VREF_PER_STEP_RESET;
      marker_word <= MARKER_RESET;
      map_select  <= MAP_SELECT_RESET;
    end else begin
      control <= control & ~CONTROL_PULSES;
      if (write_q) begin
        case (address_q)
          CONTROL_ADDRESS:       control     <= write_data_q & (CONTROL_WRITABLE | CONTROL_PULSES);
          ZQ_CODES_ADDRESS:      if (!busy) zq_codes <= write_data_q & ZQ_CODES_WRITABLE;
          ZQ_WINDOW_ADDRESS:     zq_window   <= write_data_q & ZQ_WINDOW_WRITABLE;
          ONES_BAND_ADDRESS:     ones_band   <= write_data_q & ONES_BAND_WRITABLE;
          VREF_PER_STEP_ADDRESS: vref_steps  <= write_data_q & VREF_PER_STEP_WRITABLE;
          MARKER_ADDRESS:        marker_word <= write_data_q & MARKER_WRITABLE;
          MAP_SELECT_ADDRESS:    map_select  <= write_data_q & MAP_SELECT_WRITABLE;
          default: ;
        endcase
      end
      if (zq_done) begin
        zq_codes[ZQ_CODES_PULL_UP_LSB +: 6]   <= zq_pull_up;
        zq_codes[ZQ_CODES_PULL_DOWN_LSB +: 6] <= zq_pull_down;
      end
    end

  for (genvar p = 0; p < PINS; p++) begin : pin
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) pin_codes[p] <= PIN_CODES_RESET;
      else if (trained[p]) begin
        pin_codes[p][PIN_CODES_DATA_PHASE_LSB +: 7]        <= trained_phase[7*p +: 7];
        pin_codes[p][PIN_CODES_VREF_LSB +: 5]              <= trained_vref[5*p +: 5];
        pin_codes[p][PIN_CODES_MONITOR_THRESHOLD_LSB +: 5] <= trained_threshold[5*p +: 5];
      end else if (write_q && !busy && address_q == PIN_CODES_ADDRESS + 8'(p))
        pin_codes[p] <= write_data_q & PIN_CODES_WRITABLE;

    assign data_phase[7*p +: 7]        = pin_codes[p][PIN_CODES_DATA_PHASE_LSB +: 7];
    assign vref_code[5*p +: 5]         = pin_codes[p][PIN_CODES_VREF_LSB +: 5];
    assign monitor_threshold[5*p +: 5] = pin_codes[p][PIN_CODES_MONITOR_THRESHOLD_LSB +: 5];
  end

  // FIELDS
  assign start          = control[CONTROL_START_LSB];
  assign low_energy     = control[CONTROL_LOW_ENERGY_LSB];
  assign align          = control[CONTROL_ALIGN_LSB];
  assign drive          = control[CONTROL_DRIVE_LSB];
  assign terminate      = control[CONTROL_TERMINATE_LSB];
  assign write_prbs     = control[CONTROL_WRITE_PRBS_LSB];
  assign pull_up_code   = zq_codes[ZQ_CODES_PULL_UP_LSB +: 6];
  assign pull_down_code = zq_codes[ZQ_CODES_PULL_DOWN_LSB +: 6];
  assign pull_up_min    = zq_window[ZQ_WINDOW_PULL_UP_MIN_LSB +: 6];
  assign pull_up_max    = zq_window[ZQ_WINDOW_PULL_UP_MAX_LSB +: 6];
  assign pull_down_min  = zq_window[ZQ_WINDOW_PULL_DOWN_MIN_LSB +: 6];
  assign pull_down_max  = zq_window[ZQ_WINDOW_PULL_DOWN_MAX_LSB +: 6];
  assign ones_low       = ones_band[ONES_BAND_LOW_LSB +: 12];
  assign ones_high      = ones_band[ONES_BAND_HIGH_LSB +: 12];
  assign vref_per_step  = vref_steps[VREF_PER_STEP_VREF_PER_STEP_LSB +: 4];
  assign marker         = marker_word[MARKER_MARKER_LSB +: 16];
  assign map_pin        = map_select[MAP_SELECT_PIN_LSB +: 3];

  // READS
  logic [31:0] status, map_index, map_ones, map_errors, selected;

  always_comb begin
    status = '0;
    status[STATUS_BUSY_LSB]       = busy;
    status[STATUS_DONE_LSB]       = done;
    status[STATUS_ZQ_FAIL_LSB]    = zq_fail;
    status[STATUS_ALIGNED_LSB]    = aligned;
    status[STATUS_ALIGN_FAIL_LSB] = align_fail;
    status[STATUS_TIME_OUT_LSB +: PINS] = time_out;

    map_index = '0;
    map_index[MAP_INDEX_THRESHOLD_LSB +: 5] = map_threshold;
    map_index[MAP_INDEX_COLUMN_LSB +: 5]    = map_column;
    map_index[MAP_INDEX_PHASE_LSB +: 7]     = map_phase;
    map_index[MAP_INDEX_START_LSB +: 5]     = map_start;
    map_index[MAP_INDEX_STEP_LSB +: 3]      = map_step;

    map_ones = '0;
    map_ones[MAP_ONES_MONITOR_LSB +: 12] = map_monitor_ones;
    map_ones[MAP_ONES_DATA_LSB +: 12]    = map_data_ones;

    map_errors = '0;
    map_errors[MAP_ERRORS_DISAGREEMENTS_LSB +: 12] = map_disagreements;
    map_errors[MAP_ERRORS_RECURRENCE_LSB +: 12]    = map_recurrence;

    selected = '0;
    case (address_q)
      CONTROL_ADDRESS:       selected = control & CONTROL_WRITABLE;
      STATUS_ADDRESS:        selected = status;
      ZQ_CODES_ADDRESS:      selected = zq_codes;
      ZQ_WINDOW_ADDRESS:     selected = zq_window;
      ONES_BAND_ADDRESS:     selected = ones_band;
      VREF_PER_STEP_ADDRESS: selected = vref_steps;
      MARKER_ADDRESS:        selected = marker_word;
      MAP_SELECT_ADDRESS:    selected = map_select;
      MAP_INDEX_ADDRESS:     selected = map_index;
      MAP_ONES_ADDRESS:      selected = map_ones;
      MAP_ERRORS_ADDRESS:    selected = map_errors;
      default: ;
    endcase
    for (int p = 0; p < PINS; p++) begin
      if (address_q == PIN_CODES_ADDRESS + 8'(p)) selected = pin_codes[p];
      if (address_q == PIN_RESULTS_ADDRESS + 8'(p)) begin
        selected[PIN_RESULTS_TRIMMED_ZERO_LSB +: 6] = trimmed_zero[6*p +: 6];
        selected[PIN_RESULTS_EYE_HEIGHT_LSB +: 6]   = eye_height[6*p +: 6];
        selected[PIN_RESULTS_EYE_WIDTH_LSB +: 6]    = eye_width[6*p +: 6];
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    read_data <= '0;
    else if (read_q) read_data <= selected;

endmodule
