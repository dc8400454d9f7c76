v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shunt feedback bank: switches on the IN side, where the swing is a tenth of OUT} 0 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 40 20 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 40 40 0 0 {name=p3 lab=S200}
C {devices/ipin.sym} 40 60 0 0 {name=p4 lab=S50}
C {devices/iopin.sym} 40 80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R200_1 w=2e-6 l=4e-6 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 300 230 0 1 {name=l7 lab=R200_1}
T {550 Ohm unit, 2 um wide for matching} 370 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R200_2 w=2e-6 l=4e-6 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l8 lab=R200_1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l9 lab=R200_2}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R200_3 w=2e-6 l=4e-6 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l10 lab=R200_2}
C {devices/lab_pin.sym} 300 430 0 1 {name=l11 lab=R200_3}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R200_4 w=2e-6 l=4e-6 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l12 lab=R200_3}
C {devices/lab_pin.sym} 300 530 0 1 {name=l13 lab=R200_S}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MS200 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 1 {name=l14 lab=R200_S}
C {devices/lab_pin.sym} 280 650 0 0 {name=l15 lab=S200}
C {devices/lab_pin.sym} 320 680 0 1 {name=l16 lab=IN}
C {devices/lab_pin.sym} 320 650 0 1 {name=l17 lab=VSS}
T {MS200: 40/0.13 -- 35 Ohm at ss_cold with body effect, 1.6% of RF} 370 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R50 w=2e-6 l=4e-6 body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l18 lab=OUT}
C {devices/lab_pin.sym} 900 230 0 1 {name=l19 lab=R50_S}
T {R50: one 550 Ohm unit, the same as R200} 970 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MS50 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 1 {name=l20 lab=R50_S}
C {devices/lab_pin.sym} 880 650 0 0 {name=l21 lab=S50}
C {devices/lab_pin.sym} 920 680 0 1 {name=l22 lab=IN}
C {devices/lab_pin.sym} 920 650 0 1 {name=l23 lab=VSS}
T {MS50: 160/0.13 -- 13 Ohm at ss_cold, 2.3% of RF} 970 630 0 0 0.2 0.2 {}
