v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* pulse_limit.sch   minimum pulse and gap stage
* ------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
T {All logic at L = 0.45 um, the hv minimum.} -200 -680 0 0 0.3 0.3 {}
T {Enable inverter} 0 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP_EB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN_INT}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN_EB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN_INT}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {HYST edge pulse} 400 -600 0 0 0.3 0.3 {}
T {L = 2 um delay inverters hold
HPB low for about 2 ns
after each HYST rise} 400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP_D1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=HYST}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=HD1}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN_D1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=HD1}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=HYST}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP_D2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=HD1}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=HD2}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN_D2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=HD2}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=HD1}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP_D3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=HD2}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=HDN}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN_D3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=HDN}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=HD2}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP_HP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=HYST}
C {lab_pin.sym} 1020 -170 0 0 {name=l35 lab=HPB}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP_HP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=HDN}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 lab=HPB}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN_HP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=HPB}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=HYST}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=NHP}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN_HP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=NHP}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=HDN}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=VSS}
T {On timer, runs while Q is high} 1600 -600 0 0 0.3 0.3 {}
T {4/2 um copy of the 8/2 um
reference unit: 5 uA.
7.3 um square cmim (81 fF)
crosses the sense inverter
in about 28 ns.
Sense inverters at L = 1 um
limit the crossing current.} 1600 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP_ONC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 1620 -170 0 0 {name=l51 lab=XON}
C {lab_pin.sym} 1620 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP_ONS l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l53 lab=XON}
C {lab_pin.sym} 1780 -200 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1820 -170 0 0 {name=l55 lab=CON}
C {lab_pin.sym} 1820 -200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN_ONC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l57 lab=CON}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1620 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=C_ON model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l61 lab=CON}
C {lab_pin.sym} 2000 -170 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MP_ONI l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l64 lab=CON}
C {lab_pin.sym} 2220 -170 0 0 {name=l65 lab=ONB}
C {lab_pin.sym} 2220 -200 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN_ONI l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l67 lab=ONB}
C {lab_pin.sym} 1780 200 0 0 {name=l68 lab=CON}
C {lab_pin.sym} 1820 230 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l70 lab=VSS}
T {Off timer, runs while Q is low} 2600 -600 0 0 0.3 0.3 {}
T {As the on timer, and held
cleared while EN_INT is low} 2600 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=MP_OFC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l72 lab=IREF}
C {lab_pin.sym} 2620 -170 0 0 {name=l73 lab=XOF}
C {lab_pin.sym} 2620 -200 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MP_OFS l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l75 lab=XOF}
C {lab_pin.sym} 2780 -200 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 2820 -170 0 0 {name=l77 lab=COF}
C {lab_pin.sym} 2820 -200 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MN_OFC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l79 lab=COF}
C {lab_pin.sym} 2580 200 0 0 {name=l80 lab=Q}
C {lab_pin.sym} 2620 230 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MN_OFC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l83 lab=COF}
C {lab_pin.sym} 2780 200 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 2820 230 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 -200 0 0 {name=C_OF model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l87 lab=COF}
C {lab_pin.sym} 3000 -170 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -200 0 0 {name=MP_OFI l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 3180 -200 0 0 {name=l90 lab=COF}
C {lab_pin.sym} 3220 -170 0 0 {name=l91 lab=OFB}
C {lab_pin.sym} 3220 -200 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MN_OFI l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l93 lab=OFB}
C {lab_pin.sym} 2980 200 0 0 {name=l94 lab=COF}
C {lab_pin.sym} 3020 230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -200 0 0 {name=MP_OFD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 3380 -200 0 0 {name=l98 lab=OFB}
C {lab_pin.sym} 3420 -170 0 0 {name=l99 lab=OFD}
C {lab_pin.sym} 3420 -200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 200 0 0 {name=MN_OFD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l101 lab=OFD}
C {lab_pin.sym} 3180 200 0 0 {name=l102 lab=OFB}
C {lab_pin.sym} 3220 230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l104 lab=VSS}
T {SN = not (GATE and OFD)} 3800 -600 0 0 0.3 0.3 {}
T {GATE nearest the output} 3800 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -200 0 0 {name=MP_S1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3780 -200 0 0 {name=l106 lab=GATE}
C {lab_pin.sym} 3820 -170 0 0 {name=l107 lab=SN}
C {lab_pin.sym} 3820 -200 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -200 0 0 {name=MP_S2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 3980 -200 0 0 {name=l110 lab=OFD}
C {lab_pin.sym} 4020 -170 0 0 {name=l111 lab=SN}
C {lab_pin.sym} 4020 -200 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 200 0 0 {name=MN_S1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l113 lab=SN}
C {lab_pin.sym} 3780 200 0 0 {name=l114 lab=GATE}
C {lab_pin.sym} 3820 230 0 0 {name=l115 lab=NS}
C {lab_pin.sym} 3820 200 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=MN_S2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l117 lab=NS}
C {lab_pin.sym} 3980 200 0 0 {name=l118 lab=OFD}
C {lab_pin.sym} 4020 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 4020 200 0 0 {name=l120 lab=VSS}
T {R = not ((GATE or ONB)
and HPB and EN_INT)} 4400 -600 0 0 0.3 0.3 {}
T {Series PMOS at 4 um so the
GATE fall reaches LIMITED
as fast as the GATE rise} 4400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -200 0 0 {name=MP_R1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 4380 -200 0 0 {name=l122 lab=ONB}
C {lab_pin.sym} 4420 -170 0 0 {name=l123 lab=NR1}
C {lab_pin.sym} 4420 -200 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -200 0 0 {name=MP_R2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 0 {name=l125 lab=NR1}
C {lab_pin.sym} 4580 -200 0 0 {name=l126 lab=GATE}
C {lab_pin.sym} 4620 -170 0 0 {name=l127 lab=R}
C {lab_pin.sym} 4620 -200 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -200 0 0 {name=MP_R3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 4780 -200 0 0 {name=l130 lab=HPB}
C {lab_pin.sym} 4820 -170 0 0 {name=l131 lab=R}
C {lab_pin.sym} 4820 -200 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -200 0 0 {name=MP_R4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 4980 -200 0 0 {name=l134 lab=EN_INT}
C {lab_pin.sym} 5020 -170 0 0 {name=l135 lab=R}
C {lab_pin.sym} 5020 -200 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 200 0 0 {name=MN_R1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l137 lab=R}
C {lab_pin.sym} 4380 200 0 0 {name=l138 lab=GATE}
C {lab_pin.sym} 4420 230 0 0 {name=l139 lab=NR2}
C {lab_pin.sym} 4420 200 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 200 0 0 {name=MN_R2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 0 {name=l141 lab=R}
C {lab_pin.sym} 4580 200 0 0 {name=l142 lab=ONB}
C {lab_pin.sym} 4620 230 0 0 {name=l143 lab=NR2}
C {lab_pin.sym} 4620 200 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 200 0 0 {name=MN_R3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=l145 lab=NR2}
C {lab_pin.sym} 4780 200 0 0 {name=l146 lab=HPB}
C {lab_pin.sym} 4820 230 0 0 {name=l147 lab=NR3}
C {lab_pin.sym} 4820 200 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 200 0 0 {name=MN_R4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 170 0 0 {name=l149 lab=NR3}
C {lab_pin.sym} 4980 200 0 0 {name=l150 lab=EN_INT}
C {lab_pin.sym} 5020 230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 5020 200 0 0 {name=l152 lab=VSS}
T {Latch, reset dominant
Q = not (R or (SN and QB))} 5400 -600 0 0 0.3 0.3 {}
T {Feedback devices small,
set and reset paths wide} 5400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -200 0 0 {name=MP_Q1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 5380 -200 0 0 {name=l154 lab=R}
C {lab_pin.sym} 5420 -170 0 0 {name=l155 lab=NQ1}
C {lab_pin.sym} 5420 -200 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -200 0 0 {name=MP_Q2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 0 {name=l157 lab=NQ1}
C {lab_pin.sym} 5580 -200 0 0 {name=l158 lab=SN}
C {lab_pin.sym} 5620 -170 0 0 {name=l159 lab=Q}
C {lab_pin.sym} 5620 -200 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -200 0 0 {name=MP_Q3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -230 0 0 {name=l161 lab=NQ1}
C {lab_pin.sym} 5780 -200 0 0 {name=l162 lab=QB}
C {lab_pin.sym} 5820 -170 0 0 {name=l163 lab=Q}
C {lab_pin.sym} 5820 -200 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 200 0 0 {name=MN_Q1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l165 lab=Q}
C {lab_pin.sym} 5380 200 0 0 {name=l166 lab=R}
C {lab_pin.sym} 5420 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 5420 200 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 200 0 0 {name=MN_Q2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 0 {name=l169 lab=Q}
C {lab_pin.sym} 5580 200 0 0 {name=l170 lab=SN}
C {lab_pin.sym} 5620 230 0 0 {name=l171 lab=NQ2}
C {lab_pin.sym} 5620 200 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 200 0 0 {name=MN_Q3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 0 {name=l173 lab=NQ2}
C {lab_pin.sym} 5780 200 0 0 {name=l174 lab=QB}
C {lab_pin.sym} 5820 230 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 5820 200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -200 0 0 {name=MP_QB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 5980 -200 0 0 {name=l178 lab=Q}
C {lab_pin.sym} 6020 -170 0 0 {name=l179 lab=QB}
C {lab_pin.sym} 6020 -200 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 200 0 0 {name=MN_QB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 170 0 0 {name=l181 lab=QB}
C {lab_pin.sym} 5980 200 0 0 {name=l182 lab=Q}
C {lab_pin.sym} 6020 230 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 6020 200 0 0 {name=l184 lab=VSS}
T {LIMITED = not (QB or ENB)} 6400 -600 0 0 0.3 0.3 {}
T {EN_INT acts here directly,
without the latch} 6400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -200 0 0 {name=MP_L1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -230 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 6380 -200 0 0 {name=l186 lab=ENB}
C {lab_pin.sym} 6420 -170 0 0 {name=l187 lab=NL}
C {lab_pin.sym} 6420 -200 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 -200 0 0 {name=MP_L2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -230 0 0 {name=l189 lab=NL}
C {lab_pin.sym} 6580 -200 0 0 {name=l190 lab=QB}
C {lab_pin.sym} 6620 -170 0 0 {name=l191 lab=LIMITED}
C {lab_pin.sym} 6620 -200 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 200 0 0 {name=MN_L1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 170 0 0 {name=l193 lab=LIMITED}
C {lab_pin.sym} 6380 200 0 0 {name=l194 lab=QB}
C {lab_pin.sym} 6420 230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 6420 200 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 200 0 0 {name=MN_L2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 170 0 0 {name=l197 lab=LIMITED}
C {lab_pin.sym} 6580 200 0 0 {name=l198 lab=ENB}
C {lab_pin.sym} 6620 230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 6620 200 0 0 {name=l200 lab=VSS}
T {Estimated wire loads} 7000 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 7000 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7000 -230 0 0 {name=l201 lab=CON}
C {lab_pin.sym} 7000 -170 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7100 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7100 -230 0 0 {name=l203 lab=COF}
C {lab_pin.sym} 7100 -170 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7200 -200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7200 -230 0 0 {name=l205 lab=Q}
C {lab_pin.sym} 7200 -170 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7300 -200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7300 -230 0 0 {name=l207 lab=QB}
C {lab_pin.sym} 7300 -170 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7400 -200 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7400 -230 0 0 {name=l209 lab=R}
C {lab_pin.sym} 7400 -170 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7500 -200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7500 -230 0 0 {name=l211 lab=SN}
C {lab_pin.sym} 7500 -170 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 -200 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7600 -230 0 0 {name=l213 lab=LIMITED}
C {lab_pin.sym} 7600 -170 0 0 {name=l214 lab=VSS}
C {iopin.sym} 7900 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 7900 -280 0 0 {name=p2 lab=IREF}
C {iopin.sym} 7900 -260 0 0 {name=p3 lab=GATE}
C {iopin.sym} 7900 -240 0 0 {name=p4 lab=HYST}
C {iopin.sym} 7900 -220 0 0 {name=p5 lab=EN_INT}
C {iopin.sym} 7900 -200 0 0 {name=p6 lab=LIMITED}
C {iopin.sym} 7900 -180 0 0 {name=p7 lab=VSS}
