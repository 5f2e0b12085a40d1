v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by startup_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -540 0 0 {name=p4 lab=off}
C {iopin.sym} -500 -520 0 0 {name=p5 lab=vpg}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=vng}
T {Start-up for bmr. While vng is low, the weak pull-up raises kick and M5 pulls vpg down until
the reference runs. Once vng is up, M3 holds kick near vss and only the pull-up current flows.
M3 has the length of the NMOS unit so that its threshold tracks M1 of bmr over the corners.
A sense device of L = 1u has a higher threshold than the unit and loses at tt and slow_cold.} -500 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, minimum size} 140 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=pull}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2 l=15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, well under 1 uA. Its length sets how soon the kick starts.} 140 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=pull}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=off}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=kick}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, of the unit's length so that its threshold follows M1} 140 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=kick}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=vng}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds kick low in power-down} 940 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 10 0 1 {name=l13 lab=kick}
C {lab_pin.sym} 780 40 0 0 {name=l14 lab=off}
C {lab_pin.sym} 820 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, pulls vpg down while vng is low.
Its 2 um length bounds the kick, so that vpg is not pulled far past its final value.} 1740 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -110 0 1 {name=l17 lab=vpg}
C {lab_pin.sym} 1580 -80 0 0 {name=l18 lab=kick}
C {lab_pin.sym} 1620 -50 0 1 {name=l19 lab=inject}
C {lab_pin.sym} 1620 -80 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut, minimum length} 1740 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 10 0 1 {name=l21 lab=inject}
C {lab_pin.sym} 1580 40 0 0 {name=l22 lab=on}
C {lab_pin.sym} 1620 70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 40 0 1 {name=l24 lab=vss}
