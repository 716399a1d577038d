# Monitor thresholds in the running receiver

## What failed

In the first transistor lane at tt the monitor at threshold code 31 disagreed with data sampler 0
on only 1 of 26 cycles, and in the lane runs with the 3.5 ns start (tt, ss and ff) on none. The
dac bench of that time put code 31 at +157 mV at tt, with the input still and the first decision
after a long precharge, while in place the monitor decided one at +123 mV with data moving and
kept deciding zero up to +250 mV with a still input on a running clock.

## Attempts

1. The first monitor was the data StrongARM with the DAC's currents drawn from its integrating
   nodes, so the threshold was a drop across the precharge devices, set by how far each
   precharge had settled. That depends on the decisions and input edges before each sample.
2. A monitor StrongARM of its own, `monitor_strongarm`: the data sampler's input pair and a
   second 24-fin pair on the same integrating nodes, driven by the DAC's two levels, so the
   threshold is the ratio of two equal transconductances. Its precharge devices on the
   integrating nodes are 16 fins, since with 8 the next decision leaned against the last one.
   The first dac bench in the running receiver (`signoff sim signoff/kayem.toml dac --corner
   tt`, schematic, current-steering DAC) found the threshold with data moving up to 4.9 mV from
   the still one at codes 8 to 24, and the moving thresholds scattered by 1 to 2 mV from code to
   code. The preamp's output common mode still carried the bit before by 4 mV
   (`frontend-preamp-common-mode-tail.md`), and the monitor's threshold, a ratio of two
   transconductances at two common modes, moves with it in proportion to the threshold.
3. 200 fF on the preamp's tail gate, and a resistor-string DAC whose step is a fraction of the
   supply (`dac-threshold-step-corners.md`). The ends now reach past 145 mV at tt with moving
   data (+167.7 and -157.3 mV) and the step at ss is about 10 mV, but with moving data the
   thresholds are still farther from zero than the still ones at tt, by 0.1 mV at code 16
   rising to 6.3 mV at code 24, and nearer to zero at ss and ff (7.5 mV and 8.7 mV at code 8).
   The difference grows with the threshold and changes sign with the corner.
4. A wider string, 120 ohm steps in place of 100, to bring code 31 past 145 mV at ss with data
   moving (`signoff sim signoff/kayem.toml dac --corner ss`, schematic). With the monitor
   clocked from the bench, code 24 came out at 105.9 mV and code 31 was not found over +-256 mV
   at the pad: the preamp at ss cannot drive the sampler input that far. Put back to 100 ohm.
5. The cause of the still-against-moving difference. The still table had been read with the
   monitor clocked from the bench, and the moving one with the monitor on its interpolator. A
   still deck with the monitor on its interpolator (ss, codes 0, 8, 24, 31, schematic, a copy of
   the dac bench's deck with its own dac_sources.sp) gave -126.8, -61.6, 72.0 and 133.6 mV, within 1 mV of the
   moving table (-126.7, -62.2, 73.0, 133.3), and at tt -157.6, -72.4, 89.0 and 171.0 mV
   against -156.2, -74.6, 90.6 and 167.7. So the moving data moves the thresholds by little;
   the clock on which the monitor sits moves them by a sixth at ss and ff. The trim reads the
   monitor on its interpolator, so the still table is now read that way too, in the dac bench
   and in characterisation.
6. The data samplers on the data interpolator as well, as in the read path, so that data
   sampler 0 fires with the monitor at every corner (in the deck above they take the bench's
   edges, timed to the monitor at tt, and at ss the monitor fires about 32 ps after them). The
   still table then read -122.4 / +149.2 mV at codes 0 / 31 at tt and -121.2 / +133.4 mV at ss:
   the monitor's threshold also depends on when data sampler 0, on the same preamp output,
   decides beside it. At ff the deck's operating point failed (gmin and source stepping and
   the pseudo-transient start), also with a smooth probe, so that deck is not in use; the dac
   bench keeps the data samplers on the bench's edges, and that difference stays open.

7. Junction capacitance on every device (commit 5d61194) delayed the monitor's interpolator:
   its clock now rises about 134 ps into the cycle at tt, 169 ps at ss and 109 ps at ff, where
   the bench's data bit was placed for 106 ps and the data samplers' edges for 106 ps. At ss
   the dac bench then failed its own check that the monitor samples on the flat input (62.7 ps
   away, against 40 ps of slack), after the still decks. At tt and ff it ran
   (`signoff sim signoff/kayem.toml dac --corner tt`, and `--corner ss,ff`, schematic, commit
   5d61194): with data moving code 0 / code 31 read -138.9 / +142.8 mV at tt and -162.3 /
   +170.4 mV at ff, and still and moving thresholds differed by up to 4.1 mV at tt and 5.1 mV at
   ff. The data bit is now placed for 134 ps, so ss runs again.
8. The data samplers on the data interpolator, as in the read path, at tt: copies of the new
   dac deck whose p0 to p270 come from a second interpolator on the same i, q, ib and qb, its
   code through 1 kohm, run by hand on the header and netlist of `signoff sim
   signoff/kayem.toml dac --corner tt` (schematic), at codes 0, 8, 16, 24 and 31. At the data
   phase (data interpolator at code 0,
   as the monitor) the operating point converged at tt and at ff. At tt the still table read
   -137.9, -61.5, 9.9, 80.9 and 154.6 mV and the moving one -133.8, -60.9, 8.0, 82.5 and
   152.3 mV, against -138.3, -65.6, 5.2, 76.8 and 143.2 mV (still) with the data samplers on
   the bench's edges: with data sampler 0 firing beside the monitor the table sits 4 to 5 mV
   higher in the middle and code 31 reaches 11 mV further. With the data interpolator at code
   16 or 112 (the monitor 16 codes before or after the data phase) the operating point failed
   at tt, with NaN on the enable node after gmin and source stepping. Started at code 0, with
   the data interpolator's code moved after the operating point, the decks ran (codes 8, 16
   and 24):

   | offset of the monitor from the data phase (codes) | -16 | 0 | +16 |
   |---|---|---|---|
   | still, codes 8 / 16 / 24 (mV) | -66.2 / 5.7 / 75.6 | -61.5 / 9.9 / 80.9 | -63.0 / 5.5 / 72.7 |
   | moving, codes 8 / 16 / 24 (mV) | -65.9 / 6.8 / 75.2 | -60.9 / 8.0 / 82.5 | -62.8 / 6.5 / 72.5 |

   The threshold spreads over the three offsets by up to 8.2 mV still and 10.0 mV moving (code
   24), against the 2 mV that the still and moving tables must agree within. The three decks
   took 822 CPU seconds (five codes at the data phase, three at each offset). The whole set-up,
   19 codes in both tables at three offsets, would cost about three times what the bench now
   costs, five to six times its budget, so the bench stays on the bench's edges and does not
   print the spread yet.

## Status

The lane's end-code decks hold the monitor at code 31 in one deck and code 0 in another, each
for 64 cycles of data sampler 0 (at least 42% ones and 42% zeros wherever they start in
PRBS7). In `signoff sim signoff/kayem.toml lane --corner tt` (schematic) the monitor decided
zero on all 64 samples at code 31 and one on all 64 at code 0, so it disagreed with data
sampler 0 on 53.1% and 50.0% of cycles: monitor_top_code and monitor_bottom_code are met there.
The earlier windows of 18 and 16 samples held too few of data sampler 0's ones and zeros
(7 of 18 and 6 of 16 at tt) to show 40%.

The dac bench on commit a214285 (`signoff sim signoff/kayem.toml dac --corner tt`, then
`--corner ss,ff`, schematic, data samplers on the bench's edges) reads, with data moving, code 0
/ code 31 at -135.2 / +143.5 mV at tt, -128.7 / +136.3 mV at ss and -160.2 / +170.7 mV at ff,
and the still and moving thresholds at codes 8 to 24 differ by up to 3.50, 1.48 and 7.08 mV.
dac_top and dac_bottom (145 mV) miss at tt and ss and dac_still_running at tt and ff; they
stand in signoff/pending. The data bit is placed for the monitor's clock at tt, which lies 25 ps
later than at ff and 35 ps earlier than at ss, so the data bit sits off the middle of its
window at ss and ff. Attempt 8 shows that the set-up the rows are meant for, with the data
samplers on the data interpolator, moves the thresholds by more than the rows allow, so the
circuit must be mended there before those rows can be judged in that set-up.

Before the junction capacitance, at the crossed corners (`make crossed`, schematic) code 31
reached 132.5 to 144.2 mV and code 0 -126.1 to -139.4 mV with data moving, short of 145 mV at all four, and still and moving
thresholds differed by up to 2.49 mV at ff_hot and 2.39 mV at ff_high_rc. The figures are in
the crossed-corners note.
