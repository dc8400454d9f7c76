v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-reuse stage, its 1/8 replica on VDDR and the reference diode} 0 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 40 20 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 40 40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 60 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} 40 80 0 0 {name=p5 lab=VDDS}
C {devices/ipin.sym} 40 100 0 0 {name=p6 lab=G}
C {devices/ipin.sym} 40 120 0 0 {name=p7 lab=GR}
C {devices/opin.sym} 40 140 0 0 {name=p8 lab=VMR}
C {devices/iopin.sym} 40 160 0 0 {name=p9 lab=VREF}
C {devices/ipin.sym} 40 180 0 0 {name=p10 lab=RUN}
C {devices/ipin.sym} 40 200 0 0 {name=p11 lab=RUN_B}
C {devices/ipin.sym} 40 220 0 0 {name=p12 lab=WIDE_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MH l=0.45u w=200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 lab=G}
C {devices/lab_pin.sym} 220 130 0 1 {name=l14 lab=HDR}
C {devices/lab_pin.sym} 220 100 0 1 {name=l15 lab=VDD}
T {MH: 40 x 5/0.45 hv -- G inside the OTA's range from ss_hot_bcs (0.25 V) to ff_hot (0.60 V)} 270 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=MSH l=0.45u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 1 {name=l16 lab=HDR}
C {devices/lab_pin.sym} 180 250 0 0 {name=l17 lab=RUN_B}
C {devices/lab_pin.sym} 220 280 0 1 {name=l18 lab=VDDS}
C {devices/lab_pin.sym} 220 250 0 1 {name=l19 lab=VDD}
T {MSH: 24 x 5/0.45 hv -- cuts the pin from the header in sleep, hv for its leakage} 270 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 100 0 0 {name=MHW l=0.45u w=840u ng=168 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -520 100 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} -480 130 0 1 {name=l22 lab=HDRW}
C {devices/lab_pin.sym} -480 100 0 1 {name=l23 lab=VDD}
T {MHW: 168 x 5/0.45 hv -- with MH, the 50 Ohm current: 1.0 mA at ss_cold with 0.24 V across header and switch} -430 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 250 0 0 {name=MSHW l=0.45u w=840u ng=168 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 220 0 1 {name=l24 lab=HDRW}
C {devices/lab_pin.sym} -520 250 0 0 {name=l25 lab=WIDE_B}
C {devices/lab_pin.sym} -480 280 0 1 {name=l26 lab=VDDS}
C {devices/lab_pin.sym} -480 250 0 1 {name=l27 lab=VDD}
T {MSHW: 168 x 5/0.45 hv -- on only when awake in the 50 Ohm setting} -430 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MSP l=0.13u w=960u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l28 lab=VDDS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l29 lab=RUN_B}
C {devices/lab_pin.sym} 220 430 0 1 {name=l30 lab=PS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l31 lab=VDDS}
T {MSP: 960/0.13 -- 6.7 / 4.0 Ohm at ss_cold (200 / 50 Ohm), its VSG only VDDS: 3% / 6% of MP 1/gm; opens the pin from MP in sleep} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MP l=0.35u w=720u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 1 {name=l32 lab=PS}
C {devices/lab_pin.sym} 180 550 0 0 {name=l33 lab=IN}
C {devices/lab_pin.sym} 220 580 0 1 {name=l34 lab=OUT}
C {devices/lab_pin.sym} 220 550 0 1 {name=l35 lab=PS}
T {MP: 72 x 10/0.35 -- gm/ID about 21 at 0.27 mA, 14 at 1.35 mA; area against 1/f noise at 5 MHz} 270 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MN l=0.5u w=480u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l36 lab=OUT}
C {devices/lab_pin.sym} 180 700 0 0 {name=l37 lab=IN}
C {devices/lab_pin.sym} 220 730 0 1 {name=l38 lab=NS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l39 lab=VSS}
T {MN: 48 x 10/0.5 -- long L for lower Vt at ss_cold and less flicker noise} 270 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MFN l=0.13u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 1 {name=l40 lab=NS}
C {devices/lab_pin.sym} 180 850 0 0 {name=l41 lab=RUN}
C {devices/lab_pin.sym} 220 880 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 220 850 0 1 {name=l43 lab=VSS}
T {MFN: 240/0.13 -- sized for about 3 Ohm with VGS = VDD} 270 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MHR l=0.45u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l45 lab=GR}
C {devices/lab_pin.sym} 920 130 0 1 {name=l46 lab=HDRR}
C {devices/lab_pin.sym} 920 100 0 1 {name=l47 lab=VDD}
T {MHR: 5 of MH's 40 fingers: N = 8; gate on GR} 970 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MSR l=0.45u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l48 lab=HDRR}
C {devices/lab_pin.sym} 880 250 0 0 {name=l49 lab=RUN_B}
C {devices/lab_pin.sym} 920 280 0 1 {name=l50 lab=VDDR}
C {devices/lab_pin.sym} 920 250 0 1 {name=l51 lab=VDD}
T {MSR: 1/8 of MSH} 970 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MHRW l=0.45u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l53 lab=GR}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l54 lab=HDRRW}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l55 lab=VDD}
T {MHRW: 1/8 of MHW, on GR} 1570 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MSRW l=0.45u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l56 lab=HDRRW}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l57 lab=WIDE_B}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l58 lab=VDDR}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l59 lab=VDD}
T {MSRW: 1/8 of MSHW} 1570 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MSPR l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l60 lab=VDDR}
C {devices/lab_pin.sym} 880 400 0 0 {name=l61 lab=RUN_B}
C {devices/lab_pin.sym} 920 430 0 1 {name=l62 lab=PSR}
C {devices/lab_pin.sym} 920 400 0 1 {name=l63 lab=VDDR}
T {MSPR: 1/8 of MSP} 970 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 550 0 0 {name=MPR l=0.35u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l64 lab=PSR}
C {devices/lab_pin.sym} 880 550 0 0 {name=l65 lab=VMR}
C {devices/lab_pin.sym} 920 580 0 1 {name=l66 lab=VMR}
C {devices/lab_pin.sym} 920 550 0 1 {name=l67 lab=PSR}
T {MPR: 1/8 of MP, gate to drain} 970 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MNR l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l68 lab=VMR}
C {devices/lab_pin.sym} 880 700 0 0 {name=l69 lab=VMR}
C {devices/lab_pin.sym} 920 730 0 1 {name=l70 lab=NSR}
C {devices/lab_pin.sym} 920 700 0 1 {name=l71 lab=VSS}
T {MNR: 1/8 of MN} 970 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 850 0 0 {name=MFNR l=0.13u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 1 {name=l72 lab=NSR}
C {devices/lab_pin.sym} 880 850 0 0 {name=l73 lab=RUN}
C {devices/lab_pin.sym} 920 880 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 920 850 0 1 {name=l75 lab=VSS}
T {MFNR: 1/8 of MFN} 970 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MREF l=0.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l76 lab=VREF}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l77 lab=VREF}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l78 lab=NSREF}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l79 lab=VSS}
T {MREF: one MNR unit, 3 x 10/0.5 -- IREF_LOOP = stage current / 16 (16.8 / 84 uA)} 2170 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 850 0 0 {name=MFREF l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l80 lab=NSREF}
C {devices/lab_pin.sym} 2080 850 0 0 {name=l81 lab=RUN}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l83 lab=VSS}
T {MFREF: 3 x 5/0.13 -- MFN's width per MN width, so equal drops} 2170 830 0 0 0.2 0.2 {}
