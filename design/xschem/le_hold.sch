v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -1320 0 0 {name=p3 lab=OTA_OUT}
C {devices/iopin.sym} 40 -1280 0 0 {name=p4 lab=G}
C {devices/ipin.sym} 40 -1240 0 0 {name=p5 lab=TRACK}
C {devices/ipin.sym} 40 -1200 0 0 {name=p6 lab=TRACK_B}
T {S1 is sg13_lv: with 1.2 V gates an sg13_hv pair leaves a gap mid-rail (MOhm at ss_cold).} 40 -1000 0 0 0.2 0.2 {}
T {In sleep le_ota parks OTA_OUT at 0.56 to 0.76 V, where both devices are off: G moves under 0.1 mV in 50 us at ff_hot. Awake, the replica header hangs on OTA_OUT, so S1 closes onto the loop's own level.} 40 -970 0 0 0.2 0.2 {}
T {At Vgs near 0 (OTA_OUT under 0.2 V or near VDD) the lv NMOS or PMOS leaks nA. No dummies: an inverted lv dummy leaks through its gate.} 40 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=MSN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1 lab=OTA_OUT}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 lab=TRACK}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l3 lab=G}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 lab=VSS}
T {MSN: passes the low half; L 0.5 um has the lower Vt} 250 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MSP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l5 lab=OTA_OUT}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l6 lab=TRACK_B}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l7 lab=G}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l8 lab=VDD}
T {MSP: passes the high half; S1 under 23 kOhm at ss_cold} 750 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -450 0 0 {name=CH1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l9 lab=G}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l10 lab=VDD}
T {CH1: C_H: 5 units of 25.8 x 25.8 um, 1.0 pF each} 230 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 616 -450 0 0 {name=CH2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 616 -480 0 1 {name=l11 lab=G}
C {devices/lab_pin.sym} 616 -420 0 1 {name=l12 lab=VDD}
T {CH2: unit 1.0 pF} 646 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1033 -450 0 0 {name=CH3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1033 -480 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 1033 -420 0 1 {name=l14 lab=VDD}
T {CH3: unit 1.0 pF} 1063 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -450 0 0 {name=CH4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -480 0 1 {name=l15 lab=G}
C {devices/lab_pin.sym} 1450 -420 0 1 {name=l16 lab=VDD}
T {CH4: unit 1.0 pF} 1480 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1866 -450 0 0 {name=CH5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1866 -480 0 1 {name=l17 lab=G}
C {devices/lab_pin.sym} 1866 -420 0 1 {name=l18 lab=VDD}
T {CH5: unit 1.0 pF} 1896 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l19 lab=OTA_OUT}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l20 lab=VDD}
T {CC: 20 x 20 um, 0.6 pF -- compensates the replica loop while S1 is open; more would step G at the reconnect} 230 -210 0 0 0.2 0.2 {}
