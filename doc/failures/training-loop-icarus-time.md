# Training loop too slow on Icarus

## What failed

The first training loop ran the logic and the model harness under cocotb on Icarus. A whole
sequence (ZQ, trim, bootstrap, two maps and the final check) is about 1.5 million word clocks.
With a stand-in for the sequencer and no Python attached, Icarus took 16.5 CPU seconds a 100,000
word clocks, and one map of 540,000 word clocks under cocotb took 491 CPU seconds. A whole case
would have needed well over 200 seconds against about 150 seconds a case in the model bench's
budget.

## Cause

Icarus interprets the whole logic at every edge time, and the harness kept each pin's rclk at its
own phase, so a word clock held 38 distinct edge times. Giving every rclk the same phase brought
Icarus only to 14.4 seconds a 100,000 word clocks, so the interpretation itself is the cost.

## Fix

The training loop runs on Verilator (`--timing`) through the same cocotb test, and every pin's
rclk has one phase, 200 ps after tx_clk. With the stand-in sequencer Verilator took 2.7 CPU
seconds a 100,000 word clocks with separate rclk phases and 0.7 seconds with the shared one. With
the real sequencer, cocotb and the model's streams a whole case takes 66 to 77 seconds at tt. The
read FIFO at other rclk phases is left to the logic bench, which stays on Icarus.
