* iref_loop.sp   loop gain of the IREF input, broken at the gate of MIN

.include $HEADER
.include $NETLIST
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Whole generator held idle, so that every load of the bias line
* sits at a DC operating point
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_inputs  iref vref vc_source vc en_source en 0  generator_inputs
v_vc      vc_source 0  dc 0.75
v_en      en_source 0  dc 0

xdut      vdd iref vref vc en pwm sok 0  todramp_pwm
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

* ------------------------------------------------------------------
* Run: operating point, then the returned fraction of a test signal
* on the gate against frequency
* ------------------------------------------------------------------
.control
set num_threads=1
op
print v(iref) v(xdut.pbias) v(xdut.x_mirror.loop_return) > iref_loop_op.txt
ac dec 40 1k 1g
let loop_gain = mag(v(xdut.x_mirror.loop_return) / v(xdut.x_mirror.loop_gate))
let loop_phase = 180 / pi * cph(v(xdut.x_mirror.loop_return) / v(xdut.x_mirror.loop_gate))
set wr_singlescale
set wr_vecnames
wrdata iref_loop.txt loop_gain loop_phase
.endc
.end
