* core.sp   oscillator core for the model parameters

.include $HEADER
.include $NETLIST
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0          dc {vdd}
x_iref    iref 0         iref_bench
x_vref    vref 0         vref_bench
v_pin     iref_pin iref  dc 0
r_en      en_source en   1k
v_en      en_source 0    pulse(0 {vdd} 50n 5n 5n 10u 20u)
v_cmp     cmp 0          dc 0

* the PWM comparator stays as the load on RAMP and on the mirror's comparator
* outputs, with VC held halfway between the taps so that it never switches
e_vc      vc_source 0    vol='0.5*(v(vref)+v(vl))'
r_vc      vc_source vc   2k
c_vc      vc 0           2p

* ------------------------------------------------------------------
* Oscillator core
* ------------------------------------------------------------------
x_mirror  vdd iref_pin ramp ith ipwm ib2 isnk 0 pbias vcasp  ramp_mirror
x_cap     ramp 0                                 ramp_cap
x_reset   ramp reset isnk 0                      ramp_reset
x_string  vref vl 0                              threshold_string
x_tap     vref vl selh sell vth 0                tap_select
x_hyst    vdd ramp vth ith hyst 0                hyst_comparator
x_compare vdd ramp vc ipwm ib2 cmp_load 0        pwm_comparator
r_sok     vdd sok        1k
x_ctrl    vdd en sok hyst cmp reset selh sell gate en_int 0  pwm_ctrl

* pwm_ctrl's CMP input gates
x_load_p  vdd cmp_load vdd vdd  sg13_hv_pmos w=6u l=0.45u ng=1 m=1
x_load_n  0 cmp_load 0 0        sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* ------------------------------------------------------------------
* Run: first ramp, then $CYCLES cycles
* ------------------------------------------------------------------
.control
set num_threads=1
save v(ramp) v(vth) v(hyst) v(vref) v(vdd) i(v_pin)
tran 0.2n $STOP 0 5n
set wr_singlescale
set wr_vecnames
wrdata core.txt v(ramp) v(vth) v(hyst) v(vref) v(vdd) i(v_pin)
.endc
.end
