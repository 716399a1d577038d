# Block benches at the crossed corners

The locked corners move every spread the same way. ss is slow transistors at the low supply,
100 C and slow passives (rfactor 1.15, cfactor 1.10), and ff is fast transistors at the high
supply, 0 C and fast passives (rfactor 0.85, cfactor 0.90). The specification's ranges (supply
0.7 V within 5%, 0 to 100 C, resistors 15% and capacitors 10% either way) also allow the four
crossings below, where one spread works against another. We ran each block's shortest bench
once at each of them, outside CI, on the schematic.

| crossing | process | supply (V) | temperature (C) | rfactor | cfactor |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 | 0 | 1.15 | 1.10 |
| ff_hot | ff | 0.665 | 100 | 0.85 | 0.90 |
| ss_low_rc | ss | 0.665 | 100 | 0.85 | 0.90 |
| ff_high_rc | ff | 0.735 | 0 | 1.15 | 1.10 |

## Runs

`make crossed` runs the six deck benches (clocks, serialiser, deserialiser, driver, frontend and
sampler) at every crossing, then the pi bench, then the dac bench, two ngspice runs at a time
(KAYEM_CORES, 2 unless set). Each run goes to build/crossed/CROSSING/decks, pi or dac, with the
printed rows beside it in decks.log, pi.log and dac.log. The target is not called by CI.

Each crossing is set over a locked corner with `--at`, for example `signoff sim
signoff/kayem.toml pi --corner ss --at temp=0`. signoff refuses an rfactor or cfactor given that
way to a deck whose own text never names it, although its cells do (the clocks deck names only
cfactor, the sampler deck neither). The decks therefore take ss_low_rc and ff_high_rc as corners
of corners/crossed.toml, which includes the project's configuration and lies outside the
folder that CI reads. The command benches take `--at` for the passives as well.

Where a row applies to a bench, `signoff sim` judges it at the crossing in place of the row's
own corners. The pi and dac rows that the specification sets at the slow corner are therefore
printed at the ff crossings too, and are listed there for information.

## Results

Every figure below is from the schematic. The deck benches carry one row, preamp_bandwidth. The
others are judged against the block table of the architecture: duty cycle within 1%,
quadrature error under 3 ps, no bit errors in the serialiser and deserialiser decks, and a
driver code that reaches 50 ohm on each side.

| bench | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| clocks | pass | pass | pass | pass |
| serialiser | pass | pass | pass | pass |
| deserialiser | pass | pass | pass | pass |
| driver | pass | pass | pass | pass |
| frontend, preamp_bandwidth | pass | pass | pass | pass |
| sampler | pass | pass | pass after the fix below | pass |
| pi, pi_monotonic and pi_inl | pass | pass | pass | pass |
| dac, dac_lsb and dac_monotonic | pass | not read | pass | not read |
| dac, dac_still_running | pass | missed, 2.49 mV | pass | missed, 2.39 mV |
| dac, dac_top and dac_bottom | missed, 132.6 and 129.8 mV | missed, 134.6 and 126.1 mV | missed, 132.5 and 128.2 mV | missed, 144.2 and 139.4 mV |

| figure | ss | ss_cold | ss_low_rc | ff | ff_hot | ff_high_rc |
|---|---|---|---|---|---|---|
| clock receiver duty cycle (%) | 50.62 | 50.77 | 50.62 | 49.51 | 50.39 | 49.50 |
| strobe divider quadrature error (ps) | 2.35 | 1.94 | 2.20 | 1.24 | 1.61 | 1.31 |
| serialiser errors / bits, smallest eye (ps) | | 0 / 64, 73.4 | 0 / 64, 73.4 | | 0 / 64, 75.2 | 0 / 64, 75.8 |
| deserialiser errors / bits | | 0 / 80 | 0 / 80 | | 0 / 80 | 0 / 80 |
| driver code nearest 50 ohm, pull-up / pull-down | 41 / 40 | 38 / 38 | 36 / 35 | 26 / 26 | 28 / 28 | 32 / 32 |
| driver rise / fall, 20 to 80% (ps) | | 13.8 / 15.5 | 13.4 / 16.6 | | 10.6 / 12.7 | 10.6 / 12.1 |
| preamp gain (V/V) | 0.955 | 0.986 | 0.861 | 1.048 | 0.984 | 1.114 |
| preamp output common mode (mV) | 471 | 499 | 478 | 549 | 465 | 551 |
| preamp bandwidth to 0.707 V/V (GHz) | 18.9 | 20.5 | 17.6 | 24.4 | 22.5 | 20.8 |
| Vref DAC step (mV) | 4.75 | 4.75 | 4.74 | 5.25 | 4.75 | 5.26 |
| sampler aperture (ps) | 3.52 | 3.46 | 3.43 | 3.19 | 3.15 | 3.26 |
| sampler clock to q (ps) | 29.1 | 27.2 | 27.7 | 17.1 | 20.8 | 17.9 |
| interpolator smallest step (ps) | 0.636 | 0.828 | 0.786 | 0.67 | 0.881 | 0.678 |
| interpolator INL (steps) | 2.66 | 2.36 | 2.74 | 4.20 | 3.33 | 3.91 |
| monitor threshold step, mean / smallest (mV) | 8.44 / 4.10 | 8.47 / 3.32 | 8.41 / 4.14 | |  |  |
| monitor threshold at code 0 / code 31, data moving (mV) | -128.6 / 133.1 | -129.8 / 132.6 | -128.2 / 132.5 | -137.0 / 143.5 | -126.1 / 134.6 | -139.4 / 144.2 |
| worst still minus moving threshold, codes 8 to 24 (mV) | 1.1 | 1.84 | 1.86 | 4.3 | 2.49 | 2.39 |

The ss and ff columns are the datasheet's, except the sampler aperture, which is from the
sampler bench after the fix below (`signoff sim signoff/kayem.toml sampler --corner tt,ss,ff`).

The preamp's gain is lowest at ss_low_rc, 0.86 V/V against 0.955 at ss. Its gain is the load
resistor over the degeneration plus 1/gm, and with both resistors 26% smaller than at ss and the
transistors as slow, 1/gm takes a larger share. The read eye at the sampler input scales with
it. The lane was not run at the crossings, and at ss it had 158.6 mV against the 80 mV row. The interpolator's INL at ff_high_rc, 3.91 steps, lies between ff_hot's
and the locked ff corner's 4.20, where the row (set at the slow corner) does not apply.

## Failures

The sampler bench did not finish at ss_low_rc. Its window search began at the latch's first
decision from the operating point, whose residue there was larger than the window's peak, and
stepped past the start of the sweep without end. The search now starts at cycle 1 and stops at
both ends (doc/failures/sampler-window-start-up.md). The bench names neither rfactor nor
cfactor, so no row of signoff/kayem.toml can rerun this case through `at`, and it stays a run
of `make crossed`.

The dac bench misses dac_top and dac_bottom at every crossing, by 0.8 to 19 mV, as it does at
the locked ss and ff corners. It misses dac_still_running at ff_hot and ff_high_rc (2.49 and
2.39 mV against 2 mV), as at ff (4.3 mV). These rows already stand in signoff/pending, with their cause and attempts in
doc/failures/monitor-top-code-in-situ.md, and the crossings add no new cause. A row over a
crossing would add a dac run of 1,300 to 1,900 CPU seconds to CI, so these cases stay runs of
`make crossed`.

At ff the dac bench reads only the ends and codes 8 to 24, because the full table is needed
only at ss, where the specification sets dac_lsb and dac_monotonic. Those two rows print "not
measured" at the ff crossings, marked "not read" above.

## CPU time

The pi and dac benches print their own CPU seconds (ngspice runs and the script). The deck
benches print none.

| bench | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| pi | 447 | 475 | 585 | 594 |
| dac | 1904 | 1317 | 1690 | 1482 |

## Not run

The lane, the model bench and the deserialiser turn were not run at the crossings, nor any
mismatch.
