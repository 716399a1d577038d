# Sampler window search ran past the sweep

## What failed

The sampler bench at ss with the passives at their low ends (rfactor 0.85, cfactor 0.90, 0.665 V,
100 C, `make crossed`, folder build/crossed/ss_low_rc/decks) printed its offset and then no
further figure. After 15 min of CPU the run had written 1 GB of "upper limit -12095106 should be
0" warnings and was stopped. The same deck took under a minute at the locked corners and at the
other crossings.

## Cause

The sampling window is read from 52 cycles in which a 10 mV pulse slides across the clock edge.
Cycle 0 is the latch's first decision after the operating point, with no precharge before it,
and its residue at the read instant is not part of the window. At ss it was 6.1 mV against a
peak of 23.7 mV at cycle 29, but with 10% less wire load it came out at 47.1 mV against a peak of 22.2 mV
at cycle 29. The peak search then settled on cycle 0, the search for the left half point began
there and stepped to negative indices, and the loop had no bound, so it never ended. From
cycle 1 on the two runs have the same shape, with the peak at cycle 29 and a base of 3.0 mV at
ss and 2.4 mV at the crossing.

## Fix

The base, the peak and both half points are now taken from cycle 1 on, both searches stop at the
ends of the sweep, and a half point outside the sweep leaves sa_aperture_ps and
sa_sample_delay_ps unprinted. The lane's characterisation reads both figures through
`spice.require`, so a missing one fails the lane instead of hanging it. With the fix the crossing
gives the figures in the crossed-corners note, and the locked corners move by the share of cycle
0 that had been in the base.
