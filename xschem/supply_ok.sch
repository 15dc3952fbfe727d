v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------
* supply_ok.sch        undervoltage and reference supervision
* ------------------------------------------------------------} -400 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -380 -960 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -940 0 0 {name=p2 lab=PBIAS}
C {iopin.sym} -380 -920 0 0 {name=p3 lab=VREF}
C {iopin.sym} -380 -900 0 0 {name=p4 lab=SOK}
C {iopin.sym} -380 -880 0 0 {name=p5 lab=VSS}
T {Divider of VDD} -100 -1000 0 0 0.3 0.3 {}
T {34 equal rppd units of 0.5/75 um (about 38 kohm), 2.5 uA at 3.3 V} -100 -970 0 0 0.25 0.25 {}
T {SENSE = VREF at VDD = 1.2 * 34/15 = 2.72 V rising, and 1.2 * 32/15 = 2.56 V falling with R33 and R34 shorted} -100 -945 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R0 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=VSS}
T {dummy} 20 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -800 0 0 {name=R1 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -830 0 0 {name=l3 lab=DIV1}
C {lab_pin.sym} 120 -770 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 240 -800 0 0 {name=R2 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -830 0 0 {name=l5 lab=DIV2}
C {lab_pin.sym} 240 -770 0 0 {name=l6 lab=DIV1}
C {sg13g2_pr/rppd.sym} 360 -800 0 0 {name=R3 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -830 0 0 {name=l7 lab=DIV3}
C {lab_pin.sym} 360 -770 0 0 {name=l8 lab=DIV2}
C {sg13g2_pr/rppd.sym} 480 -800 0 0 {name=R4 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -830 0 0 {name=l9 lab=DIV4}
C {lab_pin.sym} 480 -770 0 0 {name=l10 lab=DIV3}
C {sg13g2_pr/rppd.sym} 600 -800 0 0 {name=R5 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -830 0 0 {name=l11 lab=DIV5}
C {lab_pin.sym} 600 -770 0 0 {name=l12 lab=DIV4}
C {sg13g2_pr/rppd.sym} 720 -800 0 0 {name=R6 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -830 0 0 {name=l13 lab=DIV6}
C {lab_pin.sym} 720 -770 0 0 {name=l14 lab=DIV5}
C {sg13g2_pr/rppd.sym} 840 -800 0 0 {name=R7 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -830 0 0 {name=l15 lab=DIV7}
C {lab_pin.sym} 840 -770 0 0 {name=l16 lab=DIV6}
C {sg13g2_pr/rppd.sym} 960 -800 0 0 {name=R8 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -830 0 0 {name=l17 lab=DIV8}
C {lab_pin.sym} 960 -770 0 0 {name=l18 lab=DIV7}
C {sg13g2_pr/rppd.sym} 1080 -800 0 0 {name=R9 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -830 0 0 {name=l19 lab=DIV9}
C {lab_pin.sym} 1080 -770 0 0 {name=l20 lab=DIV8}
C {sg13g2_pr/rppd.sym} 1200 -800 0 0 {name=R10 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -830 0 0 {name=l21 lab=DIV10}
C {lab_pin.sym} 1200 -770 0 0 {name=l22 lab=DIV9}
C {sg13g2_pr/rppd.sym} 1320 -800 0 0 {name=R11 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -830 0 0 {name=l23 lab=DIV11}
C {lab_pin.sym} 1320 -770 0 0 {name=l24 lab=DIV10}
C {sg13g2_pr/rppd.sym} 1440 -800 0 0 {name=R12 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -830 0 0 {name=l25 lab=DIV12}
C {lab_pin.sym} 1440 -770 0 0 {name=l26 lab=DIV11}
C {sg13g2_pr/rppd.sym} 1560 -800 0 0 {name=R13 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -830 0 0 {name=l27 lab=DIV13}
C {lab_pin.sym} 1560 -770 0 0 {name=l28 lab=DIV12}
C {sg13g2_pr/rppd.sym} 1680 -800 0 0 {name=R14 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -830 0 0 {name=l29 lab=DIV14}
C {lab_pin.sym} 1680 -770 0 0 {name=l30 lab=DIV13}
C {sg13g2_pr/rppd.sym} 1800 -800 0 0 {name=R15 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -830 0 0 {name=l31 lab=SENSE}
C {lab_pin.sym} 1800 -770 0 0 {name=l32 lab=DIV14}
C {sg13g2_pr/rppd.sym} 1920 -800 0 0 {name=R16 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -830 0 0 {name=l33 lab=DIV16}
C {lab_pin.sym} 1920 -770 0 0 {name=l34 lab=SENSE}
C {sg13g2_pr/rppd.sym} 2040 -800 0 0 {name=R17 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -830 0 0 {name=l35 lab=DIV17}
C {lab_pin.sym} 2040 -770 0 0 {name=l36 lab=DIV16}
C {sg13g2_pr/rppd.sym} 2160 -800 0 0 {name=R18 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -830 0 0 {name=l37 lab=DIV18}
C {lab_pin.sym} 2160 -770 0 0 {name=l38 lab=DIV17}
C {sg13g2_pr/rppd.sym} 2280 -800 0 0 {name=R19 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -830 0 0 {name=l39 lab=DIV19}
C {lab_pin.sym} 2280 -770 0 0 {name=l40 lab=DIV18}
C {sg13g2_pr/rppd.sym} 2400 -800 0 0 {name=R20 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -830 0 0 {name=l41 lab=DIV20}
C {lab_pin.sym} 2400 -770 0 0 {name=l42 lab=DIV19}
C {sg13g2_pr/rppd.sym} 2520 -800 0 0 {name=R21 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -830 0 0 {name=l43 lab=DIV21}
C {lab_pin.sym} 2520 -770 0 0 {name=l44 lab=DIV20}
C {sg13g2_pr/rppd.sym} 2640 -800 0 0 {name=R22 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -830 0 0 {name=l45 lab=DIV22}
C {lab_pin.sym} 2640 -770 0 0 {name=l46 lab=DIV21}
C {sg13g2_pr/rppd.sym} 2760 -800 0 0 {name=R23 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -830 0 0 {name=l47 lab=DIV23}
C {lab_pin.sym} 2760 -770 0 0 {name=l48 lab=DIV22}
C {sg13g2_pr/rppd.sym} 2880 -800 0 0 {name=R24 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -830 0 0 {name=l49 lab=DIV24}
C {lab_pin.sym} 2880 -770 0 0 {name=l50 lab=DIV23}
C {sg13g2_pr/rppd.sym} 3000 -800 0 0 {name=R25 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -830 0 0 {name=l51 lab=DIV25}
C {lab_pin.sym} 3000 -770 0 0 {name=l52 lab=DIV24}
C {sg13g2_pr/rppd.sym} 3120 -800 0 0 {name=R26 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -830 0 0 {name=l53 lab=DIV26}
C {lab_pin.sym} 3120 -770 0 0 {name=l54 lab=DIV25}
C {sg13g2_pr/rppd.sym} 3240 -800 0 0 {name=R27 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -830 0 0 {name=l55 lab=DIV27}
C {lab_pin.sym} 3240 -770 0 0 {name=l56 lab=DIV26}
C {sg13g2_pr/rppd.sym} 3360 -800 0 0 {name=R28 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -830 0 0 {name=l57 lab=DIV28}
C {lab_pin.sym} 3360 -770 0 0 {name=l58 lab=DIV27}
C {sg13g2_pr/rppd.sym} 3480 -800 0 0 {name=R29 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3480 -830 0 0 {name=l59 lab=DIV29}
C {lab_pin.sym} 3480 -770 0 0 {name=l60 lab=DIV28}
C {sg13g2_pr/rppd.sym} 3600 -800 0 0 {name=R30 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -830 0 0 {name=l61 lab=DIV30}
C {lab_pin.sym} 3600 -770 0 0 {name=l62 lab=DIV29}
C {sg13g2_pr/rppd.sym} 3720 -800 0 0 {name=R31 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 -830 0 0 {name=l63 lab=DIV31}
C {lab_pin.sym} 3720 -770 0 0 {name=l64 lab=DIV30}
C {sg13g2_pr/rppd.sym} 3840 -800 0 0 {name=R32 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 -830 0 0 {name=l65 lab=DIV32}
C {lab_pin.sym} 3840 -770 0 0 {name=l66 lab=DIV31}
C {sg13g2_pr/rppd.sym} 3960 -800 0 0 {name=R33 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 -830 0 0 {name=l67 lab=DIV33}
C {lab_pin.sym} 3960 -770 0 0 {name=l68 lab=DIV32}
C {sg13g2_pr/rppd.sym} 4080 -800 0 0 {name=R34 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4080 -830 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 4080 -770 0 0 {name=l70 lab=DIV33}
C {sg13g2_pr/rppd.sym} 4200 -800 0 0 {name=R35 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 4200 -770 0 0 {name=l72 lab=VSS}
T {dummy} 4220 -750 0 0 0.2 0.2 {}
T {Hysteresis} -100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l74 lab=SOKB}
C {lab_pin.sym} 20 -450 0 0 {name=l75 lab=DIV32}
C {lab_pin.sym} 20 -480 0 0 {name=l76 lab=VDD}
T {shorts R33 and R34 while SOK is high} 60 -500 0 0 0.25 0.25 {}
T {One switch on the divider keeps the feedback positive at every SOK level. Switches from} -100 -390 0 0 0.25 0.25 {}
T {two taps to SENSE act as source followers while SOKB is between the rails and hold SENSE at VREF.} -100 -370 0 0 0.25 0.25 {}
T {Bias from PBIAS} 600 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -480 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 680 -480 0 0 {name=l78 lab=PBIAS}
C {lab_pin.sym} 720 -450 0 0 {name=l79 lab=NBIAS}
C {lab_pin.sym} 720 -480 0 0 {name=l80 lab=VDD}
T {1.4 uA, 1/8 of the 8/2 reference} 760 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -320 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -350 0 0 {name=l81 lab=NBIAS}
C {lab_pin.sym} 680 -320 0 0 {name=l82 lab=NBIAS}
C {lab_pin.sym} 720 -290 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 720 -320 0 0 {name=l84 lab=VSS}
T {diode} 760 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l85 lab=TAIL}
C {lab_pin.sym} 680 -160 0 0 {name=l86 lab=NBIAS}
C {lab_pin.sym} 720 -130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 720 -160 0 0 {name=l88 lab=VSS}
T {tail 4x, 5.7 uA} 760 -180 0 0 0.25 0.25 {}
T {Comparator, NMOS pair at the 1.2 V common mode} 1300 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -320 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 0 {name=l89 lab=STAGE1}
C {lab_pin.sym} 1380 -320 0 0 {name=l90 lab=SENSE}
C {lab_pin.sym} 1420 -290 0 0 {name=l91 lab=TAIL}
C {lab_pin.sym} 1420 -320 0 0 {name=l92 lab=VSS}
T {pair area for a 15 mV VDD sigma} 1460 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -320 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -350 0 0 {name=l93 lab=MIRROR}
C {lab_pin.sym} 1680 -320 0 0 {name=l94 lab=VREF}
C {lab_pin.sym} 1720 -290 0 0 {name=l95 lab=TAIL}
C {lab_pin.sym} 1720 -320 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -480 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1680 -480 0 0 {name=l98 lab=MIRROR}
C {lab_pin.sym} 1720 -450 0 0 {name=l99 lab=MIRROR}
C {lab_pin.sym} 1720 -480 0 0 {name=l100 lab=VDD}
T {long loads for matching} 1760 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -480 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1380 -480 0 0 {name=l102 lab=MIRROR}
C {lab_pin.sym} 1420 -450 0 0 {name=l103 lab=STAGE1}
C {lab_pin.sym} 1420 -480 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -480 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2080 -480 0 0 {name=l106 lab=STAGE1}
C {lab_pin.sym} 2120 -450 0 0 {name=l107 lab=STAGE2}
C {lab_pin.sym} 2120 -480 0 0 {name=l108 lab=VDD}
T {load W/L, a quarter of the gate} 2160 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -320 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -350 0 0 {name=l109 lab=STAGE2}
C {lab_pin.sym} 2080 -320 0 0 {name=l110 lab=NBIAS}
C {lab_pin.sym} 2120 -290 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 -320 0 0 {name=l112 lab=VSS}
T {1.4 uA sink, from PBIAS} 2160 -340 0 0 0.25 0.25 {}
T {Works down to VDD = 2.2 V: the mirror node sits at VDD - 1.1 V, above the 1.2 V inputs.} 1300 -230 0 0 0.25 0.25 {}
T {LOW_SUPPLY high below the threshold} 2700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -480 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2780 -480 0 0 {name=l114 lab=STAGE2}
C {lab_pin.sym} 2820 -450 0 0 {name=l115 lab=LOW_SUPPLY}
C {lab_pin.sym} 2820 -480 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -320 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -350 0 0 {name=l117 lab=LOW_SUPPLY}
C {lab_pin.sym} 2780 -320 0 0 {name=l118 lab=STAGE2}
C {lab_pin.sym} 2820 -290 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 -320 0 0 {name=l120 lab=VSS}
T {VREF detector, VREF_LOW high below about 0.9 V} 3700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -480 0 0 {name=M13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -510 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3780 -480 0 0 {name=l122 lab=PBIAS}
C {lab_pin.sym} 3820 -450 0 0 {name=l123 lab=VREF_LOW}
C {lab_pin.sym} 3820 -480 0 0 {name=l124 lab=VDD}
T {0.4 uA copy} 3860 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -320 0 0 {name=M14 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -350 0 0 {name=l125 lab=VREF_LOW}
C {lab_pin.sym} 3780 -320 0 0 {name=l126 lab=VREF}
C {lab_pin.sym} 3820 -290 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3820 -320 0 0 {name=l128 lab=VSS}
T {carries 0.4 uA at about 0.9 V} 3860 -340 0 0 0.25 0.25 {}
T {A copy far above its nominal current also reads low VREF.} 3700 -230 0 0 0.25 0.25 {}
T {IREF detector, IREF_OK low below about half the nominal current} 4500 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -480 0 0 {name=M15 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -510 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 4580 -480 0 0 {name=l130 lab=PBIAS}
C {lab_pin.sym} 4620 -450 0 0 {name=l131 lab=IREF_OK}
C {lab_pin.sym} 4620 -480 0 0 {name=l132 lab=VDD}
T {1.25 uA copy} 4660 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -320 0 0 {name=M16 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -350 0 0 {name=l133 lab=IREF_OK}
C {lab_pin.sym} 4580 -320 0 0 {name=l134 lab=REFG}
C {lab_pin.sym} 4620 -290 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 4620 -320 0 0 {name=l136 lab=VSS}
T {copy of M32, about 0.65 uA} 4660 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -480 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -510 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 5280 -480 0 0 {name=l138 lab=IREF_OK}
C {lab_pin.sym} 5320 -450 0 0 {name=l139 lab=IREF_LOW}
C {lab_pin.sym} 5320 -480 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -320 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -350 0 0 {name=l141 lab=IREF_LOW}
C {lab_pin.sym} 5280 -320 0 0 {name=l142 lab=IREF_OK}
C {lab_pin.sym} 5320 -290 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 5320 -320 0 0 {name=l144 lab=VSS}
T {The sink is a copy of a current set by a device level and rppd, so the trip needs no VREF.} 4500 -80 0 0 0.25 0.25 {}
T {Output, SOK = not LOW_SUPPLY and not VREF_LOW and not IREF_LOW} 5900 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -480 0 0 {name=M19 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -510 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 5980 -480 0 0 {name=l146 lab=LOW_SUPPLY}
C {lab_pin.sym} 6020 -450 0 0 {name=l147 lab=NOR_1}
C {lab_pin.sym} 6020 -480 0 0 {name=l148 lab=VDD}
T {series PMOS widened} 6060 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -320 0 0 {name=M20 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -350 0 0 {name=l149 lab=NOR_1}
C {lab_pin.sym} 5980 -320 0 0 {name=l150 lab=VREF_LOW}
C {lab_pin.sym} 6020 -290 0 0 {name=l151 lab=NOR_2}
C {lab_pin.sym} 6020 -320 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -160 0 0 {name=M21 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -190 0 0 {name=l153 lab=NOR_2}
C {lab_pin.sym} 5980 -160 0 0 {name=l154 lab=IREF_LOW}
C {lab_pin.sym} 6020 -130 0 0 {name=l155 lab=GOOD}
C {lab_pin.sym} 6020 -160 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 0 {name=l157 lab=GOOD}
C {lab_pin.sym} 6280 0 0 0 {name=l158 lab=LOW_SUPPLY}
C {lab_pin.sym} 6320 30 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 6320 0 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 0 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 -30 0 0 {name=l161 lab=GOOD}
C {lab_pin.sym} 6480 0 0 0 {name=l162 lab=VREF_LOW}
C {lab_pin.sym} 6520 30 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 6520 0 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 0 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 0 {name=l165 lab=GOOD}
C {lab_pin.sym} 6680 0 0 0 {name=l166 lab=IREF_LOW}
C {lab_pin.sym} 6720 30 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 6720 0 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -480 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -510 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 6980 -480 0 0 {name=l170 lab=GOOD}
C {lab_pin.sym} 7020 -450 0 0 {name=l171 lab=SOKB}
C {lab_pin.sym} 7020 -480 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -320 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -350 0 0 {name=l173 lab=SOKB}
C {lab_pin.sym} 6980 -320 0 0 {name=l174 lab=GOOD}
C {lab_pin.sym} 7020 -290 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 7020 -320 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -480 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -510 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 7280 -480 0 0 {name=l178 lab=SOKB}
C {lab_pin.sym} 7320 -450 0 0 {name=l179 lab=SOK}
C {lab_pin.sym} 7320 -480 0 0 {name=l180 lab=VDD}
T {drives about 30 fF and C1} 7360 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 -320 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -350 0 0 {name=l181 lab=SOK}
C {lab_pin.sym} 7280 -320 0 0 {name=l182 lab=SOKB}
C {lab_pin.sym} 7320 -290 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 7320 -320 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7600 -320 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 7600 -350 0 0 {name=l185 lab=SOK}
C {lab_pin.sym} 7600 -290 0 0 {name=l186 lab=VSS}
T {54 fF hold-down} 7620 -270 0 0 0.2 0.2 {}
T {Below about 0.6 V nothing conducts and SOK follows its capacitance. C1 outweighs the} 5900 100 0 0 0.25 0.25 {}
T {load PMOS gates that tie SOK to VDD, so SOK stays under 0.15 VDD while VDD ramps.} 5900 120 0 0 0.25 0.25 {}
T {Estimated wire loads} -100 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l187 lab=SENSE}
C {lab_pin.sym} 0 350 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 320 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l189 lab=STAGE1}
C {lab_pin.sym} 120 350 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 320 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l191 lab=STAGE2}
C {lab_pin.sym} 240 350 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 320 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l193 lab=VREF_LOW}
C {lab_pin.sym} 360 350 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 320 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l195 lab=IREF_OK}
C {lab_pin.sym} 480 350 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 320 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l197 lab=LOW_SUPPLY}
C {lab_pin.sym} 600 350 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 320 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l199 lab=IREF_LOW}
C {lab_pin.sym} 720 350 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 320 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l201 lab=GOOD}
C {lab_pin.sym} 840 350 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l203 lab=SOKB}
C {lab_pin.sym} 960 350 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 320 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 290 0 0 {name=l205 lab=SOK}
C {lab_pin.sym} 1080 350 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 320 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l207 lab=DIV32}
C {lab_pin.sym} 1200 350 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 320 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l209 lab=NOR_1}
C {lab_pin.sym} 1320 350 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 320 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l211 lab=NOR_2}
C {lab_pin.sym} 1440 350 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 320 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 290 0 0 {name=l213 lab=TAIL}
C {lab_pin.sym} 1560 350 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 320 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l215 lab=MIRROR}
C {lab_pin.sym} 1680 350 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 320 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l217 lab=NBIAS}
C {lab_pin.sym} 1800 350 0 0 {name=l218 lab=VSS}
T {Reference current of the IREF check, threshold against rppd} 4500 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 620 0 0 {name=M29 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 590 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 4580 620 0 0 {name=l301 lab=REFX}
C {lab_pin.sym} 4620 650 0 0 {name=l302 lab=REFX}
C {lab_pin.sym} 4620 620 0 0 {name=l303 lab=VDD}
T {diode} 4660 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 620 0 0 {name=M30 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 590 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} 4880 620 0 0 {name=l305 lab=REFX}
C {lab_pin.sym} 4920 650 0 0 {name=l306 lab=REFD}
C {lab_pin.sym} 4920 620 0 0 {name=l307 lab=VDD}
T {half copy} 4960 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 780 0 0 {name=M31 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 750 0 0 {name=l308 lab=REFX}
C {lab_pin.sym} 4580 780 0 0 {name=l309 lab=REFD}
C {lab_pin.sym} 4620 810 0 0 {name=l310 lab=REFG}
C {lab_pin.sym} 4620 780 0 0 {name=l311 lab=VSS}
T {follower, REFG = VGS of M32} 4660 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 780 0 0 {name=M32 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 750 0 0 {name=l312 lab=REFD}
C {lab_pin.sym} 4880 780 0 0 {name=l313 lab=REFG}
C {lab_pin.sym} 4920 810 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 4920 780 0 0 {name=l315 lab=VSS}
T {near its zero-TC point, about 1.15 V} 4960 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5300 780 0 0 {name=C18 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 5300 750 0 0 {name=l316 lab=REFD}
C {lab_pin.sym} 5300 810 0 0 {name=l317 lab=VSS}
T {0.3 pF, dominant pole of the loop} 5320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 940 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 910 0 0 {name=l318 lab=REFX}
C {lab_pin.sym} 4580 940 0 0 {name=l319 lab=REFS}
C {lab_pin.sym} 4620 970 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 4620 940 0 0 {name=l321 lab=VSS}
T {start-up while REFG is low} 4660 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 940 0 0 {name=M34 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 910 0 0 {name=l322 lab=REFS}
C {lab_pin.sym} 4880 940 0 0 {name=l323 lab=REFG}
C {lab_pin.sym} 4920 970 0 0 {name=l324 lab=VSS}
C {lab_pin.sym} 4920 940 0 0 {name=l325 lab=VSS}
T {22 rppd units of 0.5/75 um (about 0.85 Mohm) from REFG to VSS set 1.3 uA, so M32 and M16} 4500 1000 0 0 0.25 0.25 {}
T {carry about 0.65 uA. The level and the resistor both move up at the slow corners.} 4500 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4500 1150 0 0 {name=R36 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 1120 0 0 {name=l326 lab=REF1}
C {lab_pin.sym} 4500 1180 0 0 {name=l327 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 1150 0 0 {name=R37 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 1120 0 0 {name=l328 lab=REF2}
C {lab_pin.sym} 4620 1180 0 0 {name=l329 lab=REF1}
C {sg13g2_pr/rppd.sym} 4740 1150 0 0 {name=R38 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4740 1120 0 0 {name=l330 lab=REF3}
C {lab_pin.sym} 4740 1180 0 0 {name=l331 lab=REF2}
C {sg13g2_pr/rppd.sym} 4860 1150 0 0 {name=R39 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4860 1120 0 0 {name=l332 lab=REF4}
C {lab_pin.sym} 4860 1180 0 0 {name=l333 lab=REF3}
C {sg13g2_pr/rppd.sym} 4980 1150 0 0 {name=R40 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4980 1120 0 0 {name=l334 lab=REF5}
C {lab_pin.sym} 4980 1180 0 0 {name=l335 lab=REF4}
C {sg13g2_pr/rppd.sym} 5100 1150 0 0 {name=R41 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 1120 0 0 {name=l336 lab=REF6}
C {lab_pin.sym} 5100 1180 0 0 {name=l337 lab=REF5}
C {sg13g2_pr/rppd.sym} 5220 1150 0 0 {name=R42 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 1120 0 0 {name=l338 lab=REF7}
C {lab_pin.sym} 5220 1180 0 0 {name=l339 lab=REF6}
C {sg13g2_pr/rppd.sym} 5340 1150 0 0 {name=R43 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5340 1120 0 0 {name=l340 lab=REF8}
C {lab_pin.sym} 5340 1180 0 0 {name=l341 lab=REF7}
C {sg13g2_pr/rppd.sym} 5460 1150 0 0 {name=R44 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 1120 0 0 {name=l342 lab=REF9}
C {lab_pin.sym} 5460 1180 0 0 {name=l343 lab=REF8}
C {sg13g2_pr/rppd.sym} 5580 1150 0 0 {name=R45 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5580 1120 0 0 {name=l344 lab=REF10}
C {lab_pin.sym} 5580 1180 0 0 {name=l345 lab=REF9}
C {sg13g2_pr/rppd.sym} 5700 1150 0 0 {name=R46 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 1120 0 0 {name=l346 lab=REF11}
C {lab_pin.sym} 5700 1180 0 0 {name=l347 lab=REF10}
C {sg13g2_pr/rppd.sym} 5820 1150 0 0 {name=R47 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5820 1120 0 0 {name=l348 lab=REF12}
C {lab_pin.sym} 5820 1180 0 0 {name=l349 lab=REF11}
C {sg13g2_pr/rppd.sym} 5940 1150 0 0 {name=R48 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5940 1120 0 0 {name=l350 lab=REF13}
C {lab_pin.sym} 5940 1180 0 0 {name=l351 lab=REF12}
C {sg13g2_pr/rppd.sym} 6060 1150 0 0 {name=R49 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6060 1120 0 0 {name=l352 lab=REF14}
C {lab_pin.sym} 6060 1180 0 0 {name=l353 lab=REF13}
C {sg13g2_pr/rppd.sym} 6180 1150 0 0 {name=R50 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6180 1120 0 0 {name=l354 lab=REF15}
C {lab_pin.sym} 6180 1180 0 0 {name=l355 lab=REF14}
C {sg13g2_pr/rppd.sym} 6300 1150 0 0 {name=R51 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 1120 0 0 {name=l356 lab=REF16}
C {lab_pin.sym} 6300 1180 0 0 {name=l357 lab=REF15}
C {sg13g2_pr/rppd.sym} 6420 1150 0 0 {name=R52 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6420 1120 0 0 {name=l358 lab=REF17}
C {lab_pin.sym} 6420 1180 0 0 {name=l359 lab=REF16}
C {sg13g2_pr/rppd.sym} 6540 1150 0 0 {name=R53 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6540 1120 0 0 {name=l360 lab=REF18}
C {lab_pin.sym} 6540 1180 0 0 {name=l361 lab=REF17}
C {sg13g2_pr/rppd.sym} 6660 1150 0 0 {name=R54 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6660 1120 0 0 {name=l362 lab=REF19}
C {lab_pin.sym} 6660 1180 0 0 {name=l363 lab=REF18}
C {sg13g2_pr/rppd.sym} 6780 1150 0 0 {name=R55 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6780 1120 0 0 {name=l364 lab=REF20}
C {lab_pin.sym} 6780 1180 0 0 {name=l365 lab=REF19}
C {sg13g2_pr/rppd.sym} 6900 1150 0 0 {name=R56 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6900 1120 0 0 {name=l366 lab=REF21}
C {lab_pin.sym} 6900 1180 0 0 {name=l367 lab=REF20}
C {sg13g2_pr/rppd.sym} 7020 1150 0 0 {name=R57 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 1120 0 0 {name=l368 lab=REFG}
C {lab_pin.sym} 7020 1180 0 0 {name=l369 lab=REF21}
T {Pulls toward not good, from VDD alone} -100 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=M35 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l370 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 20 650 0 0 {name=l372 lab=WMID}
C {lab_pin.sym} 20 620 0 0 {name=l373 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M36 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l374 lab=WMID}
C {lab_pin.sym} -20 780 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 20 810 0 0 {name=l376 lab=WN}
C {lab_pin.sym} 20 780 0 0 {name=l377 lab=VDD}
T {two 0.5/100 um in series, about 0.2 uA} 60 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=M37 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l378 lab=WN}
C {lab_pin.sym} 280 780 0 0 {name=l379 lab=WN}
C {lab_pin.sym} 320 810 0 0 {name=l380 lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l381 lab=VSS}
T {diode} 360 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=M38 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l382 lab=WP}
C {lab_pin.sym} 580 780 0 0 {name=l383 lab=WN}
C {lab_pin.sym} 620 810 0 0 {name=l384 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l385 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 620 0 0 {name=M39 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l386 lab=VDD}
C {lab_pin.sym} 580 620 0 0 {name=l387 lab=WP}
C {lab_pin.sym} 620 650 0 0 {name=l388 lab=WP}
C {lab_pin.sym} 620 620 0 0 {name=l389 lab=VDD}
T {diode} 660 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 620 0 0 {name=M40 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 590 0 0 {name=l390 lab=VDD}
C {lab_pin.sym} 880 620 0 0 {name=l391 lab=WP}
C {lab_pin.sym} 920 650 0 0 {name=l392 lab=STAGE1}
C {lab_pin.sym} 920 620 0 0 {name=l393 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M41 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l394 lab=STAGE2}
C {lab_pin.sym} 880 780 0 0 {name=l395 lab=WN}
C {lab_pin.sym} 920 810 0 0 {name=l396 lab=VSS}
C {lab_pin.sym} 920 780 0 0 {name=l397 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 620 0 0 {name=M42 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 0 {name=l398 lab=VDD}
C {lab_pin.sym} 1180 620 0 0 {name=l399 lab=WP}
C {lab_pin.sym} 1220 650 0 0 {name=l400 lab=VREF_LOW}
C {lab_pin.sym} 1220 620 0 0 {name=l401 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M43 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l402 lab=IREF_OK}
C {lab_pin.sym} 1180 780 0 0 {name=l403 lab=WN}
C {lab_pin.sym} 1220 810 0 0 {name=l404 lab=VSS}
C {lab_pin.sym} 1220 780 0 0 {name=l405 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 620 0 0 {name=M44 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 590 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} 1480 620 0 0 {name=l407 lab=WP}
C {lab_pin.sym} 1520 650 0 0 {name=l408 lab=REFS}
C {lab_pin.sym} 1520 620 0 0 {name=l409 lab=VDD}
T {Each copy carries about 30 nA, which every detector overrides. With IREF, VREF or both gone,} -100 860 0 0 0.25 0.25 {}
T {STAGE1 goes high, STAGE2 low, VREF_LOW high and IREF_OK low, so SOK reads not good.} -100 880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1920 320 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l410 lab=REFD}
C {lab_pin.sym} 1920 350 0 0 {name=l411 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 320 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l412 lab=REFS}
C {lab_pin.sym} 2040 350 0 0 {name=l413 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2160 320 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 290 0 0 {name=l414 lab=REFG}
C {lab_pin.sym} 2160 350 0 0 {name=l415 lab=VSS}
