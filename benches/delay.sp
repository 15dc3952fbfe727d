* delay.sp   PWM comparator delay, 100 mV to 10 mV overdrive

.param vcm=0.75
.include $ROOT/spice/comparator_fixture.spice
.include $ROOT/spice/bench_fixture.spice

* differential steps: -100 to +10 mV at 200 ns, +100 to -10 mV at 600 ns
v_supply  vdd 0   dc {vdd}
v_ramp    ramp_source 0  pwl(0 {vcm-0.050}  200n {vcm-0.050}  201n {vcm+0.005}
+                            400n {vcm+0.005}  401n {vcm+0.050}  600n {vcm+0.050}  601n {vcm-0.005})
v_vc      vc_source 0    pwl(0 {vcm+0.050}  200n {vcm+0.050}  201n {vcm-0.005}
+                            400n {vcm-0.005}  401n {vcm-0.050}  600n {vcm-0.050}  601n {vcm+0.005})
r_ramp    ramp_source ramp_gate 50
r_vc      vc_source vc_gate 50
xdut      vdd ramp_gate vc_gate cmp 0  comparator_fixture

.control
set num_threads=1
save v(ramp_gate) v(vc_gate) v(cmp) v(vdd)
tran 0.05n 800n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(ramp_gate) v(vc_gate) v(cmp) v(vdd)
.endc
.end
