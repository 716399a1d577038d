# Pin 5's signal sits 300 mV above Vref, so its low level never falls below the DAC's top code.
name = "never_crosses"

[[pin]]
skew_ps = -15.0
vref_offset_mv = -10.0
expect = "trained"

[[pin]]
skew_ps = 15.0
vref_offset_mv = 10.0
expect = "trained"

[[pin]]
skew_ps = -45.0
vref_offset_mv = 20.0
expect = "trained"

[[pin]]
skew_ps = 45.0
vref_offset_mv = -20.0
expect = "trained"

[[pin]]
skew_ps = -5.0
vref_offset_mv = 0.0
expect = "trained"

[[pin]]
skew_ps = 0.0
vref_offset_mv = 300.0
expect = "time_out"

[[pin]]
skew_ps = 35.0
vref_offset_mv = -35.0
expect = "trained"

[[pin]]
skew_ps = -35.0
vref_offset_mv = 35.0
expect = "trained"
