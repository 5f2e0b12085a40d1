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
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vpm}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vng}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=iref}
T {Beta-multiplier reference, about 10 uA} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down cut, minimum L, about 10 mV drop at 10 uA} 90 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=s3}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down cut, minimum L, about 10 mV drop at 10 uA} 490 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=off}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=s4}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down cut, minimum L, about 10 mV drop at 10 uA} 890 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=off}
C {lab_pin.sym} 820 -170 0 1 {name=l11 lab=s5}
C {lab_pin.sym} 820 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, mirror diode} 90 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=s3}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=vpg}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vpg}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, gate on vpm so a bench can break the loop} 490 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=s4}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vpm}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vng}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, monitor copy to iref} 890 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=s5}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=vpg}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=iref}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut, with vpg clamped high M2 would sit across the supply. 1u would lower d2 and cost 2 % at slow_cold} 90 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vpg}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=on}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit diode, no drain cut because vng is clamped to vss} 490 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=vng}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=vng}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M2A l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 890 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=d2}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=vng}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=sr}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M2B l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 1290 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=d2}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=vng}
C {lab_pin.sym} 1220 430 0 1 {name=l39 lab=sr}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M2C l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 1690 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=vng}
C {lab_pin.sym} 1620 430 0 1 {name=l43 lab=sr}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M2D l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 2090 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=vng}
C {lab_pin.sym} 2020 430 0 1 {name=l47 lab=sr}
C {lab_pin.sym} 2020 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M2E l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 2490 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l49 lab=d2}
C {lab_pin.sym} 2380 400 0 0 {name=l50 lab=vng}
C {lab_pin.sym} 2420 430 0 1 {name=l51 lab=sr}
C {lab_pin.sym} 2420 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=M2F l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 2890 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 1 {name=l53 lab=d2}
C {lab_pin.sym} 2780 400 0 0 {name=l54 lab=vng}
C {lab_pin.sym} 2820 430 0 1 {name=l55 lab=sr}
C {lab_pin.sym} 2820 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M2G l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 3290 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 370 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 3180 400 0 0 {name=l58 lab=vng}
C {lab_pin.sym} 3220 430 0 1 {name=l59 lab=sr}
C {lab_pin.sym} 3220 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=M2H l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, one of K = 8, body on substrate} 3690 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 370 0 1 {name=l61 lab=d2}
C {lab_pin.sym} 3580 400 0 0 {name=l62 lab=vng}
C {lab_pin.sym} 3620 430 0 1 {name=l63 lab=sr}
C {lab_pin.sym} 3620 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rsil.sym} 800 650 0 0 {name=R1 w=0.5u l=660u model=rsil body=vss spiceprefix=X b=0 m=1}
T {10.1 uA at tt. The pair runs in moderate inversion, so V(R) is 3.4 UT rather than ln 8 = 2.1 UT} 890 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 620 0 0 {name=l65 lab=sr}
C {lab_pin.sym} 800 680 0 0 {name=l66 lab=vss}
