# supply ramp of benches/powerup.sp with PWM following VDD while high
# VDD is within 1 % of 3.3 V from 9.9 us, so the pulse at 10.2 us is late
# highest level before settling = 3.3 * 9.8 / 10 = 3.234 V

[input]
duration = 12.0e-6
ramp     = 10.0e-6
vdd      = 3.3
pulses   = [[3.0e-6, 4.8e-6], [6.0e-6, 6.3e-6], [9.7e-6, 9.8e-6], [10.2e-6, 10.45e-6], [10.7e-6, 10.95e-6]]

[expect]
powerup_pulses   = 3
longest_pulse_ns = 1800.0
highest_pwm_v    = 3.234
