# schedule of benches/powerup_enable.sp on the ideal loop of generator_nominal
# VDD from 0 V to 3.3 V in 1 us, within 1 % of it from 0.99 us
# EN rises at 2.0 us, first ramp as in startup_nominal = 1.02367 us
# SOK rises at 1.5 us = 0.51 us after VDD has settled
# VDD - PBIAS = 1.07 V (1 - exp(-(t - 1.1 us) / 0.2 us)) from 1.1 us, within
# 2 % of 1.07 V from 1.1 + 0.2 ln 50 = 1.88240 us = 0.89240 us after VDD

[input]
duration = 4.5e-6
enable   = [[0.0, 0], [2.0e-6, 1]]
control  = [[0.0, 0.75]]
ramp     = 1.0e-6
sok_rise = 1.5e-6
bias     = [1.07, 1.1e-6, 0.2e-6]

[expect]
first_ramp_us     = 1.02367
sok_after_vdd_us  = 0.51
bias_after_vdd_us = 0.89240
