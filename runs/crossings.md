# Range crossings

Each block's shortest bench at the crossings of benches/crossings.toml (make crossings).
Rows are judged against the limits of signoff/todramp_pwm.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switching frequency at VC = 0.75 V, extracted core, transistors | at least 1.7, at most 2.3 | 1.7782 | MHz | ff_hot_low_wcs | 1.7782 | 2.1714 | met on the schematic |
| PWM comparator delay into its next stage, input stepped from -100 mV to +10 mV and in mirror image, timed from the zero crossing at its gates, extracted, transistors | at most 20 | 13.675 | ns | ss_hot_bcs vcm=0.39 | 11.032 | 13.675 | met on the schematic |
| EN rising to the end of the first ramp that starts from the valley, supply settled, transistors | at most 2 | 1.0943 | us | ff_hot_low_wcs | 0.89989 | 1.0943 | met on the schematic |
| average supply current, output loaded, transistors | at most 0.26 | 0.16222 | mA | ff_cold_high_wcs | 0.15254 | 0.16222 | met on the schematic |
| duty at VC = 0.75 V, whole generator as transistors, typical | at least 45, at most 55 | 52.604 | % | ss_hot_bcs | 51.898 | 52.604 | met on the schematic |
| duty at VC = 0.75 V, whole generator as transistors, every corner | at least 45, at most 55 | 52.604 | % | ss_hot_bcs | 51.898 | 52.604 | met on the schematic |
| RAMP, HYST, CMP and PWM low while EN is low, before the first enable and after a disable | at most 0 | 0 |  | ss_cold_bcs | 0 | 0 | met on the schematic |
| no PWM pulse when enabled with VC = 0.20 V, below the valley | at most 0 | 0 |  | ss_cold_bcs | 0 | 0 | met on the schematic |
| no PWM pulse from a 10 ns EN glitch | at most 0 | 0 |  | ss_cold_bcs | 0 | 0 | met on the schematic |
| SELL rises no later than RESET at every ramp peak | at least 0 | 0.32727 | ns | ff_cold_high_wcs | 0.32727 | 0.574 | met on the schematic |

Every line that the benches printed:

```
generator ss_cold_bcs: period_ns=460.54, freq_mhz=2.1714, duty_pct=52.116, idd_ma=0.1528, t1_ns=4.7634, t2_ns=3.3372, k=3.899, peak_v=1.2122, valley_v=0.26146, select_lead_ns=0.43153, shortest_high_ns=240.01, shortest_low_ns=220.53
generator ss_hot_bcs: period_ns=470.56, freq_mhz=2.1251, duty_pct=52.604, idd_ma=0.15254, t1_ns=5.8545, t2_ns=4.3667, k=3.9168, peak_v=1.2163, valley_v=0.25313, select_lead_ns=0.574, shortest_high_ns=247.53, shortest_low_ns=223.03
generator ff_hot_low_bcs: period_ns=468.66, freq_mhz=2.1337, duty_pct=52.531, idd_ma=0.15555, t1_ns=5.868, t2_ns=4.1204, k=3.9347, peak_v=1.2159, valley_v=0.25594, select_lead_ns=0.47053, shortest_high_ns=246.19, shortest_low_ns=222.47
generator ff_hot_low_wcs: period_ns=562.36, freq_mhz=1.7782, duty_pct=52.288, idd_ma=0.15516, t1_ns=6.3346, t2_ns=4.2747, k=3.9492, peak_v=1.2144, valley_v=0.26208, select_lead_ns=0.47789, shortest_high_ns=294.04, shortest_low_ns=268.31
generator ff_cold_high_wcs: period_ns=549.68, freq_mhz=1.8192, duty_pct=51.898, idd_ma=0.16222, t1_ns=5.6147, t2_ns=3.0304, k=3.9376, peak_v=1.2118, valley_v=0.27107, select_lead_ns=0.32727, shortest_high_ns=285.27, shortest_low_ns=264.41
delay ss_cold_bcs vcm=0.39: delay_ns=12.051, rise_delay_ns=12.051, fall_delay_ns=10.413
delay ss_cold_bcs vcm=1.11: delay_ns=11.863, rise_delay_ns=11.863, fall_delay_ns=10.357
delay ss_hot_bcs vcm=0.39: delay_ns=13.675, rise_delay_ns=13.675, fall_delay_ns=12.499
delay ss_hot_bcs vcm=1.11: delay_ns=13.484, rise_delay_ns=13.484, fall_delay_ns=12.458
delay ff_hot_low_bcs vcm=0.39: delay_ns=12.242, rise_delay_ns=12.242, fall_delay_ns=11.683
delay ff_hot_low_bcs vcm=1.11: delay_ns=12.139, rise_delay_ns=12.139, fall_delay_ns=11.714
delay ff_hot_low_wcs vcm=0.39: delay_ns=11.715, rise_delay_ns=11.715, fall_delay_ns=11.324
delay ff_hot_low_wcs vcm=1.11: delay_ns=13.079, rise_delay_ns=13.079, fall_delay_ns=12.936
delay ff_cold_high_wcs vcm=0.39: delay_ns=11.032, rise_delay_ns=11.032, fall_delay_ns=10.346
delay ff_cold_high_wcs vcm=1.11: delay_ns=11.448, rise_delay_ns=11.448, fall_delay_ns=10.78
startup ss_cold_bcs: first_ramp_us=0.89989, first_pulse_ns=240.02, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ss_hot_bcs: first_ramp_us=0.91191, first_pulse_ns=247.53, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ff_hot_low_bcs: first_ramp_us=0.91026, first_pulse_ns=246.19, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ff_hot_low_wcs: first_ramp_us=1.0943, first_pulse_ns=294.05, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
startup ff_cold_high_wcs: first_ramp_us=1.0787, first_pulse_ns=285.29, enable_faults=0, low_vc_pulses=0, glitch_pulses=0
offset ss_cold_bcs: vos_mv=0.026215
offset ss_hot_bcs: vos_mv=0.060331
offset ff_hot_low_bcs: vos_mv=0.071401
offset ff_hot_low_wcs: vos_mv=0.055351
offset ff_cold_high_wcs: vos_mv=0.035181
row frequency, met on the schematic: 1.77823 MHz (at least 1.7, at most 2.3) at ff_hot_low_wcs; 5 values from 1.7782 to 2.1714
row pwm_delay, met on the schematic: 13.6749 ns (at most 20) at ss_hot_bcs vcm=0.39; 10 values from 11.032 to 13.675
row first_ramp, met on the schematic: 1.0943 us (at most 2) at ff_hot_low_wcs; 5 values from 0.89989 to 1.0943
row supply_current, met on the schematic: 0.16222 mA (at most 0.26) at ff_cold_high_wcs; 5 values from 0.15254 to 0.16222
row function_typ, met on the schematic: 52.6037 % (at least 45, at most 55) at ss_hot_bcs; 5 values from 51.898 to 52.604
row function, met on the schematic: 52.6037 % (at least 45, at most 55) at ss_hot_bcs; 5 values from 51.898 to 52.604
row enable_state, met on the schematic: 0 (at most 0) at ss_cold_bcs; 5 values from 0 to 0
row low_vc_pulses, met on the schematic: 0 (at most 0) at ss_cold_bcs; 5 values from 0 to 0
row glitch_pulses, met on the schematic: 0 (at most 0) at ss_cold_bcs; 5 values from 0 to 0
row select_before_reset, met on the schematic: 0.327274 ns (at least 0) at ff_cold_high_wcs; 5 values from 0.32727 to 0.574
Not a sign-off. Schematic of ramp_mirror, ramp_reset, pwm_ctrl, ramp_cap, tap_select and 2 more; runs in build/crossings/spec
```
