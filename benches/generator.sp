* generator.sp   whole generator at one control voltage

.param vc=0.75
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_inputs  iref vref vc_source vc en_source en 0  generator_inputs
v_vc      vc_source 0  dc {vc}
v_en      en_source 0  pulse(0 {vdd} 50n 5n 5n 10u 20u)

xdut      vdd iref vref vc en pwm sok 0  todramp_pwm

* PBIAS and VCASP at their running levels as the first guess of the
* operating point, since gmin stepping from the all-zero start fails at fast_cold
.nodeset v(xdut.pbias)={vdd - 1.07} v(xdut.vcasp)={vdd - 1.53}
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

* ------------------------------------------------------------------
* Run: start-up, then three measured periods
* ------------------------------------------------------------------
.control
set num_threads=1
save v(pwm) v(xdut.ramp) v(xdut.hyst) v(xdut.vth) v(xdut.reset) v(xdut.sell) v(xdut.x_hyst.stage1_n) v(vdd) i(v_supply)
tran 0.2n 3.4u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata generator.txt v(pwm) v(xdut.ramp) v(xdut.hyst) v(xdut.vth) v(xdut.reset) v(xdut.sell)
+ v(xdut.x_hyst.stage1_n) v(vdd) i(v_supply)
.endc
.end
