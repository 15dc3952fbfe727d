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
T {Input pair} -400 -560 0 0 0.3 0.3 {}
T {Eight 12/1 um units, four a side, ABBA over BAAB} -400 -530 0 0 0.2 0.2 {}
T {48 um2 a side, about 1 mV of pair offset} -400 -510 0 0 0.2 0.2 {}
T {W/L of 48 a side keeps the stage-1 gain high,} -400 -490 0 0 0.2 0.2 {}
T {which divides the stage-2 offset} -400 -470 0 0 0.2 0.2 {}
T {Wells at VDD add |Vth| for saturation margin near 0.36 V} -400 -450 0 0 0.2 0.2 {}
T {MD1 to MD4 are row-end dummies} -400 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -330 0 0 {name=MA1 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -300 0 0 {name=l1 lab=ramp_drain}
C {lab_pin.sym} -360 -360 0 0 {name=l2 lab=IPWM}
C {lab_pin.sym} -400 -330 0 0 {name=l3 lab=RAMP}
C {lab_pin.sym} -360 -330 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -330 0 0 {name=MA2 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l5 lab=ramp_drain}
C {lab_pin.sym} -220 -360 0 0 {name=l6 lab=IPWM}
C {lab_pin.sym} -260 -330 0 0 {name=l7 lab=RAMP}
C {lab_pin.sym} -220 -330 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 0 {name=MA3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -300 0 0 {name=l9 lab=ramp_drain}
C {lab_pin.sym} -80 -360 0 0 {name=l10 lab=IPWM}
C {lab_pin.sym} -120 -330 0 0 {name=l11 lab=RAMP}
C {lab_pin.sym} -80 -330 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -330 0 0 {name=MA4 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -300 0 0 {name=l13 lab=ramp_drain}
C {lab_pin.sym} 60 -360 0 0 {name=l14 lab=IPWM}
C {lab_pin.sym} 20 -330 0 0 {name=l15 lab=RAMP}
C {lab_pin.sym} 60 -330 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -330 0 0 {name=MB1 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -300 0 0 {name=l17 lab=vc_drain}
C {lab_pin.sym} 200 -360 0 0 {name=l18 lab=IPWM}
C {lab_pin.sym} 160 -330 0 0 {name=l19 lab=VC}
C {lab_pin.sym} 200 -330 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -330 0 0 {name=MB2 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -300 0 0 {name=l21 lab=vc_drain}
C {lab_pin.sym} 340 -360 0 0 {name=l22 lab=IPWM}
C {lab_pin.sym} 300 -330 0 0 {name=l23 lab=VC}
C {lab_pin.sym} 340 -330 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -330 0 0 {name=MB3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l25 lab=vc_drain}
C {lab_pin.sym} 480 -360 0 0 {name=l26 lab=IPWM}
C {lab_pin.sym} 440 -330 0 0 {name=l27 lab=VC}
C {lab_pin.sym} 480 -330 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -330 0 0 {name=MB4 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -300 0 0 {name=l29 lab=vc_drain}
C {lab_pin.sym} 620 -360 0 0 {name=l30 lab=IPWM}
C {lab_pin.sym} 580 -330 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 620 -330 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -330 0 0 {name=MD1 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 760 -360 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 760 -330 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -330 0 0 {name=MD2 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -300 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 900 -360 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 860 -330 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 900 -330 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -330 0 0 {name=MD3 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -300 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1040 -360 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1000 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1040 -330 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -330 0 0 {name=MD4 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -360 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1140 -330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 -330 0 0 {name=l48 lab=VDD}
T {Resistor loads} -400 -230 0 0 0.3 0.3 {}
T {Four equal segments a side, 190.4 um in all, about 97 kohm} -400 -200 0 0 0.2 0.2 {}
T {10 % less load than before for stage-1 settling after extraction} -400 -140 0 0 0.2 0.2 {}
T {rppd carries no Vth mismatch and adds no gate load} -400 -180 0 0 0.2 0.2 {}
T {RD1 and RD2 are end dummies} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -360 -100 0 0 {name=RA1 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} -360 -130 0 0 {name=l49 lab=ramp_drain}
C {lab_pin.sym} -360 -70 0 0 {name=l50 lab=ramp_load1}
C {sg13g2_pr/rppd.sym} -260 -100 0 0 {name=RA2 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} -260 -130 0 0 {name=l51 lab=ramp_load1}
C {lab_pin.sym} -260 -70 0 0 {name=l52 lab=ramp_load2}
C {sg13g2_pr/rppd.sym} -160 -100 0 0 {name=RA3 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} -160 -130 0 0 {name=l53 lab=ramp_load2}
C {lab_pin.sym} -160 -70 0 0 {name=l54 lab=ramp_load3}
C {sg13g2_pr/rppd.sym} -60 -100 0 0 {name=RA4 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} -60 -130 0 0 {name=l55 lab=ramp_load3}
C {lab_pin.sym} -60 -70 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 40 -100 0 0 {name=RB1 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 40 -130 0 0 {name=l57 lab=vc_drain}
C {lab_pin.sym} 40 -70 0 0 {name=l58 lab=vc_load1}
C {sg13g2_pr/rppd.sym} 140 -100 0 0 {name=RB2 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 140 -130 0 0 {name=l59 lab=vc_load1}
C {lab_pin.sym} 140 -70 0 0 {name=l60 lab=vc_load2}
C {sg13g2_pr/rppd.sym} 240 -100 0 0 {name=RB3 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 240 -130 0 0 {name=l61 lab=vc_load2}
C {lab_pin.sym} 240 -70 0 0 {name=l62 lab=vc_load3}
C {sg13g2_pr/rppd.sym} 340 -100 0 0 {name=RB4 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 340 -130 0 0 {name=l63 lab=vc_load3}
C {lab_pin.sym} 340 -70 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rppd.sym} 440 -100 0 0 {name=RD1 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 440 -130 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 440 -70 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/rppd.sym} 540 -100 0 0 {name=RD2 w=0.5e-6 l=47.6e-6 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 540 -130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 540 -70 0 0 {name=l68 lab=VSS}
T {Stage-2 bias} -400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 170 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 140 0 0 {name=l69 lab=IB2}
C {lab_pin.sym} -340 200 0 0 {name=l70 lab=bias}
C {lab_pin.sym} -380 170 0 0 {name=l71 lab=IB2}
C {lab_pin.sym} -340 170 0 0 {name=l72 lab=VSS}
T {cascode gate reference} -300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 290 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 260 0 0 {name=l73 lab=bias}
C {lab_pin.sym} -340 320 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -380 290 0 0 {name=l75 lab=bias}
C {lab_pin.sym} -340 290 0 0 {name=l76 lab=VSS}
T {IB2 diode} -300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 410 0 0 {name=M7 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 380 0 0 {name=l77 lab=tail}
C {lab_pin.sym} -340 440 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -380 410 0 0 {name=l79 lab=bias}
C {lab_pin.sym} -340 410 0 0 {name=l80 lab=VSS}
T {4:1 tail, 40 uA} -300 390 0 0 0.2 0.2 {}
T {gm of stage 2 for the 10 mV overdrive delay} -300 410 0 0 0.2 0.2 {}
T {Stage 2} 200 60 0 0 0.3 0.3 {}
T {Cascodes keep the pair Miller capacitance off the stage-1 nodes} 200 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 170 0 0 {name=M8 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 200 0 0 {name=l81 lab=mirror}
C {lab_pin.sym} 260 140 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 220 170 0 0 {name=l83 lab=mirror}
C {lab_pin.sym} 260 170 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 170 0 0 {name=M9 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l85 lab=stage2}
C {lab_pin.sym} 480 140 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 440 170 0 0 {name=l87 lab=mirror}
C {lab_pin.sym} 480 170 0 0 {name=l88 lab=VDD}
T {mirror load, 3 um2 for matching} 520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 290 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 260 0 0 {name=l89 lab=mirror}
C {lab_pin.sym} 260 320 0 0 {name=l90 lab=cascode_mirror}
C {lab_pin.sym} 220 290 0 0 {name=l91 lab=IB2}
C {lab_pin.sym} 260 290 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 290 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 260 0 0 {name=l93 lab=stage2}
C {lab_pin.sym} 480 320 0 0 {name=l94 lab=cascode_out}
C {lab_pin.sym} 440 290 0 0 {name=l95 lab=IB2}
C {lab_pin.sym} 480 290 0 0 {name=l96 lab=VSS}
T {cascodes} 520 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 410 0 0 {name=M12 l=0.7u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 380 0 0 {name=l97 lab=cascode_mirror}
C {lab_pin.sym} 260 440 0 0 {name=l98 lab=tail}
C {lab_pin.sym} 220 410 0 0 {name=l99 lab=ramp_drain}
C {lab_pin.sym} 260 410 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 410 0 0 {name=M13 l=0.7u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 380 0 0 {name=l101 lab=cascode_out}
C {lab_pin.sym} 480 440 0 0 {name=l102 lab=tail}
C {lab_pin.sym} 440 410 0 0 {name=l103 lab=vc_drain}
C {lab_pin.sym} 480 410 0 0 {name=l104 lab=VSS}
T {3/0.7 trades offset for speed} 520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 530 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 480 560 0 0 {name=l106 lab=stage2}
C {lab_pin.sym} 440 530 0 0 {name=l107 lab=IB2}
C {lab_pin.sym} 480 530 0 0 {name=l108 lab=VSS}
T {Keeper holds stage2 at 0.46 to 0.7 V and the tail above ground} 520 510 0 0 0.2 0.2 {}
T {while the mirror side is off, which shortens recovery} 520 530 0 0 0.2 0.2 {}
T {off near the trip point, so it adds no offset} 520 550 0 0 0.2 0.2 {}
T {Output inverter} 800 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 170 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l109 lab=CMP}
C {lab_pin.sym} 860 140 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 820 170 0 0 {name=l111 lab=stage2}
C {lab_pin.sym} 860 170 0 0 {name=l112 lab=VDD}
T {ratio centres the stage-2 swing} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 290 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 260 0 0 {name=l113 lab=CMP}
C {lab_pin.sym} 860 320 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 820 290 0 0 {name=l115 lab=stage2}
C {lab_pin.sym} 860 290 0 0 {name=l116 lab=VSS}
