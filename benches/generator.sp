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
* The input level, the bias and the logic, which EN low at t = 0 holds in
* a known state, get a first guess too, and every node 1 Tohm to ground
* (3.6 pA at most), without which the rppd loads of the extracted PWM
* comparator left a singular matrix in single cases (design note 8.6).
.option rshunt=1e12
.nodeset v(xdut.x_mirror.vcg)=1.6 v(xdut.x_mirror.nbias)=0.8 v(iref)=0.65
.nodeset v(xdut.en_int)=0 v(xdut.gate)=0 v(xdut.limited)=0 v(xdut.hyst)=0
.nodeset v(xdut.x_limit.q)=0 v(xdut.x_limit.qb)={vdd} v(pwm)=0
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

* ------------------------------------------------------------------
* Run: start-up, then three measured periods
* ------------------------------------------------------------------
.control
set num_threads=1
save v(pwm) v(xdut.ramp) v(xdut.hyst) v(xdut.vth) v(xdut.reset) v(xdut.sell) v(xdut.x_hyst.stage1_n) v(vdd) i(v_supply)
tran 0.2n 3.4u 0 5n
set wr_singlescale
set wr_vecnames
wrdata generator.txt v(pwm) v(xdut.ramp) v(xdut.hyst) v(xdut.vth) v(xdut.reset) v(xdut.sell)
+ v(xdut.x_hyst.stage1_n) v(vdd) i(v_supply)
.endc
.end
