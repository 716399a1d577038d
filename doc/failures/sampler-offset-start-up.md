# Sampler offset read from the first decision at ss

## What failed

The sampler testbench at ss printed sa_offset_mv = -1.508 and sa_hysteresis_mv = -1.492, where
tt gave 0.125 and 0.141 (characterisation of `signoff sim signoff/kayem.toml model --corner ss`
with the decks of commit 5d61194, schematic). The characterisation hands sa_offset_mv to the
model.

## Cause

The offset is read where q first rises while the input ramps up from -3 mV. At ss q rose at
148 ps, on the latch's first decision from the operating point, with the input still at -3 mV,
so the rising crossing read -3.000 mV and the falling one -0.016 mV. With the offset ramp at a
2 ps step the first decision came out low and the same deck read +0.016 and -0.016 mV, an
offset of 0.000 mV.

## Fix

The rising crossing is searched from 0.6 ns, after the first two decisions and while the ramp
is still below -2.5 mV, so an offset inside the ramp's range is read from a real crossing at
every step size.
