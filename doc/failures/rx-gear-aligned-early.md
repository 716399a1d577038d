# rx_gear: aligned rose before the words were aligned

The first rx_gear rotated each pin's words and then delayed the rotated words by whole words. When align found every marker, it set the new rotations and delays and raised aligned on the same edge. The logic bench case with pins at bit offsets of 3 to 51 bits failed: in the first cycles after aligned, pins with a delay of one to three words still carried words rotated by their old setting, and read_word matched the DRAM's words only from the fourth cycle on.

The delay line now holds the FIFO words as they came, and each pin takes two neighbouring words from it and rotates them after the delay, so a new setting acts on the next read_word in full. aligned rises one edge after the settings change, on the edge where read_word first carries them. Every case of tb/logic/test_rx_gear.py passes, and each checks every pin against the DRAM's own word from the first cycle that aligned is high.
