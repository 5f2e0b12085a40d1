v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by abgen_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -540 0 0 {name=p4 lab=off}
C {ipin.sym} -500 -520 0 0 {name=p5 lab=vpg}
C {ipin.sym} -500 -500 0 0 {name=p6 lab=vbn}
C {ipin.sym} -500 -480 0 0 {name=p7 lab=vcn}
C {iopin.sym} -500 -460 0 0 {name=p8 lab=vabn}
C {iopin.sym} -500 -440 0 0 {name=p9 lab=vabp}
T {vabn sits two NMOS VGS above vss and vabp two PMOS VSG below vdd, so the floating pair of a
class-AB stage repeats the leg and its output devices carry ten leg currents. Each leg has
5 class-AB units in parallel on its floating side against 2 in the stage, where they carry
about half of the stage's feed. The slightly higher density in the stage offsets the output
devices sitting at vdd/2 while the leg's output-side diodes sit at one VGS. With the sink
feed on the P leg, 5 against 2 gives a quiescent current of 1.00 times ten reference currents
at tt (7 against 3 gives 1.06, 8 against 3 gives 0.99).
The P leg is pulled by a copy of the user's unit sink, because a plain NMOS copy on vng
delivers far too much current at the drain voltage of this leg.} -500 -960 0 0 0.25 0.25 {}
T {vabn leg} 0 -480 0 0 0.3 0.3 {}
T {vabp leg} 1600 -480 0 0 0.3 0.3 {}
T {vabp slew assist} 2400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, same size as the cut of the vpg diode so the drops match} 140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=nsource}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit copy, 10 uA} 140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=nsource}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=vpg}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=vabn}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floating-side diode, 5 class-AB NMOS units against 2 in the stage} 140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=vabn}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=vabn}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=nmid}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floating-side unit 2 of 5} 140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=vabn}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=vabn}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=nmid}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floating-side unit 3 of 5} 140 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=vabn}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=vabn}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=nmid}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floating-side unit 4 of 5} 140 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vabn}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vabn}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=nmid}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floating-side unit 5 of 5} 140 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=vabn}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=vabn}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=nmid}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output-side diode, one class-AB NMOS unit against ten in the stage.
Moderate inversion keeps gn above the stage's sink feed at fast_hot.} 140 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=nmid}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=nmid}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M9 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output-side diode, one class-AB PMOS unit against ten in the stage.
W/L of 80 fits two VSG at slow_cold and leaves gp below the stage's source feed at fast_hot.} 1740 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l34 lab=pmid}
C {lab_pin.sym} 1620 -370 0 1 {name=l35 lab=pmid}
C {lab_pin.sym} 1620 -400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=M10 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {floating-side diode in its own well, 5 units against 2 as on the N side} 1740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -310 0 1 {name=l37 lab=pmid}
C {lab_pin.sym} 1580 -280 0 0 {name=l38 lab=vabp}
C {lab_pin.sym} 1620 -250 0 1 {name=l39 lab=vabp}
C {lab_pin.sym} 1620 -280 0 1 {name=l40 lab=pmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 0 0 {name=M11 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {floating-side unit 2 of 5} 1740 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -190 0 1 {name=l41 lab=pmid}
C {lab_pin.sym} 1580 -160 0 0 {name=l42 lab=vabp}
C {lab_pin.sym} 1620 -130 0 1 {name=l43 lab=vabp}
C {lab_pin.sym} 1620 -160 0 1 {name=l44 lab=pmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M12 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {floating-side unit 3 of 5} 1740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -70 0 1 {name=l45 lab=pmid}
C {lab_pin.sym} 1580 -40 0 0 {name=l46 lab=vabp}
C {lab_pin.sym} 1620 -10 0 1 {name=l47 lab=vabp}
C {lab_pin.sym} 1620 -40 0 1 {name=l48 lab=pmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=M13 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {floating-side unit 4 of 5} 1740 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 50 0 1 {name=l49 lab=pmid}
C {lab_pin.sym} 1580 80 0 0 {name=l50 lab=vabp}
C {lab_pin.sym} 1620 110 0 1 {name=l51 lab=vabp}
C {lab_pin.sym} 1620 80 0 1 {name=l52 lab=pmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M14 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {floating-side unit 5 of 5} 1740 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 170 0 1 {name=l53 lab=pmid}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=vabp}
C {lab_pin.sym} 1620 230 0 1 {name=l55 lab=vabp}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=pmid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the top of the feed, minimum length for low leakage.
Its gate drive grows as vabp falls, so 2 um keeps the drop to 9 mV at slow_cold.
The 60 mV drop at fast_hot falls where the feed has 0.4 V to spare.} 1740 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 1 {name=l57 lab=vabp}
C {lab_pin.sym} 1580 320 0 0 {name=l58 lab=on}
C {lab_pin.sym} 1620 350 0 1 {name=l59 lab=pfeed}
C {lab_pin.sym} 1620 320 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M16 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed cascode, the user's unit sink} 1740 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 1 {name=l61 lab=pfeed}
C {lab_pin.sym} 1580 440 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1620 470 0 1 {name=l63 lab=pfeedmid}
C {lab_pin.sym} 1620 440 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=M17 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed bottom, the user's unit sink} 1740 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 530 0 1 {name=l65 lab=pfeedmid}
C {lab_pin.sym} 1580 560 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1620 590 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 560 0 1 {name=l68 lab=vss}
T {vabp swings about 0.8 V down from vdd, and its feed waits for vbn and vcn, so a pull-down takes it
most of the way. The leg's own current turns it off. A quarter-size copy of the output-side diode pulls
sense up once the leg carries about 0.6 of its final current, and sense then pulls assist low.
Until vbn is up the reference sink is off, so the assist stops at the first leg current and resumes
as vbn rises. It follows the feed rather than running ahead of it.} 2400 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, carries a quarter of the leg current} 2540 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l70 lab=off}
C {lab_pin.sym} 2420 -370 0 1 {name=l71 lab=sense_source}
C {lab_pin.sym} 2420 -400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -280 0 0 {name=M19 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense, a quarter of the output-side diode} 2540 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -310 0 1 {name=l73 lab=sense_source}
C {lab_pin.sym} 2380 -280 0 0 {name=l74 lab=pmid}
C {lab_pin.sym} 2420 -250 0 1 {name=l75 lab=sense}
C {lab_pin.sym} 2420 -280 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=M20 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference sink, an eighth of the unit, so the
assist stops near 0.6 of the leg current} 2540 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l77 lab=sense}
C {lab_pin.sym} 2380 -160 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 2420 -130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 -160 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -40 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds sense low in power-down, so the assist starts on} 2540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -70 0 1 {name=l81 lab=sense}
C {lab_pin.sym} 2380 -40 0 0 {name=l82 lab=off}
C {lab_pin.sym} 2420 -10 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 -40 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut} 3340 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l86 lab=off}
C {lab_pin.sym} 3220 -370 0 1 {name=l87 lab=assist_source}
C {lab_pin.sym} 3220 -400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -280 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up of assist, a tenth of the unit} 3340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -310 0 1 {name=l89 lab=assist_source}
C {lab_pin.sym} 3180 -280 0 0 {name=l90 lab=vpg}
C {lab_pin.sym} 3220 -250 0 1 {name=l91 lab=assist}
C {lab_pin.sym} 3220 -280 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -160 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds assist high in power-down, so the pull-down starts at once} 3340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -190 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3180 -160 0 0 {name=l94 lab=on}
C {lab_pin.sym} 3220 -130 0 1 {name=l95 lab=assist}
C {lab_pin.sym} 3220 -160 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -40 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the assist off once sense rises} 3340 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -70 0 1 {name=l97 lab=assist}
C {lab_pin.sym} 3180 -40 0 0 {name=l98 lab=sense}
C {lab_pin.sym} 3220 -10 0 1 {name=l99 lab=assist_drain}
C {lab_pin.sym} 3220 -40 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 80 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, 2 um long to limit its current, so that vabp
does not run ahead of the feeds of a class-AB stage} 3340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 50 0 1 {name=l101 lab=vabp}
C {lab_pin.sym} 3180 80 0 0 {name=l102 lab=assist}
C {lab_pin.sym} 3220 110 0 1 {name=l103 lab=assist_drain}
C {lab_pin.sym} 3220 80 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut of the pull-down, minimum width for low leakage} 3340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 170 0 1 {name=l105 lab=assist_limit}
C {lab_pin.sym} 3180 200 0 0 {name=l106 lab=on}
C {lab_pin.sym} 3220 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -760 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pmid at vdd in power-down} 2140 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -790 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1980 -760 0 0 {name=l110 lab=on}
C {lab_pin.sym} 2020 -730 0 1 {name=l111 lab=pmid}
C {lab_pin.sym} 2020 -760 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -760 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds pfeedmid at vss in power-down} 2540 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -790 0 1 {name=l113 lab=pfeedmid}
C {lab_pin.sym} 2380 -760 0 0 {name=l114 lab=off}
C {lab_pin.sym} 2420 -730 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 -760 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 320 0 0 {name=M30 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limit of the pull-down, a copy of the vabn leg's output-side diode} 3340 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 290 0 1 {name=l117 lab=assist_drain}
C {lab_pin.sym} 3180 320 0 0 {name=l118 lab=nmid}
C {lab_pin.sym} 3220 350 0 1 {name=l119 lab=assist_limit}
C {lab_pin.sym} 3220 320 0 1 {name=l120 lab=vss}
