# Power-up with EN tied to VDD

Schematic simulation of the powerup bench (benches/powerup.sp), written by make powerup.
VDD ramps from 0 to the corner's supply in 10 us with EN fed from VDD through 1 kohm.
A pulse counts when PWM rises above half the rising VDD before VDD is within 1 % of its final value.

The figures of each corner and control voltage are listed below.

| Corner | VC (V) | Pulses before VDD settles | Longest of them (ns) | Highest PWM before settling (V) |
|---|---|---|---|---|
| tt | 0.2 | 0 | 0 | 0.0043095 |
| tt | 0.75 | 9 | 261.81 | 3.2669 |
| slow_cold | 0.2 | 1 | 540.66 | 1.3193 |
| slow_cold | 0.75 | 7 | 2080.9 | 2.9147 |
| slow_hot | 0.2 | 0 | 0 | 0.0061726 |
| slow_hot | 0.75 | 8 | 1584.7 | 2.9671 |
| fast_hot | 0.2 | 0 | 0 | 0.0056781 |
| fast_hot | 0.75 | 15 | 1004.7 | 3.5638 |
| fast_cold | 0.2 | 0 | 0 | 0.0041247 |
| fast_cold | 0.75 | 11 | 217.14 | 3.5255 |
