* ------------------------------------------------------------------
* todramp_pwm.spice   top level of the ramp PWM generator
* ------------------------------------------------------------------

.subckt todramp_pwm VDD IREF VREF VC EN PWM SOK VSS

* ramp path
x_mirror   VDD IREF RAMP ITH IPWM IB2 ISNK VSS PBIAS VCASP  ramp_mirror
x_cap      RAMP VSS                             ramp_cap
x_reset    RAMP RESET ISNK VSS                  ramp_reset

* tap-selected thresholds
x_string   VREF VL VSS                          threshold_string
x_tap      VREF VL SELH SELL VTH VSS            tap_select
x_hyst     VDD RAMP VTH ITH HYST VSS            hyst_comparator

* supervision
x_supply   VDD PBIAS VREF SOK VSS               supply_ok

* PWM path
x_compare  VDD RAMP VC IPWM IB2 CMP VSS         pwm_comparator
x_ctrl     VDD EN SOK HYST CMP RESET SELH SELL GATE EN_INT VSS  pwm_ctrl
x_limit    VDD PBIAS VCASP GATE HYST EN_INT LIMITED VSS  pulse_limit
x_buffer   VDD LIMITED EN_INT PWM VSS           output_buffer

.ends todramp_pwm
