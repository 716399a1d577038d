# Monitor residual after the trim at the fast corner

## What failed

The mismatch bench (`signoff sim signoff/kayem.toml mismatch --corner ff`, schematic, 50 seeds)
gave monitor_offset_trimmed_mv = 10.47 against the specification's 10 mV. The same bench gave
9.03 mV at tt and 9.01 mV at ss. The worst sample at ff (seed 119) trimmed to k = 16 with
cal high, and with the pad as input its thresholds lay at -17.24 mV (code 15) and -3.71 mV
(code 16), so the half code sat 10.47 mV below zero.

## Cause

Two terms add. The monitor's step at its input is larger at ff, 13.5 mV on that seed against
the 12.5 mV that the dac_lsb row allows at ss, so half a step alone is 6.75 mV. The trim also
sees another threshold than the map does: with cal high the preamp's input gate is held at
Vref through the 2-fin cal switches, with data it follows the pad. Over the three corners, 27
of the 300 trim decisions taken at codes k - 1 and k disagreed with the sign of the threshold
measured through the pad, by up to 3.7 mV, 18 of them with the cal threshold above the pad's.
Seed 119's code 16 decided zero with cal high although its pad threshold was -3.71 mV.

## Fix

Not made yet. Either term can be cut: a trim that sees the pad path (the preamp input held at
Vref through the pad rather than through the cal switches), or a smaller step at ff. The
dac bench's tables at ff and this bench must both be run again with it.
