# same loop as generator_nominal at VC = 0.45 V
# duty = (0.45 - 0.2784) / 0.9336 = 18.381 %

[input]
duration = 3.2e-6
enable   = [[0.0, 0], [50e-9, 1]]
control  = [[0.0, 0.45]]

[expect]
freq_mhz = 1.92802
duty_pct = 18.381
