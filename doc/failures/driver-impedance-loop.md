# Driver impedance loop too slow

The first driver bench ran one operating point for every pull-up and pull-down code, 128 in all. At tt it took 4 min 21 s of CPU (`signoff sim signoff/kayem.toml driver --corner tt`). Every ASAP7 operating point falls back to dynamic gmin stepping, even for a chain of two inverters, and with the ZQ replica in the same deck each point cost about 1.9 s.

The bench now holds the pad at VDDQ/2 with a 1 milliohm termination, so the legs do not interact. It runs one point with every leg off and one with each leg on, and adds the leg currents for each code. That is 14 points instead of 128, and the whole bench takes about 60 s a corner. Direct points on a copy of the ff deck agree with the sum to the printed digits for the code 32 pull-up and the code 63 pull-down (40.2111 and 20.8619 ohm).
