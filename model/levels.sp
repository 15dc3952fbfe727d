* levels.sp   whole generator at the five model check levels

.include $HEADER
.include $NETLIST
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_inputs  iref vref vc_source vc en_source en 0  generator_inputs
v_en      en_source 0  pulse(0 {vdd} 50n 5n 5n 100u 200u)
v_vc      vc_source 0  pwl($VC_PWL)

xdut      vdd iref vref vc en pwm sok 0  todramp_pwm

* PBIAS and VCASP at their running levels as the first guess of the
* operating point, since gmin stepping from the all-zero start fails at fast_cold
.nodeset v(xdut.pbias)={vdd - 1.07} v(xdut.vcasp)={vdd - 1.53}
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

.control
set num_threads=1
save v(pwm) v(xdut.hyst) v(vc) v(vdd)
tran 0.2n $STOP 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(pwm) v(xdut.hyst) v(vc) v(vdd)
.endc
.end
