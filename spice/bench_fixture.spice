* ------------------------------------------------------------------
* bench_fixture.spice   bench sources and PWM load
* ------------------------------------------------------------------

* IREF bench reference: 10 uA out of the pin, 10 Mohm and 5 pF
.subckt iref_bench IREF VSS
i_ref     IREF VSS  dc 10u
r_leak    IREF VSS  10meg
c_pin     IREF VSS  5p
.ends iref_bench

* IREF sink of a user's reference: NMOS mirror fed from 10 uA, 5 pF.
* Unlike iref_bench it cannot pull the pin below VSS.
.subckt iref_mirror IREF VSS
i_feed    VSS DIODE  dc 10u
x_diode   DIODE DIODE VSS VSS  sg13_hv_nmos w=8u l=2u ng=1 m=1
x_out     IREF DIODE VSS VSS   sg13_hv_nmos w=8u l=2u ng=1 m=1
c_pin     IREF VSS  5p
.ends iref_mirror

* VREF bench reference: 1.2 V through 200 ohm, 2 pF at the pin
.subckt vref_bench VREF VSS
v_ref     SOURCE VSS  dc 1.2
r_source  SOURCE VREF 200
c_pin     VREF VSS    2p
.ends vref_bench

* gate-driver input on its own supply, plus 1 pF
.subckt pwm_load PWM VSS
v_load    SUPPLY VSS  dc {vdd}
x_pmos    OUT PWM SUPPLY SUPPLY sg13_hv_pmos w=20u l=0.45u ng=1 m=1
x_nmos    OUT PWM VSS VSS       sg13_hv_nmos w=10u l=0.45u ng=1 m=1
c_load    PWM VSS 1p
.ends pwm_load

* SOK pin into a small logic gate on the IP's own supply
.subckt sok_load SOK VDD VSS
x_pmos    OUT SOK VDD VDD  sg13_hv_pmos w=2u l=0.45u ng=1 m=1
x_nmos    OUT SOK VSS VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends sok_load

* references and input networks of the whole-generator benches
.subckt generator_inputs IREF VREF VC_SOURCE VC EN_SOURCE EN VSS
x_iref    IREF VSS          iref_bench
x_vref    VREF VSS          vref_bench
r_vc      VC_SOURCE VC      2k
c_vc      VC VSS            2p
r_en      EN_SOURCE EN      1k
.ends generator_inputs
