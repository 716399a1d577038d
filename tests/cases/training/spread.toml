name = "spread"

[[pin]]
skew_ps = -70.0
vref_offset_mv = 15.0
expect = "trained"

[[pin]]
skew_ps = -50.0
vref_offset_mv = -30.0
expect = "trained"

[[pin]]
skew_ps = -30.0
vref_offset_mv = 25.0
expect = "trained"

[[pin]]
skew_ps = -10.0
vref_offset_mv = -5.0
expect = "trained"

[[pin]]
skew_ps = 10.0
vref_offset_mv = 40.0
expect = "trained"

[[pin]]
skew_ps = 30.0
vref_offset_mv = -40.0
expect = "trained"

[[pin]]
skew_ps = 50.0
vref_offset_mv = 5.0
expect = "trained"

[[pin]]
skew_ps = 70.0
vref_offset_mv = -20.0
expect = "trained"
