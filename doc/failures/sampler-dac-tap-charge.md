# Threshold DAC steps set by tap charge

## What failed

The threshold DAC went through four circuits before its steps followed the steered current. All were checked with the single-edge threshold search of the dac bench at tt.

- pmos switches on the outp side of each pair (no inverters) gave -38 mV at code 0 instead of about -160 mV, while the static current steps were uniform.
- nmos pairs whose outp side was gated by a fixed 0.5 V from a resistor divider put code 16 at -25 mV.
- A code0 that switched its current into outn only, with no outp partner, gave a step of 2.5 mV against 20 mV or more for the steered bits.
- With every pair steered by complementary CMOS levels, a pmos switch kept on the outp side of the LSB pair alone made the code0 step negative (-12 mV).

## Cause

The current sunk in precharge is not what sets the threshold on its own. When clk rises, thp and thn fall by about 0.5 V in a few picoseconds. Any switch that follows them in triode, or whose tap sits above the level at which the latch takes over, returns its tap charge into the node while it integrates. During evaluation the DAC output currents reversed to -50 to -100 uA. The net effect depends on how each side's switches are gated and where each tap sits, not only on the current difference. The sampler is also very sensitive to the common-mode current, so a bit that is switched on and off instead of steered has a far smaller effect than a steered one.

## Fix

Every bit is now a steered pair of nmos switches gated by the code and its inverse, so both sides see the same structure. The switches are rvt, which puts the taps near 0.3 V. Equal 20 fF bypass capacitors on both gates of each pair keep the Cgd kick alike on both sides.

## Carry steps

With the bypass in place the carry steps were still too large. The 15 to 16 step was 18.8 mV against a mean of 10.3 mV at ss. With the pmos stack reference of the corner-spread note, a scratch search at tt gave 17 to 19 mV for the 3 to 4, 7 to 8 and 15 to 16 steps against a mean of 10.6 mV. A scratch run at tt with the tap wire loads removed gave uniform steps and put code 16 at -0.2 mV, which showed the cause. Late in evaluation every tap behind an on switch returns its charge into its out node, and each tap carries one wire load whatever its weight. Moving a unit of wire load from one side to the other cost each low bit a fixed part of its step, so every carry step grew with the number of bits that changed.

A capacitor on taps 1 to 4 of 1, 3, 7 and 15 wire loads makes the extra load of every tap proportional to its weight. The tap charge then scales the gain without bending it. The `dac` bench gave a 15 to 16 step of 8.1 mV against a mean of 8.8 mV at ss, and 10.0 mV against 10.8 mV at tt. Code 16 moved from +3.4 mV to -1.6 mV at tt.
