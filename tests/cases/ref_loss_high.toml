# 3.3 V supply, 250 ns pulses every 500 ns; the loss mark rises at 2.52 us
# during the pulse from 2.5 us, which SOK ends at 2.83 us (330 ns high)
# the longer pulse from 1.0 us ended before the loss and does not count

[input]
duration = 8.0e-6
vdd      = 3.3
lost_at  = 2.52e-6
sok_fall = 2.80e-6
pulses   = [[0.5e-6, 0.75e-6], [1.0e-6, 1.6e-6], [2.0e-6, 2.25e-6], [2.5e-6, 2.83e-6]]

[expect]
ref_loss_high_ns      = 330.0
ref_loss_late_high_ns = 0.0
sok_fall_ns           = 280.0
