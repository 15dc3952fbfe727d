# two of each event with unequal answers (ns), listed in one order; the
# test also runs them reversed

[input]
rise_delay = 0.4
fall_delay = 0.5
on         = [24.0, 31.0]
off        = [22.0, 29.0]
forced     = [25.0, 28.0]
disable    = [0.3, 0.8]

[expect]
min_on_ns     = 24.0
min_off_ns    = 22.0
forced_gap_ns = 25.0
limit_rise_ns = 0.4
limit_fall_ns = 0.5
disable_ns    = 0.8
