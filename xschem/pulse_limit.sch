v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* pulse_limit.sch   minimum pulse and gap stage
* ------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
T {Logic at L = 0.45 um, the hv minimum.} -200 -680 0 0 0.3 0.3 {}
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
T {The copy always conducts. ONRUN = Q and ONB steers it
into C_ON, otherwise into the dump DON, so the current
leaves C_ON as soon as ONB falls. The hold then takes
CON to VDD, which keeps the sense inverter out of its
trip region. QB high or EN_INT low clears CON.} 1600 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP_ONC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 lab=PBIAS}
C {lab_pin.sym} 1620 -170 0 0 {name=l51 lab=XON}
C {lab_pin.sym} 1620 -200 0 0 {name=l52 lab=VDD}
T {half unit, 5 uA,
conducts all the time} 1640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP_ONK l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l53 lab=XON}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=VCASP}
C {lab_pin.sym} 1620 30 0 0 {name=l55 lab=SON}
C {lab_pin.sym} 1620 0 0 0 {name=l56 lab=VDD}
T {half cascode, same density} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 -200 0 0 {name=MN_ONT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -230 0 0 {name=l57 lab=SON}
C {lab_pin.sym} 1830 -200 0 0 {name=l58 lab=ONRUN}
C {lab_pin.sym} 1870 -170 0 0 {name=l59 lab=CON}
C {lab_pin.sym} 1870 -200 0 0 {name=l60 lab=VSS}
T {to the capacitor} 1890 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 200 0 0 {name=MN_ONW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 170 0 0 {name=l61 lab=SON}
C {lab_pin.sym} 1830 200 0 0 {name=l62 lab=ONSTOP}
C {lab_pin.sym} 1870 230 0 0 {name=l63 lab=DON}
C {lab_pin.sym} 1870 200 0 0 {name=l64 lab=VSS}
T {to the dump} 1890 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MN_ONU l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l65 lab=DON}
C {lab_pin.sym} 2080 200 0 0 {name=l66 lab=DON}
C {lab_pin.sym} 2120 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l68 lab=VSS}
T {dump diode, 0.5/3 um sits
near the sense trip at 5 uA} 2140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=C_ON model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l69 lab=CON}
C {lab_pin.sym} 2100 -170 0 0 {name=l70 lab=VSS}
T {81 fF, trip in about 24 ns} 2140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 200 0 0 {name=MN_ONC l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 170 0 0 {name=l71 lab=CON}
C {lab_pin.sym} 2330 200 0 0 {name=l72 lab=QB}
C {lab_pin.sym} 2370 230 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2370 200 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 200 0 0 {name=MN_ONE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 170 0 0 {name=l75 lab=CON}
C {lab_pin.sym} 2530 200 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 2570 230 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2570 200 0 0 {name=l78 lab=VSS}
T {EN clear 1/0.45 um outruns the hold;
latch clear 0.3/8 um, slow, so the
latch settles before its own clear
ends the set or reset (note 8.6)} 2390 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MP_ONI l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2780 -200 0 0 {name=l80 lab=CON}
C {lab_pin.sym} 2820 -170 0 0 {name=l81 lab=ONB}
C {lab_pin.sym} 2820 -200 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MN_ONI l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l83 lab=ONB}
C {lab_pin.sym} 2780 200 0 0 {name=l84 lab=CON}
C {lab_pin.sym} 2820 230 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l86 lab=VSS}
T {sense at L = 1 um,
trip 1.33 to 1.57 V} 2840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -400 0 0 {name=MP_ONH1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 -430 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 3030 -400 0 0 {name=l88 lab=ONB}
C {lab_pin.sym} 3070 -370 0 0 {name=l89 lab=NONH}
C {lab_pin.sym} 3070 -400 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -200 0 0 {name=MP_ONH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 -230 0 0 {name=l91 lab=NONH}
C {lab_pin.sym} 3030 -200 0 0 {name=l92 lab=QB}
C {lab_pin.sym} 3070 -170 0 0 {name=l93 lab=CON}
C {lab_pin.sym} 3070 -200 0 0 {name=l94 lab=VDD}
T {hold: upper device 0.5/8 um, 5.7 uA
at most at tt, so the trip is not
one regenerative jump (note 8.6)} 3090 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -200 0 0 {name=MP_ONG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 3280 -200 0 0 {name=l96 lab=Q}
C {lab_pin.sym} 3320 -170 0 0 {name=l97 lab=ONSTOP}
C {lab_pin.sym} 3320 -200 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -200 0 0 {name=MP_ONG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 3480 -200 0 0 {name=l100 lab=ONB}
C {lab_pin.sym} 3520 -170 0 0 {name=l101 lab=ONSTOP}
C {lab_pin.sym} 3520 -200 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MN_ONG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l103 lab=ONSTOP}
C {lab_pin.sym} 3280 200 0 0 {name=l104 lab=Q}
C {lab_pin.sym} 3320 230 0 0 {name=l105 lab=NONG}
C {lab_pin.sym} 3320 200 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=MN_ONG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=l107 lab=NONG}
C {lab_pin.sym} 3480 200 0 0 {name=l108 lab=ONB}
C {lab_pin.sym} 3520 230 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 3520 200 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 -200 0 0 {name=MP_ONR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 -230 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 3730 -200 0 0 {name=l112 lab=ONSTOP}
C {lab_pin.sym} 3770 -170 0 0 {name=l113 lab=ONRUN}
C {lab_pin.sym} 3770 -200 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 200 0 0 {name=MN_ONR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 170 0 0 {name=l115 lab=ONRUN}
C {lab_pin.sym} 3730 200 0 0 {name=l116 lab=ONSTOP}
C {lab_pin.sym} 3770 230 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 3770 200 0 0 {name=l118 lab=VSS}
T {Off timer, runs while Q is low} 4250 -600 0 0 0.3 0.3 {}
T {As the on timer, with OFRUN = QB and OFB. Q high or
EN_INT low clears COF, and only those do, so a HYST
rise inside a natural gap leaves its timing alone.} 4250 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4250 -200 0 0 {name=MP_OFC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4270 -230 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 4230 -200 0 0 {name=l120 lab=PBIAS}
C {lab_pin.sym} 4270 -170 0 0 {name=l121 lab=XOF}
C {lab_pin.sym} 4270 -200 0 0 {name=l122 lab=VDD}
T {half unit, 5 uA,
conducts all the time} 4290 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4250 0 0 0 {name=MP_OFK l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4270 -30 0 0 {name=l123 lab=XOF}
C {lab_pin.sym} 4230 0 0 0 {name=l124 lab=VCASP}
C {lab_pin.sym} 4270 30 0 0 {name=l125 lab=SOF}
C {lab_pin.sym} 4270 0 0 0 {name=l126 lab=VDD}
T {half cascode, same density} 4290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=MN_OFT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 0 {name=l127 lab=SOF}
C {lab_pin.sym} 4480 -200 0 0 {name=l128 lab=OFRUN}
C {lab_pin.sym} 4520 -170 0 0 {name=l129 lab=COF}
C {lab_pin.sym} 4520 -200 0 0 {name=l130 lab=VSS}
T {to the capacitor} 4540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 200 0 0 {name=MN_OFW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 0 {name=l131 lab=SOF}
C {lab_pin.sym} 4480 200 0 0 {name=l132 lab=OFSTOP}
C {lab_pin.sym} 4520 230 0 0 {name=l133 lab=DOF}
C {lab_pin.sym} 4520 200 0 0 {name=l134 lab=VSS}
T {to the dump} 4540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 200 0 0 {name=MN_OFU l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 170 0 0 {name=l135 lab=DOF}
C {lab_pin.sym} 4730 200 0 0 {name=l136 lab=DOF}
C {lab_pin.sym} 4770 230 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 4770 200 0 0 {name=l138 lab=VSS}
T {dump diode, 0.5/3 um sits
near the sense trip at 5 uA} 4790 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4750 -200 0 0 {name=C_OF model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 4750 -230 0 0 {name=l139 lab=COF}
C {lab_pin.sym} 4750 -170 0 0 {name=l140 lab=VSS}
T {81 fF, trip in about 24 ns} 4790 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 200 0 0 {name=MN_OFC1 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 170 0 0 {name=l141 lab=COF}
C {lab_pin.sym} 4980 200 0 0 {name=l142 lab=Q}
C {lab_pin.sym} 5020 230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 5020 200 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 200 0 0 {name=MN_OFC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 170 0 0 {name=l145 lab=COF}
C {lab_pin.sym} 5180 200 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 5220 230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 5220 200 0 0 {name=l148 lab=VSS}
T {EN clear 1/0.45 um outruns the hold;
latch clear 0.3/8 um, slow, so the
latch settles before its own clear
ends the set or reset (note 8.6)} 5040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5450 -200 0 0 {name=MP_OFI l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 -230 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 5430 -200 0 0 {name=l150 lab=COF}
C {lab_pin.sym} 5470 -170 0 0 {name=l151 lab=OFB}
C {lab_pin.sym} 5470 -200 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5450 200 0 0 {name=MN_OFI l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5470 170 0 0 {name=l153 lab=OFB}
C {lab_pin.sym} 5430 200 0 0 {name=l154 lab=COF}
C {lab_pin.sym} 5470 230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 5470 200 0 0 {name=l156 lab=VSS}
T {sense at L = 1 um,
trip 1.33 to 1.57 V} 5490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -400 0 0 {name=MP_OFH1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -430 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 5680 -400 0 0 {name=l158 lab=OFB}
C {lab_pin.sym} 5720 -370 0 0 {name=l159 lab=NOFH}
C {lab_pin.sym} 5720 -400 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -200 0 0 {name=MP_OFH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -230 0 0 {name=l161 lab=NOFH}
C {lab_pin.sym} 5680 -200 0 0 {name=l162 lab=Q}
C {lab_pin.sym} 5720 -170 0 0 {name=l163 lab=COF}
C {lab_pin.sym} 5720 -200 0 0 {name=l164 lab=VDD}
T {hold: upper device 0.5/8 um, 5.7 uA
at most at tt, so the trip is not
one regenerative jump (note 8.6)} 5740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5950 -200 0 0 {name=MP_OFG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5970 -230 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 5930 -200 0 0 {name=l166 lab=QB}
C {lab_pin.sym} 5970 -170 0 0 {name=l167 lab=OFSTOP}
C {lab_pin.sym} 5970 -200 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6150 -200 0 0 {name=MP_OFG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 -230 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 6130 -200 0 0 {name=l170 lab=OFB}
C {lab_pin.sym} 6170 -170 0 0 {name=l171 lab=OFSTOP}
C {lab_pin.sym} 6170 -200 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5950 200 0 0 {name=MN_OFG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5970 170 0 0 {name=l173 lab=OFSTOP}
C {lab_pin.sym} 5930 200 0 0 {name=l174 lab=QB}
C {lab_pin.sym} 5970 230 0 0 {name=l175 lab=NOFG}
C {lab_pin.sym} 5970 200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6150 200 0 0 {name=MN_OFG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6170 170 0 0 {name=l177 lab=NOFG}
C {lab_pin.sym} 6130 200 0 0 {name=l178 lab=OFB}
C {lab_pin.sym} 6170 230 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 6170 200 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -200 0 0 {name=MP_OFR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -230 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 6380 -200 0 0 {name=l182 lab=OFSTOP}
C {lab_pin.sym} 6420 -170 0 0 {name=l183 lab=OFRUN}
C {lab_pin.sym} 6420 -200 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 200 0 0 {name=MN_OFR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 170 0 0 {name=l185 lab=OFRUN}
C {lab_pin.sym} 6380 200 0 0 {name=l186 lab=OFSTOP}
C {lab_pin.sym} 6420 230 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 6420 200 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 -200 0 0 {name=MP_OFD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -230 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 6680 -200 0 0 {name=l190 lab=OFB}
C {lab_pin.sym} 6720 -170 0 0 {name=l191 lab=OFD}
C {lab_pin.sym} 6720 -200 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 200 0 0 {name=MN_OFD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 170 0 0 {name=l193 lab=OFD}
C {lab_pin.sym} 6680 200 0 0 {name=l194 lab=OFB}
C {lab_pin.sym} 6720 230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 6720 200 0 0 {name=l196 lab=VSS}
T {SN = not (GATE and OFD)} 7100 -600 0 0 0.3 0.3 {}
T {GATE nearest the output} 7100 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7100 -200 0 0 {name=MP_S1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7120 -230 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 7080 -200 0 0 {name=l198 lab=GATE}
C {lab_pin.sym} 7120 -170 0 0 {name=l199 lab=SN}
C {lab_pin.sym} 7120 -200 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -200 0 0 {name=MP_S2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -230 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 7280 -200 0 0 {name=l202 lab=OFD}
C {lab_pin.sym} 7320 -170 0 0 {name=l203 lab=SN}
C {lab_pin.sym} 7320 -200 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 200 0 0 {name=MN_S1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 170 0 0 {name=l205 lab=SN}
C {lab_pin.sym} 7080 200 0 0 {name=l206 lab=GATE}
C {lab_pin.sym} 7120 230 0 0 {name=l207 lab=NS}
C {lab_pin.sym} 7120 200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 200 0 0 {name=MN_S2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 170 0 0 {name=l209 lab=NS}
C {lab_pin.sym} 7280 200 0 0 {name=l210 lab=OFD}
C {lab_pin.sym} 7320 230 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 7320 200 0 0 {name=l212 lab=VSS}
T {R = not ((GATE or ONB)
and HPB and EN_INT)} 7700 -600 0 0 0.3 0.3 {}
T {Series PMOS at 4 um so the
GATE fall reaches LIMITED
as fast as the GATE rise} 7700 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -200 0 0 {name=MP_R1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7720 -230 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 7680 -200 0 0 {name=l214 lab=ONB}
C {lab_pin.sym} 7720 -170 0 0 {name=l215 lab=NR1}
C {lab_pin.sym} 7720 -200 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7900 -200 0 0 {name=MP_R2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 -230 0 0 {name=l217 lab=NR1}
C {lab_pin.sym} 7880 -200 0 0 {name=l218 lab=GATE}
C {lab_pin.sym} 7920 -170 0 0 {name=l219 lab=R}
C {lab_pin.sym} 7920 -200 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8100 -200 0 0 {name=MP_R3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 -230 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 8080 -200 0 0 {name=l222 lab=HPB}
C {lab_pin.sym} 8120 -170 0 0 {name=l223 lab=R}
C {lab_pin.sym} 8120 -200 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8300 -200 0 0 {name=MP_R4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8320 -230 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 8280 -200 0 0 {name=l226 lab=EN_INT}
C {lab_pin.sym} 8320 -170 0 0 {name=l227 lab=R}
C {lab_pin.sym} 8320 -200 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 200 0 0 {name=MN_R1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 170 0 0 {name=l229 lab=R}
C {lab_pin.sym} 7680 200 0 0 {name=l230 lab=GATE}
C {lab_pin.sym} 7720 230 0 0 {name=l231 lab=NR2}
C {lab_pin.sym} 7720 200 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7900 200 0 0 {name=MN_R2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7920 170 0 0 {name=l233 lab=R}
C {lab_pin.sym} 7880 200 0 0 {name=l234 lab=ONB}
C {lab_pin.sym} 7920 230 0 0 {name=l235 lab=NR2}
C {lab_pin.sym} 7920 200 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 200 0 0 {name=MN_R3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 170 0 0 {name=l237 lab=NR2}
C {lab_pin.sym} 8080 200 0 0 {name=l238 lab=HPB}
C {lab_pin.sym} 8120 230 0 0 {name=l239 lab=NR3}
C {lab_pin.sym} 8120 200 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8300 200 0 0 {name=MN_R4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8320 170 0 0 {name=l241 lab=NR3}
C {lab_pin.sym} 8280 200 0 0 {name=l242 lab=EN_INT}
C {lab_pin.sym} 8320 230 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 8320 200 0 0 {name=l244 lab=VSS}
T {Latch, reset dominant
Q = not (R or (SN and QB))} 8700 -600 0 0 0.3 0.3 {}
T {Feedback devices small,
set and reset paths wide} 8700 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8700 -200 0 0 {name=MP_Q1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8720 -230 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 8680 -200 0 0 {name=l246 lab=R}
C {lab_pin.sym} 8720 -170 0 0 {name=l247 lab=NQ1}
C {lab_pin.sym} 8720 -200 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8900 -200 0 0 {name=MP_Q2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8920 -230 0 0 {name=l249 lab=NQ1}
C {lab_pin.sym} 8880 -200 0 0 {name=l250 lab=SN}
C {lab_pin.sym} 8920 -170 0 0 {name=l251 lab=Q}
C {lab_pin.sym} 8920 -200 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 -200 0 0 {name=MP_Q3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9120 -230 0 0 {name=l253 lab=NQ1}
C {lab_pin.sym} 9080 -200 0 0 {name=l254 lab=QB}
C {lab_pin.sym} 9120 -170 0 0 {name=l255 lab=Q}
C {lab_pin.sym} 9120 -200 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8700 200 0 0 {name=MN_Q1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 170 0 0 {name=l257 lab=Q}
C {lab_pin.sym} 8680 200 0 0 {name=l258 lab=R}
C {lab_pin.sym} 8720 230 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 8720 200 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8900 200 0 0 {name=MN_Q2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8920 170 0 0 {name=l261 lab=Q}
C {lab_pin.sym} 8880 200 0 0 {name=l262 lab=SN}
C {lab_pin.sym} 8920 230 0 0 {name=l263 lab=NQ2}
C {lab_pin.sym} 8920 200 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 200 0 0 {name=MN_Q3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 170 0 0 {name=l265 lab=NQ2}
C {lab_pin.sym} 9080 200 0 0 {name=l266 lab=QB}
C {lab_pin.sym} 9120 230 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 9120 200 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 -200 0 0 {name=MP_QB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 -230 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 9280 -200 0 0 {name=l270 lab=Q}
C {lab_pin.sym} 9320 -170 0 0 {name=l271 lab=QB}
C {lab_pin.sym} 9320 -200 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 200 0 0 {name=MN_QB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 170 0 0 {name=l273 lab=QB}
C {lab_pin.sym} 9280 200 0 0 {name=l274 lab=Q}
C {lab_pin.sym} 9320 230 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 9320 200 0 0 {name=l276 lab=VSS}
T {LIMITED = not (QB or ENB)} 9700 -600 0 0 0.3 0.3 {}
T {EN_INT acts here directly,
without the latch} 9700 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 -200 0 0 {name=MP_L1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 -230 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 9680 -200 0 0 {name=l278 lab=ENB}
C {lab_pin.sym} 9720 -170 0 0 {name=l279 lab=NL}
C {lab_pin.sym} 9720 -200 0 0 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 9900 -200 0 0 {name=MP_L2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9920 -230 0 0 {name=l281 lab=NL}
C {lab_pin.sym} 9880 -200 0 0 {name=l282 lab=QB}
C {lab_pin.sym} 9920 -170 0 0 {name=l283 lab=LIMITED}
C {lab_pin.sym} 9920 -200 0 0 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9700 200 0 0 {name=MN_L1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 170 0 0 {name=l285 lab=LIMITED}
C {lab_pin.sym} 9680 200 0 0 {name=l286 lab=QB}
C {lab_pin.sym} 9720 230 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 9720 200 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9900 200 0 0 {name=MN_L2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9920 170 0 0 {name=l289 lab=LIMITED}
C {lab_pin.sym} 9880 200 0 0 {name=l290 lab=ENB}
C {lab_pin.sym} 9920 230 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 9920 200 0 0 {name=l292 lab=VSS}
T {Estimated wire loads} 10300 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 10300 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 10300 -230 0 0 {name=l293 lab=CON}
C {lab_pin.sym} 10300 -170 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10400 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 10400 -230 0 0 {name=l295 lab=COF}
C {lab_pin.sym} 10400 -170 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10500 -200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 10500 -230 0 0 {name=l297 lab=SON}
C {lab_pin.sym} 10500 -170 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10600 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 10600 -230 0 0 {name=l299 lab=SOF}
C {lab_pin.sym} 10600 -170 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10700 -200 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 10700 -230 0 0 {name=l301 lab=Q}
C {lab_pin.sym} 10700 -170 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10800 -200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 10800 -230 0 0 {name=l303 lab=QB}
C {lab_pin.sym} 10800 -170 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10900 -200 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 10900 -230 0 0 {name=l305 lab=R}
C {lab_pin.sym} 10900 -170 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11000 -200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 11000 -230 0 0 {name=l307 lab=SN}
C {lab_pin.sym} 11000 -170 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11100 -200 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11100 -230 0 0 {name=l309 lab=LIMITED}
C {lab_pin.sym} 11100 -170 0 0 {name=l310 lab=VSS}
C {iopin.sym} 11300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 11300 -280 0 0 {name=p2 lab=PBIAS}
C {iopin.sym} 11300 -260 0 0 {name=p3 lab=VCASP}
C {iopin.sym} 11300 -240 0 0 {name=p4 lab=GATE}
C {iopin.sym} 11300 -220 0 0 {name=p5 lab=HYST}
C {iopin.sym} 11300 -200 0 0 {name=p6 lab=EN_INT}
C {iopin.sym} 11300 -180 0 0 {name=p7 lab=LIMITED}
C {iopin.sym} 11300 -160 0 0 {name=p8 lab=VSS}
T {Wire loads on every gate and stack net} 10300 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 10300 400 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10300 370 0 0 {name=l311 lab=NOFH}
C {lab_pin.sym} 10300 430 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10400 400 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10400 370 0 0 {name=l313 lab=NONH}
C {lab_pin.sym} 10400 430 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10500 400 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10500 370 0 0 {name=l315 lab=NOFG}
C {lab_pin.sym} 10500 430 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10600 400 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10600 370 0 0 {name=l317 lab=NONG}
C {lab_pin.sym} 10600 430 0 0 {name=l318 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10700 400 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10700 370 0 0 {name=l319 lab=OFB}
C {lab_pin.sym} 10700 430 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10800 400 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10800 370 0 0 {name=l321 lab=ONB}
C {lab_pin.sym} 10800 430 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10900 400 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10900 370 0 0 {name=l323 lab=OFSTOP}
C {lab_pin.sym} 10900 430 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11000 400 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11000 370 0 0 {name=l325 lab=ONSTOP}
C {lab_pin.sym} 11000 430 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11100 400 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11100 370 0 0 {name=l327 lab=OFRUN}
C {lab_pin.sym} 11100 430 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11200 400 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11200 370 0 0 {name=l329 lab=ONRUN}
C {lab_pin.sym} 11200 430 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11300 400 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11300 370 0 0 {name=l331 lab=OFD}
C {lab_pin.sym} 11300 430 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11400 400 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11400 370 0 0 {name=l333 lab=DOF}
C {lab_pin.sym} 11400 430 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10300 600 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10300 570 0 0 {name=l335 lab=DON}
C {lab_pin.sym} 10300 630 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10400 600 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10400 570 0 0 {name=l337 lab=NS}
C {lab_pin.sym} 10400 630 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10500 600 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10500 570 0 0 {name=l339 lab=NR1}
C {lab_pin.sym} 10500 630 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10600 600 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10600 570 0 0 {name=l341 lab=NR2}
C {lab_pin.sym} 10600 630 0 0 {name=l342 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10700 600 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10700 570 0 0 {name=l343 lab=NR3}
C {lab_pin.sym} 10700 630 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10800 600 0 0 {name=C27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10800 570 0 0 {name=l345 lab=NQ1}
C {lab_pin.sym} 10800 630 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10900 600 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10900 570 0 0 {name=l347 lab=NQ2}
C {lab_pin.sym} 10900 630 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11000 600 0 0 {name=C29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11000 570 0 0 {name=l349 lab=NL}
C {lab_pin.sym} 11000 630 0 0 {name=l350 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11100 600 0 0 {name=C30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11100 570 0 0 {name=l351 lab=HD1}
C {lab_pin.sym} 11100 630 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11200 600 0 0 {name=C31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11200 570 0 0 {name=l353 lab=HD2}
C {lab_pin.sym} 11200 630 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11300 600 0 0 {name=C32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11300 570 0 0 {name=l355 lab=HDN}
C {lab_pin.sym} 11300 630 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 11400 600 0 0 {name=C33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 11400 570 0 0 {name=l357 lab=HPB}
C {lab_pin.sym} 11400 630 0 0 {name=l358 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10300 800 0 0 {name=C34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10300 770 0 0 {name=l359 lab=NHP}
C {lab_pin.sym} 10300 830 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10400 800 0 0 {name=C35 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10400 770 0 0 {name=l361 lab=ENB}
C {lab_pin.sym} 10400 830 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10500 800 0 0 {name=C36 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10500 770 0 0 {name=l363 lab=XON}
C {lab_pin.sym} 10500 830 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 10600 800 0 0 {name=C37 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 10600 770 0 0 {name=l365 lab=XOF}
C {lab_pin.sym} 10600 830 0 0 {name=l366 lab=VSS}
