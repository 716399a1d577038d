# Characterisation over its CPU budget

## What failed

The characterisation that the lane and the model bench each run took 1,865 CPU seconds at tt
against its budget of 800 a run (`signoff sim signoff/kayem.toml model --corner tt`, commit
5d61194, schematic, with the machine carrying about 14 runnable processes on 8 cores). The four
interpolator quarters took 1,135 s of it, the dac bench's still table 267 s, and every other
deck 100 s or less.

## Attempts

Each attempt was run on one deck at tt and compared with the deck's figures at 5d61194.

- Interpolator quarter 0 at a 2 ps maximum step in place of 1 ps: every code of both tables
  moved by under 0.21 ps (0.09 of a 2.44 ps step), and the run took 155 s against 304 s. At 3 ps
  codes moved by up to 0.52 ps for 135 s, and at 4 ps by up to 0.76 ps for 109 s. At 4 ps the
  figures and the time did not change with trtol=1, so the step limit, and not the truncation
  error, sets the time points. We kept 2 ps.
- Saving only the vectors the quarter reads: 146 s against 155 s, with the same figures.
- The whole turn in one deck at 2 ps: 521 s against four quarters of 146 s, but the first code
  after a change of quadrant read late, by 4.1 ps at code 32 and 1.1 ps at code 96, and the
  smallest step went negative. A quarter starts its quadrant from rest, so the turn stays in
  quarters.
- The sampler's window sweep at 0.5 ps in place of 0.25 ps and its offset ramp at 2 ps in place
  of 1 ps: 34 s against 84 s, with the aperture 0.12% wider and every other figure the same.
- The sampler's decision noise deck at 2 ps: the same decisions, and no faster (110 s against
  93 s), because its injected noise steps every 2 ps. The driver deck at 2 ps: rise time 0.7%
  longer and no faster. Both stay at 1 ps.
- The strobe slopes read on the clock-path deck, which runs the same strobe path with the lane's
  own loads, in place of their own deck, and the clock-path run stopped at 2.3 ns in place of
  3 ns: 68 s against 99 s and 54 s, with every slope within 0.25%.

## Result

With these, `signoff sim signoff/kayem.toml model --corner tt` on the decks of commit bd5a593
(schematic, the machine carrying 16 to 18 runnable processes) printed the characterisation's
figures within 0.21 ps on the phase tables and 0.25% elsewhere, and the model bench's rows
unchanged. At ss (commit 13bb0e4, against the decks of 5d61194 run beside it) every figure
stayed within 0.12 ps and 0.3%, but for the sampler offset, whose old figure came from the
first decision (`sampler-offset-start-up.md`).

| decks, CPU s | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| interpolator quarters | 1,135 | 703 | 1,201 | 748 |
| clock path, with the strobe slopes after | 99 | 101 | 100 | 69 |
| strobe slopes | 54 | | 70 | |
| sampler | 84 | 47 | 61 | 38 |
| sampler decision noise | 93 | 95 | 93 | 114 |
| driver | 51 | 55 | 51 | 63 |
| frontend | 47 | 39 | 38 | 27 |
| strobe noise | 33 | 21 | 22 | 16 |
| pad load | 0 | 0 | 0 | 0 |
| dac still table | 267 | 281 | 376 | 365 |
| total | 1,865 | 1,343 | 2,012 | 1,440 |

The machine was shared throughout, so a deck that did not change read up to a third apart
between runs (the strobe noise deck 33 s and 21 s at tt). With less beside it, quarter 0 took 146 s, the clock path 68 s and the sampler 34 s.

The characterisation is still over its budget. Most of what remains is the interpolator sweep,
128 periods of two interpolators and the strobe path, plus the settling and placing run that
each quarter repeats, and the still table.

## In CI after the dac bench's searches

In CI on a fresh clone of commit 80aba4f the characterisation took 1,143, 1,143 and 1,184 CPU s
at tt, ss and ff. The still table's deck took 144 to 162 CPU s against 281 and 365 above, since
its searches now start about each corner's own levels (`dac-bench-cpu-and-placement.md`), and
the four interpolator quarters 650 to 686 CPU s. The placing run of each quarter now takes the
sweep's 2 ps step (`characterisation-placement-step-ff.md`).
