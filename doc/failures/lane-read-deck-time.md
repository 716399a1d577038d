# Lane read deck over its time limit

## What failed

With the serialiser, deserialiser and interpolator cells on transistors, the lane's read deck ran
past the bench's default limit of 30 minutes and was stopped (`make lane-behavioural` with those
cells swapped, typical corner). The write deck finished in a few minutes.

## Cause

The read deck carries the read path (about 1,080 devices: two interpolators of 256, the
deserialiser of 348, the receiver of 213), the strobe receiver and the termination legs, about
1,230 devices in all, for 44 ns. At a 1 ps maximum step, BSIM-CMG through OSDI costs about 0.06 CPU
seconds per device-nanosecond here, so the deck needs close to an hour.

## Fix

The lane decks and the deserialiser bench now run at a 2 ps maximum step. On one deserialiser
code run of 5 ns the 2 ps step moved every sampler and clock edge by under 0.3 ps and every
register window by under 0.3 ps against 1 ps, and took 182 CPU seconds against 266. The lane bench
also has a 90-minute limit. The device count stays as it is, because each block is at or near its
first-cut budget, and the four-mixer interpolator is what gives p180 and p270 the same path as p0
and p90.

## Solver options

The read deck's cost was measured again after the junctions, on the first 3 ns of the centre read
deck at ff (commit ceac29a, copied and run alone with `rusage all` on a shared machine). Matrix
load, which is device evaluation, was 88% of the analysis time, factor and solve 5%, and the
channel's ladder about 17% of the whole (the same deck with the channel replaced by resistors).
The deck took 3.6 Newton iterations a time point, 1,957 points for 3 ns. A looser reltol (2e-3,
3e-3), looser vntol and abstol, or Gear integration changed the iterations by -5% to +5%, so the
solver's options are left at their defaults and the read decks' cost stays set by their simulated
time.

## A 3 ps step

The lane was run at tt and ss with its read and write decks at a 3 ps maximum step in place of
2 ps, everything else as on commit 80aba4f (`signoff sim signoff/kayem.toml lane`, schematic,
both corners side by side on an otherwise idle machine), against CI's run of 80aba4f at 2 ps.

| figure | tt, 2 ps | tt, 3 ps | ss, 2 ps | ss, 3 ps |
|---|---|---|---|---|
| read eye (mV, UI) | 176.24, 0.809 | 176.19, 0.809 | 151.90, 0.793 | 151.57, 0.793 |
| sampling common part / spread (ps) | -2.50 / 1.48 | -2.62 / 1.53 | +4.24 / 0.45 | +4.09 / 0.44 |
| sampling margin (ps) | 28.34 | 28.17 | 26.40 | 26.71 |
| write eye height (mV) | 145.16 | 142.64 | 132.56 | 129.95 |
| FIFO setup / hold (ps) | 131.1 / 180.5 | 130.9 / 180.5 | 118.9 / 192.8 | 118.9 / 192.8 |
| errors, monitor counts, trained codes | | same | | same |

The read decks' figures moved by 0.33 mV and 0.15 ps at most, but the write eye closed by 2.5
and 2.6 mV. The decks took 2,441 CPU s at tt and 2,012 at ss against 2,713 and 2,540 at 2 ps in
`signoff sim` of the same decks on commit ceac29a, 10% and 21% less. Those 2 ps runs shared the
machine with more runs than the 3 ps ones, so the saving is if anything smaller. Many time
points are set by the sources' edges and not by the step limit. That is not enough to bring the decks
within 1,600 CPU s, so the decks stay at 2 ps.
