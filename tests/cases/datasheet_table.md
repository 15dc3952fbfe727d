| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switching frequency at VC = 0.75 V, extracted core, transistors | at least 1.7, at most 2.3 | 1.7692 | MHz | slow_hot | 1.7692 | 2.2001 | met on the schematic |
| PWM comparator delay into its next stage, input stepped from -100 mV to +10 mV and in mirror image, timed from the zero crossing at its gates, extracted, transistors | at most 20 | 13.671 | ns | slow_hot vcm=1.11 | 11.807 | 13.671 | met on the schematic |
| PWM comparator input offset, 40 fixed-seed mismatch runs at typical, extracted, transistors | at most 2 | 1.233 | mV | tt, sigma of 40 samples | 1.233 | 1.233 | met on the schematic |
| average supply current, output loaded, transistors | at most 0.26 | 0.1574 | mA | tt | 0.1574 | 0.1574 | met on the schematic |
