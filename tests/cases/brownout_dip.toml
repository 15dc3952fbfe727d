# running at 3.3 V with 250 ns pulses every 500 ns, VDD down to 2.2 V at
# 1 V/us from 3.0 us, held until 9.1 us, and back at 1 V/us by 10.2 us
# VDD passes 2.4 V at 3.9 us, so PWM must be low from 4.4 us until VDD is
# back above 2.6 V at 9.5 us
# SOK falls at 2.55 V (3.75 us) and rises at 2.75 V (9.65 us)

[input]
duration  = 13.0e-6
vdd       = 3.3
dip_start = 3.0e-6
dip_low   = 2.2
dip_hold  = 5.0e-6
sok_fall  = 2.55
sok_rise  = 2.75
pulses    = [[1.0e-6, 1.25e-6], [1.5e-6, 1.75e-6], [2.0e-6, 2.25e-6], [2.5e-6, 2.75e-6],
             [10.8e-6, 11.1e-6], [11.3e-6, 11.55e-6], [11.8e-6, 12.05e-6]]

[expect]
brownout_pulses      = 0
recovery_pulse_ns    = 300.0
recovery_pulse_ratio = 1.2
settled_on_ns        = 250.0
sok_fall_v           = 2.55
sok_rise_v           = 2.75
