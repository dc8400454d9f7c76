v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -1320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 40 -1280 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 40 -1240 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 40 -1200 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} 40 -1160 0 0 {name=p7 lab=EN}
T {5-transistor OTA, PMOS pair: OUT rises when INP > INN. OUT stays within 35 dB of gain} 40 -1000 0 0 0.2 0.2 {}
T {from 0.15 V up to about Vin + 0.3 V: the pair's drain cannot rise past its gate by more than |Vtp|.} 40 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MB l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1 lab=PB}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 lab=VDD}
T {MB: tail unit, diode at 2.5 uA} 250 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MT1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l5 lab=CS}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l8 lab=VDD}
T {MT1: tail unit -- 4.5 uA left at 0.11 V (ss_cold, inputs at 0.55 V)} 750 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MT2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l9 lab=CS}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l12 lab=VDD}
T {MT2: tail unit: 2 x IBIAS = 5 uA} 1250 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -550 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l16 lab=VSS}
T {MEN: opens the diode from IBIAS in sleep} 250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l20 lab=VDD}
T {MPU: tail gate to VDD in sleep} 750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l21 lab=D1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l23 lab=CS}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l24 lab=VDD}
T {M1: 4 x 8/4 um -- gm/ID 17; n-well at VDD raises |Vtp|} 250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l27 lab=CS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l28 lab=VDD}
T {M2: as M1} 750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M3 l=4u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l29 lab=D1}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l30 lab=D1}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l32 lab=VSS}
T {M3: hv: six times the lv output resistance} 250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -50 0 0 {name=M4 l=4u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l36 lab=VSS}
T {M4: 8 x 8/4 um -- weak inversion, OUT to 0.14 V} 750 -110 0 0 0.2 0.2 {}
