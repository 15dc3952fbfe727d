<!-- ------------------------------------------------------------------
     README.md   todramp-pwm ramp-comparison PWM generator
     ------------------------------------------------------------------ -->

# todramp-pwm

todramp-pwm is a ramp-comparison PWM generator for an industrial buck controller on
IHP SG13G2. A control voltage VC sets the duty of a 2.0 MHz gate command, linearly from
10 to 90 %, over -40 to 125 C and a 3.0 to 3.6 V supply. Every device is an sg13_hv MOS,
a cap_cmim capacitor or an rppd resistor, and nothing is trimmed.

## 1 Design

A cascoded PMOS mirror copies the 10 uA reference into the ramp capacitor CR. A
hysteretic comparator compares the ramp with one tap of an rppd string fed from the
1.2 V reference, and its output selects the other tap and starts a current-limited
4:1 sink. The thresholds are therefore VREF and VREF/4, so the ramp amplitude follows
VREF alone, and the comparator offset moves both thresholds together. A two-stage
PWM comparator compares the ramp with VC, and an inverter chain drives the gate-driver
input. An arming latch in the control logic starts the first pulse on the first falling
ramp after enable, so an EN glitch or a VC below the valley gives no pulse.

```
  IREF --> ramp_mirror --+-- 10 uA ------------------+----------------- RAMP
                         +-- tail and bias copies    |                    |
                         +-- sink reference --> ramp_reset (4:1, RESET)   |
                                                     |                    |
                                               ramp_cap (CR)              |
  VREF --> threshold_string --VREF, VL--> tap_select --VTH--> hyst_comparator --HYST--+
                                              ^ SELH, SELL                            |
                                              +-------------- pwm_ctrl <--------------+
  EN ---------------------------------------------------------^   ^   | RESET, GATE
  VC --> pwm_comparator (RAMP against VC) --CMP-------------------+   +--> output_buffer --> PWM
```

The ports of todramp_pwm are listed below.

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IREF | current input | 10 uA drawn out of the pin, pin near VDD - 1.1 V |
| VREF | input | 1.2 V, loaded by about 10 uA |
| VC | input | about 0.35 to 1.12 V for 10 to 90 % duty at typical, a MOS gate |
| EN | input | CMOS at VDD, active high |
| PWM | output | rail to rail, high turns the external switch on |

## 2 Results

The table gives the figures of the whole generator, every block as transistors, from
schematic simulations (no layout is drawn yet). Corner figures come from make corners
(runs/corners.md), mismatch figures from make mismatch (runs/mismatch.md, 40 fixed-seed
samples at typical). The worst value over the five corners is given.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| Frequency at VC = 0.75 V | 1.7 to 2.3 MHz | 1.79 to 2.22 MHz | slow_hot, fast_cold | make corners, schematic |
| Duty at VC = 0.75 V | 45 to 55 % | 51.8 to 52.4 % | every corner | make corners, schematic |
| Duty deviation from best-fit line | 1 % of period | 0.22 % | slow_hot | make corners, schematic |
| PWM comparator offset sigma | 2 mV | 1.68 mV | tt, 40 samples | make mismatch, schematic |
| Ramp amplitude sigma/mean | 1 % | 0.16 % | tt, 40 samples | make mismatch, schematic |
| PWM comparator delay | 20 ns | 14.9 ns | fast_hot | make corners, schematic |
| First full ramp after enable | 2 us | 1.08 us | slow_hot | make corners, schematic |
| Supply current | 0.26 mA | 0.132 mA | tt | make corners, schematic |

The measured transfer curve at typical is in runs/sweep_tt.txt (make sweep). A VC
between a threshold and the ramp peak or valley (about 0.26 to 0.30 V and 1.20 to
1.215 V at typical) gives runt pulses of a few ns and must be avoided. These rows still
wait for the drawn core, the real-number model and the RTL flow, and are listed in
signoff/pending.

## 3 Use

The main job and the test command are:

```
make typ      # whole generator at typical: frequency, duty and supply current
make check    # measurement tests, then signoff run on every configuration
```

Other targets are make duty VC=0.75 (period and duty at one control voltage), make
sweep (transfer curve at typical with the runt cases), make corners and make mismatch
(results in runs/). The leaf cells are xschem schematics in xschem/, the top level and
bench fixtures are SPICE in spice/, and the benches are ngspice decks in benches/. The
measurement code is the Python package todramp, tested by pytest in tests/.

## 4 Tools

The project needs the tools below, which .ci/run checks for or installs.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under PDK_ROOT | device models and xschem symbols |
| ngspice 45 | every simulation |
| xschem 3.4 | netlists of the leaf cells |
| Python 3.11 with numpy and pytest | measurement code and its tests |
| GNU make | build and run targets |
| signoff | the sign-off command, which runs the benches over corners and mismatch and holds each figure to its limit |

Only a run of signoff whose last line reads SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending the verdict is SIGNOFF OPEN.
