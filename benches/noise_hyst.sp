* noise_hyst.sp   hysteretic comparator input noise at VH

.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Bias, thresholds and the comparator on the VH tap
* ------------------------------------------------------------------
v_supply  vdd 0      dc {vdd}
x_iref    iref 0     iref_bench
x_vref    vref 0     vref_bench
x_mirror  vdd iref ramp_copy ith ipwm ib2 isnk 0 pbias vcasp  ramp_mirror
x_reset   ramp_copy 0 isnk 0                      ramp_reset

* other mirror outputs held near their levels in the generator
v_copy    ramp_copy 0  dc 1.2
v_pwm     ipwm 0       dc 2.0
v_bias2   ib2 0        dc 1.5

* SELH high while the ramp rises
v_selh    selh 0     dc {vdd}
v_sell    sell 0     dc 0
x_string  vref vl 0  threshold_string
x_tap     vref vl selh sell vth 0  tap_select

v_ramp    ramp 0     dc 1.2 ac 1
xdut      vdd ramp vth ith hyst 0  hyst_comparator
x_ctrl    vdd vdd vdd hyst 0 reset select_high select_low gate en_int 0  pwm_ctrl

.control
set num_threads=1

* ------------------------------------------------------------------
* Trip point, coarse then fine
* ------------------------------------------------------------------
op
let half = v(vdd) / 2
set half = $&half
let hyst_vth_v = v(vth)
print hyst_vth_v

dc v_ramp 1.1 1.3 0.5m
meas dc coarse when v(hyst)=$half cross=1
let from = coarse - 2m
let to = coarse + 2m
set from = $&from
set to = $&to

dc v_ramp $from $to 0.2u
meas dc trip when v(hyst)=$half cross=1
let hyst_trip_v = trip
print hyst_trip_v
alter v_ramp dc = $&trip

* the gain only holds while HYST sits well inside the rails
op
let hyst_out_fraction = v(hyst) / v(vdd)
print hyst_out_fraction

* ------------------------------------------------------------------
* Gain and bandwidth at the trip point
* ------------------------------------------------------------------
ac dec 20 1k 10g
let first = vdb(xdut.stage1_n, xdut.stage1_p)
meas ac first_low find first at=1k
let first_corner = first_low - 3
set first_corner = $&first_corner
meas ac first_band when first=$first_corner fall=1
meas ac chain_low find vdb(hyst) at=1k
let chain_corner = chain_low - 3
set chain_corner = $&chain_corner
meas ac chain_band when vdb(hyst)=$chain_corner fall=1
let hyst_gain_db = chain_low
let hyst_chain_band_mhz = chain_band / 1meg
let hyst_bandwidth_mhz = first_band / 1meg
print hyst_gain_db hyst_chain_band_mhz hyst_bandwidth_mhz
set band = $&first_band

* ------------------------------------------------------------------
* Input noise from 1 kHz to the first stage's bandwidth
* ------------------------------------------------------------------
noise v(hyst) v_ramp dec 20 1k $band

* the totals are the current plot after the analysis
let hyst_noise_uv = inoise_total * 1meg
print hyst_noise_uv
.endc
.end
