v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* pwm_comparator.sch   ramp against VC comparator
* ------------------------------------------------------------} -600 -620 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=RAMP}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=VC}
C {iopin.sym} -600 -440 0 0 {name=p4 lab=IPWM}
C {iopin.sym} -600 -420 0 0 {name=p5 lab=IB2}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=CMP}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=VSS}
T {Input pair} -400 -460 0 0 0.3 0.3 {}
T {ABBA over BAAB, two halves a side} -400 -430 0 0 0.2 0.2 {}
T {Wells at VDD add |Vth| for saturation margin near 0.36 V} -400 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -330 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -300 0 0 {name=l1 lab=ramp_drain}
C {lab_pin.sym} -400 -330 0 0 {name=l2 lab=RAMP}
C {lab_pin.sym} -360 -360 0 0 {name=l3 lab=IPWM}
C {lab_pin.sym} -360 -330 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -330 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l5 lab=ramp_drain}
C {lab_pin.sym} -260 -330 0 0 {name=l6 lab=RAMP}
C {lab_pin.sym} -220 -360 0 0 {name=l7 lab=IPWM}
C {lab_pin.sym} -220 -330 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -300 0 0 {name=l9 lab=vc_drain}
C {lab_pin.sym} -120 -330 0 0 {name=l10 lab=VC}
C {lab_pin.sym} -80 -360 0 0 {name=l11 lab=IPWM}
C {lab_pin.sym} -80 -330 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -330 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -300 0 0 {name=l13 lab=vc_drain}
C {lab_pin.sym} 20 -330 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 60 -360 0 0 {name=l15 lab=IPWM}
C {lab_pin.sym} 60 -330 0 0 {name=l16 lab=VDD}
T {8/2 um halves for 1.1 mV sigma} 100 -340 0 0 0.2 0.2 {}
T {Resistor loads} -400 -230 0 0 0.3 0.3 {}
T {rppd loads carry no Vth mismatch and set gain near 6.5} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -360 -130 0 0 {name=R1 w=0.5e-6 l=211.5e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} -360 -160 0 0 {name=l17 lab=ramp_drain}
C {lab_pin.sym} -360 -100 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -130 0 0 {name=R2 w=0.5e-6 l=211.5e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} -100 -160 0 0 {name=l19 lab=vc_drain}
C {lab_pin.sym} -100 -100 0 0 {name=l20 lab=VSS}
T {110 kohm sets the common mode near 1.1 V} -60 -140 0 0 0.2 0.2 {}
T {Stage-2 bias} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -250 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -280 0 0 {name=l21 lab=IB2}
C {lab_pin.sym} 220 -250 0 0 {name=l22 lab=IB2}
C {lab_pin.sym} 260 -220 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 260 -250 0 0 {name=l24 lab=VSS}
T {cascode gate reference} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -130 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -160 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 220 -130 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 260 -100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 260 -130 0 0 {name=l28 lab=VSS}
T {IB2 diode} 300 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -10 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -40 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 220 -10 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 260 20 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 260 -10 0 0 {name=l32 lab=VSS}
T {2:1 tail, 20 uA} 300 -20 0 0 0.2 0.2 {}
T {Stage 2} 600 -460 0 0 0.3 0.3 {}
T {Cascodes keep the pair Miller capacitance off the stage-1 nodes} 600 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 0 {name=M8 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 620 -360 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 660 -390 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 660 -360 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -360 0 0 {name=M9 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 840 -360 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 880 -390 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 880 -360 0 0 {name=l40 lab=VDD}
T {mirror load, 3 um2 for matching} 920 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -230 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -260 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 620 -230 0 0 {name=l42 lab=IB2}
C {lab_pin.sym} 660 -200 0 0 {name=l43 lab=cascode_mirror}
C {lab_pin.sym} 660 -230 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -230 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -260 0 0 {name=l45 lab=stage2}
C {lab_pin.sym} 840 -230 0 0 {name=l46 lab=IB2}
C {lab_pin.sym} 880 -200 0 0 {name=l47 lab=cascode_out}
C {lab_pin.sym} 880 -230 0 0 {name=l48 lab=VSS}
T {cascodes} 920 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -110 0 0 {name=M12 l=0.7u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -140 0 0 {name=l49 lab=cascode_mirror}
C {lab_pin.sym} 620 -110 0 0 {name=l50 lab=ramp_drain}
C {lab_pin.sym} 660 -80 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 660 -110 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -110 0 0 {name=M13 l=0.7u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l53 lab=cascode_out}
C {lab_pin.sym} 840 -110 0 0 {name=l54 lab=vc_drain}
C {lab_pin.sym} 880 -80 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 880 -110 0 0 {name=l56 lab=VSS}
T {3/0.7 trades offset for speed} 920 -120 0 0 0.2 0.2 {}
T {Output inverter} 1120 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -360 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l57 lab=CMP}
C {lab_pin.sym} 1140 -360 0 0 {name=l58 lab=stage2}
C {lab_pin.sym} 1180 -390 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1180 -360 0 0 {name=l60 lab=VDD}
T {ratio centres the stage-2 swing} 1220 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -240 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 0 {name=l61 lab=CMP}
C {lab_pin.sym} 1140 -240 0 0 {name=l62 lab=stage2}
C {lab_pin.sym} 1180 -210 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1180 -240 0 0 {name=l64 lab=VSS}
T {Estimated wire loads} 1120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -40 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 -70 0 0 {name=l65 lab=RAMP}
C {lab_pin.sym} 1140 -10 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 -40 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 -70 0 0 {name=l67 lab=VC}
C {lab_pin.sym} 1240 -10 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 -40 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1340 -70 0 0 {name=l69 lab=CMP}
C {lab_pin.sym} 1340 -10 0 0 {name=l70 lab=VSS}
