# schedule of benches/enable.sp on the ideal loop of generator_nominal

[input]
duration = 1.85e-6
enable   = [[0.0, 0], [0.4e-6, 1], [1.4e-6, 0], [1.8e-6, 1]]
control  = [[0.0, 0.75]]

[expect]
enable_faults = 0
