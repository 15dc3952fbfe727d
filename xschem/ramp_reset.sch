v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* ramp_reset.sch      switched cascoded 4:1 ramp sink
* ------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=RESET}
C {iopin.sym} -400 -410 0 0 {name=p3 lab=ISNK}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=VSS}
T {Reference leg
-----------------} 0 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -360 0 0 {name=MLS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -390 0 0 {name=l1 lab=ISNK}
C {lab_pin.sym} 40 -330 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 0 -360 0 0 {name=l3 lab=ISNK}
C {lab_pin.sym} 40 -360 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 40 -260 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 40 -290 0 0 {name=l5 lab=ncas}
C {lab_pin.sym} 40 -230 0 0 {name=l6 lab=ngate}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -160 0 0 {name=MCREF l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -190 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 40 -130 0 0 {name=l8 lab=y_ref}
C {lab_pin.sym} 0 -160 0 0 {name=l9 lab=ncas}
C {lab_pin.sym} 40 -160 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -60 0 0 {name=MREF l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -90 0 0 {name=l11 lab=y_ref}
C {lab_pin.sym} 40 -30 0 0 {name=l12 lab=s_ref}
C {lab_pin.sym} 0 -60 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 40 -60 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 40 0 0 {name=MREP l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 10 0 0 {name=l15 lab=s_ref}
C {lab_pin.sym} 40 70 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 0 40 0 0 {name=l17 lab=ISNK}
C {lab_pin.sym} 40 40 0 0 {name=l18 lab=VSS}
T {level shift for MREP gate} -200 -380 0 0 0.2 0.2 {}
T {ISNK sits near 2.0 V} -200 -360 0 0 0.2 0.2 {}
T {IR sets unit VDS near 0.2 V} -200 -260 0 0 0.2 0.2 {}
T {replica of the switch drop} -200 40 0 0 0.2 0.2 {}
T {Sink, four units
--------------------} 260 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=MCS1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=l19 lab=RAMP}
C {lab_pin.sym} 320 -130 0 0 {name=l20 lab=y_sink}
C {lab_pin.sym} 280 -160 0 0 {name=l21 lab=ncas}
C {lab_pin.sym} 320 -160 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MS1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l23 lab=y_sink}
C {lab_pin.sym} 320 -30 0 0 {name=l24 lab=s_sink}
C {lab_pin.sym} 280 -60 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 320 -60 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=MSW1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l27 lab=s_sink}
C {lab_pin.sym} 320 70 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 280 40 0 0 {name=l29 lab=RESET}
C {lab_pin.sym} 320 40 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -160 0 0 {name=MCS2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -190 0 0 {name=l31 lab=RAMP}
C {lab_pin.sym} 500 -130 0 0 {name=l32 lab=y_sink}
C {lab_pin.sym} 460 -160 0 0 {name=l33 lab=ncas}
C {lab_pin.sym} 500 -160 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -60 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -90 0 0 {name=l35 lab=y_sink}
C {lab_pin.sym} 500 -30 0 0 {name=l36 lab=s_sink}
C {lab_pin.sym} 460 -60 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} 500 -60 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MSW2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l39 lab=s_sink}
C {lab_pin.sym} 500 70 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 460 40 0 0 {name=l41 lab=RESET}
C {lab_pin.sym} 500 40 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -160 0 0 {name=MCS3 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -190 0 0 {name=l43 lab=RAMP}
C {lab_pin.sym} 680 -130 0 0 {name=l44 lab=y_sink}
C {lab_pin.sym} 640 -160 0 0 {name=l45 lab=ncas}
C {lab_pin.sym} 680 -160 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -60 0 0 {name=MS3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -90 0 0 {name=l47 lab=y_sink}
C {lab_pin.sym} 680 -30 0 0 {name=l48 lab=s_sink}
C {lab_pin.sym} 640 -60 0 0 {name=l49 lab=ngate}
C {lab_pin.sym} 680 -60 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 40 0 0 {name=MSW3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 10 0 0 {name=l51 lab=s_sink}
C {lab_pin.sym} 680 70 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 640 40 0 0 {name=l53 lab=RESET}
C {lab_pin.sym} 680 40 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -160 0 0 {name=MCS4 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -190 0 0 {name=l55 lab=RAMP}
C {lab_pin.sym} 860 -130 0 0 {name=l56 lab=y_sink}
C {lab_pin.sym} 820 -160 0 0 {name=l57 lab=ncas}
C {lab_pin.sym} 860 -160 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -60 0 0 {name=MS4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -90 0 0 {name=l59 lab=y_sink}
C {lab_pin.sym} 860 -30 0 0 {name=l60 lab=s_sink}
C {lab_pin.sym} 820 -60 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 860 -60 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 40 0 0 {name=MSW4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 10 0 0 {name=l63 lab=s_sink}
C {lab_pin.sym} 860 70 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 820 40 0 0 {name=l65 lab=RESET}
C {lab_pin.sym} 860 40 0 0 {name=l66 lab=VSS}
T {cascodes keep the sink drain at RAMP, L = 0.5 um for less gate charge} 1040 -160 0 0 0.2 0.2 {}
T {4/0.5 um units, small gate charge} 1040 -60 0 0 0.2 0.2 {}
T {switch on the source side} 1040 30 0 0 0.2 0.2 {}
T {1.4 mV drop at 40 uA} 1040 50 0 0 0.2 0.2 {}
T {Turn-on kick cancellation
-----------------------------} 0 140 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 260 0 0 {name=MKG l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 230 0 0 {name=l67 lab=ngate}
C {lab_pin.sym} 40 290 0 0 {name=l68 lab=ngate}
C {lab_pin.sym} 0 260 0 0 {name=l69 lab=RESET}
C {lab_pin.sym} 40 260 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MKC l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l71 lab=ncas}
C {lab_pin.sym} 220 290 0 0 {name=l72 lab=ncas}
C {lab_pin.sym} 180 260 0 0 {name=l73 lab=RESET}
C {lab_pin.sym} 220 260 0 0 {name=l74 lab=VSS}
T {When RESET rises, the unit and cascode sources fall from where they floated} 0 320 0 0 0.2 0.2 {}
T {while off and pull ngate and ncas down. MKG and MKC return that charge from} 0 340 0 0 0.2 0.2 {}
T {RESET. Their coupling grows with the supply, so keep them scaled to the sink gate area.} 0 360 0 0 0.2 0.2 {}
T {Wire load
-------------} 700 140 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 720 260 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l75 lab=RESET}
C {lab_pin.sym} 720 290 0 0 {name=l76 lab=VSS}
