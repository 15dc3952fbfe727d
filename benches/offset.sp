* offset.sp   PWM comparator trip point at 0.75 V

.include $ROOT/spice/comparator_fixture.spice
.include $ROOT/spice/bench_fixture.spice

v_supply  vdd 0   dc {vdd}
v_vc      vc 0    dc 0.75
v_ramp    ramp 0  dc 0.75
xdut      vdd ramp vc cmp 0  comparator_fixture

.control
set num_threads=1
save v(ramp) v(vc) v(cmp) v(vdd)
dc v_ramp 0.735 0.765 0.05m
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(ramp) v(vc) v(cmp) v(vdd)
.endc
.end
