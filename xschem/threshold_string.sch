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
T {Divider segments, in layout order} -100 -600 0 0 0.3 0.3 {}
T {15 kohm segments, two per 30 kohm unit, 1 um wide for matching} -100 -570 0 0 0.2 0.2 {}
T {VL leg (R3, R6) shares the centroid of the upper leg} -100 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R0 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=VSS}
T {dummy} 20 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=R1 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -430 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 120 -370 0 0 {name=l4 lab=leg1}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=R2 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -430 0 0 {name=l5 lab=leg1}
C {lab_pin.sym} 240 -370 0 0 {name=l6 lab=leg2}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=R3 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -430 0 0 {name=l7 lab=VL}
C {lab_pin.sym} 360 -370 0 0 {name=l8 lab=vl_leg}
T {VL leg} 380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -400 0 0 {name=R4 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -430 0 0 {name=l9 lab=leg2}
C {lab_pin.sym} 480 -370 0 0 {name=l10 lab=leg3}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R5 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l11 lab=leg3}
C {lab_pin.sym} 600 -370 0 0 {name=l12 lab=leg4}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=R6 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -430 0 0 {name=l13 lab=vl_leg}
C {lab_pin.sym} 720 -370 0 0 {name=l14 lab=VSS}
T {VL leg} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -400 0 0 {name=R7 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -430 0 0 {name=l15 lab=leg4}
C {lab_pin.sym} 840 -370 0 0 {name=l16 lab=leg5}
C {sg13g2_pr/rppd.sym} 960 -400 0 0 {name=R8 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -430 0 0 {name=l17 lab=leg5}
C {lab_pin.sym} 960 -370 0 0 {name=l18 lab=VL}
C {sg13g2_pr/rppd.sym} 1080 -400 0 0 {name=R9 w=1e-6 l=57.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1080 -370 0 0 {name=l20 lab=VSS}
T {dummy} 1100 -350 0 0 0.2 0.2 {}
