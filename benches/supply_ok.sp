* supply_ok.sp   supervision cell: UVLO, reference loss and power-up

.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------
* The sweep is slow only across the row limits (2.55 to 3.0 V up, 2.75
* to 2.35 V down), where the comparator delay moves VDD by under 5 mV.
.param sweep_rate = 12.5e3
.param quick      = 1e5
.param edge       = 1e6
.param t_powered  = {2.2 / 0.33e6}
.param t_slow_up  = {t_powered + 0.35 / quick}
.param t_fast_up  = {t_slow_up + 0.45 / sweep_rate}
.param t_top      = {t_fast_up + 0.1 / quick}
.param t_slow_down = {t_top + 0.35 / quick}
.param t_fast_down = {t_slow_down + 0.4 / sweep_rate}
.param t_bottom   = {t_fast_down + 0.15 / quick}
.param t_settled  = {t_bottom + (vdd - 2.2) / edge}
.param t_vref     = {t_settled + 5e-6}
.param t_iref     = {t_vref + 18e-6}
.param t_vref_cut = {t_iref + 26e-6}
.param t_iref_cut = {t_vref_cut + 6e-6}
.param t_dip      = {t_iref_cut + 8e-6}
.param t_dip_low  = {t_dip + (vdd - 2.2) / edge}
.param t_stop     = {t_dip_low + 2e-6 + (vdd - 2.2) / edge + 5e-6}

* ------------------------------------------------------------------
* Supply: power-up, slow sweep up and down, settle, brown-out
* ------------------------------------------------------------------
v_supply  vdd 0  pwl(0 0  {t_powered} 2.2  {t_slow_up} 2.55  {t_fast_up} 3.0  {t_top} 3.1
+                    {t_slow_down} 2.75  {t_fast_down} 2.35  {t_bottom} 2.2  {t_settled} {vdd}
+                    {t_dip} {vdd}  {t_dip_low} 2.2  {t_dip_low + 2e-6} 2.2
+                    {t_dip_low + 2e-6 + (vdd - 2.2) / edge} {vdd})
v_sense   vdd vdd_cell  dc 0

* ------------------------------------------------------------------
* VREF network with a source in series at the pin: 1.2 V at VDD = 2.0 V
* on the way up, a slow fall to 0.6 V, then a cut to 0 V
* ------------------------------------------------------------------
x_vref    vref_network 0  vref_bench
v_move    vref vref_network  pwl(0 -1.2  {t_powered * 2.0 / 2.2} 0
+                           {t_vref} 0  {t_vref + 12e-6} -0.6  {t_vref + 13e-6} -0.6  {t_vref + 14e-6} 0
+                           {t_vref_cut} 0  {t_vref_cut + 10e-9} -1.2
+                           {t_vref_cut + 2e-6} -1.2  {t_vref_cut + 2.01e-6} 0)

* ------------------------------------------------------------------
* IREF network into the reference diode of ramp_mirror. i_relief
* returns part of the 10 uA sink: a slow ramp to zero pin current,
* then an open pin.
* ------------------------------------------------------------------
x_iref    iref_source 0  iref_bench
i_relief  0 iref_source  pwl(0 0  {t_iref} 0  {t_iref + 20e-6} 10u  {t_iref + 21e-6} 0
+                           {t_iref_cut} 0  {t_iref_cut + 10e-9} 10u
+                           {t_iref_cut + 3e-6} 10u  {t_iref_cut + 3.01e-6} 0)
v_pin     iref_source iref  dc 0
x_mirror  vdd iref 0 0 0 0 0 0 pbias vcasp  ramp_mirror

* ------------------------------------------------------------------
* Cell, with SOK into the pwm_ctrl NAND input and the pin's inverter
* ------------------------------------------------------------------
xdut      vdd_cell pbias vref sok 0  supply_ok

x_nand_p  nand_out sok vdd vdd  sg13_hv_pmos w=2u l=0.45u ng=1 m=1
x_nand_n  nand_out sok 0 0      sg13_hv_nmos w=1u l=0.45u ng=1 m=1
x_pin_p   pin_out sok vdd vdd   sg13_hv_pmos w=2u l=0.45u ng=1 m=1
x_pin_n   pin_out sok 0 0       sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* ------------------------------------------------------------------
* Phase marker for the measurement, connected to nothing
* ------------------------------------------------------------------
v_phase   phase 0  pwl(0 0  {t_powered} 0  {t_powered + 1n} 1  {t_top} 1  {t_top + 1n} 2
+                     {t_bottom} 2  {t_bottom + 1n} 3  {t_vref} 3  {t_vref + 1n} 4
+                     {t_iref} 4  {t_iref + 1n} 5  {t_vref_cut} 5  {t_vref_cut + 1n} 6
+                     {t_iref_cut} 6  {t_iref_cut + 1n} 7  {t_dip} 7  {t_dip + 1n} 8)

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* The IREF pin climbs from about -22 V within ns once the mirror cascode
* conducts at power-up. A 1 Tohm shunt on every node and a 10 pA abstol keep
* that step from stopping the run with 'timestep too small'.
.option rshunt=1e12 abstol=1e-11
.tran 2n {t_stop} 0 10n

.control
set num_threads=1
save v(vdd) v(sok) v(vref) v(phase) i(v_sense) i(v_pin)
run
set wr_singlescale
set wr_vecnames
wrdata supply_ok.txt v(vdd) v(sok) v(vref) v(phase) i(v_sense) i(v_pin)
.endc
.end
