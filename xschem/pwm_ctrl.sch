v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* pwm_ctrl.sch   enable, reset, tap select and gate logic
* ------------------------------------------------------------} -200 -560 0 0 0.4 0.4 {}
T {ENB = not (EN and SOK)} -40 -420 0 0 0.3 0.3 {}
T {EN_INT inverter} -440 -420 0 0 0.3 0.3 {}
T {HYST inverter} 160 -420 0 0 0.3 0.3 {}
T {RESET = HYST or not EN} 360 -420 0 0 0.3 0.3 {}
T {SELH = not HYST or not EN} 760 -420 0 0 0.3 0.3 {}
T {SELL, wide PMOS
so SELL leads RESET} 1160 -420 0 0 0.3 0.3 {}
T {ARMED latch, clear dominant} 1360 -420 0 0 0.3 0.3 {}
T {ARMED inverter} 2160 -420 0 0 0.3 0.3 {}
T {GATE = EN and ARMED and not CMP} 2360 -420 0 0 0.3 0.3 {}
T {CMP on the top PMOS
for the shortest PWM delay} 2760 -360 0 0 0.3 0.3 {}
T {All L = 0.45 um, the hv minimum.
Series PMOS widened to match
a 2 um single PMOS.} -200 -480 0 0 0.3 0.3 {}
T {estimated wire loads} 3000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP_EN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN_EN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=NEN}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP_HY l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=HYST}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=HYSTB}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN_HY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=HYSTB}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=HYST}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP_RS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=HYSTB}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=RESET}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN_RS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=RESET}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=HYSTB}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=NRS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP_RS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=EN_INT}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=RESET}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN_RS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=NRS}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=EN_INT}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP_SH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=HYST}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=SELH}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN_SH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=SELH}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=HYST}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=NSH}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP_SH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=EN_INT}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=SELH}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN_SH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=NSH}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=EN_INT}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP_SL l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=SELH}
C {lab_pin.sym} 1220 -170 0 0 {name=l51 lab=SELL}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN_SL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=SELL}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=SELH}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP_AR1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=NAR}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN_AR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=ARMED}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP_AR2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l65 lab=NAR}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=ARMEDB}
C {lab_pin.sym} 1620 -170 0 0 {name=l67 lab=ARMED}
C {lab_pin.sym} 1620 -200 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN_AR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l69 lab=ARMED}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=ARMEDB}
C {lab_pin.sym} 1620 230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP_AB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=HYST}
C {lab_pin.sym} 1820 -170 0 0 {name=l75 lab=NAB}
C {lab_pin.sym} 1820 -200 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN_AB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=ARMEDB}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=HYST}
C {lab_pin.sym} 1820 230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MP_AB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l81 lab=NAB}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=ARMED}
C {lab_pin.sym} 2020 -170 0 0 {name=l83 lab=ARMEDB}
C {lab_pin.sym} 2020 -200 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MN_AB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l85 lab=ARMEDB}
C {lab_pin.sym} 1980 200 0 0 {name=l86 lab=ARMED}
C {lab_pin.sym} 2020 230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MP_AN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=ARMED}
C {lab_pin.sym} 2220 -170 0 0 {name=l91 lab=ARMN}
C {lab_pin.sym} 2220 -200 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MN_AN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l93 lab=ARMN}
C {lab_pin.sym} 2180 200 0 0 {name=l94 lab=ARMED}
C {lab_pin.sym} 2220 230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MP_G1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 2420 -170 0 0 {name=l99 lab=NG1}
C {lab_pin.sym} 2420 -200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN_G1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l101 lab=GATE}
C {lab_pin.sym} 2380 200 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 2420 230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=MP_G2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l105 lab=NG1}
C {lab_pin.sym} 2580 -200 0 0 {name=l106 lab=ARMN}
C {lab_pin.sym} 2620 -170 0 0 {name=l107 lab=NG2}
C {lab_pin.sym} 2620 -200 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MN_G2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l109 lab=GATE}
C {lab_pin.sym} 2580 200 0 0 {name=l110 lab=ARMN}
C {lab_pin.sym} 2620 230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MP_G3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l113 lab=NG2}
C {lab_pin.sym} 2780 -200 0 0 {name=l114 lab=CMP}
C {lab_pin.sym} 2820 -170 0 0 {name=l115 lab=GATE}
C {lab_pin.sym} 2820 -200 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MN_G3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l117 lab=GATE}
C {lab_pin.sym} 2780 200 0 0 {name=l118 lab=CMP}
C {lab_pin.sym} 2820 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l121 lab=RESET}
C {lab_pin.sym} 3000 -170 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 -230 0 0 {name=l123 lab=SELH}
C {lab_pin.sym} 3100 -170 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 -230 0 0 {name=l125 lab=SELL}
C {lab_pin.sym} 3200 -170 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 -200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 -230 0 0 {name=l127 lab=GATE}
C {lab_pin.sym} 3300 -170 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=MP_SOK l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l201 lab=SOK}
C {lab_pin.sym} -180 -170 0 0 {name=l202 lab=ENB}
C {lab_pin.sym} -180 -200 0 0 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MN_SOK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l204 lab=NEN}
C {lab_pin.sym} -220 200 0 0 {name=l205 lab=SOK}
C {lab_pin.sym} -180 230 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} -180 200 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=MP_EI l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} -420 -200 0 0 {name=l209 lab=ENB}
C {lab_pin.sym} -380 -170 0 0 {name=l210 lab=EN_INT}
C {lab_pin.sym} -380 -200 0 0 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=MN_EI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l212 lab=EN_INT}
C {lab_pin.sym} -420 200 0 0 {name=l213 lab=ENB}
C {lab_pin.sym} -380 230 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} -380 200 0 0 {name=l215 lab=VSS}
T {series NMOS 2 um, so the
NAND pulls down like a 1 um inverter} -240 260 0 0 0.3 0.3 {}
T {EN_INT also drives pulse_limit
and the output buffer NAND} -460 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3400 -230 0 0 {name=l216 lab=EN_INT}
C {lab_pin.sym} 3400 -170 0 0 {name=l217 lab=VSS}
C {iopin.sym} 3500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 3500 -280 0 0 {name=p2 lab=EN}
C {iopin.sym} 3500 -270 0 0 {name=p10 lab=SOK}
C {iopin.sym} 3500 -260 0 0 {name=p3 lab=HYST}
C {iopin.sym} 3500 -240 0 0 {name=p4 lab=CMP}
C {iopin.sym} 3500 -220 0 0 {name=p5 lab=RESET}
C {iopin.sym} 3500 -200 0 0 {name=p6 lab=SELH}
C {iopin.sym} 3500 -180 0 0 {name=p7 lab=SELL}
C {iopin.sym} 3500 -160 0 0 {name=p8 lab=GATE}
C {iopin.sym} 3500 -150 0 0 {name=p11 lab=EN_INT}
C {iopin.sym} 3500 -140 0 0 {name=p9 lab=VSS}
T {Wire loads on every gate and stack net} 3000 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l218 lab=ARMED}
C {lab_pin.sym} 3000 430 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 370 0 0 {name=l220 lab=ARMEDB}
C {lab_pin.sym} 3100 430 0 0 {name=l221 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 400 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l222 lab=ARMN}
C {lab_pin.sym} 3200 430 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 400 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l224 lab=ENB}
C {lab_pin.sym} 3300 430 0 0 {name=l225 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 400 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 370 0 0 {name=l226 lab=HYSTB}
C {lab_pin.sym} 3400 430 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 400 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3500 370 0 0 {name=l228 lab=NAB}
C {lab_pin.sym} 3500 430 0 0 {name=l229 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l230 lab=NAR}
C {lab_pin.sym} 3600 430 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 400 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3700 370 0 0 {name=l232 lab=NEN}
C {lab_pin.sym} 3700 430 0 0 {name=l233 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 0 {name=l234 lab=NG1}
C {lab_pin.sym} 3800 430 0 0 {name=l235 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 400 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3900 370 0 0 {name=l236 lab=NG2}
C {lab_pin.sym} 3900 430 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 400 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l238 lab=NRS}
C {lab_pin.sym} 4000 430 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4100 400 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4100 370 0 0 {name=l240 lab=NSH}
C {lab_pin.sym} 4100 430 0 0 {name=l241 lab=VSS}
