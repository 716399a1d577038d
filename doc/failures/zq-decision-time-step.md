# ZQ decision deck stopped on a time step too small

The zq bench at ff and 0 °C (`signoff sim signoff/kayem.toml zq --corner ff`) stopped in its 100 ohm pull-up deck with "Timestep too small; time = 3.3065e-09 ... trouble with node pu0". The deck ran with a maximum step of 3 ps, because at 1 ps the decision decks cost about three times as much (65 s against 29 s for the same 44 slots at 2 ps). With 5 ps a trial deck at tt stopped in the same way.

Newton iteration failed during a rise of the comparator clock, and the same deck runs through with a maximum step of 2 ps. The script now runs a decision deck at 3 ps first and, when a run stops on a time step too small, runs it again at 2 ps and then at 1 ps under a name of its own (NAME_step2ps), so the log of the stopped run stays beside it. Any other error still fails the bench at once.
