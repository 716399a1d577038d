# Sampler offset measure at ff

## What failed

`signoff sim signoff/kayem.toml sampler --corner ff` on commit 2d1f6cd stopped at the offset
measure: "the measure up_input found nothing". The model bench at ff failed in its
characterisation on the same deck, with the threshold DAC's planted bit swap applied to a copy
of commit 5d61194, so none of the model rows was measured at ff. The sampler deck holds only
the StrongARM and its retiming flip-flop, so the planted fault takes no part in it.

## What was seen

The offset is read from a slow ramp from -3 to +3 mV and back. The first rise of q is taken as
the ramp's upward crossing, and the input is read at the clock edge before it. At ff (0 C) q
rose at 39.9 ps, before the first clock edge at 107.5 ps, so the edge came out at -205 ps and
the measure had nothing to read. The downward crossing was found at 11.70 ns as usual. At tt,
in the model bench's characterisation on commit 5d61194, q first rose at 4.52 ns and the offset
came out at 0.125 mV.

## Fix

The same start-up decision was met at ss (sampler-offset-start-up.md), and the rising crossing
is now searched from 0.6 ns. With that deck the sampler bench at ff read an offset of 0.125 mV
and a hysteresis of 0.141 mV (`signoff sim signoff/kayem.toml sampler --corner ff`,
schematic). The model bench and the planted fault were not run at ff again.
