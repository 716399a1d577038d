# Clock path deck without the deserialiser's load

The model places each data sampler at the strobe's crossing plus clock_delay_ps, the phase table's step from code 0 to the trained code and the sampler's delay. clock_delay_ps comes from the lane's clock path deck, which loaded p0 to p270 with a StrongARM each. In the read decks of the last CI runs, p0 crossed later than the model put it, by 4.18 ps at tt (code 4), 5.88 ps at ss (code 24) and 3.35 ps at ff (code 17), the same on every cycle within 0.05 ps.

The read decks drive the deserialiser from the same phases, and its divider alone puts 48 fins of clock input on p0 and p180, with the read path's wires besides. The clock path deck had neither. Its comment named the deserialiser, but the instance was missing.

Fix: the clock path deck now carries the deserialiser and the read path's wires on the data phases. It then gave clock_delay_ps 4.11 ps later at tt, 5.45 ps later at ss and 3.44 ps later at ff, which leaves 0.07, 0.43 and -0.09 ps against the read decks. The phase table from benches/pi.sp needs no change, since the step from code 0 to the trained code agreed with the read decks to within those residuals.
