# ideal loop, s = 2.4 mV/ns, k = 4, VH = 1.2 V, VL = 0.3 V, t1 = 5 ns, t2 = 3 ns
# peak   = VH + s t1                    = 1.2120 V
# valley = VL - (k - 1) s t2            = 0.2784 V
# T      = k (peak - valley) / ((k - 1) s) = 518.67 ns
# duty   = (VC - valley) / (peak - valley) = 50.514 %, high 262.0 ns, low 256.67 ns

[input]
duration = 3.2e-6
enable   = [[0.0, 0], [50e-9, 1]]
control  = [[0.0, 0.75]]

[expect]
period_ns        = 518.67
shortest_high_ns = 262.0
shortest_low_ns  = 256.67
freq_mhz = 1.92802
duty_pct = 50.514
idd_ma   = 0.15
t1_ns    = 5.0
t2_ns    = 3.0
k        = 4.0
peak_v   = 1.2120
valley_v = 0.2784
