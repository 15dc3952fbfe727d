* noise_ramp.sp   ramp current noise and slope

.param vc=0.75
.include $ROOT/spice/bench_fixture.spice

v_supply  vdd 0      dc {vdd}

* ------------------------------------------------------------------
* Noise copy: RAMP held at VC, its current sensed as a voltage
* ------------------------------------------------------------------
x_iref    iref 0     iref_bench
x_mirror  vdd iref ramp ith ipwm ib2 isnk 0 pbias vcasp  ramp_mirror
x_reset   ramp 0 isnk 0                      ramp_reset
* .noise stops without an AC value on its input source
v_hold    ramp 0     dc {vc} ac 1
h_sense   sense 0    v_hold 1

* other mirror outputs held near their levels in the generator
v_tail    ith 0      dc 2.0
v_pwm     ipwm 0     dc 2.0
v_bias2   ib2 0      dc 1.5

* ------------------------------------------------------------------
* Slope copy: the mirror charges CR from the valley at the start
* ------------------------------------------------------------------
x_iref_2   iref_2 0    iref_bench
x_mirror_2 vdd iref_2 ramp_2 ith_2 ipwm_2 ib2_2 isnk_2 0 pbias_2 vcasp_2  ramp_mirror
x_reset_2  ramp_2 0 isnk_2 0                          ramp_reset
x_cap      ramp_2 0    ramp_cap
v_tail_2   ith_2 0     dc 2.0
v_pwm_2    ipwm_2 0    dc 2.0
v_bias2_2  ib2_2 0     dc 1.5
.ic v(ramp_2)=0.3

* valley level of the string
x_vref    vref 0     vref_bench
x_string  vref vl 0  threshold_string

.control
set num_threads=1

* ------------------------------------------------------------------
* Slope between 0.5 and 1.0 V, valley and ramp current
* ------------------------------------------------------------------
tran 0.5n 500n
meas tran low_time when v(ramp_2)=0.5 rise=1
meas tran high_time when v(ramp_2)=1.0 rise=1
let ramp_slope_v_us = 0.5 / (high_time - low_time) / 1meg
print ramp_slope_v_us

op
let ramp_valley_v = v(vl)
let ramp_current_ua = i(v_hold) * 1meg
print ramp_valley_v ramp_current_ua

* ------------------------------------------------------------------
* Current noise spectrum into RAMP, 1 kHz to 10 GHz
* ------------------------------------------------------------------
noise v(sense) v_hold dec 20 1k 10g
let ramp_noise_na = onoise_total * 1g
print ramp_noise_na
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ramp_noise.txt onoise_spectrum
.endc
.end
