* enable.sp   known state while EN is low, before and after running

.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_inputs  iref vref vc_source vc en_source en 0  generator_inputs
xdut      vdd iref vref vc en pwm sok 0  todramp_pwm

* first guess of the operating point, as in the other whole-generator decks
.nodeset v(xdut.pbias)={vdd - 1.07} v(xdut.vcasp)={vdd - 1.53}
.option rshunt=1e12
.nodeset v(xdut.x_mirror.vcg)=1.6 v(xdut.x_mirror.nbias)=0.8 v(iref)=0.65
.nodeset v(xdut.en_int)=0 v(xdut.gate)=0 v(xdut.limited)=0 v(xdut.hyst)=0
.nodeset v(xdut.x_limit.q)=0 v(xdut.x_limit.qb)={vdd} v(pwm)=0
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

* schedule
*   0.4 us    enable after 0.4 us low
*   1.4 us    disable the running generator
*   1.8 us    enable again, which closes the second low interval
v_en      en_source 0  pwl(0 0  400n 0  405n {vdd}  1.400u {vdd}  1.405u 0
+                          1.800u 0  1.805u {vdd})
v_vc      vc_source 0  dc 0.75

.control
set num_threads=1
save v(xdut.ramp) v(xdut.hyst) v(xdut.cmp) v(pwm) v(en) v(vdd)
tran 0.2n 1.85u 0 5n
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(xdut.ramp) v(xdut.hyst) v(xdut.cmp) v(pwm) v(en) v(vdd)
.endc
.end
