# Pin 3 sits behind a pole at 1 GHz, which closes its eye.
name = "closed_eye"

[[pin]]
skew_ps = 0.0
vref_offset_mv = 0.0
expect = "trained"

[[pin]]
skew_ps = 25.0
vref_offset_mv = 10.0
expect = "trained"

[[pin]]
skew_ps = -25.0
vref_offset_mv = -10.0
expect = "trained"

[[pin]]
skew_ps = 40.0
vref_offset_mv = 20.0
expect = "time_out"
pole_ghz = 1.0

[[pin]]
skew_ps = -40.0
vref_offset_mv = -20.0
expect = "trained"

[[pin]]
skew_ps = 60.0
vref_offset_mv = 30.0
expect = "trained"

[[pin]]
skew_ps = -60.0
vref_offset_mv = -30.0
expect = "trained"

[[pin]]
skew_ps = 5.0
vref_offset_mv = 0.0
expect = "trained"
