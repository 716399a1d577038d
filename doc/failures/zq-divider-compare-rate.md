# VDDQ/2 divider pumped by the zq bench's compare rate

The zq bench clocks the comparator once every 100 to 600 ps, where the logic compares once in SETTLE + RESOLVE = 19 word clocks (24 ns). Reading the divider node (xzq.half) at every decision of the tt, 0 °C decks (`signoff sim signoff/kayem.toml zq --corner tt --at temp=0`) gave 0.2 mV above VDDQ/2 after the first compare, 0.5 to 0.9 mV at the decisions around the 50 ohm crossings, and up to 1.4 mV in the 100 ohm deck.

Each compare kicks charge into the divider, which recovers with a time constant of about 275 ps (2.5 kohm and 110 fF). At the logic's rate it has recovered long before the next compare. At the bench's rate the kicks add up. The error sits on the reference side, so chopping does not remove it. It moves the pull-up crossing toward a stronger pull-up and the pull-down crossing toward a weaker pull-down, by up to 0.3 ohm (3.5 mV per ohm), or 0.6% of 50 ohm, which is small against half a code step (1.6% at tt).

We kept the bench's rate. Giving each decision near a crossing 1 ns of recovery would remove the error, but it would add about half to the bench's CPU time.
