# Flow time in detailed routing

The flow bench is planned at 2,500 CPU seconds and 15 minutes on 8 cores, and takes about 5,300
CPU seconds and 19 to 24 minutes (flow_time), twice in CI, since the planted fault
`flow_no_hold_repair` runs it again.

Cause: the detailed router. `flow/run.sh FOLDER route` on 4 threads on abc366a, beside other
runs, took 4,220 CPU s in its routing step of some 5,390 for the whole flow. Of these, the
router's pin access took 461 s (global routing had already run its own, 440 s more, in its
step), and its iterations 1,248, 1,505, 655 and 271 s, leaving 5,630, 613, 341 and 11
violations, then 2 after the final check. The first iteration's violations are mostly on M2:
2,508 end-of-line keep-outs, 814 rechecks, 382 shorts and 376 end-of-line spacings, of 5,630.
Global routing left no overflow on any layer, used M2 to 51% and M7 to 0.5%.

## Attempts

Each ran `flow/run.sh` whole or from the clock tree on, on 4 threads, with another flow beside
it, so their CPU seconds compare with each other within about a tenth.

1. A sparse core (40% utilisation, placed at a density of 0.50) and global routing derated by
   0.45 on every layer, before this note; the first iteration still leaves over 5,000
   violations.
2. One site of padding on each side of every cell in global and detailed placement
   (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` 1), on abc366a
   with the negative-edge sample of `wclk` that attempt 5 of the note Flow setup at the slow
   corner replaced: 5,649 violations after the first iteration against 5,630, the same layers
   and kinds, and 1,440 CPU s for it against 1,248. Stopped there.
3. A denser core (55%, placed at 0.62), with tx_gear's word clock toggle: the wire after the
   first iteration was 140,925 um against 153,605 um at 40% and 0.50, the iterations took 1,294,
   1,468, 786 and 309 CPU s against 1,243, 1,592, 652 and 222 on the same logic at 40% and 0.50,
   and the whole flow 5,535 CPU s against 5,540. Setup at the slow corner was -5.96 ps, against
   -6.10 ps at 40%.

More routing layers were not tried, as global routing leaves the upper ones nearly empty.

The router's work follows the netlist, some 30,000 nets of the eight-pin logic, more than its
placement, and neither spacing nor density moved it by more than the runs' own scatter. What
remains is a smaller netlist, or the flow's budget. flow_time stays in `signoff/pending`.
