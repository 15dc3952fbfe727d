* iref_startup.sp   reference bias from a supply ramp from 0 V

.param sink=0
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply from 0 V in 10 us, references settled
* ------------------------------------------------------------------
v_supply  vdd 0     pwl(0 0  10u {vdd}  13u {vdd})
x_vref    vref 0    vref_bench

* IREF from the bench sink (sink 0), which holds 10 uA with the pin below
* VSS, or from an NMOS mirror (sink 1), which cannot pull it there. The
* condition tests a copy of sink, because signoff looks for {sink} in the
* circuit lines and .if takes no braces.
.param mirror_sink={sink}
.if (mirror_sink == 0)
x_iref    iref 0    iref_bench
.else
x_iref    iref 0    iref_mirror
.endif

* ------------------------------------------------------------------
* Mirror with the other users of PBIAS
* ------------------------------------------------------------------
* Copies end in 0 V sources, which keep their drains below the rising
* supply; v_ramp measures the RAMP copy.
x_mirror  vdd iref ramp ith ipwm ib2 isnk 0 pbias vcasp  ramp_mirror
v_ramp    ramp 0    dc 0
v_th      ith 0     dc 0
v_pwm     ipwm 0    dc 0
v_bias2   ib2 0     dc 0
v_sink    isnk 0    dc 0

x_supply  vdd pbias vref sok 0  supply_ok
x_limit   vdd pbias vcasp 0 0 0 limited 0  pulse_limit

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) i(v_ramp)
tran 5n 13u 0 10n
set wr_singlescale
set wr_vecnames
wrdata iref_startup.txt v(vdd) i(v_ramp)
.endc
.end
