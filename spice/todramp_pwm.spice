* ------------------------------------------------------------------
* todramp_pwm.spice   top level of the ramp PWM generator
* ------------------------------------------------------------------

.subckt todramp_pwm VDD IREF VREF VC EN PWM VSS

* ramp path
x_mirror   VDD IREF RAMP ITH IPWM IB2 ISNK VSS  ramp_mirror
x_cap      RAMP VSS                             ramp_cap
x_reset    RAMP RESET ISNK VSS                  ramp_reset

* tap-selected thresholds
x_string   VREF VL VSS                          threshold_string
x_tap      VREF VL SELH SELL VTH VSS            tap_select
x_hyst     VDD RAMP VTH ITH HYST VSS            hyst_comparator

* PWM path
x_compare  VDD RAMP VC IPWM IB2 CMP VSS         pwm_comparator
x_ctrl     VDD EN HYST CMP RESET SELH SELL GATE VSS  pwm_ctrl
x_buffer   VDD GATE PWM VSS                     output_buffer

.ends todramp_pwm
