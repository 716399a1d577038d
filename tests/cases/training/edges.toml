name = "edges"

[[pin]]
skew_ps = -78.0
vref_offset_mv = 45.0
expect = "trained"

[[pin]]
skew_ps = 78.0
vref_offset_mv = -45.0
expect = "trained"

[[pin]]
skew_ps = -65.0
vref_offset_mv = -45.0
expect = "trained"

[[pin]]
skew_ps = 65.0
vref_offset_mv = 45.0
expect = "trained"

[[pin]]
skew_ps = -45.0
vref_offset_mv = 45.0
expect = "trained"

[[pin]]
skew_ps = 45.0
vref_offset_mv = -45.0
expect = "trained"

[[pin]]
skew_ps = -20.0
vref_offset_mv = 0.0
expect = "trained"

[[pin]]
skew_ps = 20.0
vref_offset_mv = 0.0
expect = "trained"
