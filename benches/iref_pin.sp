* iref_pin.sp   IREF pin level while running, VREF at 1.2 or 0.95 V

.param vc=0.75 vref=1.2
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_iref    iref 0    iref_bench

* VREF network of vref_bench with its source at the case level
v_ref     vref_source 0  dc {vref}
r_ref     vref_source vref  200
c_ref     vref 0    2p

r_vc      vc_source vc  2k
c_vc      vc 0      2p
v_vc      vc_source 0  dc {vc}
r_en      en_source en  1k
v_en      en_source 0  pwl(0 0  50n 0  55n {vdd})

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
* Run: lowest pin voltage once the ramp runs
* ------------------------------------------------------------------
.control
set num_threads=1
save v(iref)
tran 0.5n 1.6u 0 5n
meas tran pin_low min v(iref) from=0.5u to=1.6u
meas tran pin_high max v(iref) from=0.5u to=1.6u
let iref_pin_v = pin_low
let iref_pin_swing_mv = (pin_high - pin_low) * 1000
print iref_pin_v iref_pin_swing_mv
.endc
.end
