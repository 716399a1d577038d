// Write gear, 16 bits a word clock to 8 bits a TX clock, timed by a toggle on the word clock.
module tx_gear #(
  parameter int PINS = 8
) (
  input  logic               tx_clk,
  input  logic               wclk,
  input  logic               rst_n,             // released on tx_clk
  input  logic               word_rst_n,        // released on wclk
  input  logic [PINS*16-1:0] word,
  output logic [PINS*8-1:0]  bits
);

  logic [PINS*8-1:0] second_half;
  logic              word_toggle, toggle_seen, mid_word;

  // HALF-WORD SELECT
  // wclk is tx_clk divided by two, so each word spans two tx_clk edges. A word clock register
  // toggles with every word, as the words change, and a tx_clk register takes its value on
  // every edge. The two differ only on the first tx_clk edge after a word changed, half a word
  // from its change on either side, and the whole word is taken there, whichever state the
  // divider started in. The toggle reaches tx_clk as the words do, as data launched by wclk,
  // and wclk itself is no register's data: taken as data, it stayed beside the tx_clk tree and
  // its sample's hold could not be repaired.
  always_ff @(posedge wclk or negedge word_rst_n)
    if (!word_rst_n) word_toggle <= 1'b0;
    else             word_toggle <= !word_toggle;

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) toggle_seen <= 1'b0;
    else        toggle_seen <= word_toggle;

  assign mid_word = word_toggle != toggle_seen;

  always_ff @(posedge tx_clk or negedge rst_n) begin
    if (!rst_n) begin
      bits        <= '0;
      second_half <= '0;
    end else if (mid_word) begin
      for (int p = 0; p < PINS; p++) begin
        bits[8*p +: 8]        <= word[16*p +: 8];
        second_half[8*p +: 8] <= word[16*p + 8 +: 8];
      end
    end else begin
      bits <= second_half;
    end
  end

endmodule
