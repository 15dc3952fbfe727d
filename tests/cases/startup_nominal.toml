# schedule of benches/startup.sp on the ideal loop of generator_nominal
# first ramp = 1.212 / s + 0.9336 / (3 s) + 0.9336 / s = 1.02367 us
# first pulse = (0.75 - 0.2784) / (3 s) + (0.75 - 0.2784) / s = 262.0 ns

[input]
duration = 6.8e-6
enable   = [[0.0, 0], [0.3e-6, 1], [2.8e-6, 0], [3.4e-6, 1], [5.4e-6, 0], [5.8e-6, 1], [5.81e-6, 0]]
control  = [[0.0, 0.75], [3.0e-6, 0.20], [5.5e-6, 0.75]]

[expect]
first_ramp_us  = 1.02367
first_pulse_ns = 262.0
enable_faults  = 0
low_vc_pulses  = 0
glitch_pulses  = 0
