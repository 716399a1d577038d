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
