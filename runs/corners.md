| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switching frequency at VC = 0.75 V, extracted core, transistors | at least 1.7, at most 2.3 | 2.2235 | MHz | fast_cold | 1.7922 | 2.2235 | met on the schematic |
| largest duty deviation from the best-fit line over the levels whose duty lies within 10 to 90 %, extracted core, transistors | at most 1 | 0.21723 | % of period | slow_hot | 0.087518 | 0.21723 | met on the schematic |
| PWM comparator delay into its next stage, input stepped from -100 mV to +10 mV and in mirror image, timed from the zero crossing at its gates, extracted, transistors | at most 20 | 14.869 | ns | fast_hot vcm=0.39 | 12.337 | 14.869 | met on the schematic |
| EN rising to the end of the first ramp that starts from the valley, supply settled, transistors | at most 2 | 1.084 | us | slow_hot | 0.88212 | 1.084 | met on the schematic |
| average supply current, output loaded, transistors | at most 0.26 | 0.13235 | mA | tt | 0.13235 | 0.13235 | met on the schematic |
| stretch goal for the duty deviation at the worst corner | at most 0.5 | 0.21723 | % of period | slow_hot | 0.087518 | 0.21723 | met on the schematic (stretch) |
| duty at VC = 0.75 V, whole generator as transistors, typical | at least 45, at most 55 | 52.002 | % | tt | 52.002 | 52.002 | met on the schematic |
| duty at VC = 0.75 V, whole generator as transistors, every corner | at least 45, at most 55 | 52.35 | % | fast_hot | 51.816 | 52.35 | met on the schematic |
| RAMP, HYST, CMP and PWM low while EN is low, before the first enable and after a disable | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| no PWM pulse when enabled with VC = 0.20 V, below the valley | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| no PWM pulse from a 10 ns EN glitch | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SELL rises no later than RESET at every ramp peak | at least 0 | 0.32971 | ns | fast_cold | 0.32971 | 0.60383 | met on the schematic |
