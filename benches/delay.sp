* delay.sp   PWM comparator delay, 100 mV to 10 mV overdrive

.param vcm=0.75
.include $ROOT/spice/comparator_fixture.spice
.include $ROOT/spice/bench_fixture.spice

v_supply  vdd 0   dc {vdd}
.include $ROOT/spice/step_inputs.spice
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
