# Interpolator: junction load on a and b broke the mid-quadrant carry at ss

## What failed

With source and drain junctions on every device, the pi bench at ss (`signoff sim
signoff/kayem.toml pi --corner ss`, schematic, on the commit that added the junctions) read a
smallest step of -7.32 ps and an INL of 4.20 steps. Before the junctions CI read 0.64 ps and
2.66 steps. The phase fell back at every carry of the weight bits, most at the mid-quadrant
carry (code 15 at 201.4 ps, code 16 at 194.1 ps), so pi_monotonic and pi_inl were both missed.

## Cause

Each mixer leg's select gates put their diffusions on a or b and on the leg's own node, so the
quadrant_mux's output NANDs drive more than the gates they were sized for. The a and b edges
then no longer settle before the next code change, the failure already met with a weaker mux
(interpolator-weak-mux-drive.md). Quarter 0 of the same deck, run alone at ss with the
select gates' junctions taken out in turn, gave these smallest steps:

| variant (quarter 0 at ss) | smallest step (ps) |
|---|---|
| every junction, 3/4-fin NANDs | -7.3 |
| no junction on the select gates | +0.3 |
| select gates without their a and b side | -3.8 |
| select gates without their leg side | -2.2 |
| legs as arrays of one-fin units (m) | -21.0 |
| small legs' select gates at 3, 4, 6, 9 fins | -10.8 |
| NANDs at 4/5 fins | -3.0 |
| NANDs at 5/7 fins | +0.6 |

Every added capacitance on the select path made it worse, and the unit arrays, which carry the
most diffusion, made it worst. Nothing in the legs' own balance helped.

## Fix

The quadrant_mux output NANDs are 5-fin pull-ups and 7-fin stacked pull-downs. The whole pi
bench at ss then read a smallest step of 0.43 ps and an INL of 3.25 steps, with every edge
found (`signoff sim signoff/kayem.toml pi --corner ss`, schematic). The step margin is small,
and the mixer whose legs' slew is held by the bias is the lasting fix.
