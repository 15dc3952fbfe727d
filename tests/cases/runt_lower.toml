# VC just above the valley: one 26 ns pulse 200 ns after each HYST rise
# shortest gap 500 - 26 = 474 ns, duty 26 / 500 = 5.2 %

[input]
duration = 3400.0
enable   = 50.0
hyst     = [600.0, 1100.0, 1600.0, 2100.0, 2600.0, 3100.0]
pwm      = [800.0, 826.0, 1300.0, 1326.0, 1800.0, 1826.0, 2300.0, 2326.0, 2800.0, 2826.0, 3300.0, 3326.0]

[expect]
min_high_ns = 26.0
min_low_ns  = 474.0
duty_pct    = 5.2
