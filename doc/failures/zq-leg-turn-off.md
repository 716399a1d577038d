# ZQ decisions taken before a leg had turned off

A trial of shorter slots in the zq bench's decision deck gave each code 50 ps to settle plus 8 ps for every unit of the largest leg that the code change turned off. At tt and 0 °C against 50 ohm, the chopped pass from code 37 down to 26 then reported code 31 on the wrong side of VDDQ/2, while slots of 150 ps plus 14 ps a unit, and a deck that gave every code 1 ns, reported it on the right side.

A leg turns off through its 1-fin hold device (Ngateupholdp), which charges the gate of the 448-fin pull-up of the 32-unit leg. Going from code 32 to 31 therefore leaves the replica node above its final value for hundreds of picoseconds: 245 ps after the change it still stood at 431 mV against 345 mV. The inputs of the comparator reached 0.2 mV of their final values 560 ps after the 32-unit leg turned off, 326 ps after the 16-unit leg did, and 110 to 220 ps after a change of one or two units. In the logic a code change is followed by SETTLE = 16 word clocks (20 ns), so the slow turn-off costs nothing there.

Every slot now settles for 120 ps plus 14 ps for every unit of the largest leg that turns off, or 40 ps plus the same for codes more than 5 codes from the expected crossing. With that timing the 50 ohm tables at tt agree code for code with the 1 ns deck for the pull-up in both chop states, and for the pull-down except at pull-down code 32, where the pull-down node lies within a fraction of a millivolt of VDDQ/2.
