* powerup_enable.sp   enable after power-up, IREF from an NMOS-mirror sink

.param vc=0.75 record_us=2.5
.param ramp_end=1u
.param enable={ramp_end + 1u}
.param record_end={enable+record_us*1u}
.csparam stop={record_end}
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply from 0 V in 1 us, EN 1 us after it is settled
* ------------------------------------------------------------------
v_supply  vdd 0     pwl(0 0  {ramp_end} {vdd})
x_iref    iref 0    iref_mirror
x_vref    vref 0    vref_bench
r_vc      vc_source vc  10k
c_vc      vc 0      2p
v_vc      vc_source 0  dc {vc}
r_en      en_source en  1k
v_en      en_source 0  pwl(0 0  {enable} 0  {enable + 2n} {vdd})

xdut      vdd iref vref vc en pwm sok 0  todramp_pwm
x_sok     sok vdd 0  sok_load
x_load    pwm 0  pwm_load

* Every node 1 Tohm to ground (3.6 pA at most), as in the other decks of the
* whole generator (design note 8.6).
.option rshunt=1e12

* ------------------------------------------------------------------
* Run: ramp, enable, first ramps
* ------------------------------------------------------------------
.control
set num_threads=1
save v(pwm) v(xdut.ramp) v(xdut.hyst) v(en) v(vdd) v(sok) v(xdut.pbias)
tran 0.5n $&stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata powerup_enable.txt v(pwm) v(xdut.ramp) v(xdut.hyst) v(en) v(vdd) v(sok) v(xdut.pbias)
.endc
.end
