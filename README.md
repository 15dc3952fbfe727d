<!-- ------------------------------------------------------------------
     README.md   todramp-pwm ramp-comparison PWM generator
     ------------------------------------------------------------------ -->

# todramp-pwm

todramp-pwm is a ramp-comparison PWM generator for an industrial buck controller on
IHP SG13G2. A control voltage VC sets the duty of a 2.0 MHz gate command, linearly from
10 to 90 %, over -40 to 125 C and a 3.0 to 3.6 V supply. Every device is an sg13_hv MOS,
a cap_cmim capacitor or an rppd resistor, and nothing is trimmed.

## 1 Design

The IREF pin is the source of an NMOS common-gate input whose gate sits two NMOS diode
drops above VSS, so the pin stays near 0.6 to 0.8 V whatever VDD and VREF do and its
capacitance sees no supply slew. While the bias is off, an NMOS follower charges that
gate from VDD, so the input starts with a sink that cannot pull the pin below VSS, and
the running bias turns the follower off. The input passes the pin current into a cascoded PMOS
diode whose gate line PBIAS carries only static copies. A cascoded PMOS mirror copies
the 10 uA reference into the ramp capacitor CR. A hysteretic comparator compares the
ramp with one tap of an rppd string fed from the 1.2 V reference, and its output
selects the other tap and starts a current-limited 4:1 sink. The thresholds are
therefore VREF and VREF/4, so the ramp amplitude follows VREF alone, and the
comparator offset moves both thresholds together. A two-stage
PWM comparator compares the ramp with VC, and an inverter chain drives the gate-driver
input. An arming latch in the control logic starts the first pulse on the first falling
ramp after enable, so an EN glitch or a VC below the valley gives no pulse.

A supervision cell, supply_ok, gives SOK, which is high only while VDD is above an
undervoltage threshold with hysteresis (ratiometric to VREF through an rppd divider),
VREF is above about 0.9 V, and the IREF copy is above a current that the cell sets
itself from an rppd string, so the check does not depend on VREF. Every detector node
has a weak pull toward not good that needs neither reference. One exception is known:
early in a slow power-up, while VDD is still far below the undervoltage threshold, SOK
can pulse high briefly as the bias starts. PWM stays low. On a slow fade SOK falls at
43.6 to 53.8 % of the nominal IREF over the five corners (row iref_trip_pct, signoff sim
signoff/todramp_pwm.toml iref_fade, schematic cells with the drawn core extracted).
The control logic runs from the internal enable EN_INT = EN and SOK, so a supply dip,
a lost reference or a power-up with EN tied to VDD all act like EN held low. A
pulse stage, pulse_limit, between the control logic and the output buffer stretches
every PWM pulse and every gap to at least 20 ns from their own edges and forces a gap
at each ramp peak, so the duty stays below 97 % and no runt reaches the gate driver
while EN and SOK stay high. Its timer currents are steered between their timing
capacitors and a dump and never stop, so no switched drain moves on the PBIAS line.
EN_INT acts again at the buffer input, after that stage. A fall of EN or SOK therefore
ends PWM at once, and a pulse under way can be cut shorter than 20 ns.

```
  IREF --> ramp_mirror (common-gate input, PBIAS, VCASP)
                         |
                         +-- 10 uA ------------------+----------------- RAMP
                         +-- tail and bias copies    |                    |
                         +-- sink reference --> ramp_reset (4:1, RESET)   |
                                                     |                    |
                                               ramp_cap (CR)              |
  VREF --> threshold_string --VREF, VL--> tap_select --VTH--> hyst_comparator --HYST--+
                                              ^ SELH, SELL                            |
                                              +-------------- pwm_ctrl <--------------+
  EN ---------------------------------------------------------^   ^   ^   | GATE, EN_INT
  VDD, VREF, PBIAS --> supply_ok --SOK (pin)----------------------+   |   |
  VC --> pwm_comparator (RAMP against VC) --CMP--------------------+   +--> pulse_limit --> output_buffer --> PWM
```

The ports of todramp_pwm are listed below.

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IREF | current input | 10 uA drawn out of the pin, pin held at 0.56 to 0.79 V by the IP, so the external sink must keep its current down to 0.5 V. The source and its wiring may add at most 5 pF at the pin |
| VREF | input | 1.2 V, loaded by about 10 uA |
| VC | input | about 0.35 to 1.12 V for 10 to 90 % duty at typical, a MOS gate |
| EN | input | CMOS at VDD, active high |
| PWM | output | rail to rail, high turns the external switch on |
| SOK | output | CMOS at VDD, high while the supervision allows switching |

### 1.1 Control logic

The control logic pwm_ctrl is combinational apart from ARMED, which is set by the
first rising edge of HYST after enable and cleared while EN_INT is low. EN_INT is EN
and SOK, and is also an output, for pulse_limit and the output buffer. The outputs for
each input state are listed below (x means either level).

| EN_INT | HYST | CMP | ARMED | RESET | SELH | SELL | GATE |
|---|---|---|---|---|---|---|---|
| 0 | x | x | cleared to 0 | 1 | 1 | 0 | 0 |
| 1 | 0 | x | 0, before the first HYST rise | 0 | 1 | 0 | 0 |
| 1 | 0 | 0 | 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | set to 1 by the HYST rise | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | set to 1 by the HYST rise | 1 | 0 | 1 | 0 |

In the transistor cell ARMED is a set-reset latch set while HYST is high, whereas the
RTL (rtl/pwm_ctrl.sv) sets a flop on the rising edge of HYST. The two agree in every
sequence in which HYST is low at enable, and it always is, because the ramp is held at
ground while EN_INT is low. The stock OpenROAD flow (make flow) proves the RTL and its
timing with the kit's 1.2 V standard cells, while the IP itself uses the sg13_hv gates
of the pwm_ctrl leaf cell.

## 2 Results

The whole generator runs with every block as transistors. The PWM comparator and the
threshold string are drawn and simulated from their extracted layouts (capacitance only),
and the other cells are simulated as schematics with their estimated wire loads. The
table gives the worst value over the five corners of signoff/todramp_pwm.limits.toml, or
over the 40 fixed-seed mismatch samples at typical, from the runs that it names. Corner
figures are recorded in runs/corners.md and runs/corners_ramp.txt, mismatch figures in
runs/mismatch.md. Those records predate the fixed-voltage IREF input. The rows below
come from signoff run signoff/todramp_pwm.toml and signoff/core.toml in the clean-clone
run of make check at e2e6c7d, with the drawn core extracted and the other cells as
schematics (the drawn cells alone for the two core rows).

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| Frequency at VC = 0.75 V | 1.7 to 2.3 MHz | 1.775 to 2.198 MHz | slow_hot, fast_cold | make check, e2e6c7d, extracted core |
| Duty at VC = 0.75 V | 45 to 55 % | 51.85 to 52.41 % | fast_cold, fast_hot | make check, e2e6c7d, extracted core |
| Duty deviation from best-fit line | 1 % of period | 0.30 % | slow_hot | make check, e2e6c7d, extracted core |
| PWM comparator offset sigma at VC = 0.75 V | 2 mV | 1.22 mV | tt, 40 samples | make check, e2e6c7d, extracted core |
| PWM comparator offset sigma at VC = 0.39 V and 1.11 V | 2 mV | 1.22 mV | tt, 40 samples | make check, e2e6c7d, extracted core |
| Ramp amplitude sigma/mean, ramp loop deck | 1 % | 0.29 % | tt, 40 samples | make check, e2e6c7d, extracted core |
| PWM comparator delay, in the generator | 20 ns | 13.7 ns | slow_hot, VC = 1.11 V | make check, e2e6c7d, extracted comparator |
| PWM comparator delay, drawn cell alone | 20 ns | 14.0 ns | slow_hot, VC = 1.11 V | make check, e2e6c7d, core, extracted |
| Threshold string span sigma/mean | 1 % | 0.052 % | tt, 40 samples | make check, e2e6c7d, core, extracted |
| First full ramp after enable | 2 us | 1.09 us | slow_hot | make check, e2e6c7d, extracted core, five corners |
| Supply current, with supply_ok and pulse_limit | 0.26 mA | 0.190 mA | tt | make check, e2e6c7d, extracted core |

The duty deviation also meets the stretch goal of 0.5 % of the period. The reset charge
step at the ramp peak lies within -3.2 to +2.6 mV over the corners (runs/corners_ramp.txt).
Each block's shortest bench was also run at five crossings of the ranges beyond the
corners (make crossings, runs/crossings.md), where every row holds.

The drawn cells and their areas, from make core, are listed below. Both pass the kit's
DRC with no violation and match their schematics in LVS. The picture doc/layout_core.png
(make plot) shows them at the same scale.

| Cell | Area | Matching structure |
|---|---|---|
| pwm_comparator | 4095.5 um2 | eight 12/1 um pair units in ABBA over BAAB with row-end dummies, loads as four interdigitated rppd segments a side with two dummies |
| threshold_string | 1550.6 um2 | eight equal rppd segments in the order U U L U U L U U, so the 1:3 ratio is common centroid, with a dummy at each end |

The measured transfer curve at typical is in runs/sweep_tt.txt (make sweep, schematic
cells with the drawn core extracted, run again with the settings of section 3.1). A VC
between a threshold and the ramp peak or valley (about 0.26 to 0.30 V and 1.20 to
1.215 V at typical) gives pulses or gaps that pulse_limit stretches to its minimum: in
that run VC = 0.28 V gives 32.5 ns pulses (6.46 % duty) and VC = 1.205 V gives 32.2 ns
gaps (93.67 %). Below the valley PWM stays low, and above the peak it keeps a forced gap
of the same length in every period (93.66 % at VC = 1.3 V). The duty is therefore flat
at about 7 % from VC = 0.30 to 0.32 V and at about 93.7 % from 1.16 V up.

EN can be tied to VDD. SOK keeps PWM low until VDD has passed the rising
undervoltage threshold with both references present, and drops it again on a supply dip
or a lost reference. The supervision and pulse rows below are the worst over the five
corners (cell rows of supply_ok and pulse_limit alone, the others with the whole
generator), from the clean-clone run of make check (signoff run
signoff/todramp_pwm.toml) at e2e6c7d, with the drawn core extracted and the other cells
as schematics. make supervision writes the same rows into runs/supervision.md.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| UVLO rising threshold | 2.60 to 2.95 V | 2.722 to 2.723 V | every corner | make check |
| UVLO falling threshold | 2.40 V or more | 2.561 V or more | every corner | make check |
| UVLO hysteresis | 0.10 V or more | 0.161 V | slow_hot | make check |
| Rising threshold sigma, 40 samples | 15 mV | 9.91 mV | tt | make check |
| supply_ok current | 15 uA | 14.7 uA | tt | make check |
| Power-up pulses, eight cases a corner | 0 | 0 | every corner | make check |
| PWM high in a brown-out to 2.2 V | 0 | 0 | every corner | make check |
| First pulse after recovery | 20 ns to 1.2 settled on-times | 234 ns, 1.001 on-times | fast_cold, slow_hot | make check |
| Longest PWM high after a loss of VREF, IREF or both | 400 ns | 296 ns | slow_hot, IREF lost mid-rise | make check |
| PWM high 2 to 5 us after a loss | 0 ns | 0 ns | every corner | make check |
| IREF at which SOK falls, slow fade, % of nominal | 35 to 65 % | 43.6 to 53.8 % | slow_hot, fast_cold | make check |
| Shortest PWM pulse, runt cases | 20 ns or none | 31.1 ns | fast_cold, VC = 0.28 V | make check |
| Shortest PWM gap, runt cases | 20 ns | 30.7 ns | fast_cold, VC = 1.3 V | make check |
| Duty with VC above the peak | 97 % | 92.8 to 94.4 % | every corner | make check |

The datasheet (section 7 and 8) gives these rows corner by corner from the same run.

The real-number model, the control logic and its flow are judged by the rows below.
The model takes every parameter from block runs at the same corner (make model). The
model_blocks bench runs those blocks and then the model alone, and gives the model
frequency row, so a fault in a block cell moves a model figure without a run of the
whole generator. The model bench repeats the block runs and compares the model's duty
with the whole generator as transistors at five VC levels from 15 to 85 % of the ramp
span.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| Model duty against the transistors | 1 % of period | 0.34 to 0.43 % | fast_cold | make check, e2e6c7d, extracted core |
| Model frequency at the middle level | 1.7 to 2.3 MHz | 1.778 to 2.201 MHz | slow_hot, fast_cold | make check, e2e6c7d, extracted core |
| Failures of the logic bench around the model | 0 | 0 | | make logic, Icarus |
| Unknown outputs after reset with HYST and CMP unknown | 0 | 0 | | make logic, Icarus |
| Routing, antenna and DRC violations of pwm_ctrl | 0 | 0 | | make flow |
| Worst setup or hold slack of pwm_ctrl, 5 % derate | 0 ns or more | 0.156 ns, hold | slow and fast | bash flow/run.sh |

The flow runs the kit's KLayout DRC deck on the final GDS with its density rules
switched off. Those rules judge metal density over windows of up to 800 um, which a
140 um block cannot fill on its own, so they are left to the chip that holds the
block. The model's transfer curves over the whole ramp are in runs/model_transfer.md.
The duty jitter, estimated from .noise of both comparators and the ramp current at
typical, is 111 ps rms (make jitter, runs/jitter.md). It is an estimate because ngspice
has no periodic noise analysis.

The reference input and its supply rejection are judged by the rows below, from the
clean-clone make check run of e2e6c7d (signoff run signoff/todramp_pwm.toml), at the
five corners, with the drawn core extracted and the other cells as schematics.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| Duty change of any period under 100 mV peak, 2.7 MHz supply ripple | 0.5 % of period | 0.361 % | fast_cold, VC = 0.75 V | make check, e2e6c7d |
| SOK falls under that ripple | 0 | 0 | every corner | make check, e2e6c7d |
| IREF pin voltage while running, VREF at 1.2 and 0.95 V | 0.5 V or more | 0.562 V | fast_hot | make check, e2e6c7d |
| Peak gain of the input's positive loop | 0.8 | 0.313 | fast_cold | make check, e2e6c7d |
| VDD from which the ramp copy is within 2 % of its settled current, VDD from 0 V in 10 us, bench sink or NMOS-mirror sink | 2.6 V | 2.43 V | slow_hot, NMOS-mirror sink | make check, e2e6c7d |
| First full ramp after enable, VDD from 0 V in 1 us and EN 1 us after it settles, NMOS-mirror sink | 2 us | 1.10 us | slow_cold | make check, e2e6c7d |

At VREF = 0.95 V the generator does not switch at tt and the slow corners, because the
VREF presence check of supply_ok rises above that level there (up to 1.03 V at
slow_cold in the supply_ok bench of the clean-clone run of e2e6c7d), so the pin figure of that case is taken with SOK low.

The datasheet doc/datasheet.md is generated by make datasheet from the tables of the
signoff runs, with its plots from make plots.

## 3 Use

The main job and the test command are:

```
make typ      # whole generator at typical: frequency, duty and supply current
make check    # measurement tests, then signoff run on every configuration
```

make check took 41 min 7 s on 8 cores in the clean-clone run of a53d894 (45 min 43 s in
that of 13fc13a). The clean-clone runs of f60b398 and 28d5ea3 took 1 h 52 min 44 s and
1 h 46 min 10 s for the whole of .ci/run, on a machine with 8 cores where the unchanged
benches took 2.2 to 2.7 times their CPU time in the run of 13fc13a, and that of e2e6c7d
took 1 h 0 min 46 s (spec 2093 s, faults 706 s). All are over the 25 minutes that the
bench budget aims at (design note 9.5, and signoff/pending).

The other targets are listed below. Each writes its record in runs/, failures included.

| Target | What it runs |
|---|---|
| make duty VC=0.75 | period and duty at one control voltage |
| make sweep | transfer curve at typical, with the runt cases |
| make corners | generator, transfer, offset, delay and startup benches at the five corners |
| make mismatch | offset at three common modes and ramp amplitude, 40 samples at typical |
| make crossings | each block's shortest bench at the five range crossings of benches/crossings.toml |
| make supervision | supply_ok, pulse_limit, power-up, brown-out, reference loss and runt benches at every corner |
| make layout | draws the PWM comparator and the threshold string with Magic into build/layout |
| make core | layout, then signoff run signoff/core.toml (DRC, LVS, extraction, core rows), then make typ |
| make plot | doc/layout_core.png from the drawn cells |
| make model | model_blocks bench (block runs and the model alone) and model bench (the same block runs, model against the generator at five VC levels) at the five corners, then the model's transfer curves in runs/model_transfer.md |
| make logic | self-checking bench around the model and the reset test, in Icarus |
| make reset_test | the reset test alone |
| make flow | pwm_ctrl through the stock OpenROAD flow, with DRC and timing at the slow and fast corners |
| make jitter | .noise estimates of the duty jitter at typical, in runs/jitter.md |
| make timestep_stop | the kept deck of section 3.1 that stops at the default truncation tolerance, at fast_cold |
| make plots | delay bench over VC common mode, then the datasheet plots in doc/ |
| make datasheet | doc/datasheet.md from the tables of DATASHEET_RUNS (default: the signoff run folders of make check) |

The leaf cells are xschem schematics in xschem/, the top level and bench fixtures are
SPICE in spice/, and the benches are ngspice decks in benches/. The layout scripts are
in layout/. The control logic is rtl/pwm_ctrl.sv, its benches are in tb/, the model and
its block decks are in model/, and the flow script, its settings and SDC are in flow/. The measurement code is the Python package todramp, tested by pytest in
tests/.

### 3.1 Simulating the IP in a converter deck

The generator is simulated in ngspice 45 with the kit's OSDI device models. A deck that
holds it, such as a buck converter's top level, must use the settings below. They are
those of every bench of signoff/todramp_pwm.toml.

| Setting | Value | Reason |
|---|---|---|
| method | gear | the kit's models stop more often with trapezoidal integration |
| reltol | 1e-4 | |
| trtol | 3 | the step must shrink as a comparator, timer or latch begins to flip |
| step limit (last argument of tran) | 5 ns | the limit with which the set of runs below ran through |
| noopiter | set | the operating point is found by gmin stepping from the first guess |
| itl1 | 500 | |
| rshunt | 1e12 | a floating node in the extracted PWM comparator otherwise leaves a singular matrix |

The operating point needs the first guesses of the whole-generator benches (for example
benches/generator.sp): PBIAS at VDD - 1.07 V, VCASP at VDD - 1.53 V, VCG at 1.6 V,
nbias at 0.8 V, the IREF pin at 0.65 V, and the logic nodes that EN low holds
(EN_INT, GATE, LIMITED, HYST and Q low, QB high). EN should be low at t = 0.

In ngspice the kit's models are evaluated, after a rejected Newton solve, at the last
iterate of that solve, so one diverged solve ends the run with a timestep too small
(design note 9.1). The default trtol of 7 lets the step grow to the limit right up to
a flip. The power-up deck at fast_cold with VC = 0.75 V and the 10 us supply ramp then
stops at 9.52 us, with VDD at 3.43 V on its ramp and so above the rising UVLO
threshold. That case is kept as tests/cases/timestep_stop.sp, which includes the
power-up bench and changes trtol alone (make timestep_stop). With the settings above
the fixed set of runs of design note 9.2 ran through with no stop: 247 runs of the
generator or its ramp loop (every deck at every corner with its mismatch samples, two
further runt levels and 40 further VC levels at fast_cold). A step limit of 10 ns with
trtol 3 was run only on the eight decks of the search, on the cells before the wire
loads of design note 9.3, and all eight ran through.

## 4 Tools

The project needs the tools below, which .ci/run checks for or installs.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under PDK_ROOT | device models and xschem symbols |
| ngspice 45 | every simulation |
| xschem 3.4 | netlists of the leaf cells |
| Magic 8.3 | drawing of the core cells with the kit's device generators |
| KLayout 0.30 with its Python module | EXTBlock over the rppd in the GDS, and the layout picture |
| Python 3.11 with numpy, pytest, klayout and matplotlib | measurement code, its tests, the datasheet and its plots |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| OpenROAD-flow-scripts under FLOW_HOME, with Yosys 0.69 and OpenROAD | the stock flow of pwm_ctrl for ihp-sg13g2 |
| GNU make | build and run targets |
| signoff | the sign-off command, which runs DRC, LVS and extraction of the drawn cells and the benches over corners and mismatch, and holds each figure to its limit |

Only a run of signoff whose last line reads SIGNOFF PASS is signed off. While rows or
parts stand in signoff/pending the verdict is SIGNOFF OPEN.
