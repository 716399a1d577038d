# Characterisation's interpolator quarter stopped at ff

## What failed

In CI on commit ddae48f the lane at ff gave no figures. Its characterisation's interpolator
quarter 1 (codes 32 to 63) stopped in the first, placing run of benches/pi.sp: "Timestep too
small; time = 1.0155e-09, timestep = 5e-24: trouble with node dqsp". Every edge of the sweep then
failed to measure (failed_edges 64), so the characterisation failed and took every lane row at ff
with it. The same run had passed at ff before the quadrant mux's dummy select pair (commit
1c8a418).

## Cause

The placing run used a 4 ps maximum step, twice the sweep's, to save time. The failure is
numerical: the same deck's placing run, copied and run alone at ff, stopped at 4 ps and finished at
1, 2 and 3 ps, and with Gear integration at 4 ps. The edges it measured agreed within 0.4 ps
(i at 1.4670 to 1.4671 ns, p0 at 1.3102 to 1.3107 ns).

## Fix

The placing run now takes the sweep's 2 ps step. It is 2.2 ns of a quarter's 12 ns, so the cost
is small. `signoff sim signoff/kayem.toml lane --corner ff` on commit ceac29a then characterised
and ran every deck (the interpolator quarters 191 to 210 CPU s each), and every lane row at ff
was met but sampling_common (-12.18 ps, listed in `signoff/pending`).

Since commit 6ffc0b7 there is no placing run. Each quarter measures i_edge and p0_delay inside
its one run at the sweep's 2 ps step, pausing on the edges before it places the code sources
(`characterisation-cpu-budget.md`). `signoff sim signoff/kayem.toml model --corner ff` on the
decks of commit 00a4eaa (run before two comment lines of benches/pi.sp were settled) ran all four
quarters, 69 to 75 CPU s each, with no failed edge, and their tables lay within 0.19 ps of those
of the decks of commit 327a644.
