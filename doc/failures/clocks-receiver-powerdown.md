# Clock receiver drew current when powered down

The first clock_receiver shared one header and one footer between its two input inverters. With en low the holds set a high and b low, but a and b were still joined through the two input pmos devices and the shared header node, and likewise through the nmos side. Whenever both clock inputs sat near mid-rail the pair conducted from a to b, so the powered-down receiver drew 3.2 uA at tt with the clock running (`signoff sim signoff/kayem.toml clocks --corner tt`, first run).

We gave each input inverter its own header and footer, which leaves no path between a and b. The cross-coupled pair was then moved onto the same gated rails, because a pair on the bare supplies is stronger than the 1-fin holds and would have kept its last state. The powered-down strobe receiver, with en falling while the clock runs, now draws 59 nA at tt.
