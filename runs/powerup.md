# Power-up with EN tied to VDD

Simulation of the powerup bench (benches/powerup.sp) with the drawn core extracted, written by make powerup.
VDD ramps from 0 to the corner's supply in 10 us with EN fed from VDD through 1 kohm.
A pulse counts when PWM rises above half the rising VDD before VDD is within 1 % of its final value.

The figures of each corner and control voltage are listed below.

| Corner | VC (V) | Pulses before VDD settles | Longest of them (ns) | Highest PWM before settling (V) |
|---|---|---|---|---|
| tt | 0.2 | 0 | 0 | 0.0043474 |
| tt | 0.75 | 9 | 268.93 | 3.2668 |
| slow_cold | 0.2 | 0 | 0 | 0.0054148 |
| slow_cold | 0.75 | 6 | 341.02 | 2.9299 |
| slow_hot | 0.2 | 0 | 0 | 0.0060575 |
| slow_hot | 0.75 | 8 | 914.5 | 2.9697 |
| fast_hot | 0.2 | 0 | 0 | 0.0056434 |
| fast_hot | 0.75 | 14 | 530.85 | 3.5446 |
| fast_cold | 0.2 | 0 | 0 | 0.0041487 |
| fast_cold | 0.75 | 11 | 223.55 | 3.5596 |
