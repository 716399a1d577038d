# Lane bring-up

We closed the read and write lane on behavioural cells first and then swapped the cells back to
transistors a few at a time, keeping the lane closed at each step. Every run below is
`make lane-behavioural TRANSISTORS="..."` at the typical corner, which runs the lane bench on the
cells of `circuits/behavioural/` except those named, with ideal block figures in place of the
characterisation (so energy is not measured and the model's code search sees nominal tables).
The figures are from the schematic, with behavioural cells where the step says so.

| step | cells on transistors | read errors / bits | read eye (mV, UI) | sampling margin (ps) | write errors / bits | write eye at DRAM pad (mV, UI) |
|---|---|---|---|---|---|---|
| 1 | none | 0 / 544 | 154.8, 0.695 | 18.7 | 0 / 524 | 189.8, 0.836 |
| 2 | pad, driver_leg | 0 / 544 | 152.7, 0.707 | 19.7 | 0 / 523 | 170.2, 0.648 |
| 3 | and bias, preamp, vref_dac | 0 / 544 | 169.7, 0.773 | 7.2 | 0 / 523 | 170.2, 0.648 |
| 4 | and clock_receiver, divider | 0 / 544 | 169.7, 0.773 | 14.8 | 0 / 523 | 144.4, 0.438 |
| 5 | and flip_flop, serialiser_mux, quadrant_mux, interpolator_mixer | not finished | | | | |

At each step the monitor at the trained centre agreed with data sampler 0 on every cycle
(monitor_count_difference = 0), and at the top threshold code it disagreed on 15 to 17 of 34
cycles.

Step 5 did not finish. The read deck, now about 1,000 transistors on 44 ns at a 1 ps step, ran
into the bench's 30-minute limit (see `doc/failures/lane-read-deck-time.md`). The lane then went to
a 2 ps step and a 90-minute limit, and the next run was the whole lane on transistors with
characterisation, whose figures are in the README.

Two behavioural cells were wrong at first and were corrected before step 1 was recorded:

- The behavioural divider gave q a quarter period ahead of i, so the four samplers took their
  bits in reverse order within each 3.2 GHz cycle and 203 of 544 read bits failed, while every
  sampler's own stream was correct. q is now the inverted master, a quarter period after i, as
  in the transistor divider.
- The behavioural threshold DAC and sampler used the opposite sign to the transistor cells, which
  would have inverted the threshold whenever one was mixed with the other.
