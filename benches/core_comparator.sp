* core_comparator.sp   drawn PWM comparator delay, 100 mV to 10 mV overdrive

.param vcm=0.75

v_supply  vdd 0   dc {vdd}

* tail and stage-2 bias, as ramp_mirror copies
i_tail    vdd ipwm  dc 20u
r_tail    vdd ipwm  50meg
c_tail    vdd ipwm  50f
i_stage2  vdd ib2   dc 10u
r_stage2  vdd ib2   50meg
c_stage2  vdd ib2   50f

* differential steps: -100 to +10 mV at 200 ns, +100 to -10 mV at 600 ns
v_ramp    ramp_source 0  pwl(0 {vcm-0.050}  200n {vcm-0.050}  201n {vcm+0.005}
+                            400n {vcm+0.005}  401n {vcm+0.050}  600n {vcm+0.050}  601n {vcm-0.005})
v_vc      vc_source 0    pwl(0 {vcm+0.050}  200n {vcm+0.050}  201n {vcm-0.005}
+                            400n {vcm-0.005}  401n {vcm-0.050}  600n {vcm-0.050}  601n {vcm+0.005})
r_ramp    ramp_source ramp_gate 50
r_vc      vc_source vc_gate 50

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
