* powerup.sp   supply ramp with EN tied to VDD

.param vc=0.75
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     pwl(0 0  10u {vdd})
x_inputs  iref vref vc_source vc vdd en 0  generator_inputs
v_vc      vc_source 0  dc {vc}

xdut      vdd iref vref vc en pwm 0  todramp_pwm

* The load inverter keeps its own supply at the settled {vdd} from the start.
* This stands for a gate driver powered before the controller, which acts on
* every pulse that PWM gives during the ramp.
x_load    pwm 0  pwm_load

* ------------------------------------------------------------------
* Run: ramp, then a few periods on the settled supply
* ------------------------------------------------------------------
.control
set num_threads=1
save v(pwm) v(vdd)
tran 0.2n 12.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(pwm) v(vdd)
.endc
.end
