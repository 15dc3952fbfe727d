| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PWM comparator input offset, 40 fixed-seed mismatch runs at typical, extracted, transistors | at most 2 | 1.6768 | mV | tt, sigma of 40 samples | 1.6768 | 1.6768 | met on the schematic |
| ramp amplitude spread, mismatch at typical, extracted string, transistors | at most 0.01 | 0.0016224 |  | tt, sigma/mean of 40 samples | 0.0016224 | 0.0016224 | met on the schematic |
