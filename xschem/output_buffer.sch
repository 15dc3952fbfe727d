v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* output_buffer.sch   gate command driver
* ------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=GATE}
C {iopin.sym} -400 -370 0 0 {name=p5 lab=EN_INT}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=PWM}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
T {NAND with EN_INT, then inverters, taper 4} -200 -400 0 0 0.3 0.3 {}
T {Even stage count keeps PWM in phase with GATE} -200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -280 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -250 0 0 {name=l1 lab=drive1}
C {lab_pin.sym} -200 -280 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} -160 -310 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -160 -280 0 0 {name=l4 lab=VDD}
T {light load on GATE} -120 -290 0 0 0.2 0.2 {}
T {series pair 0.3 um, so the pull-down
equals the former 0.15 um inverter} -420 -40 0 0 0.2 0.2 {}
T {EN_INT low forces PWM low here,
after pulse_limit, so no timer can hold it high} -420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -160 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -190 0 0 {name=l5 lab=drive1}
C {lab_pin.sym} -200 -160 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} -160 -130 0 0 {name=l7 lab=nand1}
C {lab_pin.sym} -160 -160 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -250 0 0 {name=l9 lab=drive2}
C {lab_pin.sym} 60 -280 0 0 {name=l10 lab=drive1}
C {lab_pin.sym} 100 -310 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 100 -280 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -160 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -190 0 0 {name=l13 lab=drive2}
C {lab_pin.sym} 60 -160 0 0 {name=l14 lab=drive1}
C {lab_pin.sym} 100 -130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 100 -160 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -280 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -250 0 0 {name=l17 lab=drive3}
C {lab_pin.sym} 320 -280 0 0 {name=l18 lab=drive2}
C {lab_pin.sym} 360 -310 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 360 -280 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -160 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -190 0 0 {name=l21 lab=drive3}
C {lab_pin.sym} 320 -160 0 0 {name=l22 lab=drive2}
C {lab_pin.sym} 360 -130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 360 -160 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -280 0 0 {name=M7 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 0 {name=l25 lab=PWM}
C {lab_pin.sym} 580 -280 0 0 {name=l26 lab=drive3}
C {lab_pin.sym} 620 -310 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -280 0 0 {name=l28 lab=VDD}
T {fingered for drain area} 660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=M8 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l29 lab=PWM}
C {lab_pin.sym} 580 -160 0 0 {name=l30 lab=drive3}
C {lab_pin.sym} 620 -130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l32 lab=VSS}
T {Estimated wire load} 860 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 880 -280 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 -310 0 0 {name=l33 lab=PWM}
C {lab_pin.sym} 880 -250 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -280 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -250 0 0 {name=l40 lab=drive1}
C {lab_pin.sym} -400 -280 0 0 {name=l41 lab=EN_INT}
C {lab_pin.sym} -360 -310 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -360 -280 0 0 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -100 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -130 0 0 {name=l44 lab=nand1}
C {lab_pin.sym} -400 -100 0 0 {name=l45 lab=EN_INT}
C {lab_pin.sym} -360 -70 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -360 -100 0 0 {name=l47 lab=VSS}
T {Wire loads on the inner stages} 880 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 880 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 170 0 0 {name=l48 lab=drive1}
C {lab_pin.sym} 880 230 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l50 lab=drive2}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l52 lab=drive3}
C {lab_pin.sym} 1080 230 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l54 lab=nand1}
C {lab_pin.sym} 1180 230 0 0 {name=l55 lab=VSS}
