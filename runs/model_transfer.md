# Model transfer curves

The curves come from the real-number model (model/todramp_pwm_model.sv) run by make model.
Its parameters were measured at each corner by the block runs of the model bench, with the
drawn cells extracted and the other cells simulated as schematics. The duty error compares
the model with the whole generator as transistors at five VC levels of the same bench.
VC is stepped by 5 mV from 50 mV below the valley to 50 mV above the peak, and the duty is that of the last full cycle on each step.
Below the valley PWM stays low and above the peak it stays high, and both are counted in the table.
A step within a comparator delay of a turn also leaves PWM stuck, because the ramp then stays
beyond VC for less than CMP_RISE or CMP_FALL.

The figures of each corner are listed below. Each curve is in model_transfer_CORNER.txt.

| Corner | duty_error_pct (% of period) | freq_mhz, model | freq_mhz, transistors | VC with PWM switching | Steps with PWM stuck | Failure |
|---|---|---|---|---|---|---|
| tt | 0.368 | 1.962 | 1.963 | 0.270 to 1.195 V | 14 low, 14 high | |
| slow_cold | 0.361 | 1.796 | 1.797 | 0.270 to 1.195 V | 13 low, 13 high | |
| slow_hot | 0.363 | 1.769 | 1.770 | 0.265 to 1.195 V | 14 low, 14 high | |
| fast_hot | 0.321 | 2.154 | 2.154 | 0.265 to 1.195 V | 14 low, 15 high | |
| fast_cold | 0.403 | 2.200 | 2.200 | 0.275 to 1.195 V | 13 low, 14 high | |
