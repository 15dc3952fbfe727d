* ramp_loop.sp   ramp loop alone with its neighbours as loads

.param vc=0.75
.include $ROOT/spice/bench_fixture.spice

* ------------------------------------------------------------------
* Ramp loop with its neighbours as loads
* ------------------------------------------------------------------
* The cells keep the order of todramp_pwm.spice and the bench loads follow
* xdut, because ngspice draws mismatch in netlist order. Each seed then gives
* the loop the draws of the same sample of the generator deck.
.subckt ramp_loop VDD IREF VREF VC EN SOK SOK_CELL VSS

* ramp path
x_mirror   VDD IREF RAMP ITH IPWM IB2 ISNK VSS PBIAS VCASP  ramp_mirror
x_cap      RAMP VSS                             ramp_cap
x_reset    RAMP RESET ISNK VSS                  ramp_reset

* thresholds
x_string   VREF VL VSS                          threshold_string
x_tap      VREF VL SELH SELL VTH VSS            tap_select
x_hyst     VDD RAMP VTH ITH HYST VSS            hyst_comparator

* supervision, PWM comparator, control and pulse stage
x_supply   VDD PBIAS VREF SOK_CELL VSS          supply_ok
x_compare  VDD RAMP VC IPWM IB2 CMP VSS         pwm_comparator
x_ctrl     VDD EN SOK HYST CMP RESET SELH SELL GATE EN_INT VSS  pwm_ctrl
x_limit    VDD PBIAS VCASP GATE HYST EN_INT LIMITED VSS  pulse_limit

* first stage of the output buffer on LIMITED
x_nand_p1  NAND LIMITED VDD VDD   sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
x_nand_p2  NAND EN_INT VDD VDD    sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
x_nand_n1  NAND LIMITED MID VSS   sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
x_nand_n2  MID EN_INT VSS VSS     sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

.ends ramp_loop

* ------------------------------------------------------------------
* Supply, references and inputs
* ------------------------------------------------------------------
v_supply  vdd 0     dc {vdd}
x_inputs  iref vref vc_source vc en_source en 0  generator_inputs
v_vc      vc_source 0  dc {vc}
v_en      en_source 0  pulse(0 {vdd} 50n 5n 5n 10u 20u)

* SOK comes from a bench source through 1 kohm, like EN, so that the start
* of the loop does not hang on the detectors of supply_ok, which have rows of
* their own. The cell output drives the pin load of the whole generator.
v_sok     sok_source 0  dc {vdd}
r_sok     sok_source sok  1k

xdut      vdd iref vref vc en sok sok_cell 0  ramp_loop

* PBIAS and VCASP at their running levels as the first guess of the
* operating point, since gmin stepping from the all-zero start fails at fast_cold
.nodeset v(xdut.pbias)={vdd - 1.07} v(xdut.vcasp)={vdd - 1.53}
* The input level, the bias and the logic, which EN low at t = 0 holds in
* a known state, get a first guess too, and every node 1 Tohm to ground
* (3.6 pA at most), without which the rppd loads of the extracted PWM
* comparator left a singular matrix in single cases (design note 8.6).
.option rshunt=1e12
.nodeset v(xdut.x_mirror.vcg)=1.6 v(xdut.x_mirror.nbias)=0.8 v(iref)=0.65
.nodeset v(xdut.en_int)=0 v(xdut.gate)=0 v(xdut.limited)=0 v(xdut.hyst)=0
.nodeset v(xdut.x_limit.q)=0 v(xdut.x_limit.qb)={vdd}

x_sok     sok_cell vdd 0  sok_load

* ------------------------------------------------------------------
* Run: first full ramp and one more period
* ------------------------------------------------------------------
.control
set num_threads=1
save v(xdut.ramp) v(xdut.hyst) v(xdut.x_hyst.stage1_n) v(vdd)
tran 0.5n 1.8u 0 5n
set wr_singlescale
set wr_vecnames
wrdata ramp_loop.txt v(xdut.ramp) v(xdut.hyst) v(xdut.x_hyst.stage1_n) v(vdd)
.endc
.end
