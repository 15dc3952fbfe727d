v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* threshold_string.sch rppd divider for the lower threshold
* ------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VREF}
C {iopin.sym} -380 -540 0 0 {name=p2 lab=VL}
C {iopin.sym} -380 -520 0 0 {name=p3 lab=VSS}
T {Divider units} -100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R5 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 -450 0 0 {name=l2 lab=VSS}
T {dummy} 40 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R1 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 0 -330 0 0 {name=l4 lab=TAP3}
T {30 kohm unit, 1 um wide for matching} 40 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R2 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l5 lab=TAP3}
C {lab_pin.sym} 0 -230 0 0 {name=l6 lab=TAP2}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R3 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l7 lab=TAP2}
C {lab_pin.sym} 0 -130 0 0 {name=l8 lab=VL}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R4 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 0 {name=l9 lab=VL}
C {lab_pin.sym} 0 -30 0 0 {name=l10 lab=VSS}
T {VL = VREF/4} 40 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R6 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 0 90 0 0 {name=l12 lab=VSS}
T {dummy} 40 40 0 0 0.25 0.25 {}
