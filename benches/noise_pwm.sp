* noise_pwm.sp   PWM comparator input noise at its trip point

.param vcm=0.75
.include $ROOT/spice/comparator_fixture.spice
.include $ROOT/spice/bench_fixture.spice

* RAMP rides on VC, so the differential source is the input
v_supply  vdd 0     dc {vdd}
v_vc      vc 0      dc {vcm}
v_diff    ramp vc   dc 0 ac 1
xdut      vdd ramp vc cmp 0  comparator_fixture

.control
set num_threads=1
* ------------------------------------------------------------------
* Trip point, coarse then fine
* ------------------------------------------------------------------
op
let half = v(vdd) / 2
set half = $&half

dc v_diff -15m 15m 0.05m
meas dc coarse when v(cmp)=$half cross=1
let from = coarse - 0.1m
let to = coarse + 0.1m
set from = $&from
set to = $&to

dc v_diff $from $to 0.02u
meas dc trip when v(cmp)=$half cross=1
let pwm_trip_mv = trip * 1k
print pwm_trip_mv
alter v_diff dc = $&trip

* the gain only holds while CMP sits well inside the rails
op
let pwm_cmp_fraction = v(cmp) / v(vdd)
print pwm_cmp_fraction

* ------------------------------------------------------------------
* Gain and bandwidth at the trip point
* ------------------------------------------------------------------
ac dec 20 1k 10g
let first = vdb(xdut.x_compare.ramp_drain, xdut.x_compare.vc_drain)
meas ac first_low find first at=1k
let first_corner = first_low - 3
set first_corner = $&first_corner
meas ac first_band when first=$first_corner fall=1
meas ac chain_low find vdb(cmp) at=1k
let chain_corner = chain_low - 3
set chain_corner = $&chain_corner
meas ac chain_band when vdb(cmp)=$chain_corner fall=1
let pwm_gain_db = chain_low
let pwm_chain_band_mhz = chain_band / 1meg
let pwm_bandwidth_mhz = first_band / 1meg
print pwm_gain_db pwm_chain_band_mhz pwm_bandwidth_mhz
set band = $&first_band

* ------------------------------------------------------------------
* Input noise from 1 kHz to the first stage's bandwidth
* ------------------------------------------------------------------
noise v(cmp) v_diff dec 20 1k $band

* the totals are the current plot after the analysis
let pwm_noise_uv = inoise_total * 1meg
print pwm_noise_uv
.endc
.end
