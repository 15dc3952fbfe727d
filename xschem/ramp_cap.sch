v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* ramp_cap.sch        ramp capacitor CR in four cmim units
* ------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=VSS}
T {Matched units
-----------------} 0 -340 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 40 -200 0 0 {name=C1 model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -230 0 0 {name=l1 lab=RAMP}
C {lab_pin.sym} 40 -170 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 180 -200 0 0 {name=C2 model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l3 lab=RAMP}
C {lab_pin.sym} 180 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=C3 model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=RAMP}
C {lab_pin.sym} 320 -170 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -200 0 0 {name=C4 model=cap_cmim w=24.95u l=24.95u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 0 {name=l7 lab=RAMP}
C {lab_pin.sym} 460 -170 0 0 {name=l8 lab=VSS}
T {24.95 um square units, 0.938 pF each} 0 -120 0 0 0.2 0.2 {}
T {CR 3.751 pF at cap_typ, plus the RAMP gates and wiring} 0 -100 0 0 0.2 0.2 {}
T {Resize all four units together to centre the frequency.} 0 -80 0 0 0.2 0.2 {}
