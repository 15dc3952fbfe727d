v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* ramp_mirror.sch     reference input and cascoded PMOS mirror
* ------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=IREF}
C {iopin.sym} -400 -410 0 0 {name=p3 lab=RAMP}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=ITH}
C {iopin.sym} -400 -370 0 0 {name=p5 lab=IPWM}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=IB2}
C {iopin.sym} -400 -330 0 0 {name=p7 lab=ISNK}
C {iopin.sym} -400 -310 0 0 {name=p8 lab=VSS}
C {iopin.sym} -400 -290 0 0 {name=p9 lab=PBIAS}
C {iopin.sym} -400 -270 0 0 {name=p10 lab=VCASP}
T {Reference and copies
------------------------} 0 -380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -200 0 0 {name=MREF l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -170 0 0 {name=l1 lab=x_ref}
C {lab_pin.sym} 60 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 60 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -80 0 0 {name=MCREF l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -50 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 60 -110 0 0 {name=l6 lab=x_ref}
C {lab_pin.sym} 20 -80 0 0 {name=l7 lab=VCASP}
C {lab_pin.sym} 60 -80 0 0 {name=l8 lab=VDD}
T {reference} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 0 {name=MRAMP l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -170 0 0 {name=l9 lab=x_ramp}
C {lab_pin.sym} 240 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 200 -200 0 0 {name=l11 lab=PBIAS}
C {lab_pin.sym} 240 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -80 0 0 {name=MCRAMP l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -50 0 0 {name=l13 lab=RAMP}
C {lab_pin.sym} 240 -110 0 0 {name=l14 lab=x_ramp}
C {lab_pin.sym} 200 -80 0 0 {name=l15 lab=VCASP}
C {lab_pin.sym} 240 -80 0 0 {name=l16 lab=VDD}
T {RAMP 1x} 250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MTH1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l17 lab=x_th}
C {lab_pin.sym} 420 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=PBIAS}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=MCTH1 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l21 lab=ITH}
C {lab_pin.sym} 420 -110 0 0 {name=l22 lab=x_th}
C {lab_pin.sym} 380 -80 0 0 {name=l23 lab=VCASP}
C {lab_pin.sym} 420 -80 0 0 {name=l24 lab=VDD}
T {ITH 2x} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -200 0 0 {name=MTH2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -170 0 0 {name=l25 lab=x_th}
C {lab_pin.sym} 600 -230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 560 -200 0 0 {name=l27 lab=PBIAS}
C {lab_pin.sym} 600 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -80 0 0 {name=MCTH2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -50 0 0 {name=l29 lab=ITH}
C {lab_pin.sym} 600 -110 0 0 {name=l30 lab=x_th}
C {lab_pin.sym} 560 -80 0 0 {name=l31 lab=VCASP}
C {lab_pin.sym} 600 -80 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -200 0 0 {name=MPWM1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -170 0 0 {name=l33 lab=x_pwm}
C {lab_pin.sym} 780 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 740 -200 0 0 {name=l35 lab=PBIAS}
C {lab_pin.sym} 780 -200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -80 0 0 {name=MCPWM1 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l37 lab=IPWM}
C {lab_pin.sym} 780 -110 0 0 {name=l38 lab=x_pwm}
C {lab_pin.sym} 740 -80 0 0 {name=l39 lab=VCASP}
C {lab_pin.sym} 780 -80 0 0 {name=l40 lab=VDD}
T {IPWM 2x} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -200 0 0 {name=MPWM2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -170 0 0 {name=l41 lab=x_pwm}
C {lab_pin.sym} 960 -230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 920 -200 0 0 {name=l43 lab=PBIAS}
C {lab_pin.sym} 960 -200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -80 0 0 {name=MCPWM2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -50 0 0 {name=l45 lab=IPWM}
C {lab_pin.sym} 960 -110 0 0 {name=l46 lab=x_pwm}
C {lab_pin.sym} 920 -80 0 0 {name=l47 lab=VCASP}
C {lab_pin.sym} 960 -80 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -200 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -170 0 0 {name=l49 lab=x_b2}
C {lab_pin.sym} 1140 -230 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1100 -200 0 0 {name=l51 lab=PBIAS}
C {lab_pin.sym} 1140 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -80 0 0 {name=MCB2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -50 0 0 {name=l53 lab=IB2}
C {lab_pin.sym} 1140 -110 0 0 {name=l54 lab=x_b2}
C {lab_pin.sym} 1100 -80 0 0 {name=l55 lab=VCASP}
C {lab_pin.sym} 1140 -80 0 0 {name=l56 lab=VDD}
T {IB2 1x} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MSNK l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l57 lab=x_snk}
C {lab_pin.sym} 1320 -230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l59 lab=PBIAS}
C {lab_pin.sym} 1320 -200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -80 0 0 {name=MCSNK l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 0 {name=l61 lab=ISNK}
C {lab_pin.sym} 1320 -110 0 0 {name=l62 lab=x_snk}
C {lab_pin.sym} 1280 -80 0 0 {name=l63 lab=VCASP}
C {lab_pin.sym} 1320 -80 0 0 {name=l64 lab=VDD}
T {ISNK 1x} 1330 -20 0 0 0.2 0.2 {}
T {8/2 um units, L for matching} 0 -300 0 0 0.2 0.2 {}
T {PBIAS lands near VDD - 1.07 V} 0 -280 0 0 0.2 0.2 {}
T {16/1 um cascodes, low VDSsat} 0 20 0 0 0.2 0.2 {}
T {repeated units set every ratio} 0 40 0 0 0.2 0.2 {}
T {Cascode bias
----------------} 0 120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 220 0 0 {name=MBA l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 250 0 0 {name=l65 lab=x_bias}
C {lab_pin.sym} 60 190 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l67 lab=PBIAS}
C {lab_pin.sym} 60 220 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 340 0 0 {name=MBB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 370 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 60 310 0 0 {name=l70 lab=x_bias}
C {lab_pin.sym} 20 340 0 0 {name=l71 lab=PBIAS}
C {lab_pin.sym} 60 340 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 340 0 0 {name=MNB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 310 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 240 370 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 200 340 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 240 340 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 340 0 0 {name=MNB2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l77 lab=VCASP}
C {lab_pin.sym} 420 370 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 380 340 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 420 340 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 220 0 0 {name=MW l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l81 lab=VCASP}
C {lab_pin.sym} 420 190 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 380 220 0 0 {name=l83 lab=VCASP}
C {lab_pin.sym} 420 220 0 0 {name=l84 lab=VDD}
T {two stacked units, about 5 uA} 80 420 0 0 0.2 0.2 {}
T {weak diode, unit VSD 0.43 to 0.58 V} 440 170 0 0 0.2 0.2 {}
T {MBA and MBB carry no cascode, so this branch conducts as soon as} 0 460 0 0 0.2 0.2 {}
T {the input current pulls PBIAS down and no start-up is needed.} 0 480 0 0 0.2 0.2 {}
T {Wire loads
--------------} 800 120 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l85 lab=RAMP}
C {lab_pin.sym} 800 280 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l87 lab=ITH}
C {lab_pin.sym} 900 280 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l89 lab=IPWM}
C {lab_pin.sym} 1000 280 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 250 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 220 0 0 {name=l91 lab=IB2}
C {lab_pin.sym} 1100 280 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l93 lab=ISNK}
C {lab_pin.sym} 1200 280 0 0 {name=l94 lab=VSS}
T {Reference input
------------------} 0 -1000 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -760 0 0 {name=MIN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -790 0 0 {name=l200 lab=PBIAS}
C {lab_pin.sym} 60 -730 0 0 {name=l201 lab=IREF}
C {lab_pin.sym} 20 -760 0 0 {name=l202 lab=VCG}
C {lab_pin.sym} 60 -760 0 0 {name=l203 lab=VSS}
T {common gate, pin at VCG - VGS, 0.6 to 0.8 V} 70 -700 0 0 0.2 0.2 {}
T {4/1 um, moderate inversion} 70 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -880 0 0 {name=MLV l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -850 0 0 {name=l210 lab=VCG}
C {lab_pin.sym} 240 -910 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 200 -880 0 0 {name=l212 lab=PBIAS}
C {lab_pin.sym} 240 -880 0 0 {name=l213 lab=VDD}
T {static copy, about 2.6 uA} 250 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -760 0 0 {name=MD1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -790 0 0 {name=l220 lab=VCG}
C {lab_pin.sym} 420 -730 0 0 {name=l221 lab=vcg_mid}
C {lab_pin.sym} 380 -760 0 0 {name=l222 lab=VCG}
C {lab_pin.sym} 420 -760 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -640 0 0 {name=MD2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l230 lab=vcg_mid}
C {lab_pin.sym} 420 -610 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 380 -640 0 0 {name=l232 lab=vcg_mid}
C {lab_pin.sym} 420 -640 0 0 {name=l233 lab=VSS}
T {two diodes, VCG about 1.5 to 1.9 V} 430 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -880 0 0 {name=MST l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -850 0 0 {name=l240 lab=start}
C {lab_pin.sym} 600 -910 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 560 -880 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 600 -880 0 0 {name=l243 lab=VDD}
T {start-up pull, a few hundred nA into a gate} 610 -820 0 0 0.2 0.2 {}
T {needs neither IREF nor VREF} 610 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -640 0 0 {name=MSF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -670 0 0 {name=l244 lab=VDD}
C {lab_pin.sym} 600 -610 0 0 {name=l245 lab=VCG}
C {lab_pin.sym} 560 -640 0 0 {name=l246 lab=start}
C {lab_pin.sym} 600 -640 0 0 {name=l247 lab=VSS}
T {follower, charges VCG from VDD while start is high} 610 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -520 0 0 {name=MSK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -550 0 0 {name=l248 lab=start}
C {lab_pin.sym} 600 -490 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 560 -520 0 0 {name=l252 lab=nbias}
C {lab_pin.sym} 600 -520 0 0 {name=l253 lab=VSS}
T {holds start at VSS once the bias runs} 610 -460 0 0 0.2 0.2 {}
T {An external sink cannot pull the pin below VSS, so MIN conducts only once VCG} 610 -440 0 0 0.2 0.2 {}
T {is a threshold above it. MSF takes VCG there from VDD, and nbias} 610 -420 0 0 0.2 0.2 {}
T {turns it off as soon as the bias runs.} 610 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -760 0 0 {name=CVCG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -790 0 0 {name=l250 lab=VCG}
C {lab_pin.sym} 760 -730 0 0 {name=l251 lab=VSS}
T {VCG, PBIAS and the pin close a positive loop through MLV.} 790 -700 0 0 0.2 0.2 {}
T {2.4 pF holds its gain near 0.35 with 5 pF on the pin, and every} 790 -680 0 0 0.2 0.2 {}
T {mV left on VCG at 2.7 MHz moves 0.85 % of IREF through that 5 pF.} 790 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -880 0 0 {name=MDEC l=20u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -910 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 1140 -850 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1100 -880 0 0 {name=l262 lab=PBIAS}
C {lab_pin.sym} 1140 -880 0 0 {name=l263 lab=VDD}
T {800 um2 of gate from PBIAS to VDD, inverted at every corner} 1150 -820 0 0 0.2 0.2 {}
T {Currents into PBIAS from its ground-side loads and from the pin follow} 1150 -800 0 0 0.2 0.2 {}
T {the supply ripple. This gate carries them in place of the reference} 1150 -780 0 0 0.2 0.2 {}
T {diode and halves the VSG ripple at 2.7 MHz (24 to 11 mV/V, fast_cold).} 1150 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 250 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 220 0 0 {name=l95 lab=PBIAS}
C {lab_pin.sym} 1300 280 0 0 {name=l96 lab=VSS}
