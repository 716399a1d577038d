# Read FIFO write edge

The lane and the deserialiser turn used to read each word just before the rising edge of rclk, as a FIFO written on that edge would. r0 to r3 and rm0 change on that same edge, about 19 ps after it at tt, so the capture only worked with no clock tree between the deserialiser and the FIFO. The FIFO is now written on the deserialiser divider's quadrature output, which is a port of the deserialiser, read_path and dq_slice parents (rclkq), and carries the FIFO's input load in every deck.

The divider's q output was the first choice and is the wrong one. In a deserialiser deck at data code 0 (tt) rclk rose at 2172.9 ps, q at 2326.0 ps and qb at 2638.3 ps, r0 changed at 2191.6 ps and r4 at 2504.4 ps. At q's rising edge r0 to r3 have just taken the cycle captured at 2172.9 ps, while r4 to r7 still hold the one captured half a period earlier, so every word would come out with its halves swapped. That is the failure the new edge was meant to remove. At qb's rising edge, a quarter period before the next rclk edge, r4 to r7 already hold the cycle after r0 to r3. rclkq is therefore taken from qb.

The deserialiser turn at 16 data codes (`signoff sim signoff/kayem.toml deserialiser_turn --corner tt`, schematic) read every word at rclkq with no error in 512 bits. The least time from the last change of any r or rm bit to the edge was 131.7 ps, and from the edge to the next change 176.2 ps. The sixteen registers' worst window was 58.2 ps.
