* powerup.sp   supply ramp from 0 V with EN tied to VDD

.param vc=0.75 ramp_us=10 vref_rise=0
.param ramp_end={ramp_us*1u}
.param vref_end={vref_rise > 0.5 ? 2.0/vdd*ramp_end : 1n}
.csparam stop={ramp_end + 2.5u}
.include $ROOT/spice/todramp_pwm.spice
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     pwl(0 0  {ramp_end} {vdd})
x_iref    iref 0    iref_bench
r_en      vdd en    1k
r_vc      vc_source vc  2k
c_vc      vc 0      2p
v_vc      vc_source 0  dc {vc}

* VREF settled from the start, or rising with VDD to reach 1.2 V at VDD = 2.0 V
v_ref     vref_source 0  pwl(0 {vref_rise > 0.5 ? 0 : 1.2}  {vref_end} 1.2)
r_ref     vref_source vref  200
c_ref     vref 0    2p

xdut      vdd iref vref vc en pwm sok 0  todramp_pwm
x_sok     sok vdd 0  sok_load

* The load inverter keeps its own supply at the settled {vdd} from the start.
* This stands for a gate driver powered before the controller, which acts on
* every pulse that PWM gives during the ramp.
x_load    pwm 0  pwm_load

* Every node 1 Tohm to ground (3.6 pA at most), as in the other decks of the
* whole generator (design note 8.6).
.option rshunt=1e12

* ------------------------------------------------------------------
* Run: ramp, then a few periods on the settled supply
* ------------------------------------------------------------------
.control
set num_threads=1
save v(pwm) v(vdd) v(sok)
tran 0.5n $&stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(pwm) v(vdd) v(sok)
.endc
.end
