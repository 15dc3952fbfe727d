* ref_loss.sp   VREF or IREF lost while running

* loss 1: VREF source to 0 V through its 200 ohm, while PWM is high
* loss 2: IREF source removed while PWM is high
* loss 3: IREF source removed halfway up a ramp rise, PWM high
* loss 4: VREF and IREF lost together while PWM is high
.param vc=0.75 loss=1
.param lost_at=1
.param vref_lost={(loss == 1 || loss == 4) ? lost_at : 1}
.param iref_lost={loss == 1 ? 1 : lost_at}
.csparam loss={loss}
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
r_vc      vc_source vc  2k
c_vc      vc 0      2p
v_vc      vc_source 0  dc {vc}
r_en      en_source en  1k
v_en      en_source 0  pwl(0 0  50n 0  55n {vdd})

* IREF network of iref_bench with its source switched off; the 10 Mohm and
* 5 pF stay on the pin
i_ref     iref 0    pwl(0 10u  {iref_lost} 10u  {iref_lost + 2n} 0)
r_leak    iref 0    10meg
c_iref    iref 0    5p

* VREF network of vref_bench with its source stepped to 0 V
v_ref     vref_source 0  pwl(0 1.2  {vref_lost} 1.2  {vref_lost + 2n} 0)
r_ref     vref_source vref  200
c_ref     vref 0    2p

* marks the moment of the loss for the measurement
v_mark    mark 0    pwl(0 0  {lost_at} 0  {lost_at + 1n} 1)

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
* Run: a first pass finds the moment of the loss in the running
* generator, the second pass repeats the run with the loss there
* ------------------------------------------------------------------
.control
set num_threads=1
save v(pwm) v(vdd) v(xdut.ramp) v(sok) v(mark)
tran 0.5n 1.6u 0 5n
meas tran pwm_up when v(pwm)=1.5 rise=last
meas tran ramp_mid when v(xdut.ramp)=0.70 rise=last
if loss = 3
  let moment = ramp_mid
else
  let moment = pwm_up + 20n
end
let stop = moment + 5.2u
alterparam lost_at = $&moment
reset
tran 0.5n $&stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata ref_loss.txt v(pwm) v(vdd) v(sok) v(mark)
.endc
.end
