# Sampler SR latch hysteresis

## What failed

The first strongarm cell placed the setb and resetb devices at the top of the two NAND stacks of the SR latch. A slow differential ramp (up from -15 mV and back, 1.5 mV per decision, common mode 0.50 V, tt) moved q to 1 only at +12.2 mV and back to 0 only at -12.2 mV. A sampler with 24 mV of hysteresis would turn every isolated bit into an error source and would hide the monitor's true threshold.

## Cause

The gate load on setb and resetb depended on the stored state. On the side whose NAND output was low, the top nmos had its source at vss through the conducting foot device, so its channel was formed and its gate capacitance was full. On the other side the stack node floated near vdd minus a threshold and the same device loaded its gate much less. The latch output with the heavier load fell later, so the previous decision was favoured every cycle.

## Fix

The setb and resetb devices were moved to the foot of each stack, with the feedback device on top. Both foot devices now sit at Vgs = vdd with the channel formed in precharge, whatever the stored state. The `sampler` bench at tt (`signoff sim signoff/kayem.toml sampler --corner tt`) then gave sa_hysteresis_mv = 0.016, below the 0.25 mV step of its ramp.
