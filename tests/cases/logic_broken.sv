// Counter with a missing semicolon, which must not build.
module logic_broken (
  input  logic       clk,
  output logic [3:0] count
);

  always_ff @(posedge clk)
    count <= count + 4'd1

endmodule
