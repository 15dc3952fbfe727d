# upper band with forced gaps of 22 and 29 ns and a lower-band train
# with pulses of 24 and 31 ns, each alternating; the test also runs them
# in the reversed order

[input]
duration = 3400.0
enable   = 50.0
hyst     = [600.0, 1100.0, 1600.0, 2100.0, 2600.0, 3100.0]
gaps     = [22.0, 29.0]
pulses   = [24.0, 31.0]

[expect]
min_low_ns  = 22.0
min_high_ns = 24.0
