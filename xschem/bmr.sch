v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by bmr_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -540 0 0 {name=p4 lab=off}
C {ipin.sym} -500 -520 0 0 {name=p5 lab=loff}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=vpg}
C {ipin.sym} -500 -480 0 0 {name=p7 lab=vpm}
C {iopin.sym} -500 -460 0 0 {name=p8 lab=vng}
C {iopin.sym} -500 -440 0 0 {name=p9 lab=iref}
T {Beta-multiplier reference of about 10 uA. M1 is one NMOS unit and M2 is a row of identical
units, so the layout can place M1 in the middle of the row. The pair runs in moderate inversion,
so V(R1) comes out well above UT ln K (the loop bench prints it).
The drain of M4 follows vdd, so part of the rise at fast_hot comes from the supply.
In power-down pdctl clamps vpg to vdd and vng to vss, and the cuts open every path across
the supply. MS5 takes the line enable loff instead of off, so iref is cut in standby too.
M1 and M2 get no source switch, and R1 none in series, to keep the ratio exact.} -500 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, 4u/0.13u like every cut on a vpg copy, so the drops match} 140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=s3}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, as MS3} 940 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l6 lab=off}
C {lab_pin.sym} 820 -370 0 1 {name=l7 lab=s4}
C {lab_pin.sym} 820 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, as MS3, gate on loff} 1740 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l10 lab=loff}
C {lab_pin.sym} 1620 -370 0 1 {name=l11 lab=s5}
C {lab_pin.sym} 1620 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, mirror diode} 140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -310 0 1 {name=l13 lab=s3}
C {lab_pin.sym} -20 -280 0 0 {name=l14 lab=vpg}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=vpg}
C {lab_pin.sym} 20 -280 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit feeding M1.
Its gate is a port so that a bench can break the loop.} 940 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -310 0 1 {name=l17 lab=s4}
C {lab_pin.sym} 780 -280 0 0 {name=l18 lab=vpm}
C {lab_pin.sym} 820 -250 0 1 {name=l19 lab=vng}
C {lab_pin.sym} 820 -280 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=M5 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, monitor copy to iref} 1740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -310 0 1 {name=l21 lab=s5}
C {lab_pin.sym} 1580 -280 0 0 {name=l22 lab=vpg}
C {lab_pin.sym} 1620 -250 0 1 {name=l23 lab=iref}
C {lab_pin.sym} 1620 -280 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut. With vpg clamped high, M2 would otherwise sit across the supply.
At 1u the lower d2 costs 1 % of the current.} 140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l25 lab=vpg}
C {lab_pin.sym} -20 -160 0 0 {name=l26 lab=on}
C {lab_pin.sym} 20 -130 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 20 -160 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit diode. No drain cut, vng is clamped to vss in power-down.} 940 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=vng}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=vng}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2A l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 1 of K = 10, body on the substrate} 140 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=d2}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=vng}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=sr}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2B l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 2 of K = 10, body on the substrate} 140 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 90 0 1 {name=l37 lab=d2}
C {lab_pin.sym} -20 120 0 0 {name=l38 lab=vng}
C {lab_pin.sym} 20 150 0 1 {name=l39 lab=sr}
C {lab_pin.sym} 20 120 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2C l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 3 of K = 10, body on the substrate} 140 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 1 {name=l41 lab=d2}
C {lab_pin.sym} -20 240 0 0 {name=l42 lab=vng}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=sr}
C {lab_pin.sym} 20 240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M2D l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 4 of K = 10, body on the substrate} 140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 1 {name=l45 lab=d2}
C {lab_pin.sym} -20 360 0 0 {name=l46 lab=vng}
C {lab_pin.sym} 20 390 0 1 {name=l47 lab=sr}
C {lab_pin.sym} 20 360 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M2E l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 5 of K = 10, body on the substrate} 140 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=d2}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=vng}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=sr}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2F l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 6 of K = 10, body on the substrate} 140 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=vng}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=sr}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M2G l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 7 of K = 10, body on the substrate} 140 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=d2}
C {lab_pin.sym} -20 720 0 0 {name=l58 lab=vng}
C {lab_pin.sym} 20 750 0 1 {name=l59 lab=sr}
C {lab_pin.sym} 20 720 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M2H l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 8 of K = 10, body on the substrate} 140 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=d2}
C {lab_pin.sym} -20 840 0 0 {name=l62 lab=vng}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=sr}
C {lab_pin.sym} 20 840 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M2I l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 9 of K = 10, body on the substrate} 140 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=d2}
C {lab_pin.sym} -20 960 0 0 {name=l66 lab=vng}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=sr}
C {lab_pin.sym} 20 960 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=M2J l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit 10 of K = 10, body on the substrate} 140 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1050 0 1 {name=l69 lab=d2}
C {lab_pin.sym} -20 1080 0 0 {name=l70 lab=vng}
C {lab_pin.sym} 20 1110 0 1 {name=l71 lab=sr}
C {lab_pin.sym} 20 1080 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=R1A w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l73 lab=sr}
C {lab_pin.sym} 1600 30 0 0 {name=l74 lab=r1}
C {sg13g2_pr/rsil.sym} 1600 120 0 0 {name=R1B w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 90 0 0 {name=l75 lab=r1}
C {lab_pin.sym} 1600 150 0 0 {name=l76 lab=r2}
C {sg13g2_pr/rsil.sym} 1600 240 0 0 {name=R1C w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l77 lab=r2}
C {lab_pin.sym} 1600 270 0 0 {name=l78 lab=r3}
C {sg13g2_pr/rsil.sym} 1600 360 0 0 {name=R1D w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l79 lab=r3}
C {lab_pin.sym} 1600 390 0 0 {name=l80 lab=r4}
C {sg13g2_pr/rsil.sym} 1600 480 0 0 {name=R1E w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 450 0 0 {name=l81 lab=r4}
C {lab_pin.sym} 1600 510 0 0 {name=l82 lab=r5}
C {sg13g2_pr/rsil.sym} 1600 600 0 0 {name=R1F w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l83 lab=r5}
C {lab_pin.sym} 1600 630 0 0 {name=l84 lab=r6}
C {sg13g2_pr/rsil.sym} 1600 720 0 0 {name=R1G w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 690 0 0 {name=l85 lab=r6}
C {lab_pin.sym} 1600 750 0 0 {name=l86 lab=r7}
C {sg13g2_pr/rsil.sym} 1600 840 0 0 {name=R1H w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 810 0 0 {name=l87 lab=r7}
C {lab_pin.sym} 1600 870 0 0 {name=l88 lab=r8}
C {sg13g2_pr/rsil.sym} 1600 960 0 0 {name=R1I w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 930 0 0 {name=l89 lab=r8}
C {lab_pin.sym} 1600 990 0 0 {name=l90 lab=r9}
C {sg13g2_pr/rsil.sym} 1600 1080 0 0 {name=R1J w=0.5u l=68.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1050 0 0 {name=l91 lab=r9}
C {lab_pin.sym} 1600 1110 0 0 {name=l92 lab=vss}
T {rsil, 0.5 um wide, in ten segments as drawn, so the schematic carries the
contact resistance of every segment. The length centres the delivered currents
between the limits at slow_cold and fast_hot under mismatch.} 1740 -10 0 0 0.2 0.2 {}
