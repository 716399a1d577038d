# Lane read eye narrowed by start-up

## What failed

The first transistor lane at tt (`make lane`) measured a read eye of 0.617 UI at the data sampler
input, while the model gave 0.8125 UI for the same bits and codes, an error of 32% against the
20% row.

## Cause

The eye was taken from 2.0 ns, and the slice had not settled by then. Measured from 3.0 ns or
later the same waveform gave 0.8125 UI and 172 mV, and each of the three parts of the read deck
on its own gave 0.81 UI. The first nanosecond after 2.0 ns alone held the narrow crossings. The
pad eye, from the same run, was 0.816 UI against the model's 0.824 UI.

## Fix

The first compared bit and the start of the eye window moved to 3.5 ns. The model also takes the
pad's real load now, the pad cell with the driver's legs on it (231 fF at tt by an ac run in the
lane's characterisation, against the pad cell's own 200 fF), with the DRAM's 200 fF at the far
end.
