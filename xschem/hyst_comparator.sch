v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* hyst_comparator.sch  ramp comparator with tap hysteresis
* ------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -540 0 0 {name=p2 lab=RAMP}
C {iopin.sym} -380 -520 0 0 {name=p3 lab=VTH}
C {iopin.sym} -380 -500 0 0 {name=p4 lab=ITH}
C {iopin.sym} -380 -480 0 0 {name=p5 lab=HYST}
C {iopin.sym} -380 -460 0 0 {name=p6 lab=VSS}
T {Input pair} -100 -640 0 0 0.3 0.3 {}
T {The pair wells go to VDD to keep it saturated near the 0.26 V valley.} -100 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=STAGE1_N}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=RAMP}
C {lab_pin.sym} 20 -590 0 0 {name=l3 lab=ITH}
C {lab_pin.sym} 20 -560 0 0 {name=l4 lab=VDD}
T {low Vov keeps tail headroom} 60 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 0 {name=l5 lab=STAGE1_P}
C {lab_pin.sym} -20 -420 0 0 {name=l6 lab=VTH}
C {lab_pin.sym} 20 -450 0 0 {name=l7 lab=ITH}
C {lab_pin.sym} 20 -420 0 0 {name=l8 lab=VDD}
T {Diode and cross-coupled loads} -100 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=STAGE1_N}
C {lab_pin.sym} -20 -240 0 0 {name=l10 lab=STAGE1_N}
C {lab_pin.sym} 20 -210 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -240 0 0 {name=l12 lab=VSS}
T {diode load} 60 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l13 lab=STAGE1_P}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=STAGE1_P}
C {lab_pin.sym} 20 -90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=STAGE1_N}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=STAGE1_P}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
T {0.75 of the diode, no latch} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M6 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l21 lab=STAGE1_P}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=STAGE1_N}
C {lab_pin.sym} 20 150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l24 lab=VSS}
T {Output stage} 500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -560 0 0 {name=M9 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l25 lab=MIRROR}
C {lab_pin.sym} 580 -560 0 0 {name=l26 lab=MIRROR}
C {lab_pin.sym} 620 -590 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -560 0 0 {name=l28 lab=VDD}
T {small mirror for a fast node} 660 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 0 {name=M10 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 0 {name=l29 lab=STAGE2}
C {lab_pin.sym} 580 -420 0 0 {name=l30 lab=MIRROR}
C {lab_pin.sym} 620 -450 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -420 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l33 lab=MIRROR}
C {lab_pin.sym} 580 -240 0 0 {name=l34 lab=STAGE1_N}
C {lab_pin.sym} 620 -210 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -240 0 0 {name=l36 lab=VSS}
T {mirrors the diode, t2 margin} 660 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l37 lab=STAGE2}
C {lab_pin.sym} 580 -120 0 0 {name=l38 lab=STAGE1_P}
C {lab_pin.sym} 620 -90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -120 0 0 {name=l40 lab=VSS}
T {Logic inverter} 1100 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -560 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l41 lab=HYST}
C {lab_pin.sym} 1180 -560 0 0 {name=l42 lab=STAGE2}
C {lab_pin.sym} 1220 -590 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -560 0 0 {name=l44 lab=VDD}
T {high trip point for t1} 1260 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -420 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 0 {name=l45 lab=HYST}
C {lab_pin.sym} 1180 -420 0 0 {name=l46 lab=STAGE2}
C {lab_pin.sym} 1220 -390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -420 0 0 {name=l48 lab=VSS}
T {Estimated wire loads} 1100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -220 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 0 {name=l49 lab=RAMP}
C {lab_pin.sym} 1200 -190 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 -220 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 0 {name=l51 lab=VTH}
C {lab_pin.sym} 1320 -190 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 -220 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 -250 0 0 {name=l53 lab=HYST}
C {lab_pin.sym} 1440 -190 0 0 {name=l54 lab=VSS}
