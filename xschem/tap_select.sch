v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* tap_select.sch       NMOS switches from the taps to VTH
* ------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VREF}
C {iopin.sym} -380 -540 0 0 {name=p2 lab=VL}
C {iopin.sym} -380 -520 0 0 {name=p3 lab=SELH}
C {iopin.sym} -380 -500 0 0 {name=p4 lab=SELL}
C {iopin.sym} -380 -480 0 0 {name=p5 lab=VTH}
C {iopin.sym} -380 -460 0 0 {name=p6 lab=VSS}
T {Tap switches} -100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=SELH}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=VTH}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VSS}
T {gate at VDD passes 1.2 V} 60 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=VL}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=SELL}
C {lab_pin.sym} 20 -210 0 0 {name=l7 lab=VTH}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=VSS}
T {small for low injection} 60 -260 0 0 0.25 0.25 {}
