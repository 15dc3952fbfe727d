# VC above VH: HYST every 500 ns from 600 ns, PWM high from 605 ns and
# forced low 1 ns after each HYST rise for 27 ns
# gap 27 ns, shortest high 500 - 27 = 473 ns, duty 473 / 500 = 94.6 %

[input]
duration = 3400.0
enable   = 50.0
hyst     = [600.0, 1100.0, 1600.0, 2100.0, 2600.0, 3100.0]
pwm      = [605.0, 1101.0, 1128.0, 1601.0, 1628.0, 2101.0, 2128.0, 2601.0, 2628.0, 3101.0, 3128.0]

[expect]
min_high_ns = 473.0
min_low_ns  = 27.0
duty_pct    = 94.6
