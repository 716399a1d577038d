# Deserialiser over a full turn of data codes

The deserialiser retimes the samplers onto the data interpolator's own phases, so its timing
should not depend on the data code. We checked that on transistors by running the whole read
path (strobe receiver, both interpolators, receiver, deserialiser and the termination legs) at
every one of the 128 data codes, with the pad input timed so that sampler 0 sits mid-bit at
each code. Each run is 5 ns, and the words are read as the read FIFO would write them.

Run: `make deserialiser-turn` at tt (`signoff sim signoff/kayem.toml deserialiser_turn --corner
tt` with KAYEM_CODES=all), schematic, 17,690 CPU seconds.

| data codes | errors / bits | smallest register window (ps) | largest (ps) |
|---|---|---|---|
| 0 to 31 | 0 / 1024 | 58.8 | 68.0 |
| 32 to 63 | 0 / 1024 | 57.6 | 68.1 |
| 64 to 95 | 0 / 1024 | 59.3 | 68.2 |
| 96 to 127 | 0 / 1024 | 58.0 | 66.8 |

The register window is the smaller of the setup and hold windows (data change to clock edge and
clock edge to the next data change, at vdd/2) of each of the sixteen registers, and the table gives
the smallest of those at each code. The worst was 57.6 ps at code 43. At every code the worst register
was one of the two that take sampler 3's retimed bit onto rclk (r3 on the rising edge, r7 on the
falling edge), and no band of codes comes near a capture edge. CI runs every eighth code of the
same bench at tt, as the deserialiser_turn bench beside the lane (`signoff sim
signoff/kayem.toml deserialiser_turn --corner tt`), with its figures in the README.

The 128-code run above was made on an earlier netlist, before the monitor got its own
StrongARM and the preamp's tail gate its capacitor, and has not been repeated since.

The bench has since been cut to fit its CPU budget. Each deck now starts 1.25 ns into the same
PRBS7 stream, so the four compared words hold the same bits, and runs 3.75 ns at a 4 ps maximum
step. At the sixteen codes of CI this moved every code's smallest window down by 0.14 to 0.52 ps
and the read FIFO's setup and hold by 0.62 ps or less (`signoff sim` at tt on commits ceac29a
and 551e03c, schematic, failure note Deserialiser turn over its CPU budget). By the sixteen
codes' CPU time, a 128-code run of the bench as it is now would take about 9,000 CPU seconds.
It has not been run.

Not run: the other corners and mismatch.
