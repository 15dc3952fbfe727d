* pulse_limit.sp   minimum pulse and gap stage alone

.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}

* Bias from ramp_mirror on the IREF bench network, as in the generator. Its
* other outputs go to ground.
x_iref    iref 0    iref_bench
x_mirror  vdd iref 0 0 0 0 0 0 pbias vcasp  ramp_mirror

* The reference is opened at 1.4 us: an equal current into the pin
* cancels the sink of iref_bench, and the timers starve.
i_open    0 iref    pwl(0 0  1400n 0  1405n 10u)

* ------------------------------------------------------------------
* Inputs through pwm_ctrl-sized inverters
* ------------------------------------------------------------------
* schedule at the cell pins
*   0.10 us   EN_INT rises
*   0.30 us   GATE high for 200 ns, the delays
*   0.70 us   GATE pulse of 3 ns
*   0.90 us   GATE high, with a 3 ns gap at 1.00 us
*   1.20 us   HYST rises with GATE high, the forced gap
*   1.35 us   GATE falls, the off timer runs out
*   1.40 us   IREF opened
*   2.40 us   GATE high for 100 ns, the on timer starved
*   2.60 us   EN_INT falls with LIMITED high
v_gate    gate_n 0  pwl(0 {vdd}  300n {vdd}  301n 0  500n 0  501n {vdd}
+                       700n {vdd}  701n 0  703n 0  704n {vdd}
+                       900n {vdd}  901n 0  1000n 0  1001n {vdd}  1003n {vdd}  1004n 0
+                       1350n 0  1351n {vdd}  2400n {vdd}  2401n 0  2500n 0  2501n {vdd})
v_hyst    hyst_n 0  pwl(0 {vdd}  1200n {vdd}  1201n 0  1300n 0  1301n {vdd})
v_enable  en_n 0    pwl(0 {vdd}  100n {vdd}  101n 0  2600n 0  2601n {vdd})

x_gate_p  gate gate_n vdd vdd    sg13_hv_pmos w=2u l=0.45u ng=1 m=1
x_gate_n  gate gate_n 0 0        sg13_hv_nmos w=1u l=0.45u ng=1 m=1
x_hyst_p  hyst hyst_n vdd vdd    sg13_hv_pmos w=2u l=0.45u ng=1 m=1
x_hyst_n  hyst hyst_n 0 0        sg13_hv_nmos w=1u l=0.45u ng=1 m=1
x_en_p    en_int en_n vdd vdd    sg13_hv_pmos w=2u l=0.45u ng=1 m=1
x_en_n    en_int en_n 0 0        sg13_hv_nmos w=1u l=0.45u ng=1 m=1

xdut      vdd pbias vcasp gate hyst en_int limited 0  pulse_limit

* ------------------------------------------------------------------
* Load: first stage of the output buffer, NAND of LIMITED and EN_INT
* ------------------------------------------------------------------
x_load_p1 nand limited vdd vdd   sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
x_load_p2 nand en_int vdd vdd    sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
x_load_n1 nand limited mid 0     sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
x_load_n2 mid en_int 0 0         sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

.control
set num_threads=1
save v(gate) v(hyst) v(en_int) v(limited) v(vdd)
tran 0.1n 2.7u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata pulse_limit.txt v(gate) v(hyst) v(en_int) v(limited) v(vdd)
.endc
.end
