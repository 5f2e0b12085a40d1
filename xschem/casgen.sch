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
C {iopin.sym} -500 -420 0 0 {name=p10 lab=ntop}
C {ipin.sym} -500 -400 0 0 {name=p11 lab=nshift}
C {iopin.sym} -500 -380 0 0 {name=p12 lab=vbnl}
T {The undersized diodes set nmid and pmid, the drain-source voltage of the unit sink and source.
Each is one device, because it sets only a margin and needs no matching, and its small gate keeps
vcn and vcp quick to wake. Their sizes come from one compliance sweep over the three corners.
The top of the regenerating N stack (ntop) sits one follower VGS above vbnl, so its cascode stays
saturated where vbnl is low (ff, 85 C). The follower closes a loop through vbnl, which the MIM
capacitors from ntop to vbnl compensate. ntop and nshift are apart only so that a bench can break
the loop; the top level joins them. Everything in the macro that reads the sink gate reads vbnl.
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {undersized diode, W/L about a ninth of the unit} 140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=vcn}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, as M1} 940 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=off}
C {lab_pin.sym} 820 -370 0 1 {name=l15 lab=nsource2}
C {lab_pin.sym} 820 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=M5 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit copy, 10 uA} 940 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -310 0 1 {name=l17 lab=nsource2}
C {lab_pin.sym} 780 -280 0 0 {name=l18 lab=vpg}
C {lab_pin.sym} 820 -250 0 1 {name=l19 lab=ntop}
C {lab_pin.sym} 820 -280 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M6 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit cascode, as in the user's sink} 940 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -190 0 1 {name=l21 lab=ntop}
C {lab_pin.sym} 780 -160 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 820 -130 0 1 {name=l23 lab=nmid}
C {lab_pin.sym} 820 -160 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M7 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit bottom, as in the user's sink} 940 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -70 0 1 {name=l25 lab=nmid}
C {lab_pin.sym} 780 -40 0 0 {name=l26 lab=vbnl}
C {lab_pin.sym} 820 -10 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 -40 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, narrow because its drain sits near vss in power-down} 1340 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=off}
C {lab_pin.sym} 1220 -370 0 1 {name=l31 lab=fdrain}
C {lab_pin.sym} 1220 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=M9 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, shorter than the unit for a higher threshold.
64 um2 of gate, because its offset against the buffer reaches every user's sink.} 1340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -310 0 1 {name=l33 lab=fdrain}
C {lab_pin.sym} 1180 -280 0 0 {name=l34 lab=nshift}
C {lab_pin.sym} 1220 -250 0 1 {name=l35 lab=vbnl}
C {lab_pin.sym} 1220 -280 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M10 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower load, one unit. Its current sets the
second pole of the vbnl loop.} 1340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l37 lab=vbnl}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 lab=vbnl}
C {lab_pin.sym} 1220 -130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=ntop}
C {lab_pin.sym} 1200 30 0 0 {name=l42 lab=vbnl}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C2 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l43 lab=ntop}
C {lab_pin.sym} 1400 30 0 0 {name=l44 lab=vbnl}
T {loop compensation, two MIM of about 1.2 pF each
(the largest that the layout generator draws)} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M11 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {undersized diode, W/L about a sixth of the unit} 1740 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -430 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 1620 -370 0 1 {name=l47 lab=vcp}
C {lab_pin.sym} 1620 -400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the top of the feed, short and narrow for low leakage} 1740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -310 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 1580 -280 0 0 {name=l50 lab=on}
C {lab_pin.sym} 1620 -250 0 1 {name=l51 lab=pfeed1}
C {lab_pin.sym} 1620 -280 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=M13 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed cascode, the user's unit sink} 1740 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -190 0 1 {name=l53 lab=pfeed1}
C {lab_pin.sym} 1580 -160 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1620 -130 0 1 {name=l55 lab=pfeedmid1}
C {lab_pin.sym} 1620 -160 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=M14 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed bottom, the user's unit sink} 1740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -70 0 1 {name=l57 lab=pfeedmid1}
C {lab_pin.sym} 1580 -40 0 0 {name=l58 lab=vbnl}
C {lab_pin.sym} 1620 -10 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 -40 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M15 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit top, as in the user's source} 2540 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2420 -370 0 1 {name=l63 lab=pmid}
C {lab_pin.sym} 2420 -400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -280 0 0 {name=M16 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit cascode, as in the user's source} 2540 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -310 0 1 {name=l65 lab=pmid}
C {lab_pin.sym} 2380 -280 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 2420 -250 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 2420 -280 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the top of the feed, short and narrow for low leakage} 2540 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 2380 -160 0 0 {name=l70 lab=on}
C {lab_pin.sym} 2420 -130 0 1 {name=l71 lab=pfeed2}
C {lab_pin.sym} 2420 -160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -40 0 0 {name=M18 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed cascode, the user's unit sink} 2540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -70 0 1 {name=l73 lab=pfeed2}
C {lab_pin.sym} 2380 -40 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 2420 -10 0 1 {name=l75 lab=pfeedmid2}
C {lab_pin.sym} 2420 -40 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 80 0 0 {name=M19 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feed bottom, the user's unit sink} 2540 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 50 0 1 {name=l77 lab=pfeedmid2}
C {lab_pin.sym} 2380 80 0 0 {name=l78 lab=vbnl}
C {lab_pin.sym} 2420 110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 80 0 1 {name=l80 lab=vss}
T {inner clamps} 3200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pmid at vdd in power-down} 3340 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -430 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l82 lab=on}
C {lab_pin.sym} 3220 -370 0 1 {name=l83 lab=pmid}
C {lab_pin.sym} 3220 -400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -280 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds nmid at vss in power-down} 3340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -310 0 1 {name=l85 lab=nmid}
C {lab_pin.sym} 3180 -280 0 0 {name=l86 lab=off}
C {lab_pin.sym} 3220 -250 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3220 -280 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -160 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds pfeedmid1 at vss in power-down} 3340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -190 0 1 {name=l89 lab=pfeedmid1}
C {lab_pin.sym} 3180 -160 0 0 {name=l90 lab=off}
C {lab_pin.sym} 3220 -130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3220 -160 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -40 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds pfeedmid2 at vss in power-down} 3340 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -70 0 1 {name=l93 lab=pfeedmid2}
C {lab_pin.sym} 3180 -40 0 0 {name=l94 lab=off}
C {lab_pin.sym} 3220 -10 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3220 -40 0 1 {name=l96 lab=vss}
T {vbp and vcp start to fall only once vbn and vcn are up, and each then slews on its one feed
current. vbp, through its cascode, ran ahead of vcp, and the unit source and the class-AB stage
overshot. Each line gets a PMOS follower that pulls it down from the moment vbn rises until a
scaled copy of its own diode carries a set share of a scaled vbnl copy, so the line's own current turns it
off. In power-down the follower's gate is held at vdd, so it is off in series with its cut.} 3200 -960 0 0 0.25 0.25 {}
T {vcp slew assist} 4000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut} 4140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -430 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3980 -400 0 0 {name=l98 lab=off}
C {lab_pin.sym} 4020 -370 0 1 {name=l99 lab=vcp_sense_source}
C {lab_pin.sym} 4020 -400 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -280 0 0 {name=M25 l=1u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense, a quarter of the vcp diode} 4140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -310 0 1 {name=l101 lab=vcp_sense_source}
C {lab_pin.sym} 3980 -280 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 4020 -250 0 1 {name=l103 lab=vcp_assist}
C {lab_pin.sym} 4020 -280 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -40 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the source, so that the gate shares no charge at enable} 4140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -70 0 1 {name=l105 lab=vcp_threshold}
C {lab_pin.sym} 3980 -40 0 0 {name=l106 lab=on}
C {lab_pin.sym} 4020 -10 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4020 -40 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -160 0 0 {name=M27 l=4u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold, 0.7 of a quarter unit on vbnl} 4140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -190 0 1 {name=l109 lab=vcp_assist}
C {lab_pin.sym} 3980 -160 0 0 {name=l110 lab=vbnl}
C {lab_pin.sym} 4020 -130 0 1 {name=l111 lab=vcp_threshold}
C {lab_pin.sym} 4020 -160 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the follower's gate at vdd in power-down} 4540 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 -430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4380 -400 0 0 {name=l114 lab=on}
C {lab_pin.sym} 4420 -370 0 1 {name=l115 lab=vcp_assist}
C {lab_pin.sym} 4420 -400 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -280 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-down, a PMOS follower onto the line} 4540 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 -310 0 1 {name=l117 lab=vcp}
C {lab_pin.sym} 4380 -280 0 0 {name=l118 lab=vcp_assist}
C {lab_pin.sym} 4420 -250 0 1 {name=l119 lab=vcp_pull}
C {lab_pin.sym} 4420 -280 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -160 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut of the pull-down} 4540 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4420 -190 0 1 {name=l121 lab=vcp_pull}
C {lab_pin.sym} 4380 -160 0 0 {name=l122 lab=on}
C {lab_pin.sym} 4420 -130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 4420 -160 0 1 {name=l124 lab=vss}
T {vbp slew assist} 4800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut} 4940 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -430 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 4780 -400 0 0 {name=l126 lab=off}
C {lab_pin.sym} 4820 -370 0 1 {name=l127 lab=vbp_sense_source}
C {lab_pin.sym} 4820 -400 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -280 0 0 {name=M32 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense, a quarter of the vbp leg top} 4940 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -310 0 1 {name=l129 lab=vbp_sense_source}
C {lab_pin.sym} 4780 -280 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 4820 -250 0 1 {name=l131 lab=vbp_assist}
C {lab_pin.sym} 4820 -280 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -40 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut at the source, so that the gate shares no charge at enable} 4940 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -70 0 1 {name=l133 lab=vbp_threshold}
C {lab_pin.sym} 4780 -40 0 0 {name=l134 lab=on}
C {lab_pin.sym} 4820 -10 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4820 -40 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -160 0 0 {name=M34 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold, 0.4 of a quarter unit on vbnl} 4940 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -190 0 1 {name=l137 lab=vbp_assist}
C {lab_pin.sym} 4780 -160 0 0 {name=l138 lab=vbnl}
C {lab_pin.sym} 4820 -130 0 1 {name=l139 lab=vbp_threshold}
C {lab_pin.sym} 4820 -160 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -400 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the follower's gate at vdd in power-down} 5340 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -430 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 5180 -400 0 0 {name=l142 lab=on}
C {lab_pin.sym} 5220 -370 0 1 {name=l143 lab=vbp_assist}
C {lab_pin.sym} 5220 -400 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -280 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-down, a PMOS follower onto the line} 5340 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -310 0 1 {name=l145 lab=vbp}
C {lab_pin.sym} 5180 -280 0 0 {name=l146 lab=vbp_assist}
C {lab_pin.sym} 5220 -250 0 1 {name=l147 lab=vbp_pull}
C {lab_pin.sym} 5220 -280 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -160 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cut of the pull-down} 5340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -190 0 1 {name=l149 lab=vbp_pull}
C {lab_pin.sym} 5180 -160 0 0 {name=l150 lab=on}
C {lab_pin.sym} 5220 -130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 5220 -160 0 1 {name=l152 lab=vss}
T {The loop closes on vbnl, which stays inside the macro. A second follower, matched to the loop's,
copies ntop onto the distributed vbn, so a user's load on vbn sits outside the loop.} 6000 -960 0 0 0.25 0.25 {}
T {vbn buffer} 6000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -400 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut, as the loop follower's} 6140 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -430 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 5980 -400 0 0 {name=l154 lab=off}
C {lab_pin.sym} 6020 -370 0 1 {name=l155 lab=bdrain}
C {lab_pin.sym} 6020 -400 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -280 0 0 {name=M39 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer follower, matched to the loop follower} 6140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -310 0 1 {name=l157 lab=bdrain}
C {lab_pin.sym} 5980 -280 0 0 {name=l158 lab=ntop}
C {lab_pin.sym} 6020 -250 0 1 {name=l159 lab=vbn}
C {lab_pin.sym} 6020 -280 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -160 0 0 {name=M40 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer load, one unit, matched to the loop follower's} 6140 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -190 0 1 {name=l161 lab=vbn}
C {lab_pin.sym} 5980 -160 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 6020 -130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 6020 -160 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 80 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds vbnl at vss in power-down} 3340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 50 0 1 {name=l165 lab=vbnl}
C {lab_pin.sym} 3180 80 0 0 {name=l166 lab=off}
C {lab_pin.sym} 3220 110 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3220 80 0 1 {name=l168 lab=vss}
