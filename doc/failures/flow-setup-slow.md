# Flow setup at the slow corner

The cut eight-pin logic (3,739 flip-flops, 25,727 cells) goes through the stock flow with both
fast-corner figures met, and setup at the slow corner missed by tens of ps (attempts 1 to 3),
then by 11.6 ps with hold at the slow corner missed too (attempt 4), and every flow row was met
on commit 36ba828 (attempt 8). Two kinds of path were left after attempt 3.

- The sequencer's arithmetic on `wclk` (for example `apply_centre` and `shown_index_held`) is
  about 1.5 ns at the slow library with the 5% derate, against the 1.25 ns word clock.
- tx_gear takes `wclk` as data for its half-word select. The clock tree builder treats the
  select's fanout as gated branches of `wclk`, builds trees on them and balances them against the
  registers with a chain of delay buffers at the branch's root (eleven, about 340 ps, on the
  two-pin instance). The select then reaches `tx_clk`'s next edge about 55 ps late at the slow
  corner, where the divider itself would leave it most of the 625 ps.

## Attempts

All three ran `flow/run.sh` on the merged eight-pin logic with 4 threads.

1. Slice codes with a 500 ps output budget in a single word clock (348589f). After placement the
   worst setup slack was -432 ps, at `monitor_phase` ports that the sequencer drives through an
   adder without a register.
2. Slice codes given two word clocks, since each training point lets 16 words settle (c8e4c39).
   The worst setup slack after the repairs at global routing was -60.9 ps in the sequencer, and
   the run's own figures are in the logic note (section Flow).
3. As 2 with repair_timing's last gasp on (`SKIP_LAST_GASP=0`, from placement through global
   routing, 1 thread). The worst setup slack after the clock tree's repair went from -69.7 ps to
   -53.2 ps, but after the repair at global routing it was -63.2 ps against -60.9 ps without the
   last gasp, so the setting stays off.

4. The apply's pin operands registered before its arithmetic, and `wclk` sampled once on
   `tx_clk` for tx_gear's select (d9561df), with the router stopped after four iterations and
   the flow on 8 threads (`signoff sim` on f967b32, idle machine). Global routing's repair left
   -28.5 ps, and the final timing -11.61 ps of setup at the slow corner, now on the register read
   mux (`u_registers.read_data`). Hold at the slow corner is -14.13 ps, on the new sample of
   `wclk` (`u_tx_gear.word_phase`): `wclk` enters that register as data beside the `tx_clk`
   tree, and the repair leaves it. Setup and hold at the fast corner are met (71.41 and 5.72 ps).

5. tx_gear's select from a word clock toggle (a `wclk` register that toggles with every word)
   against its sample on `tx_clk`, so that `wclk` is no register's data and the clock tree
   builder no longer splits its net for the sample's data pin. `flow/run.sh` on 4 threads, on
   abc366a with this change in the working tree (outside signoff, with other runs beside it):
   the clock tree's hold repair put in 493 buffers against 1,070 on abc366a, the word clock's
   worst skew pair in the clock tree's report sat at 217 and 280 ps against 261 and 330 ps at
   the slow corner, hold at the slow corner
   is +31.99 ps (+15.91 ps at the fast one), the router left no violation after its fourth
   iteration, and setup at the slow corner is -6.10 ps, on pin 0's `pin_codes` (`vref_code`),
   whose write enable waits behind ten hold buffers on `reg_write`, about 310 ps. The register
   read mux is at -1.2 ps.
6. The register port's strobes, address and write data registered before any decode, so that
   the hold buffers on the controller inputs sit between the port and one register each, with
   reads and writes a cycle later (`signoff sim signoff/kayem.toml flow` on the working tree
   of abc366a with this change and that of attempt 5, on an idle machine, the bench's two
   parts on 2 and then 8 threads, 1,259 s and 5,277 CPU s). Hold is met at both corners
   (+34.02 and +13.54 ps), the router left no violation, the word clock's worst setup path at
   the slow corner is +26.59 ps (`shown_index_held`), and the slow corner's worst is -1.69 ps,
   on tx_gear's `second_half`: the mission word enters at `write_word` 500 ps into the word
   clock, passes four hold buffers (about 115 ps) and is due at tx_gear on the `tx_clk` edge
   625 ps after the word clock's.
7. The word tx_gear takes registered on `wclk` (commit 9caf53f, `signoff sim` as in 6). Every
   `write_word` bit then ended at a word clock register, whose hold against the 20 ps minimum
   input delay took buffers for the whole tree's latency: the clock tree's repair put in 2,678
   hold buffers, global routing was left with 1,310 overflows (M2 to M7) and stopped with
   GRT-0116, and the flow failed.
8. In place of 7, the choice between `write_word` and the ones or the PRBS made on `wclk` a word
   earlier (a select and a 16-bit fill word), so that `write_word` meets one AND-OR gate on its
   way to tx_gear (commit 36ba828, `signoff sim` as in 6, 1,116 s and 5,574 CPU s). Setup is
   +2.72 ps at the slow corner and +69.34 ps at the fast one, hold +31.90 and +5.52 ps, and the
   router leaves no violation (359 after its third iteration, 2 after its fourth and none after
   the final check). The PRBS reaches the line a word later, which changes no property of it.

The planted fault's copy of the same commit, which repairs hold at the slow library alone, met
setup at the slow corner by 22.21 ps and routed clean, so about 34 ps of the slow corner's setup
goes to the hold buffers that the fast corner's repair adds.

## Result

Every flow row is met on 36ba828. The slow corner's worst setup path, 2.72 ps, is still the
mission word's way from `write_word` into tx_gear (`bits`), and the word clock's is 50.08 ps
(`work_phase` in the sequencer); the fast corner's worst hold, 5.52 ps, is a read FIFO's Gray
synchroniser. The router's last violations clear only in its final check. The rows now hold the
design, so a change to the logic is run through the flow before it lands.
