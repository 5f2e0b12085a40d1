v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {biasgen.sym} 0 0 0 0 {name=xbias}
C {iopin.sym} 0 -110 0 0 {name=p1 lab=chip_vdd}
C {iopin.sym} 0 110 0 0 {name=p2 lab=chip_vss}
C {ipin.sym} -140 0 0 0 {name=p3 lab=chip_en}
C {opin.sym} 140 -60 0 0 {name=p4 lab=chip_vbn}
C {opin.sym} 140 -40 0 0 {name=p5 lab=chip_vcn}
C {opin.sym} 140 -20 0 0 {name=p6 lab=chip_vbp}
C {opin.sym} 140 0 0 0 {name=p7 lab=chip_vcp}
C {opin.sym} 140 20 0 0 {name=p8 lab=chip_vabn}
C {opin.sym} 140 40 0 0 {name=p9 lab=chip_vabp}
C {opin.sym} 140 60 0 0 {name=p10 lab=chip_iref}
C {ipin.sym} -140 40 0 0 {name=p11 lab=chip_stby}
