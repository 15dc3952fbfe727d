# Range crossings

Each block's shortest bench at the crossings of benches/crossings.toml (make crossings),
with the drawn core extracted and the other cells simulated as schematics.
Rows are judged against the limits of signoff/todramp_pwm.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switching frequency at VC = 0.75 V, extracted core, transistors | at least 1.7, at most 2.3 | 1.7771 | MHz | ff_hot_low_wcs | 1.7771 | 2.1699 | met on the schematic |
| PWM comparator delay into its next stage, input stepped from -100 mV to +10 mV and in mirror image, timed from the zero crossing at its gates, extracted, transistors | at most 20 | 13.558 | ns | ss_hot_bcs vcm=1.11 | 11.173 | 13.558 | met on the schematic |
| EN rising to the end of the first ramp that starts from the valley, supply settled, transistors | at most 2 | 1.0948 | us | ff_hot_low_wcs | 0.90026 | 1.0948 | met on the schematic |
| average supply current, output loaded, transistors | at most 0.26 | 0.16218 | mA | ff_cold_high_wcs | 0.15252 | 0.16218 | met on the schematic |
| duty at VC = 0.75 V, whole generator as transistors, typical | at least 45, at most 55 | 52.574 | % | ss_hot_bcs | 51.864 | 52.574 | met on the schematic |
| duty at VC = 0.75 V, whole generator as transistors, every corner | at least 45, at most 55 | 52.574 | % | ss_hot_bcs | 51.864 | 52.574 | met on the schematic |
| RAMP, HYST, CMP and PWM low while EN is low, before the first enable and after a disable | at most 0 | 0 |  | ss_cold_bcs | 0 | 0 | met on the schematic |
| no PWM pulse when enabled with VC = 0.20 V, below the valley | at most 0 | 0 |  | ss_cold_bcs | 0 | 0 | met on the schematic |
| no PWM pulse from a 10 ns EN glitch | at most 0 | 0 |  | ss_cold_bcs | 0 | 0 | met on the schematic |
| SELL rises no later than RESET at every ramp peak | at least 0 | 0.32562 | ns | ff_cold_high_wcs | 0.32562 | 0.57028 | met on the schematic |

Every line that the benches printed:

```
generator ss_cold_bcs: period_ns=460.84, freq_mhz=2.1699, duty_pct=52.088, idd_ma=0.15277, t1_ns=4.7635, t2_ns=3.3359, k=3.899, peak_v=1.2122, valley_v=0.26132, select_lead_ns=0.4291, shortest_high_ns=240.04, shortest_low_ns=220.8
generator ss_hot_bcs: period_ns=470.87, freq_mhz=2.1237, duty_pct=52.574, idd_ma=0.15252, t1_ns=5.8545, t2_ns=4.3669, k=3.9169, peak_v=1.2163, valley_v=0.25309, select_lead_ns=0.57028, shortest_high_ns=247.55, shortest_low_ns=223.31
generator ff_hot_low_bcs: period_ns=469.04, freq_mhz=2.132, duty_pct=52.498, idd_ma=0.15552, t1_ns=5.8675, t2_ns=4.1203, k=3.9354, peak_v=1.2159, valley_v=0.25588, select_lead_ns=0.46782, shortest_high_ns=246.24, shortest_low_ns=222.81
generator ff_hot_low_wcs: period_ns=562.73, freq_mhz=1.7771, duty_pct=52.26, idd_ma=0.15514, t1_ns=6.3346, t2_ns=4.2745, k=3.9495, peak_v=1.2143, valley_v=0.26208, select_lead_ns=0.47552, shortest_high_ns=294.08, shortest_low_ns=268.64
generator ff_cold_high_wcs: period_ns=550.18, freq_mhz=1.8176, duty_pct=51.864, idd_ma=0.16218, t1_ns=5.6148, t2_ns=3.0307, k=3.9382, peak_v=1.2118, valley_v=0.27091, select_lead_ns=0.32562, shortest_high_ns=285.34, shortest_low_ns=264.83
delay ss_cold_bcs vcm=0.39: delay_ns=12.13, rise_delay_ns=12.13, fall_delay_ns=10.517
delay ss_cold_bcs vcm=1.11: delay_ns=12.114, rise_delay_ns=12.114, fall_delay_ns=10.522
delay ss_hot_bcs vcm=0.39: delay_ns=13.515, rise_delay_ns=13.515, fall_delay_ns=12.489
delay ss_hot_bcs vcm=1.11: delay_ns=13.558, rise_delay_ns=13.558, fall_delay_ns=12.539
delay ff_hot_low_bcs vcm=0.39: delay_ns=12.34, rise_delay_ns=12.34, fall_delay_ns=11.791
delay ff_hot_low_bcs vcm=1.11: delay_ns=12.443, rise_delay_ns=12.443, fall_delay_ns=11.915
delay ff_hot_low_wcs vcm=0.39: delay_ns=11.829, rise_delay_ns=11.829, fall_delay_ns=11.45
delay ff_hot_low_wcs vcm=1.11: delay_ns=13.428, rise_delay_ns=13.428, fall_delay_ns=13.192
delay ff_cold_high_wcs vcm=0.39: delay_ns=11.173, rise_delay_ns=11.173, fall_delay_ns=10.512
delay ff_cold_high_wcs vcm=1.11: delay_ns=11.604, rise_delay_ns=11.604, fall_delay_ns=10.964
startup ss_cold_bcs: first_ramp_us=0.90026, first_pulse_ns=240.06, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ss_hot_bcs: first_ramp_us=0.91234, first_pulse_ns=247.56, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ff_hot_low_bcs: first_ramp_us=0.91067, first_pulse_ns=246.22, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ff_hot_low_wcs: first_ramp_us=1.0948, first_pulse_ns=294.08, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ff_cold_high_wcs: first_ramp_us=1.0794, first_pulse_ns=285.35, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
offset ss_cold_bcs: vos_mv=0.026215
offset ss_hot_bcs: vos_mv=0.060331
offset ff_hot_low_bcs: vos_mv=0.071401
offset ff_hot_low_wcs: vos_mv=0.055352
offset ff_cold_high_wcs: vos_mv=0.035181
row frequency, met on the schematic: 1.77706 MHz (at least 1.7, at most 2.3) at ff_hot_low_wcs; 5 values from 1.7771 to 2.1699
row pwm_delay, met on the schematic: 13.5583 ns (at most 20) at ss_hot_bcs vcm=1.11; 10 values from 11.173 to 13.558
row first_ramp, met on the schematic: 1.09476 us (at most 2) at ff_hot_low_wcs; 5 values from 0.90026 to 1.0948
row supply_current, met on the schematic: 0.162179 mA (at most 0.26) at ff_cold_high_wcs; 5 values from 0.15252 to 0.16218
row function_typ, met on the schematic: 52.5738 % (at least 45, at most 55) at ss_hot_bcs; 5 values from 51.864 to 52.574
row function, met on the schematic: 52.5738 % (at least 45, at most 55) at ss_hot_bcs; 5 values from 51.864 to 52.574
row enable_state, met on the schematic: 0 (at most 0) at ss_cold_bcs; 5 values from 0 to 0
row low_vc_pulses, met on the schematic: 0 (at most 0) at ss_cold_bcs; 5 values from 0 to 0
row glitch_pulses, met on the schematic: 0 (at most 0) at ss_cold_bcs; 5 values from 0 to 0
row select_before_reset, met on the schematic: 0.325618 ns (at least 0) at ff_cold_high_wcs; 5 values from 0.32562 to 0.57028
Not a sign-off. Schematic of ramp_mirror, ramp_reset, pwm_ctrl, ramp_cap, tap_select and 2 more; runs in build/crossings/spec
```
