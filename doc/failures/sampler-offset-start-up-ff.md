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

## Status

Not fixed. q leaving zero before any clock edge points at the latch's state at start-up under
noinit rather than at a decision. Until the deck reads its crossing from the first clocked
decision on, the sampler bench and the model bench cannot give a figure at ff, and the model
bench's planted fault cannot be shown to move a row there.
