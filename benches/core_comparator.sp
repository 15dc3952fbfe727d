* core_comparator.sp   drawn PWM comparator delay, 100 mV to 10 mV overdrive

.param vcm=0.75

v_supply  vdd 0   dc {vdd}

* tail and stage-2 bias, as ramp_mirror copies. An ac run of ramp_mirror gave
* 0.4 to 4.1 Gohm and 16 to 26 fF on these outputs at tt, ss hot and ff cold,
* so 50 Mohm and 50 fF are the weaker case.
i_tail    vdd ipwm  dc 20u
r_tail    vdd ipwm  50meg
c_tail    vdd ipwm  50f
i_stage2  vdd ib2   dc 10u
r_stage2  vdd ib2   50meg
c_stage2  vdd ib2   50f

.include $ROOT/spice/step_inputs.spice

xdut      vdd ramp_gate vc_gate ipwm ib2 cmp 0  pwm_comparator

* CMP input pair of pwm_ctrl
x_load_p  load cmp vdd vdd  sg13_hv_pmos w=6u l=0.45u ng=1 m=1
x_load_n  load cmp 0 0      sg13_hv_nmos w=1u l=0.45u ng=1 m=1

.control
set num_threads=1
save v(ramp_gate) v(vc_gate) v(cmp) v(vdd)
tran 0.05n 800n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(ramp_gate) v(vc_gate) v(cmp) v(vdd)
.endc
.end
