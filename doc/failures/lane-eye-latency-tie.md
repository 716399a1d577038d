# Lane eye on a tied latency

The lane at tt (`signoff sim signoff/kayem.toml lane --corner tt`, schematic) missed model_eye_width after the read FIFO's clock load moved from rclk to rclkq. It printed an eye width of 0.613 UI and a sampling margin of 8.8 ps, against 0.793 UI and 23.0 ps in the run before the move, and the model's 0.8125 UI was then 32.5% away. The eye height was 169.30 mV against 169.31 mV.

The waveform at the sampler input is not the cause. Between the two runs the differential at the sampler input differs by 0.24 mV at most. The cause is the latency search of the read eye. It scans every whole-UI latency and keeps the one with the largest height, and each scan runs from half a UI before the bit to half a UI after it, so two neighbouring latencies see the same opening and give heights that differ only through the bits at the ends of the window (here by 0.014 mV). The earlier run kept the latency at 234.4 ps, whose scan holds the whole opening. This run kept the one at 312.5 ps, whose scan starts inside the opening and cuts it to 0.613 UI. The sampling margin is measured at the same latency and is cut the same way.

Fix: the search now keeps the latency with the widest opening, then the greatest height, and
moves the bit start within the UI so that the opening sits whole in the middle of the scan
(measure.find_bit_start, which the model's eye already used). The write eye goes through the
same search. On the tt run of the split read decks, measured again from its saved waveforms, the
read eye is 0.809 UI against the model's 0.809 UI, with a sampling margin of 23.7 ps. Tests with
an opening placed at four points of the UI are in tests/test_lane.py.

The write eye at the DRAM pad had the same fault. In the first lane it read 0.492 UI at ff against
0.871 UI at tt, while the folded waveforms of the two corners looked alike. With the search
fixed, the ff lane (`signoff sim signoff/kayem.toml lane --corner ff`, schematic) reads a write
eye of 172.0 mV and 0.832 UI and a read eye of 197.4 mV and 0.785 UI, so the circuit was not at
fault.
