| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PWM comparator input offset, 40 fixed-seed mismatch runs at typical, extracted, transistors | at most 2 | 1.233 | mV | tt, sigma of 40 samples | 1.233 | 1.233 | met on the schematic |
| ramp amplitude spread, mismatch at typical, extracted string, transistors | at most 0.01 | 0.0026957 |  | tt, sigma/mean of 40 samples | 0.0026957 | 0.0026957 | met on the schematic |
| PWM comparator input offset at VC = 0.39 V, the pair's least headroom, 40 fixed-seed mismatch runs at typical | at most 2 | 1.2358 | mV | tt vcm=0.39, sigma of 40 samples | 1.2358 | 1.2358 | met on the schematic |
| PWM comparator input offset at VC = 1.11 V, 40 fixed-seed mismatch runs at typical | at most 2 | 1.2304 | mV | tt vcm=1.11, sigma of 40 samples | 1.2304 | 1.2304 | met on the schematic |
