# Data phases unevenly loaded by the deserialiser

The spread of the four data samplers' offsets from the eye centre was 5.6 ps in the tt lane (`signoff sim signoff/kayem.toml lane --corner tt`, schematic, data code 4), against a row of 3 ps. Samplers 1 and 3 sat 5.7 and 5.4 ps early against p0 plus one and three UI, and sampler 2 0.5 ps early. At ss (code 24) and ff (code 17) the spread was 2.1 and 2.0 ps.

The deserialiser's divider takes p180 as its clock and p0 as its complement, so those two phases carried 48 fins of clock input that p90 and p270 did not, besides one flip-flop fewer on p90 and p180. The clock path deck, loaded as in the read path and set to each corner's code, gave the same pattern as the read decks within 0.1 ps.

Fix: the deserialiser carries a second divider clocked by p270 and p90, running with its outputs on wires alone, and a flip-flop each on p90 and p180, so every phase sees the same load. In the clock path deck the phases then stood as follows, against p0 plus a whole number of UI.

| corner, code | p90 before | p270 before | p90 after | p180 after | p270 after |
|---|---|---|---|---|---|
| tt, 4 | -5.60 ps | -5.40 ps | -2.00 ps | -0.15 ps | -2.11 ps |
| ff, 17 | -1.96 ps | -1.62 ps | +1.23 ps | -0.10 ps | +1.31 ps |
| ss, 24 | -2.11 ps | -1.54 ps | +2.65 ps | -0.17 ps | +2.86 ps |

What is left is the quadrature of the strobe clocks as the mixers see it. It puts p90 and p270 about 2 ps early at the low codes of a quadrant and up to 3 ps late at its high codes, which the uneven load used to hide at ss and ff. It stays inside the divider's 3 ps budget, but at ss it brings the spread close to its row. With the fix the ss lane (code 22) read a spread of 2.82 ps and the tt lane (code 2) 2.20 ps.
