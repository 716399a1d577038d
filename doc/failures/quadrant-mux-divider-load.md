# Sampling spread: the divider's outputs loaded unequally by the quadrant mux

## What failed

After the junctions and the resized quadrant_mux output stage, the lane at tt read
sampling_spread = 3.35 ps against 3 (`signoff sim signoff/kayem.toml lane --corner tt`,
schematic, commit 1c8a418). Data samplers 1 and 3 sat at -5.9 and -6.2 ps from the eye's
centre and samplers 0 and 2 at -2.8 and -3.1 ps, so p90 and p270 came about 3 ps early against
p0 and p180. The same lane read 1.02 ps at ss and 2.94 ps at ff. CI on commit b4b4a34 had read
2.2, 2.8 and 0.8 ps.

## Cause

In each quadrant_mux the divider's i and ib outputs drive two pass-gate pairs and q and qb one,
so with both muxes of both interpolators I and IB carry twice the select devices of Q and QB.
The junctions made that difference larger. The pi quarter deck at tt, with the quadrature
printed per code, read p90 3.04 ps early at code 124 (the trained data phase), and at ff 2.78 ps
early at code 9.

## Fix

A dummy pair on q and qb in every quadrant_mux, gated like the real pair and driving only its
own wire, gives each divider output four select devices. The same quarter decks then read p90
1.08 ps late at code 124 at tt and 0.07 ps late at code 9 at ff (copies of the lane's
characterisation decks with the change in their cells, schematic).
