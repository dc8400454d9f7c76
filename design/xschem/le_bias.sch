v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -1320 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 40 -1280 0 0 {name=p4 lab=EN_B}
C {devices/ipin.sym} 40 -1240 0 0 {name=p5 lab=MSEL}
C {devices/opin.sym} 40 -1200 0 0 {name=p6 lab=IREF_OTA}
C {devices/opin.sym} 40 -1160 0 0 {name=p7 lab=IREF_LOOP}
C {devices/opin.sym} 40 -1120 0 0 {name=p8 lab=BIAS_OK}
T {Constant-gm core: MN2 = 4 x MN1, gm(MN1) = 1/R; 4.7 uA a branch at tt} 40 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MP1 l=1.5u w=3.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1 lab=VN}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 lab=VP}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 lab=VDD}
T {MP1: 5 x 0.75/1.5 um -- 0.93 uA a finger, the mirror unit; L 1.5 um for VP's load (IREF_LOOP)} 250 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MP2 l=1.5u w=3.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l5 lab=VP}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l6 lab=VP}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l8 lab=VDD}
T {MP2: 5 x 0.75/1.5 um -- diode, same as MP1} 750 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -550 0 0 {name=MN1 l=8u w=4.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l9 lab=VN}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l10 lab=VN}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l12 lab=VSS}
T {MN1: 15 x 0.3/8 um -- long L: IREF_OTA mirror within 4%} 250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -550 0 0 {name=MN2a l=8u w=4.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l13 lab=VP}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l14 lab=VN}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l15 lab=VR}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l16 lab=VSS}
T {MN2a: copy of MN1 (K = 4)} 750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -550 0 0 {name=MN2b l=8u w=4.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -580 0 1 {name=l17 lab=VP}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l18 lab=VN}
C {devices/lab_pin.sym} 1220 -520 0 1 {name=l19 lab=VR}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l20 lab=VSS}
T {MN2b: copy of MN1 (K = 4)} 1250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -550 0 0 {name=MN2c l=8u w=4.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l21 lab=VP}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l22 lab=VN}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l23 lab=VR}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l24 lab=VSS}
T {MN2c: copy of MN1 (K = 4)} 1750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -550 0 0 {name=MN2d l=8u w=4.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -580 0 1 {name=l25 lab=VP}
C {devices/lab_pin.sym} 2180 -550 0 0 {name=l26 lab=VN}
C {devices/lab_pin.sym} 2220 -520 0 1 {name=l27 lab=VR}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l28 lab=VSS}
T {MN2d: copy of MN1 (K = 4)} 2250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -350 0 0 {name=R w=1e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l29 lab=VR}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l30 lab=VSS}
T {R: 95 squares, 25 kOhm -- sets 4.7 uA} 730 -410 0 0 0.2 0.2 {}
T {Power-down: EN low pulls VP to VDD and VN to VSS} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l31 lab=VP}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l32 lab=EN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l34 lab=VDD}
T {MPD: switch, no DC current} 250 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l35 lab=VN}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l36 lab=EN_B}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l38 lab=VSS}
T {MND: switch, no DC current} 750 -160 0 0 0.2 0.2 {}
T {Start-up: X high only while VP - VN exceeds |Vtp| (zero-current state)} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MSU l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 1 {name=l39 lab=X}
C {devices/lab_pin.sym} 180 150 0 0 {name=l40 lab=VN}
C {devices/lab_pin.sym} 220 120 0 1 {name=l41 lab=VP}
C {devices/lab_pin.sym} 220 150 0 1 {name=l42 lab=VDD}
T {MSU: weak, body at VDD -- off when running} 250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MSD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l43 lab=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l44 lab=VN}
C {devices/lab_pin.sym} 720 180 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 720 150 0 1 {name=l46 lab=VSS}
T {MSD: holds X low once VN is up} 750 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MSK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l47 lab=VP}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l48 lab=X}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l49 lab=Y}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l50 lab=VSS}
T {MSK: kick: pulls VP down} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MSE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l51 lab=Y}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l52 lab=EN}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l54 lab=VSS}
T {MSE: no kick in sleep} 1750 90 0 0 0.2 0.2 {}
T {IREF_OTA: 12 / 15 of MN1, 3.9 uA at tt: the OTA's start then settles OTA_OUT within 0.96 us of EN at every corner (with 8 fingers, 2.6 uA: 1.26 us at ss_hot)} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNO l=8u w=3.6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l55 lab=IREF_OTA}
C {devices/lab_pin.sym} 180 400 0 0 {name=l56 lab=VN}
C {devices/lab_pin.sym} 220 430 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l58 lab=VSS}
T {MNO: 12 fingers of MN1's unit} 250 340 0 0 0.2 0.2 {}
T {IREF_LOOP into MREF (3 MN fingers, stage / 16): units of 9 fingers (8.4 uA); group A 2 units = 16.8 uA for 0.27 mA in the stage, with group B 10 units = 84 uA for 1.35 mA} 40 550 0 0 0.2 0.2 {}
T {Their gate area is VP's load: at 2/4 um fingers it was 5 pF and VREF took 3.7 us to settle after a sleep (ss_cold, 50 Ohm); at 0.75/1.5 um it is 0.7 pF and 0.6 us} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 650 0 0 {name=MLA1 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 680 0 1 {name=l59 lab=IREF_LOOP}
C {devices/lab_pin.sym} 180 650 0 0 {name=l60 lab=VP}
C {devices/lab_pin.sym} 220 620 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 220 650 0 1 {name=l62 lab=VDD}
T {MLA1: unit, 9 x 0.75/1.5 um: 0.76% over VREF's 0.19 to 0.4 V (ss_cold)} 250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 650 0 0 {name=MLA2 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 680 0 1 {name=l63 lab=IREF_LOOP}
C {devices/lab_pin.sym} 680 650 0 0 {name=l64 lab=VP}
C {devices/lab_pin.sym} 720 620 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 720 650 0 1 {name=l66 lab=VDD}
T {MLA2: unit, 9 x 0.75/1.5 um: as MLA1} 750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=MLB7 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l67 lab=IREF_LOOP}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l68 lab=VPB}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l70 lab=VDD}
T {MLB7: unit, switched by MSEL} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 650 0 0 {name=MLB8 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l71 lab=IREF_LOOP}
C {devices/lab_pin.sym} 1680 650 0 0 {name=l72 lab=VPB}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l74 lab=VDD}
T {MLB8: unit, switched by MSEL} 1750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MLB1 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l79 lab=IREF_LOOP}
C {devices/lab_pin.sym} 180 900 0 0 {name=l80 lab=VPB}
C {devices/lab_pin.sym} 220 870 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 220 900 0 1 {name=l82 lab=VDD}
T {MLB1: unit, switched by MSEL} 250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MLB2 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l83 lab=IREF_LOOP}
C {devices/lab_pin.sym} 680 900 0 0 {name=l84 lab=VPB}
C {devices/lab_pin.sym} 720 870 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 720 900 0 1 {name=l86 lab=VDD}
T {MLB2: unit, switched by MSEL} 750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MLB3 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 lab=IREF_LOOP}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l88 lab=VPB}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l90 lab=VDD}
T {MLB3: unit, switched by MSEL} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=MLB4 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l91 lab=IREF_LOOP}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l92 lab=VPB}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l94 lab=VDD}
T {MLB4: unit, switched by MSEL} 1750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MLB5 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l95 lab=IREF_LOOP}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l96 lab=VPB}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l98 lab=VDD}
T {MLB5: unit, switched by MSEL} 2250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MLB6 l=1.5u w=6.75u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l99 lab=IREF_LOOP}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l100 lab=VPB}
C {devices/lab_pin.sym} 2720 870 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2720 900 0 1 {name=l102 lab=VDD}
T {MLB6: unit, switched by MSEL} 2750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1150 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l103 lab=VPB}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l104 lab=MSEL}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l105 lab=VP}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l106 lab=VSS}
T {MSN: gate switch, no DC current} 250 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1150 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1180 0 1 {name=l107 lab=VPB}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l108 lab=MSEL_B}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l109 lab=VP}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l110 lab=VDD}
T {MSP: gate switch, no DC current} 750 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=MSO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l111 lab=VPB}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l112 lab=MSEL}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l114 lab=VDD}
T {MSO: group B off at MSEL = 0} 1250 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1150 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1120 0 1 {name=l115 lab=MSEL_B}
C {devices/lab_pin.sym} 1680 1150 0 0 {name=l116 lab=MSEL}
C {devices/lab_pin.sym} 1720 1180 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1720 1150 0 1 {name=l118 lab=VSS}
T {MIN: MSEL inverter} 1750 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1150 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1180 0 1 {name=l119 lab=MSEL_B}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=l120 lab=MSEL}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l122 lab=VDD}
T {MIP: MSEL inverter} 2250 1090 0 0 0.2 0.2 {}
T {BIAS_OK: 0.31 uA charges CT; MI1P wide and MI1N weak put the trip near VDD - |Vtp|,} 40 1300 0 0 0.2 0.2 {}
T {which rises where the current rises and keeps the delay within 1.5 to 2.5 us} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1450 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1480 0 1 {name=l123 lab=T1}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l124 lab=VPT}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l126 lab=VDD}
T {MT1: one finger; three in series: 0.31 uA, gate on its own leg VPT} 250 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1450 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1480 0 1 {name=l127 lab=T2}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l128 lab=VPT}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l129 lab=T1}
C {devices/lab_pin.sym} 720 1450 0 1 {name=l130 lab=VDD}
T {MT2: one finger; three in series: 0.31 uA} 750 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1450 0 0 {name=MT3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l131 lab=T}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l132 lab=VPT}
C {devices/lab_pin.sym} 1220 1420 0 1 {name=l133 lab=T2}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=l134 lab=VDD}
T {MT3: one finger; three in series: 0.31 uA} 1250 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1450 0 0 {name=CT model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1420 0 1 {name=l135 lab=T}
C {devices/lab_pin.sym} 1700 1480 0 1 {name=l136 lab=VSS}
T {CT: 24 x 24 um, 0.87 pF -- sets the delay} 1730 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1450 0 0 {name=MTD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1420 0 1 {name=l137 lab=T}
C {devices/lab_pin.sym} 2180 1450 0 0 {name=l138 lab=EN_B}
C {devices/lab_pin.sym} 2220 1480 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2220 1450 0 1 {name=l140 lab=VSS}
T {MTD: empties CT in sleep} 2250 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l141 lab=TB}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l142 lab=T}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l144 lab=VDD}
T {MI1P: strong: trip near VDD - |Vtp|} 250 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=MI1N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 1 {name=l145 lab=TB}
C {devices/lab_pin.sym} 680 1700 0 0 {name=l146 lab=T}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l148 lab=VSS}
T {MI1N: weak: small current while T crosses} 750 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l149 lab=BIAS_OK}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l150 lab=TB}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l152 lab=VDD}
T {MI2P: output inverter} 1250 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l153 lab=BIAS_OK}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l154 lab=TB}
C {devices/lab_pin.sym} 1720 1730 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1720 1700 0 1 {name=l156 lab=VSS}
T {MI2N: output inverter} 1750 1640 0 0 0.2 0.2 {}
T {Timer leg: the stack's gate on a diode of its own, so that the stack leaving saturation as CT fills does not kick VP} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1950 0 0 {name=MPT1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1980 0 1 {name=l201 lab=TP1}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l202 lab=VPT}
C {devices/lab_pin.sym} 220 1920 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l204 lab=VDD}
T {MPT1: copy of MT1; three in series with gate to drain} 250 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1950 0 0 {name=MPT2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1980 0 1 {name=l205 lab=TP2}
C {devices/lab_pin.sym} 680 1950 0 0 {name=l206 lab=VPT}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l207 lab=TP1}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l208 lab=VDD}
T {MPT2: copy of MT2} 750 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1950 0 0 {name=MPT3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1980 0 1 {name=l209 lab=VPT}
C {devices/lab_pin.sym} 1180 1950 0 0 {name=l210 lab=VPT}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l211 lab=TP2}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l212 lab=VDD}
T {MPT3: copy of MT3, its drain the leg's gate} 1250 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1950 0 0 {name=MNT l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1920 0 1 {name=l213 lab=VPT}
C {devices/lab_pin.sym} 1680 1950 0 0 {name=l214 lab=VN}
C {devices/lab_pin.sym} 1720 1980 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1720 1950 0 1 {name=l216 lab=VSS}
T {MNT: one MN1 finger, 0.31 uA; off in sleep with VN} 1750 1890 0 0 0.2 0.2 {}
