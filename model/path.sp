* path.sp   PWM path delays on a triangle at the measured ramp slopes

.include $HEADER
.include $NETLIST
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0          dc {vdd}
x_iref    iref 0         iref_bench
r_en      en_source en   1k
v_en      en_source 0    pulse(0 {vdd} 20n 5n 5n 10u 20u)
r_vc      vc_source vc   2k
c_vc      vc 0           2p
v_vc      vc_source 0    dc $LEVEL

* HYST pulses once to set ARMED, then stays low
v_hyst    hyst_source 0  pulse(0 {vdd} 60n 2n 2n 40n 10u)
r_hyst    hyst_source hyst  1k

* triangle from the valley to the peak at the rise and fall slopes, through
* 50 ohm as in the delay bench
v_ramp    ramp_source 0  pwl($RAMP_PWL)
r_ramp    ramp_source ramp  50

* ------------------------------------------------------------------
* Mirror for the comparator bias, its other outputs into their own cells
* ------------------------------------------------------------------
x_mirror  vdd iref ramp_out ith ipwm ib2 isnk 0 pbias vcasp  ramp_mirror
v_out     ramp_out 0     dc $LEVEL
x_reset   ramp_out 0 isnk 0                      ramp_reset
x_hyst    vdd ramp_out ramp_out ith hyst_out 0   hyst_comparator

* ------------------------------------------------------------------
* PWM path into the gate-driver load
* ------------------------------------------------------------------
x_compare vdd ramp vc ipwm ib2 cmp 0             pwm_comparator
r_sok     vdd sok        1k
x_ctrl    vdd en sok hyst cmp reset selh sell gate en_int 0  pwm_ctrl
x_limit   vdd pbias vcasp gate hyst en_int limited 0  pulse_limit
x_buffer  vdd limited en_int pwm 0               output_buffer
x_load    pwm 0                                  pwm_load

.control
set num_threads=1
save v(ramp) v(vc) v(cmp) v(pwm) v(vdd)
tran 0.05n $STOP 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata path.txt v(ramp) v(vc) v(cmp) v(pwm) v(vdd)
.endc
.end
