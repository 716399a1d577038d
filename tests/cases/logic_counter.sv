// Four-bit counter for the logic bench runner's tests.
module logic_counter (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] count
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count + 4'd1;

endmodule
