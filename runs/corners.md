| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switching frequency at VC = 0.75 V, extracted core, transistors | at least 1.7, at most 2.3 | 1.7692 | MHz | slow_hot | 1.7692 | 2.2001 | met on the schematic |
| largest duty deviation from the best-fit line over the levels whose duty lies within 10 to 90 %, extracted core, transistors | at most 1 | 0.30602 | % of period | slow_hot | 0.1595 | 0.30602 | met on the schematic |
| PWM comparator delay into its next stage, input stepped from -100 mV to +10 mV and in mirror image, timed from the zero crossing at its gates, extracted, transistors | at most 20 | 13.671 | ns | slow_hot vcm=1.11 | 10.745 | 13.671 | met on the schematic |
| EN rising to the end of the first ramp that starts from the valley, supply settled, transistors | at most 2 | 1.0973 | us | slow_hot | 0.89053 | 1.0973 | met on the schematic |
| average supply current, output loaded, transistors | at most 0.26 | 0.1574 | mA | tt | 0.1574 | 0.1574 | met on the schematic |
| stretch goal for the duty deviation at the worst corner | at most 0.5 | 0.30602 | % of period | slow_hot | 0.1595 | 0.30602 | met on the schematic (stretch) |
| duty at VC = 0.75 V, whole generator as transistors, typical | at least 45, at most 55 | 52.14 | % | tt | 52.14 | 52.14 | met on the schematic |
| duty at VC = 0.75 V, whole generator as transistors, every corner | at least 45, at most 55 | 52.364 | % | fast_hot | 51.81 | 52.364 | met on the schematic |
| RAMP, HYST, CMP and PWM low while EN is low, before the first enable and after a disable | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| no PWM pulse when enabled with VC = 0.20 V, below the valley | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| no PWM pulse from a 10 ns EN glitch | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SELL rises no later than RESET at every ramp peak | at least 0 | 0.31823 | ns | fast_cold | 0.31823 | 0.57921 | met on the schematic |
