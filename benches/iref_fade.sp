* iref_fade.sp   IREF sink fading from 10 to 2 uA while running

.param vc=0.75
.param fade_start=1.5u fade_time=5u
.csparam fade_end={fade_start + fade_time}
.csparam sok_low={0.1*vdd}
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_vref    vref 0    vref_bench
r_vc      vc_source vc  2k
c_vc      vc 0      2p
v_vc      vc_source 0  dc {vc}
r_en      en_source en  1k
v_en      en_source 0  pwl(0 0  50n 0  55n {vdd})

* IREF network of iref_bench with its sink fading linearly; the 10 Mohm and
* 5 pF stay on the pin
i_ref     iref 0    pwl(0 10u  {fade_start} 10u  {fade_start + fade_time} 2u)
r_leak    iref 0    10meg
c_iref    iref 0    5p

* the sink current in uA as a voltage, for the measurement
v_sink    sink 0    pwl(0 10  {fade_start} 10  {fade_start + fade_time} 2)

xdut      vdd iref vref vc en pwm sok 0  todramp_pwm
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

* Every PMOS copy hangs on PBIAS, and from the all-zero start of Newton each
* one sees the full supply across its gate. The operating point then rests on
* gmin stepping, which failed for single VC levels at fast_cold, so PBIAS and
* VCASP are given their running levels as the first guess.
.nodeset v(xdut.pbias)={vdd - 1.07} v(xdut.vcasp)={vdd - 1.53}
* The input level, the bias and the logic, which EN low at t = 0 holds in
* a known state, get a first guess too, and every node 1 Tohm to ground
* (3.6 pA at most), without which the rppd loads of the extracted PWM
* comparator left a singular matrix in single cases (design note 8.6).
.option rshunt=1e12
.nodeset v(xdut.x_mirror.vcg)=1.6 v(xdut.x_mirror.nbias)=0.8 v(iref)=0.65
.nodeset v(xdut.en_int)=0 v(xdut.gate)=0 v(xdut.limited)=0 v(xdut.hyst)=0
.nodeset v(xdut.x_limit.q)=0 v(xdut.x_limit.qb)={vdd} v(pwm)=0

* ------------------------------------------------------------------
* Run: periods at 10 uA, then the fade up to the SOK fall
* ------------------------------------------------------------------
* The run stops once SOK is under a tenth of VDD. A run in which SOK never
* falls goes on 0.5 us past the end of the fade, and the measurement fails.
* Step limit 0.5 ns: at 1 ns a fast_cold run stopped with a timestep too
* small at a trip of the on timer of pulse_limit (design note 8.6).
.control
set num_threads=1
save v(pwm) v(vdd) v(sok) v(sink)
stop when v(sok) < $&sok_low
let stop = fade_end + 0.5u
tran 0.5n $&stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata iref_fade.txt v(pwm) v(vdd) v(sok) v(sink)
.endc
.end
