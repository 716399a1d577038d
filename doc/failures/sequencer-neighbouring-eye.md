# Sequencer trained onto the next bit's eye

The logic bench case eight_pins_in_parallel first failed on one pin. Its eye was centred at data
phase 14.5, all pins started from data phase 24, and the pin trained to phase 47 with a threshold
1.4 steps off. Against the eye centre that is 32.5 codes, one UI and half a code.

Every bit of the stream has the same eye, 32 codes apart. The bootstrap starts run from the held
phase to 28 codes after it, so starts 44 and 48 sit near the centre of the next bit's eye while
start 24 sits 10 codes off the first one. The bootstrap keeps the start with the longest run of
inside points, which was 48, and both maps centred the pin on that eye. The training rule did
what it should: sampler 0 then takes the next bit of each word, and the marker alignment moves
the pin's words by that bit along with the rest of its skew.

The case was wrong, not the logic. The bench now measures the phase error to the nearest of the
four eye centres in a turn, and the pin lands 0.5 codes from its eye. Any comparison of a trained
phase with an exhaustive eye centre must do the same.
