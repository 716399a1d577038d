// PRBS7 source, x^7 + x^6 + 1 from the all-ones seed, WIDTH bits a clock with bits[0] first.
module prbs #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  output logic [WIDTH-1:0] bits
);

  localparam logic [6:0] SEED = 7'h7f;

  logic [6:0] state;

  // NEXT WORD
  // state[6] is the oldest bit, so each new bit is b[n-7] xor b[n-6]. The result carries the
  // new state above the new bits.
  function automatic logic [WIDTH+6:0] advance(input logic [6:0] from);
    logic [6:0]       shift;
    logic [WIDTH-1:0] out;
    shift = from;
    for (int k = 0; k < WIDTH; k++) begin
      out[k] = shift[6] ^ shift[5];
      shift  = {shift[5:0], out[k]};
    end
    return {shift, out};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      bits  <= '0;
    end else if (enable) begin
      {state, bits} <= advance(state);
    end
  end

endmodule
