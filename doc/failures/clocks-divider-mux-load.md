# Quadrature error from unequal mux loading

With four real quadrant_mux cells as its load, the first divider (4-fin latch inputs) gave a quadrature error of 5.2 ps at tt (`signoff sim signoff/kayem.toml clocks --corner tt`). The i and ib edges were late and the q and qb edges early by the same amount. The error did not change with the select codes (5.1 ps for each of the four combinations tried).

The cause is the mux itself. Its i and ib ports each reach two pass gates and its q and qb ports one, and the interpolator puts the strobe's i and ib on the i and ib ports of both of its muxes. Across the four muxes, i and ib therefore see eight pass gates and q and qb four.

We scaled the divider by three (12-fin latch inputs on 24-fin stacks) and the clock receiver with it. The error is now 1.6 ps at tt, 2.3 ps at ss and 1.2 ps at ff, at the cost of about 40 uW more in the strobe receiver. The imbalance itself stays in quadrant_mux and is better removed there, for example with a matching dummy gate on the q and qb ports.
