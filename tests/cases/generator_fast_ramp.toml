# s = 3.0 mV/ns and k = 3, VC = 0.9 V
# peak = 1.2 + 3e6 * 5e-9 = 1.215 V, valley = 0.3 - 2 * 3e6 * 3e-9 = 0.282 V
# T = 3 * 0.933 / (2 * 3e6) = 466.5 ns, duty = (0.9 - 0.282) / 0.933 = 66.238 %

[input]
duration = 3.0e-6
enable   = [[0.0, 0], [50e-9, 1]]
control  = [[0.0, 0.9]]
slope    = 3.0e6
ratio    = 3.0
supply   = -0.21e-3

[expect]
freq_mhz = 2.14362
duty_pct = 66.238
idd_ma   = 0.21
k        = 3.0
peak_v   = 1.215
valley_v = 0.282
