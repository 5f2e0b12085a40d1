v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by casgen_sch.py, edit the script rather than this file} -500 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -540 0 0 {name=p4 lab=off}
C {ipin.sym} -500 -520 0 0 {name=p5 lab=vpg}
C {iopin.sym} -500 -500 0 0 {name=p6 lab=vbn}
C {iopin.sym} -500 -480 0 0 {name=p7 lab=vcn}
C {iopin.sym} -500 -460 0 0 {name=p8 lab=vbp}
C {iopin.sym} -500 -440 0 0 {name=p9 lab=vcp}
T {The series diodes set nmid and pmid, the drain-source voltage of the unit sink and source.
We picked both counts in one sweep over the three corners. Nine NMOS units keep the sink above
8.3 MOhm at every corner with at most 1.1 % error at 250 mV (fast_hot). Eight units give only
7.5 MOhm at fast_hot and eleven raise the error there to 1.35 %. Six PMOS units give the lowest
source error at fast_hot. Series units rather than one narrow device keep the ratio free of
narrow-width effects.
The P legs are pulled by copies of the user's unit sink, because a plain NMOS copy on vng
delivers far too much current at the drain voltage of these legs.} -500 -960 0 0 0.25 0.25 {}
T {vcn leg} 0 -480 0 0 0.3 0.3 {}
T {vbn leg} 800 -480 0 0 0.3 0.3 {}
T {vcp leg} 1600 -480 0 0 0.3 0.3 {}
T {vbp leg} 2400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, same size as the cut of the vpg diode so the drops match} 140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=nsource1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit copy, 10 uA} 140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=nsource1}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=vpg}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=vcn}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series diode, W/L of a unit over 9} 140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=vcn}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=ndiode1}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M4 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 2 of 9} 140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=ndiode1}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=ndiode2}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M5 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 3 of 9} 140 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=ndiode2}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=ndiode3}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 4 of 9} 140 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=ndiode3}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=ndiode4}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M7 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 5 of 9} 140 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=ndiode4}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=ndiode5}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 6 of 9} 140 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=ndiode5}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=ndiode6}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M9 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 7 of 9} 140 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=ndiode6}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=ndiode7}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M10 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 8 of 9} 140 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 1 {name=l37 lab=ndiode7}
C {lab_pin.sym} -20 680 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 20 710 0 1 {name=l39 lab=ndiode8}
C {lab_pin.sym} 20 680 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M11 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode unit 9 of 9} 140 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=ndiode8}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, as M1} 940 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l46 lab=off}
C {lab_pin.sym} 820 -370 0 1 {name=l47 lab=nsource2}
C {lab_pin.sym} 820 -400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=M13 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit copy, 10 uA} 940 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -310 0 1 {name=l49 lab=nsource2}
C {lab_pin.sym} 780 -280 0 0 {name=l50 lab=vpg}
C {lab_pin.sym} 820 -250 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 820 -280 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M14 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit cascode, as in the user's sink.
At fast_hot it runs in triode with about 30 mV across it, so nmid sits 75 mV below the
user's and the sink delivers about 8 % more than this leg carries.} 940 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -190 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 780 -160 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 820 -130 0 1 {name=l55 lab=nmid}
C {lab_pin.sym} 820 -160 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M15 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit bottom, as in the user's sink} 940 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -70 0 1 {name=l57 lab=nmid}
C {lab_pin.sym} 780 -40 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 820 -10 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 -40 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M16 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series diode, W/L of a unit over 6} 1740 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 1620 -370 0 1 {name=l63 lab=pdiode1}
C {lab_pin.sym} 1620 -400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=M17 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode unit 2 of 6} 1740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -310 0 1 {name=l65 lab=pdiode1}
C {lab_pin.sym} 1580 -280 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1620 -250 0 1 {name=l67 lab=pdiode2}
C {lab_pin.sym} 1620 -280 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 0 0 {name=M18 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode unit 3 of 6} 1740 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -190 0 1 {name=l69 lab=pdiode2}
C {lab_pin.sym} 1580 -160 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 1620 -130 0 1 {name=l71 lab=pdiode3}
C {lab_pin.sym} 1620 -160 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M19 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode unit 4 of 6} 1740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -70 0 1 {name=l73 lab=pdiode3}
C {lab_pin.sym} 1580 -40 0 0 {name=l74 lab=vcp}
C {lab_pin.sym} 1620 -10 0 1 {name=l75 lab=pdiode4}
C {lab_pin.sym} 1620 -40 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=M20 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode unit 5 of 6} 1740 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 50 0 1 {name=l77 lab=pdiode4}
C {lab_pin.sym} 1580 80 0 0 {name=l78 lab=vcp}
C {lab_pin.sym} 1620 110 0 1 {name=l79 lab=pdiode5}
C {lab_pin.sym} 1620 80 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M21 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode unit 6 of 6} 1740 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 170 0 1 {name=l81 lab=pdiode5}
C {lab_pin.sym} 1580 200 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 1620 230 0 1 {name=l83 lab=vcp}
C {lab_pin.sym} 1620 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the top of the feed, short and narrow for low leakage} 1740 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 290 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 1580 320 0 0 {name=l86 lab=on}
C {lab_pin.sym} 1620 350 0 1 {name=l87 lab=pfeed1}
C {lab_pin.sym} 1620 320 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M23 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed cascode, the user's unit sink} 1740 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 410 0 1 {name=l89 lab=pfeed1}
C {lab_pin.sym} 1580 440 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1620 470 0 1 {name=l91 lab=pfeedmid1}
C {lab_pin.sym} 1620 440 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=M24 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed bottom, the user's unit sink} 1740 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 530 0 1 {name=l93 lab=pfeedmid1}
C {lab_pin.sym} 1580 560 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1620 590 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 560 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M25 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit top, as in the user's source} 2540 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -430 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 2420 -370 0 1 {name=l99 lab=pmid}
C {lab_pin.sym} 2420 -400 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -280 0 0 {name=M26 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit cascode, as in the user's source} 2540 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -310 0 1 {name=l101 lab=pmid}
C {lab_pin.sym} 2380 -280 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 2420 -250 0 1 {name=l103 lab=vbp}
C {lab_pin.sym} 2420 -280 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the top of the feed, short and narrow for low leakage} 2540 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 2380 -160 0 0 {name=l106 lab=on}
C {lab_pin.sym} 2420 -130 0 1 {name=l107 lab=pfeed2}
C {lab_pin.sym} 2420 -160 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -40 0 0 {name=M28 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed cascode, the user's unit sink} 2540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -70 0 1 {name=l109 lab=pfeed2}
C {lab_pin.sym} 2380 -40 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 2420 -10 0 1 {name=l111 lab=pfeedmid2}
C {lab_pin.sym} 2420 -40 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 80 0 0 {name=M29 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed bottom, the user's unit sink} 2540 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 50 0 1 {name=l113 lab=pfeedmid2}
C {lab_pin.sym} 2380 80 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 2420 110 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 80 0 1 {name=l116 lab=vss}
