* startup.sp   enable, disable, low VC and EN glitch

.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_inputs  iref vref vc_source vc en_source en 0  generator_inputs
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

* schedule
*   0.3 us    enable at VC = 0.75 V, first ramp and first pulse
*   2.8 us    disable a running generator
*   3.4 us    enable at VC = 0.20 V, below the valley
*   5.8 us    10 ns EN glitch at VC = 0.75 V
v_en      en_source 0  pwl(0 0  300n 0  305n {vdd}  2.800u {vdd}  2.805u 0
+                          3.400u 0  3.405u {vdd}  5.400u {vdd}  5.405u 0
+                          5.800u 0  5.805u {vdd}  5.810u {vdd}  5.815u 0)
v_vc      vc_source 0  pwl(0 0.75  3.0u 0.75  3.01u 0.20  5.5u 0.20  5.51u 0.75)

.control
set num_threads=1
save v(xdut.ramp) v(xdut.hyst) v(xdut.cmp) v(pwm) v(en) v(vc) v(vdd)
tran 0.2n 6.8u 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.ramp) v(xdut.hyst) v(xdut.cmp) v(pwm) v(en) v(vc) v(vdd)
.endc
.end
