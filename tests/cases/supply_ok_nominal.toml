# ideal supervisor on a short schedule of benches/supply_ok.sp, SOK switching 20 ns
# after its condition changes
# sweeps at 0.1 V/us: rise = 2.72 + 0.002, fall = 2.55 - 0.002
# VREF ramp at 0.1 V/us: level 0.9 - 0.002 V
# pin current ramp at 2 uA/us: level 5.0 - 0.04 uA
# VREF cut from 1.2 V in 10 ns: below 0.9 V at 2.5 ns, SOK falls at 22.5 ns, and
# the measured level 0.898 V is passed at 2.517 ns
# pin current cut as 10 uA / (1 + t / 40 ns): half and the 5 uA level both at 40 ns
# brown-out at 1 V/us: SOK falls 20 ns after 2.55 V, 18 ns after the measured 2.548 V

[input]
rise          = 2.72
fall          = 2.55
vref_level    = 0.9
iref_level_ua = 5.0
delay         = 20e-9
supply_ua     = 12.5

[expect]
uvlo_rise_v       = 2.722
uvlo_fall_v       = 2.548
uvlo_hysteresis_v = 0.174
uvlo_rise_mv      = 2722.0
vref_ok_v         = 0.898
iref_ok_ua        = 4.96
idd_ua            = 12.5
vref_loss_ns      = 19.98
iref_loss_ns      = 20.0
brownout_ns       = 18.0
early_sok         = 0
