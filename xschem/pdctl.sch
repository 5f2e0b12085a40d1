v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by pdctl_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -540 0 0 {name=p4 lab=stby}
C {iopin.sym} -500 -520 0 0 {name=p5 lab=on}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=off}
C {iopin.sym} -500 -480 0 0 {name=p7 lab=lon}
C {iopin.sym} -500 -460 0 0 {name=p8 lab=loff}
C {iopin.sym} -500 -440 0 0 {name=p9 lab=vpg}
C {iopin.sym} -500 -420 0 0 {name=p10 lab=vng}
C {iopin.sym} -500 -400 0 0 {name=p11 lab=vbn}
C {iopin.sym} -500 -380 0 0 {name=p12 lab=vcn}
C {iopin.sym} -500 -360 0 0 {name=p13 lab=vbp}
C {iopin.sym} -500 -340 0 0 {name=p14 lab=vcp}
C {iopin.sym} -500 -320 0 0 {name=p15 lab=vabn}
C {iopin.sym} -500 -300 0 0 {name=p16 lab=vabp}
C {iopin.sym} -500 -280 0 0 {name=p17 lab=ntop}
T {Every device of the buffers and the clamps is of minimum length. They carry no current once
settled, so only their leakage with en low counts against the power-down budget.} -500 -960 0 0 0.25 0.25 {}
T {on and off follow en alone and drive bmr, startup and the vpg and vng clamps. lon and loff
also turn off with stby high, and drive casgen, abgen, the line and ntop clamps, the vcn assist
and bmr's monitor cut.} -500 -860 0 0 0.25 0.25 {}
T {enable buffer} 0 -480 0 0 0.3 0.3 {}
T {line enable} 600 -480 0 0 0.3 0.3 {}
T {clamps} 1200 -480 0 0 0.3 0.3 {}
T {vcn slew assist} 2000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter, about 1 ns into 0.2 pF} 140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=off}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width for low leakage} 140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=off}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter, stacked pull-up.
A single device is off with en low and leaks 7 nA at fast_hot.} 140 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=off}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=on_stack}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second of the stacked pair, about 2 ns into 0.2 pF} 140 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=on_stack}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=off}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=on}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width for low leakage} 140 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=on}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=off}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR pull-up, stby side. Three 2 um devices in series
raise lon in about 4 ns into 0.3 pF at slow_cold.} 740 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=stby}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=lon_upper}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR pull-up, off side. The stacked pair leaks
about 2 nA at fast_hot with en low.} 740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -310 0 1 {name=l25 lab=lon_upper}
C {lab_pin.sym} 580 -280 0 0 {name=l26 lab=off}
C {lab_pin.sym} 620 -250 0 1 {name=l27 lab=lon_lower}
C {lab_pin.sym} 620 -280 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second of the stacked pair} 740 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -190 0 1 {name=l29 lab=lon_lower}
C {lab_pin.sym} 580 -160 0 0 {name=l30 lab=off}
C {lab_pin.sym} 620 -130 0 1 {name=l31 lab=lon}
C {lab_pin.sym} 620 -160 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down on off, about 1.5 ns into 0.3 pF at slow_cold} 740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -70 0 1 {name=l33 lab=lon}
C {lab_pin.sym} 580 -40 0 0 {name=l34 lab=off}
C {lab_pin.sym} 620 -10 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 -40 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down on stby, as M24} 740 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 50 0 1 {name=l37 lab=lon}
C {lab_pin.sym} 580 80 0 0 {name=l38 lab=stby}
C {lab_pin.sym} 620 110 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 80 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loff inverter, about 1.5 ns into 0.3 pF at slow_cold} 740 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=lon}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=loff}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width for low leakage, about 2 ns into 0.3 pF} 740 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 290 0 1 {name=l45 lab=loff}
C {lab_pin.sym} 580 320 0 0 {name=l46 lab=lon}
C {lab_pin.sym} 620 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp to vss, empties 1 pF in a few ns} 1340 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -430 0 1 {name=l49 lab=vng}
C {lab_pin.sym} 1180 -400 0 0 {name=l50 lab=off}
C {lab_pin.sym} 1220 -370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp to vss, empties 1 pF in a few ns} 1340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -310 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 1180 -280 0 0 {name=l54 lab=loff}
C {lab_pin.sym} 1220 -250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -280 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp to vss, empties 1 pF in a few ns} 1340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 1180 -160 0 0 {name=l58 lab=loff}
C {lab_pin.sym} 1220 -130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 -160 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp to vss, empties 1 pF in a few ns} 1340 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -70 0 1 {name=l61 lab=vabn}
C {lab_pin.sym} 1180 -40 0 0 {name=l62 lab=loff}
C {lab_pin.sym} 1220 -10 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp to vdd, fills 1 pF in about 10 ns} 1340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 50 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 80 0 0 {name=l66 lab=on}
C {lab_pin.sym} 1220 110 0 1 {name=l67 lab=vpg}
C {lab_pin.sym} 1220 80 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp to vdd, fills 1 pF in about 10 ns} 1340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=lon}
C {lab_pin.sym} 1220 230 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 1220 200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp to vdd, fills 1 pF in about 10 ns} 1340 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 320 0 0 {name=l74 lab=lon}
C {lab_pin.sym} 1220 350 0 1 {name=l75 lab=vcp}
C {lab_pin.sym} 1220 320 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp to vdd, fills 1 pF in about 10 ns} 1340 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 410 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l78 lab=lon}
C {lab_pin.sym} 1220 470 0 1 {name=l79 lab=vabp}
C {lab_pin.sym} 1220 440 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp of the follower's gate to vss, empties the loop capacitors} 1340 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 530 0 1 {name=l81 lab=ntop}
C {lab_pin.sym} 1180 560 0 0 {name=l82 lab=loff}
C {lab_pin.sym} 1220 590 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l84 lab=vss}
T {vcn carries about 10 pF of cascode gates and its undersized diode gets one unit current, so
it slews for over 100 ns and holds vbn and the delivered currents back. The assist pulls vcn up
until a copy of that diode carries 0.7 of a vpg copy, and the line's own current then holds it
off. It follows the reference as that comes up, and sits off with boost near vss once settled.} 2000 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut} 2140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l86 lab=loff}
C {lab_pin.sym} 2020 -370 0 1 {name=l87 lab=boost_source}
C {lab_pin.sym} 2020 -400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -280 0 0 {name=M15 l=1u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {threshold, 0.7 of the PMOS unit} 2140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -310 0 1 {name=l89 lab=boost_source}
C {lab_pin.sym} 1980 -280 0 0 {name=l90 lab=vpg}
C {lab_pin.sym} 2020 -250 0 1 {name=l91 lab=boost}
C {lab_pin.sym} 2020 -280 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds boost low with loff high, so the pull-up and
its cut are off in series} 2140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -190 0 1 {name=l93 lab=boost}
C {lab_pin.sym} 1980 -160 0 0 {name=l94 lab=loff}
C {lab_pin.sym} 2020 -130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -40 0 0 {name=M17 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, a copy of the vcn diode in casgen} 2140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -70 0 1 {name=l97 lab=boost}
C {lab_pin.sym} 1980 -40 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 2020 -10 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2020 -40 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut of the pull-up} 2940 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -430 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l102 lab=loff}
C {lab_pin.sym} 2820 -370 0 1 {name=l103 lab=boost_drain}
C {lab_pin.sym} 2820 -400 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -280 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-up, an NMOS follower from boost onto vcn} 2940 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -310 0 1 {name=l105 lab=boost_drain}
C {lab_pin.sym} 2780 -280 0 0 {name=l106 lab=boost}
C {lab_pin.sym} 2820 -250 0 1 {name=l107 lab=vcn}
C {lab_pin.sym} 2820 -280 0 1 {name=l108 lab=vss}
