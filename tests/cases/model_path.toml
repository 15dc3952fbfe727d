# triangle at 2.4 mV/ns up and 7.2 mV/ns down through VC = 0.75 V, with
# unequal delays so that a swapped edge shows

[input]
vc        = 0.75
cmp_rise  = 7e-9
cmp_fall  = 5e-9
out_rise  = 1.5e-9
out_fall  = 1.0e-9
