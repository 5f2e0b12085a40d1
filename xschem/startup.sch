v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=on}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=off}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vpg}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vng}
T {Start-up for bmr, idle once vng is up} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, minimum size} 90 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=pull}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, 0.27 to 0.35 uA over corners} 90 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=pull}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=off}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=kick}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, outruns the pull-up above vng = 0.1 V at fast_hot and 0.28 V at slow_cold} 90 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=kick}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vng}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds kick low in power-down} 790 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 1 {name=l13 lab=kick}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=off}
C {lab_pin.sym} 720 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, pulls vpg down while vng is low} 1290 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vpg}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=kick}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=inject}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut, minimum L} 1290 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l21 lab=inject}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=on}
C {lab_pin.sym} 1220 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l24 lab=vss}
