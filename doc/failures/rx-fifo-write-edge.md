# Read FIFO: the divider's q edge pairs halves of two cycles

The read FIFO writes an entry on the rising edge of rclk. In the deserialiser, r0 to r3 and rm0 change just after the divider's i output rises and r4 to r7 and rm1 just after it falls, so both halves hold one cycle's bits only while i is low. The divider's q output takes i's value half a clock period later (the slave latch follows the master on the other phase), so q rises 156 ps after i. On that edge r0 to r3 already hold the next cycle and r4 to r7 still hold the one before, which is the pair swap of R11: sampler 0's stream reads s2, s1, s4, s3 and every PRBS7 recurrence check fails.

The edge that falls in the middle of the window where both halves are stable is q's falling edge, 468 ps after i rises, which is the rising edge of qb. The logic bench's FIFO cases drive rclk with that timing (r0 to r3 change 156 ps after rclk rises, r4 to r7 468 ps after) and read every entry at least 1875 ps after its write and before its overwrite, at 16 phases of rclk against the word clock.

Status: open. circuits/parent/deserialiser.sp brings out i as rclk, and the lane reads words just before i rises. The FIFO's clock must be the divider's qb (rclkqb in that file), brought out of the read path to the logic's rclk port.
