v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDS slew assist: on a wake into a changed setting, one pull moves VDDS to the level of a 1/8 copy of the stage branch, then stops for good} 0 -260 0 0 0.4 0.4 {}
T {SLEW high: bias, copy and comparator on. After the blanking timer (about 0.15 us) ARM latches the direction (UP when VDDS < VDDM) and drives that one pull} 0 -200 0 0 0.2 0.2 {}
T {until the comparator flips; DONE then latches, turns both pulls off and powers the bias, copy and comparator down until SLEW falls. No second pull, so no limit cycle.} 0 -170 0 0 0.2 0.2 {}
T {Pull gates go to a diode level of the bias, not to the rail: at the slow corners the diode is starved and the pull is fully on, at ff_hot it bounds the current.} 0 -140 0 0 0.2 0.2 {}
T {The gate node's capacitance charged by the bias current sets the pulls' 10 to 20 ns edges (the bypass's 1 nH).} 0 -110 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 40 0 0 {name=p3 lab=VDDS}
C {devices/iopin.sym} 40 60 0 0 {name=p4 lab=VDDR}
C {devices/ipin.sym} 40 80 0 0 {name=p5 lab=SLEW}
C {devices/ipin.sym} 40 100 0 0 {name=p6 lab=SLEW_B}
C {devices/ipin.sym} 40 120 0 0 {name=p7 lab=G}
C {devices/ipin.sym} 40 140 0 0 {name=p8 lab=WIDE_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MBS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l2 lab=AEN_B}
C {devices/lab_pin.sym} 220 430 0 1 {name=l3 lab=RT}
C {devices/lab_pin.sym} 220 400 0 1 {name=l4 lab=VDD}
T {MBS: bias switch, 4/0.13: a few mV at 50 uA} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MB0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l8 lab=VSS}
T {MB0: bias diode, one 4/0.5 unit for every NMOS mirror} 1170 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l10 lab=AEN_B}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l12 lab=VSS}
T {MBOFF: holds the mirrors off when disabled} 2070 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 400 0 0 {name=MNP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l16 lab=VSS}
T {MNP: one unit: IB into the PMOS diode} 2970 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 400 0 0 {name=MPB0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 3820 430 0 1 {name=l19 lab=PB}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l20 lab=VDD}
T {MPB0: PMOS diode, 2 x 4/0.5 at IB} 3870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 400 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 370 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 4680 400 0 0 {name=l22 lab=AEN}
C {devices/lab_pin.sym} 4720 430 0 1 {name=l23 lab=PB}
C {devices/lab_pin.sym} 4720 400 0 1 {name=l24 lab=VDD}
T {MPOFF: holds the PMOS mirrors off when disabled} 4770 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MTM l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l27 lab=TB}
C {devices/lab_pin.sym} 220 600 0 1 {name=l28 lab=VDD}
T {MTM: timer source, 1/1: IB/16, 2 to 4 uA} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MTR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l29 lab=TB}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l30 lab=SLEW_B}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l32 lab=VSS}
T {MTR: empties CT while SLEW is low} 1170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MTK l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l34 lab=TBB}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l35 lab=TB}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l36 lab=VDD}
T {MTK: keeper: holds TB once ARM is high, after the bias is off} 2070 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l37 lab=TBB}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l38 lab=TB}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l40 lab=VSS}
T {I1N: timer's inverter; TBB low closes the direction latch} 2970 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 600 0 0 {name=I1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l42 lab=TB}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l43 lab=TBB}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 600 0 0 {name=I2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 570 0 1 {name=l45 lab=ARM}
C {devices/lab_pin.sym} 4680 600 0 0 {name=l46 lab=TBB}
C {devices/lab_pin.sym} 4720 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 4720 600 0 1 {name=l48 lab=VSS}
T {I2N: ARM one gate after the latch closes} 4770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=I2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l50 lab=TBB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l51 lab=ARM}
C {devices/lab_pin.sym} 220 800 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 800 0 0 {name=MHM l=0.45u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l55 lab=HM}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l56 lab=VDD}
T {MHM: 5 of MH's 40 fingers on the held G: N = 8} 1170 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MSM l=0.45u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l57 lab=HM}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l58 lab=AEN_B}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l59 lab=VDDM}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l60 lab=VDD}
T {MSM: 1/8 of MSH; powers the copy} 2070 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 800 0 0 {name=MHMW l=0.45u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 770 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l62 lab=G}
C {devices/lab_pin.sym} 2920 830 0 1 {name=l63 lab=HMW}
C {devices/lab_pin.sym} 2920 800 0 1 {name=l64 lab=VDD}
T {MHMW: 1/8 of MHW on the held G} 2970 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 800 0 0 {name=MSMW l=0.45u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 770 0 1 {name=l65 lab=HMW}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l66 lab=WM_B}
C {devices/lab_pin.sym} 3820 830 0 1 {name=l67 lab=VDDM}
C {devices/lab_pin.sym} 3820 800 0 1 {name=l68 lab=VDD}
T {MSMW: 1/8 of MSHW; on when enabled in the 50 Ohm setting} 3870 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 800 0 0 {name=MSPM l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 770 0 1 {name=l69 lab=VDDM}
C {devices/lab_pin.sym} 4680 800 0 0 {name=l70 lab=AEN_B}
C {devices/lab_pin.sym} 4720 830 0 1 {name=l71 lab=PSM}
C {devices/lab_pin.sym} 4720 800 0 1 {name=l72 lab=VDDM}
T {MSPM: 1/8 of MSP} 4770 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPM l=0.35u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l73 lab=PSM}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l74 lab=VMM}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l75 lab=VMM}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l76 lab=PSM}
T {MPM: 1/8 of MP, gate to drain as the stage's at DC} 270 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MNM l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l77 lab=VMM}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l78 lab=VMM}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l79 lab=NSM}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l80 lab=VSS}
T {MNM: 1/8 of MN} 1170 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MFNM l=0.13u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l81 lab=NSM}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l82 lab=AEN}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l84 lab=VSS}
T {MFNM: 1/8 of MFN} 2070 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1000 0 0 {name=I3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 970 0 1 {name=l85 lab=WIDE}
C {devices/lab_pin.sym} 2880 1000 0 0 {name=l86 lab=WIDE_B}
C {devices/lab_pin.sym} 2920 1030 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2920 1000 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1000 0 0 {name=I3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 970 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3780 1000 0 0 {name=l90 lab=WIDE_B}
C {devices/lab_pin.sym} 3820 1030 0 1 {name=l91 lab=WIDE}
C {devices/lab_pin.sym} 3820 1000 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1000 0 0 {name=N1N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 970 0 1 {name=l93 lab=N1_0}
C {devices/lab_pin.sym} 4680 1000 0 0 {name=l94 lab=WIDE}
C {devices/lab_pin.sym} 4720 1030 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4720 1000 0 1 {name=l96 lab=VSS}
T {N1N1: wide section of the copy: 50 Ohm and enabled} 4770 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=N1N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l97 lab=WM_B}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l98 lab=AEN}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l99 lab=N1_0}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=N1P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l102 lab=WIDE}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l103 lab=WM_B}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=N1P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l106 lab=AEN}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l107 lab=WM_B}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1200 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 1170 0 1 {name=l109 lab=X0}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l110 lab=VDDS}
C {devices/lab_pin.sym} 2920 1230 0 1 {name=l111 lab=CS}
C {devices/lab_pin.sym} 2920 1200 0 1 {name=l112 lab=VSS}
T {M1: pair, 4 x 5/1: weak inversion, its Vt sigma about 1 mV; CS 0.15 V at 0.5 V in (ff_hot)} 2970 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1200 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 1170 0 1 {name=l113 lab=X1}
C {devices/lab_pin.sym} 3780 1200 0 0 {name=l114 lab=VDDM}
C {devices/lab_pin.sym} 3820 1230 0 1 {name=l115 lab=CS}
C {devices/lab_pin.sym} 3820 1200 0 1 {name=l116 lab=VSS}
T {M2: as M1} 3870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1200 0 0 {name=MT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 1170 0 1 {name=l117 lab=CS}
C {devices/lab_pin.sym} 4680 1200 0 0 {name=l118 lab=NB}
C {devices/lab_pin.sym} 4720 1230 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 4720 1200 0 1 {name=l120 lab=VSS}
T {MT: tail, one unit: IB} 4770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MFA l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l122 lab=PB}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l123 lab=X0}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l124 lab=VDD}
T {MFA: fold source, one PMOS unit: IB; the pair keeps 0.19 V of Vds at 0.93 V in (ss_hot), where a PMOS mirror load left it 0.04 V} 270 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MFB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l126 lab=PB}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l127 lab=X1}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l128 lab=VDD}
T {MFB: as MFA} 1170 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MCA l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l129 lab=X0}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l130 lab=VC}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l131 lab=Y0}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l132 lab=VDD}
T {MCA: cascode, as MFA at half its current} 2070 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1400 0 0 {name=MCB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 1370 0 1 {name=l133 lab=X1}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l134 lab=VC}
C {devices/lab_pin.sym} 2920 1430 0 1 {name=l135 lab=Y1}
C {devices/lab_pin.sym} 2920 1400 0 1 {name=l136 lab=VDD}
T {MCB: as MCA} 2970 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1400 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 1370 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3780 1400 0 0 {name=l138 lab=VC}
C {devices/lab_pin.sym} 3820 1430 0 1 {name=l139 lab=VC}
C {devices/lab_pin.sym} 3820 1400 0 1 {name=l140 lab=VDD}
T {MCD: cascode bias, 2/1 at IB: X0 0.35 to 0.5 V under VDD, MFA in saturation} 3870 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1400 0 0 {name=MCS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 1370 0 1 {name=l141 lab=VC}
C {devices/lab_pin.sym} 4680 1400 0 0 {name=l142 lab=NB}
C {devices/lab_pin.sym} 4720 1430 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 4720 1400 0 1 {name=l144 lab=VSS}
T {MCS: its sink, one unit} 4770 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MMA l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l145 lab=Y0}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l146 lab=Y0}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l148 lab=VSS}
T {MMA: mirror diode, 4/2: Y0 near the inverter's threshold; trip +0.4 to +1.2 mV over 0.5 to 0.95 V, every corner} 270 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MMB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l149 lab=Y1}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l150 lab=Y0}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l152 lab=VSS}
T {MMB: mirror: Y1 high when VDDS is above VDDM} 1170 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l154 lab=AEN}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l155 lab=Y1}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l156 lab=VDD}
T {MY1: holds Y1 high when disabled} 2070 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1600 0 0 {name=I4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 1570 0 1 {name=l157 lab=CMP}
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l158 lab=Y1}
C {devices/lab_pin.sym} 2920 1630 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2920 1600 0 1 {name=l160 lab=VSS}
T {I4N: CMP high: VDDS below VDDM} 2970 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1600 0 0 {name=I4P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 1570 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 3780 1600 0 0 {name=l162 lab=Y1}
C {devices/lab_pin.sym} 3820 1630 0 1 {name=l163 lab=CMP}
C {devices/lab_pin.sym} 3820 1600 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1600 0 0 {name=I5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 1570 0 1 {name=l165 lab=CMPB}
C {devices/lab_pin.sym} 4680 1600 0 0 {name=l166 lab=CMP}
C {devices/lab_pin.sym} 4720 1630 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 4720 1600 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=I5P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l170 lab=CMP}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l171 lab=CMPB}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=N2N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l173 lab=N2_0}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l174 lab=CMP}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l176 lab=VSS}
T {N2N1: direction latch input} 1170 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=N2N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l177 lab=SB1}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l178 lab=TBB}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l179 lab=N2_0}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1800 0 0 {name=N2P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 1770 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2880 1800 0 0 {name=l182 lab=CMP}
C {devices/lab_pin.sym} 2920 1830 0 1 {name=l183 lab=SB1}
C {devices/lab_pin.sym} 2920 1800 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1800 0 0 {name=N2P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 1770 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 3780 1800 0 0 {name=l186 lab=TBB}
C {devices/lab_pin.sym} 3820 1830 0 1 {name=l187 lab=SB1}
C {devices/lab_pin.sym} 3820 1800 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1800 0 0 {name=N3N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 1770 0 1 {name=l189 lab=N3_0}
C {devices/lab_pin.sym} 4680 1800 0 0 {name=l190 lab=CMPB}
C {devices/lab_pin.sym} 4720 1830 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 4720 1800 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=N3N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l193 lab=RB1}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l194 lab=TBB}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l195 lab=N3_0}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=N3P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l198 lab=CMPB}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l199 lab=RB1}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=N3P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l202 lab=TBB}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l203 lab=RB1}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2000 0 0 {name=N4N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 1970 0 1 {name=l205 lab=N4_0}
C {devices/lab_pin.sym} 2880 2000 0 0 {name=l206 lab=SB1}
C {devices/lab_pin.sym} 2920 2030 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 2920 2000 0 1 {name=l208 lab=VSS}
T {N4N1: direction latch} 2970 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2000 0 0 {name=N4N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 1970 0 1 {name=l209 lab=DIR}
C {devices/lab_pin.sym} 3780 2000 0 0 {name=l210 lab=DIRB}
C {devices/lab_pin.sym} 3820 2030 0 1 {name=l211 lab=N4_0}
C {devices/lab_pin.sym} 3820 2000 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 2000 0 0 {name=N4P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 1970 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 4680 2000 0 0 {name=l214 lab=SB1}
C {devices/lab_pin.sym} 4720 2030 0 1 {name=l215 lab=DIR}
C {devices/lab_pin.sym} 4720 2000 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=N4P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l218 lab=DIRB}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l219 lab=DIR}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=N5N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2170 0 1 {name=l221 lab=N5_0}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l222 lab=RB1}
C {devices/lab_pin.sym} 1120 2230 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1120 2200 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=N5N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 1 {name=l225 lab=DIRB}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l226 lab=DIR}
C {devices/lab_pin.sym} 2020 2230 0 1 {name=l227 lab=N5_0}
C {devices/lab_pin.sym} 2020 2200 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2200 0 0 {name=N5P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 2170 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2880 2200 0 0 {name=l230 lab=RB1}
C {devices/lab_pin.sym} 2920 2230 0 1 {name=l231 lab=DIRB}
C {devices/lab_pin.sym} 2920 2200 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 2200 0 0 {name=N5P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 2170 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 3780 2200 0 0 {name=l234 lab=DIR}
C {devices/lab_pin.sym} 3820 2230 0 1 {name=l235 lab=DIRB}
C {devices/lab_pin.sym} 3820 2200 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 2200 0 0 {name=N6N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 2170 0 1 {name=l237 lab=N6_0}
C {devices/lab_pin.sym} 4680 2200 0 0 {name=l238 lab=DIR}
C {devices/lab_pin.sym} 4720 2230 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 4720 2200 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=N6N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l241 lab=MA}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l242 lab=CMPB}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l243 lab=N6_0}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=N6P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2370 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 1080 2400 0 0 {name=l246 lab=DIR}
C {devices/lab_pin.sym} 1120 2430 0 1 {name=l247 lab=MA}
C {devices/lab_pin.sym} 1120 2400 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=N6P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l250 lab=CMPB}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l251 lab=MA}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2400 0 0 {name=N7N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 2370 0 1 {name=l253 lab=N7_0}
C {devices/lab_pin.sym} 2880 2400 0 0 {name=l254 lab=DIRB}
C {devices/lab_pin.sym} 2920 2430 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 2920 2400 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2400 0 0 {name=N7N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 2370 0 1 {name=l257 lab=MB}
C {devices/lab_pin.sym} 3780 2400 0 0 {name=l258 lab=CMP}
C {devices/lab_pin.sym} 3820 2430 0 1 {name=l259 lab=N7_0}
C {devices/lab_pin.sym} 3820 2400 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 2400 0 0 {name=N7P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 2370 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 4680 2400 0 0 {name=l262 lab=DIRB}
C {devices/lab_pin.sym} 4720 2430 0 1 {name=l263 lab=MB}
C {devices/lab_pin.sym} 4720 2400 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=N7P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l266 lab=CMP}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l267 lab=MB}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2600 0 0 {name=N8N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2570 0 1 {name=l269 lab=N8_0}
C {devices/lab_pin.sym} 1080 2600 0 0 {name=l270 lab=MA}
C {devices/lab_pin.sym} 1120 2630 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1120 2600 0 1 {name=l272 lab=VSS}
T {N8N1: comparator against the direction} 1170 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=N8N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l273 lab=MIS}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l274 lab=MB}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l275 lab=N8_0}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2600 0 0 {name=N8P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 2570 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 2880 2600 0 0 {name=l278 lab=MA}
C {devices/lab_pin.sym} 2920 2630 0 1 {name=l279 lab=MIS}
C {devices/lab_pin.sym} 2920 2600 0 1 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 2600 0 0 {name=N8P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 2570 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 3780 2600 0 0 {name=l282 lab=MB}
C {devices/lab_pin.sym} 3820 2630 0 1 {name=l283 lab=MIS}
C {devices/lab_pin.sym} 3820 2600 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 2600 0 0 {name=N9N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 2570 0 1 {name=l285 lab=N9_0}
C {devices/lab_pin.sym} 4680 2600 0 0 {name=l286 lab=ARM}
C {devices/lab_pin.sym} 4720 2630 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 4720 2600 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=N9N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l289 lab=SETB}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l290 lab=MIS}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l291 lab=N9_0}
C {devices/lab_pin.sym} 220 2800 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2800 0 0 {name=N9P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2770 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 1080 2800 0 0 {name=l294 lab=ARM}
C {devices/lab_pin.sym} 1120 2830 0 1 {name=l295 lab=SETB}
C {devices/lab_pin.sym} 1120 2800 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=N9P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2770 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l298 lab=MIS}
C {devices/lab_pin.sym} 2020 2830 0 1 {name=l299 lab=SETB}
C {devices/lab_pin.sym} 2020 2800 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2800 0 0 {name=N10N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 2770 0 1 {name=l301 lab=N10_0}
C {devices/lab_pin.sym} 2880 2800 0 0 {name=l302 lab=SETB}
C {devices/lab_pin.sym} 2920 2830 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2920 2800 0 1 {name=l304 lab=VSS}
T {N10N1: DONE latch, cleared while SLEW is low} 2970 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2800 0 0 {name=N10N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 2770 0 1 {name=l305 lab=DONE}
C {devices/lab_pin.sym} 3780 2800 0 0 {name=l306 lab=DONEB}
C {devices/lab_pin.sym} 3820 2830 0 1 {name=l307 lab=N10_0}
C {devices/lab_pin.sym} 3820 2800 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 2800 0 0 {name=N10P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 2770 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 4680 2800 0 0 {name=l310 lab=SETB}
C {devices/lab_pin.sym} 4720 2830 0 1 {name=l311 lab=DONE}
C {devices/lab_pin.sym} 4720 2800 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=N10P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l314 lab=DONEB}
C {devices/lab_pin.sym} 220 3030 0 1 {name=l315 lab=DONE}
C {devices/lab_pin.sym} 220 3000 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3000 0 0 {name=N11N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2970 0 1 {name=l317 lab=N11_0}
C {devices/lab_pin.sym} 1080 3000 0 0 {name=l318 lab=SLEW}
C {devices/lab_pin.sym} 1120 3030 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1120 3000 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=N11N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l321 lab=DONEB}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l322 lab=DONE}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l323 lab=N11_0}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 3000 0 0 {name=N11P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 2970 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 2880 3000 0 0 {name=l326 lab=SLEW}
C {devices/lab_pin.sym} 2920 3030 0 1 {name=l327 lab=DONEB}
C {devices/lab_pin.sym} 2920 3000 0 1 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3000 0 0 {name=N11P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 2970 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 3780 3000 0 0 {name=l330 lab=DONE}
C {devices/lab_pin.sym} 3820 3030 0 1 {name=l331 lab=DONEB}
C {devices/lab_pin.sym} 3820 3000 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 3000 0 0 {name=N12N1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 2970 0 1 {name=l333 lab=N12_0}
C {devices/lab_pin.sym} 4680 3000 0 0 {name=l334 lab=SLEW}
C {devices/lab_pin.sym} 4720 3030 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 4720 3000 0 1 {name=l336 lab=VSS}
T {N12N1: analog enable: SLEW and not DONE} 4770 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=N12N2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3170 0 1 {name=l337 lab=AEN_B}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l338 lab=DONEB}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l339 lab=N12_0}
C {devices/lab_pin.sym} 220 3200 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3200 0 0 {name=N12P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3170 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 1080 3200 0 0 {name=l342 lab=SLEW}
C {devices/lab_pin.sym} 1120 3230 0 1 {name=l343 lab=AEN_B}
C {devices/lab_pin.sym} 1120 3200 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=N12P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l346 lab=DONEB}
C {devices/lab_pin.sym} 2020 3230 0 1 {name=l347 lab=AEN_B}
C {devices/lab_pin.sym} 2020 3200 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3200 0 0 {name=I6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 3170 0 1 {name=l349 lab=AEN}
C {devices/lab_pin.sym} 2880 3200 0 0 {name=l350 lab=AEN_B}
C {devices/lab_pin.sym} 2920 3230 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 2920 3200 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3200 0 0 {name=I6P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 3170 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 3780 3200 0 0 {name=l354 lab=AEN_B}
C {devices/lab_pin.sym} 3820 3230 0 1 {name=l355 lab=AEN}
C {devices/lab_pin.sym} 3820 3200 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 3200 0 0 {name=N13N1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 3170 0 1 {name=l357 lab=N13_0}
C {devices/lab_pin.sym} 4680 3200 0 0 {name=l358 lab=ARM}
C {devices/lab_pin.sym} 4720 3230 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 4720 3200 0 1 {name=l360 lab=VSS}
T {N13N1: pull-up enable} 4770 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=N13N2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3370 0 1 {name=l361 lab=N13_1}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l362 lab=DIR}
C {devices/lab_pin.sym} 220 3430 0 1 {name=l363 lab=N13_0}
C {devices/lab_pin.sym} 220 3400 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3400 0 0 {name=N13N3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3370 0 1 {name=l365 lab=N13_2}
C {devices/lab_pin.sym} 1080 3400 0 0 {name=l366 lab=DONEB}
C {devices/lab_pin.sym} 1120 3430 0 1 {name=l367 lab=N13_1}
C {devices/lab_pin.sym} 1120 3400 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3400 0 0 {name=N13N4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3370 0 1 {name=l369 lab=UPB}
C {devices/lab_pin.sym} 1980 3400 0 0 {name=l370 lab=CMP}
C {devices/lab_pin.sym} 2020 3430 0 1 {name=l371 lab=N13_2}
C {devices/lab_pin.sym} 2020 3400 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 3400 0 0 {name=N13P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 3370 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 2880 3400 0 0 {name=l374 lab=ARM}
C {devices/lab_pin.sym} 2920 3430 0 1 {name=l375 lab=UPB}
C {devices/lab_pin.sym} 2920 3400 0 1 {name=l376 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3400 0 0 {name=N13P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 3370 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 3780 3400 0 0 {name=l378 lab=DIR}
C {devices/lab_pin.sym} 3820 3430 0 1 {name=l379 lab=UPB}
C {devices/lab_pin.sym} 3820 3400 0 1 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 3400 0 0 {name=N13P3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 3370 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 4680 3400 0 0 {name=l382 lab=DONEB}
C {devices/lab_pin.sym} 4720 3430 0 1 {name=l383 lab=UPB}
C {devices/lab_pin.sym} 4720 3400 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=N13P4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3570 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l386 lab=CMP}
C {devices/lab_pin.sym} 220 3630 0 1 {name=l387 lab=UPB}
C {devices/lab_pin.sym} 220 3600 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3600 0 0 {name=I7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3570 0 1 {name=l389 lab=UP}
C {devices/lab_pin.sym} 1080 3600 0 0 {name=l390 lab=UPB}
C {devices/lab_pin.sym} 1120 3630 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 1120 3600 0 1 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3600 0 0 {name=I7P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3570 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l394 lab=UPB}
C {devices/lab_pin.sym} 2020 3630 0 1 {name=l395 lab=UP}
C {devices/lab_pin.sym} 2020 3600 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3600 0 0 {name=N14N1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 3570 0 1 {name=l397 lab=N14_0}
C {devices/lab_pin.sym} 2880 3600 0 0 {name=l398 lab=ARM}
C {devices/lab_pin.sym} 2920 3630 0 1 {name=l399 lab=VSS}
C {devices/lab_pin.sym} 2920 3600 0 1 {name=l400 lab=VSS}
T {N14N1: pull-down enable} 2970 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 3600 0 0 {name=N14N2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 3570 0 1 {name=l401 lab=N14_1}
C {devices/lab_pin.sym} 3780 3600 0 0 {name=l402 lab=DIRB}
C {devices/lab_pin.sym} 3820 3630 0 1 {name=l403 lab=N14_0}
C {devices/lab_pin.sym} 3820 3600 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 3600 0 0 {name=N14N3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 3570 0 1 {name=l405 lab=N14_2}
C {devices/lab_pin.sym} 4680 3600 0 0 {name=l406 lab=DONEB}
C {devices/lab_pin.sym} 4720 3630 0 1 {name=l407 lab=N14_1}
C {devices/lab_pin.sym} 4720 3600 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3800 0 0 {name=N14N4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3770 0 1 {name=l409 lab=DNB}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l410 lab=CMPB}
C {devices/lab_pin.sym} 220 3830 0 1 {name=l411 lab=N14_2}
C {devices/lab_pin.sym} 220 3800 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3800 0 0 {name=N14P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3770 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 1080 3800 0 0 {name=l414 lab=ARM}
C {devices/lab_pin.sym} 1120 3830 0 1 {name=l415 lab=DNB}
C {devices/lab_pin.sym} 1120 3800 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3800 0 0 {name=N14P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3770 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 1980 3800 0 0 {name=l418 lab=DIRB}
C {devices/lab_pin.sym} 2020 3830 0 1 {name=l419 lab=DNB}
C {devices/lab_pin.sym} 2020 3800 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 3800 0 0 {name=N14P3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 3770 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 2880 3800 0 0 {name=l422 lab=DONEB}
C {devices/lab_pin.sym} 2920 3830 0 1 {name=l423 lab=DNB}
C {devices/lab_pin.sym} 2920 3800 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3800 0 0 {name=N14P4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 3770 0 1 {name=l425 lab=VDD}
C {devices/lab_pin.sym} 3780 3800 0 0 {name=l426 lab=CMPB}
C {devices/lab_pin.sym} 3820 3830 0 1 {name=l427 lab=DNB}
C {devices/lab_pin.sym} 3820 3800 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 3800 0 0 {name=MPU l=0.45u w=4000u ng=800 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 3770 0 1 {name=l429 lab=VDD}
C {devices/lab_pin.sym} 4680 3800 0 0 {name=l430 lab=PUG}
C {devices/lab_pin.sym} 4720 3830 0 1 {name=l431 lab=VDDS}
C {devices/lab_pin.sym} 4720 3800 0 1 {name=l432 lab=VDD}
T {MPU: pull-up, 800 x 5/0.45 hv: 17 to 19 mA at ss_hot(_bcs), 24 at tt, 36 at ff_hot (70 as a bare switch); hv: 34 nA off at ff_hot} 4770 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4000 0 0 {name=MPUD l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3970 0 1 {name=l433 lab=VDD}
C {devices/lab_pin.sym} 180 4000 0 0 {name=l434 lab=PUG}
C {devices/lab_pin.sym} 220 4030 0 1 {name=l435 lab=PUG}
C {devices/lab_pin.sym} 220 4000 0 1 {name=l436 lab=VDD}
T {MPUD: its diode, N = 50: 13 IB bounds ff_hot; at ss the diode is starved and the gate goes near 0} 270 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4000 0 0 {name=MPUO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3970 0 1 {name=l437 lab=VDD}
C {devices/lab_pin.sym} 1080 4000 0 0 {name=l438 lab=UP}
C {devices/lab_pin.sym} 1120 4030 0 1 {name=l439 lab=PUG}
C {devices/lab_pin.sym} 1120 4000 0 1 {name=l440 lab=VDD}
T {MPUO: turns the pull-up off, 2/0.13: about 15 ns on its 10 pF} 1170 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4000 0 0 {name=MSK l=0.5u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3970 0 1 {name=l441 lab=PUS}
C {devices/lab_pin.sym} 1980 4000 0 0 {name=l442 lab=NB}
C {devices/lab_pin.sym} 2020 4030 0 1 {name=l443 lab=VSS}
C {devices/lab_pin.sym} 2020 4000 0 1 {name=l444 lab=VSS}
T {MSK: sink, 13 units: 13 IB sets the limit and the 10 to 20 ns gate edge} 2070 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 4000 0 0 {name=MSKS l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 3970 0 1 {name=l445 lab=PUG}
C {devices/lab_pin.sym} 2880 4000 0 0 {name=l446 lab=UP}
C {devices/lab_pin.sym} 2920 4030 0 1 {name=l447 lab=PUS}
C {devices/lab_pin.sym} 2920 4000 0 1 {name=l448 lab=VSS}
T {MSKS: sink switch} 2970 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 4000 0 0 {name=MPD l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 3970 0 1 {name=l449 lab=VDDS}
C {devices/lab_pin.sym} 3780 4000 0 0 {name=l450 lab=PDG}
C {devices/lab_pin.sym} 3820 4030 0 1 {name=l451 lab=VSS}
C {devices/lab_pin.sym} 3820 4000 0 1 {name=l452 lab=VSS}
T {MPD: pull-down, 8 x 10/0.13: 16.5 to 17 mA at ss_hot(_bcs), 24 at tt, 32 at ff_hot; 0.12 to 0.16 uA off at ff_hot} 3870 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 4000 0 0 {name=MPDD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 3970 0 1 {name=l453 lab=PDG}
C {devices/lab_pin.sym} 4680 4000 0 0 {name=l454 lab=PDG}
C {devices/lab_pin.sym} 4720 4030 0 1 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 4720 4000 0 1 {name=l456 lab=VSS}
T {MPDD: its diode, N = 80: 8 IB bounds ff_hot} 4770 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4200 0 0 {name=MPDS l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 4170 0 1 {name=l457 lab=VDD}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l458 lab=PB}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l459 lab=PDS}
C {devices/lab_pin.sym} 220 4200 0 1 {name=l460 lab=VDD}
T {MPDS: source, 8 units of MPB0: 8 IB} 270 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4200 0 0 {name=MPDSS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 4170 0 1 {name=l461 lab=PDS}
C {devices/lab_pin.sym} 1080 4200 0 0 {name=l462 lab=DNB}
C {devices/lab_pin.sym} 1120 4230 0 1 {name=l463 lab=PDG}
C {devices/lab_pin.sym} 1120 4200 0 1 {name=l464 lab=VDD}
T {MPDSS: source switch} 1170 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4200 0 0 {name=MPDO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 4170 0 1 {name=l465 lab=PDG}
C {devices/lab_pin.sym} 1980 4200 0 0 {name=l466 lab=DNB}
C {devices/lab_pin.sym} 2020 4230 0 1 {name=l467 lab=VSS}
C {devices/lab_pin.sym} 2020 4200 0 1 {name=l468 lab=VSS}
T {MPDO: turns the pull-down off, about 15 ns on CPD} 2070 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4600 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 4570 0 1 {name=l469 lab=TB}
C {devices/lab_pin.sym} 200 4630 0 1 {name=l470 lab=VSS}
T {CT: 20 x 20 um, 0.6 pF: ARM 0.08 (ff_hot) to 0.15 us (ss_hot) after SLEW, VDDM settled} 250 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 4600 0 0 {name=CPD model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 4570 0 1 {name=l471 lab=PDG}
C {devices/lab_pin.sym} 1100 4630 0 1 {name=l472 lab=VSS}
T {CPD: 40 x 40 um, 2.4 pF: slows the pull-down's gate to 10 to 20 ns} 1150 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 4800 0 0 {name=RB w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 4770 0 1 {name=l473 lab=RT}
C {devices/lab_pin.sym} 200 4830 0 1 {name=l474 lab=NB}
T {RB: rppd 1 x 60 um, 15.6 kOhm: IB 37 uA (ss_cold) to 66 uA (ff_hot)} 250 4780 0 0 0.2 0.2 {}
