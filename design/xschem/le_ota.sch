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
T {5-transistor OTA, hv PMOS pair with its n-well at VDD: OUT rises when INP > INN.} 40 -1030 0 0 0.2 0.2 {}
T {The hv pair's |Vgs| (0.57 V at ff_hot, 0.66 V at ss_cold) puts its source high enough for OUT up to 0.6 V at ff_hot} 40 -1000 0 0 0.2 0.2 {}
T {and low enough for the tail at 1.14 V; the body effect tracks it with VDD. In sleep OUT rests a diode below VDD.} 40 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 0 0 {name=MB l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1 lab=PB}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 lab=VDD}
T {MB: tail unit, diode at IBIAS; hv so the tail leaks nothing in sleep} 250 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -800 0 0 {name=MT l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l5 lab=CS}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l8 lab=VDD}
T {MT: tail = IBIAS, 1.3 uA a side at tt -- 28 mV over vdsat at ss_cold, 50 Ohm (CS 1.01 V)} 750 -860 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M1 l=1u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l21 lab=D1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l23 lab=CS}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l24 lab=VDD}
T {M1: 80 x 10/1 um hv -- gm/ID 21 to 28, weak inversion; wide for the lower |Vgs| at ss_cold; an lv pair sat 0.1 V lower and left saturation at ff_hot} 250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M2 l=1u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l27 lab=CS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l28 lab=VDD}
T {M2: as M1 -- 147 mV over vdsat at ff_hot with OUT at 0.59 V} 750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M3 l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l29 lab=D1}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l30 lab=D1}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l32 lab=VSS}
T {M3: 8 x 8/8 um hv -- L 8 um: gm/gds 340 or more, the OTA's gain 49 dB or more} 250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -50 0 0 {name=M4 l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l36 lab=VSS}
T {M4: as M3 -- 92 mV over vdsat with OUT at 0.23 V (ss_hot)} 750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -550 0 0 {name=MK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -520 0 1 {name=l37 lab=K}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 1220 -580 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l40 lab=VDD}
T {MK1: on in sleep only; hv, no leakage into OUT when awake} 1250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MK2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l43 lab=K}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l44 lab=VDD}
T {MK2: diode -- OUT rests 0.56 to 0.76 V in sleep: S1 sees both its devices off, not Vgs 0 at 0.47 V} 1250 -360 0 0 0.2 0.2 {}
