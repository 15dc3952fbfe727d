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

* ------------------------------------------------------------------
* Run: periods at 10 uA, then the fade up to the SOK fall
* ------------------------------------------------------------------
* The run stops once SOK is under a tenth of VDD. A run in which SOK never
* falls goes on 0.5 us past the end of the fade, and the measurement fails.
.control
set num_threads=1
save v(pwm) v(vdd) v(sok) v(sink)
stop when v(sok) < $&sok_low
let stop = fade_end + 0.5u
tran 0.5n $&stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata iref_fade.txt v(pwm) v(vdd) v(sok) v(sink)
.endc
.end
