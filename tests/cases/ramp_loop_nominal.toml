# ideal loop of generator_nominal, cut after one whole period as in the ramp loop bench
# peak      = VH + s t1                       = 1.2120 V
# valley    = VL - (k - 1) s t2               = 0.2784 V
# amplitude = peak - valley                   = 0.9336 V
# pair      = 0.9 V drain less the valley     = 0.6216 V
# HYST rises at 0.555, 1.075 and 1.594 us: the ramp from ground, then one whole period

[input]
duration = 1.7e-6
enable   = [[0.0, 0], [50e-9, 1]]
control  = [[0.0, 0.75]]
dt       = 0.02e-9

[expect]
amplitude_v       = 0.9336
reset_step_mv     = 0.0
pair_drain_gate_v = 0.6216
