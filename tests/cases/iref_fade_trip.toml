# 3.3 V supply, 250 ns pulses every 500 ns; the sink fades from 10 uA at
# 1.5 us to 2 uA at 6.5 us, and SOK falls at 4.75 us, where it is at 4.8 uA

[input]
duration   = 7.0e-6
vdd        = 3.3
fade_start = 1.5e-6
fade_time  = 5.0e-6
sok_fall   = 4.75e-6
pulses     = [[0.5e-6, 0.75e-6], [1.0e-6, 1.25e-6], [1.5e-6, 1.75e-6], [2.0e-6, 2.25e-6]]

[expect]
iref_trip_pct = 48.0
iref_trip_ua  = 4.8
