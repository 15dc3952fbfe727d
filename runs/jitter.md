# Duty jitter estimate

The edges of PWM move with the noise of the two comparators and of the ramp current.
ngspice has no periodic noise analysis, so each source is taken from a .noise run at its
operating point at typical (tt, 3.3 V, 27 C) and turned into time through the rising
ramp slope. Every figure below is therefore an estimate, written by make jitter from the
benches of benches/jitter.toml.

## 1 Ramp and method

The ramp figures come from the noise_ramp bench (benches/noise_ramp.sp), with the mirror,
the sink and CR simulated as schematics and the threshold string extracted.

| Figure | Value | Source |
|---|---|---|
| Rising slope | 2.620 V/us | short transient of ramp_mirror into ramp_cap, 0.5 to 1.0 V |
| Ramp current | 10.223 uA | operating point with RAMP at 0.75 V |
| Valley (VL) | 0.2995 V | operating point of the threshold string |
| Window from valley to VC = 0.75 V | 172.0 ns | valley, VC and slope |
| rppd noise against 4kTR | 1.0005 | noise_rppd bench, one comparator load bar at 1 MHz |

A comparator's input noise is integrated from 1 kHz to the -3 dB bandwidth of its first
stage, measured by an AC run at the trip point. The whole chain has a far lower small-signal
bandwidth, but the ramp crosses its linear range in picoseconds, so the first stage sets the
band that reaches the decision. The time error is sigma_t = v_noise_rms / slope.

The ramp current noise is integrated on CR over the window from the valley to the crossing
of VC, so its time error is the rms charge of the noise current over that window divided
by the ramp current. The charge weights the current spectrum from 1 kHz upwards by
(sin(pi f T) / (pi f))^2 for a window T.

## 2 Figures

The estimated edge jitter of each source, at typical, is listed below.

| Source | Simulated as | Noise | Band | sigma_t (ps) |
|---|---|---|---|---|
| PWM comparator | extracted comparator, schematic mirror | 108.2 uV rms at the input | 1 kHz to 47.5 MHz | 41.3 |
| Hysteretic comparator at VH | schematic comparator and tap switch, extracted string | 255.7 uV rms at the input | 1 kHz to 124.2 MHz | 97.6 |
| Ramp current into CR | schematic mirror and sink | 341.3 aC rms over 172 ns | 1 kHz to 10 GHz | 33.4 |
| Root sum of squares | | | | 111.1 |

The sum treats the sources as independent.

## 3 Limits of the estimate

The figures are estimates because .noise linearises each block at one operating point,
while the comparators cross their linear range within a ramp and the switches of the
generator change state every period. Noise below 1 kHz is left out, and the reference
current is noiseless apart from the 10 Mohm of the IREF bench network.
