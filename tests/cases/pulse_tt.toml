# edge times (ns) at half supply from the pulse_limit bench at tt; each
# signal starts low and toggles at every listed time

[input]
duration = 2700.0
gate     = [300.75, 500.65, 700.75, 703.63, 900.75, 1000.65, 1003.73, 1350.65, 2400.75, 2500.63]
hyst     = [1200.72, 1300.59]
en_int   = [100.76, 2600.65]
limited  = [301.14, 501.19, 701.14, 727.67, 901.14, 1001.19, 1028.32, 1201.32, 1227.88,
            1351.19, 2401.14, 2600.87]

[expect]
min_on_ns     = 26.53
min_off_ns    = 27.13
forced_gap_ns = 26.56
limit_rise_ns = 0.39
limit_fall_ns = 0.54
disable_ns    = 0.22
