# supply ramp of benches/powerup.sp with PWM and SOK following VDD while high
# VDD is within 1 % of 3.3 V from 9.9 us, and the two pulses after it set the
# settled on-time to 250 ns
# the pulses at 3.0 and 6.0 us start under 2.6 V and count; the 100 ns pulse
# at 9.7 us is shorter than 1.2 settled on-times and does not
# highest PWM while VDD is under 2.6 V = 3.3 * 6.3 / 10 = 2.079 V
# SOK rises when VDD passes 2.75 V

[input]
duration = 12.0e-6
ramp     = 10.0e-6
vdd      = 3.3
sok_rise = 2.75
pulses   = [[3.0e-6, 4.8e-6], [6.0e-6, 6.3e-6], [9.7e-6, 9.8e-6], [10.2e-6, 10.45e-6], [10.7e-6, 10.95e-6]]

[expect]
powerup_pulses   = 2
longest_pulse_ns = 1800.0
settled_on_ns    = 250.0
highest_pwm_v    = 2.079
sok_rise_v       = 2.75
