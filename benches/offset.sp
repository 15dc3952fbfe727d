* offset.sp   PWM comparator trip point at common mode vcm

.param vcm=0.75
.include $ROOT/spice/comparator_fixture.spice
.include $ROOT/spice/bench_fixture.spice

* RAMP rides on VC, so the sweep follows vcm
v_supply  vdd 0     dc {vdd}
v_vc      vc 0      dc {vcm}
v_diff    ramp vc   dc 0
xdut      vdd ramp vc cmp 0  comparator_fixture

.control
set num_threads=1
save v(ramp) v(vc) v(cmp) v(vdd)
dc v_diff -15m 15m 0.05m
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(ramp) v(vc) v(cmp) v(vdd)
.endc
.end
