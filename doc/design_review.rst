Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it and reported only faults they
could show. A second review of the plan and the specification added the cases S1 to S4. Each row
below is a fault that held, with its fix and the test or run that covers it. "Built" means the fix
is in the design now and its cover runs in CI; "with the logic" and "with the corners" mean the
fix is written into the part's description and the cover arrives with that part, and the item
stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - With cal set the monitor sees a DC offset, so every threshold code counts 0 or 2048. A
       "nearest 1024" trim then ties and can land 160 mV off, and a plain crossing rule leaves a
       whole step, up to 12.5 mV.
     - serious
     - Step the threshold code up from 0 until the ones count falls below 1024 at code k, and
       take the half code k - 1/2 as the trimmed zero. The map's thresholds are the DAC's own
       codes.
     - Trim cases at +4 mV, -37 mV and exactly half a step in tests/test_model.py (built, model).
       Mismatch bench row monitor_offset_trimmed and logic bench cases come with the corners and
       the logic.
   * - R2
     - Past the eye edge the monitor takes the neighbouring bit, whose PRBS7 ones count equals
       sampler 0's in 20 of 127 window positions. A silent pad reads 2048 everywhere, so the whole
       map reads inside.
     - serious
     - Count disagreements between the monitor and data sampler 0 on the same cycle, and call a
       point inside only with none. Data ones must lie in ones_band. The opening needs 3 codes by
       3 columns and may not be the whole map, else time_out with no code changed.
     - The model's map and centre rule with closed-eye and all-inside cases in
       tests/test_model.py (built, model). The lane prints monitor_count_difference at the
       centre and monitor_top_disagreements at the top code (built, transistors). Logic bench
       cases come with the logic.
   * - R3
     - An 80 mV by 0.45 UI eye at the slow corner with 30 mV of Vref offset is 3.6 to 7.2 codes
       wide at the sampler, so starts 8 codes apart miss it on 10 to 55% of pins.
     - serious
     - Eight starts 4 codes apart at three Vref codes (nominal and 6 codes either side), keeping
       the longest inside run.
     - The model's bootstrap (built, model). The model bench at every corner and the logic bench
       case come with the logic.
   * - R4
     - The replica node moves 3.5 mV per ohm, so a comparator offset of 17 to 20 mV is 10 to 12%.
       A 100 ohm reference calibrates to a 100 ohm driver with no flag.
     - serious
     - Run the search twice with the comparator's inputs swapped and average the codes. Raise
       zq_fail outside zq_window, the corner codes widened by 4.
     - The zq_replica's chopper is built. The zq bench, the mismatch bench's zq_mismatch row and
       the logic's RZQ cases of 25 and 100 ohm come with the logic and corners.
   * - R5
     - With the deserialiser on the strobe's fixed 1.6 GHz clock, some band of data codes puts
       the samplers' output change in the capture window (about 45 ps at the slow corner).
     - serious
     - Each pin's deserialiser runs on its own data interpolator's phases, the monitor is retimed
       on the 180 degree phase, and the read FIFO is written on the 1.6 GHz clock divided from
       that interpolator.
     - The deserialiser_turn bench at 16 data codes over a full turn in make check and CI, and all
       128 codes with make deserialiser-turn (built, transistors). The FIFO's write-clock case
       comes with the logic.
   * - R6
     - 508 read and 508 write bits with start-up cost about 19 CPU minutes a corner, and a fault on
       a lane row reruns all three corners.
     - serious
     - Read and write decks side by side in the lane bench, characterisation in short sweeps,
       training on the model, and faults aimed at short benches.
     - Each bench prints cpu_s, and each landing's note gives the CI wall time (built).
   * - R7
     - The eye width allowances add to 43.4 ps, leaving 0.444 UI against 0.45 UI, and a 2% duty
       error alone is 3.1 ps of I-to-Q error.
     - moderate
     - Book only channel and preamp against the eye row, measured at the sampler input. Book
       the clock terms against the PRBS rows as sampling margin, and hold the clock receiver's
       duty cycle within 1%.
     - rx_duty_pct from the clocks bench, and the lane's eye_width_ui and sampling_margin_ps
       (built, transistors). At the slow corner the eye is 0.785 UI and the sampling margin
       21.8 ps in CI.
   * - R8
     - Energy was measured on reads only, and the DRAM-end termination could share the slice's
       supply.
     - moderate
     - Measure both decks at the slice's own supply over whole PRBS7 periods, with the DRAM end
       and the neighbours on their own sources.
     - read_pj_per_bit and write_pj_per_bit from the lane, and the energy tests in
       tests/test_measure.py (built).
   * - R9
     - 14-fin sampler inputs give 3 x 6.7 mV, already over the 20 mV row, and a 50-sample sigma
       spreads about 10%.
     - moderate
     - Design the samplers to a sigma of 5.6 mV with 24 fins or more per input device, and check
       the preamp's bandwidth with five samplers as its load.
     - 24-fin inputs in circuits/strongarm.sp and preamp_f3db_ghz under five samplers from the
       frontend bench and the lane (built). sampler_offset comes with the mismatch bench.
   * - S1
     - With ISI of 80 mV x b[n] + 55 mV x (b[n-1] + b[n+1]) the eye is closed and sampler 0 puts
       out the majority of three bits. The monitor makes the same errors near zero threshold, so
       several phase columns show no disagreement and the ones count still passes ones_band.
     - serious
     - Check sampler 0's bits against the PRBS7 recurrence, which every fourth bit also obeys, at
       each bootstrap start and at the final codes. Reject starts with errors, and end in time_out
       with the codes restored if none passes.
     - The model's search applies the check, and a majority-of-three case in
       tests/test_model.py ends in time_out (built, model). The sequencer's check and its logic
       bench case come with the logic.
   * - S2
     - PRBS7 has no word boundary, so a checker seeded from the received bits accepts pins locked
       at different bit offsets, and a whole-word difference between per-pin FIFOs survives.
     - serious
     - After lock the DRAM sends a marker word on all pins at once, and each pin's stream is
       shifted across word boundaries and by whole words until every marker sits at bit 0 in the
       same word cycle.
     - rx_gear and its logic bench case with pins skewed by whole words come with the logic
       (pending).
   * - S3
     - The trim hides the preamp's offset from training, but the untrimmed data samplers still
       see it. A 15 mV preamp offset, a 20 mV sampler offset and a 6 mV trim residual put the
       decision 41 mV off an 80 mV eye's centre while every row passes.
     - serious
     - Hold the offset measured from the preamp input to each data sampler's decision, with
       mismatch in both preamp and sampler, to 20 mV at 3 sigma, and size the preamp's input pair
       and loads for it.
     - The mismatch bench's sampler_offset figure is defined that way and comes with the corners
       (pending).
   * - S4
     - No block makes the 800 MHz word clock on the write side, so a supplied clock has an
       undefined phase against the TX 1.6 GHz clock, and tx_gear can capture a mixture of two
       words at some start-up phases.
     - serious
     - Divide the TX 1.6 GHz clock by two in the tx_clock block, send that word clock to the
       controller, constrain it as a generated clock, and let tx_gear pick the half-word from the
       same divider state.
     - The divider and the wclk output are built in circuits/parent/tx_clock.sp and run in the
       lane's write deck. tx_gear, its generated-clock constraint and a logic bench case at
       several start-up phases come with the logic (pending).
