# ideal ramp, s = 2.4 mV/ns, k = 4, VH = 1.2 V, VL = 0.3 V, t1 = 5 ns, t2 = 3 ns
# peak   = VH + s t1                       = 1.2120 V
# valley = VL - (k - 1) s t2               = 0.2784 V
# T      = k (peak - valley) / ((k - 1) s) = 518.67 ns
# levels = valley + (0.15 ... 0.85) (peak - valley)

[input]
rise_slope = 2.4e6
sink_ratio = 4.0
vh         = 1.2
vl         = 0.3
t1         = 5e-9
t2         = 3e-9
iref       = 10.2e-6
vref       = 1.2
cycles     = 4

[expect]
period_ns = 518.67
peak_v    = 1.2120
valley_v  = 0.2784
levels_v  = [0.41844, 0.58182, 0.74520, 0.90858, 1.07196]
