* Class-AB push-pull test stage at ten times the abgen leg

* The output NMOS sources sit on sn so that the bench can meter the quiescent current there.
* Every other NMOS has its source at vss.
* copies stands for that many identical stages in parallel, as in loads.sp.
.subckt classab_stage vdd vss vbn vcn vbp vcp vabn vabp out gn gp sn params: copies=1

* output NMOS, ten class-AB NMOS units
xout_n1 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n2 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n3 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n4 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n5 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n6 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n7 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n8 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n9 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xout_n10 out gn sn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}

* output PMOS, ten class-AB PMOS units
xout_p1 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p2 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p3 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p4 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p5 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p6 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p7 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p8 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p9 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xout_p10 out gp vdd vdd sg13_lv_pmos w=80u l=1u ng=8 m={copies}

* floating NMOS, two units against five in the abgen leg
xfloat_n1 gp vabn gn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}
xfloat_n2 gp vabn gn vss sg13_lv_nmos w=4u l=1u ng=1 m={copies}

* floating PMOS, each in its own well as in the leg
xfloat_p1 gn vabp gp gp sg13_lv_pmos w=80u l=1u ng=8 m={copies}
xfloat_p2 gn vabp gp gp sg13_lv_pmos w=80u l=1u ng=8 m={copies}

* unit cascode source into gp
xfeed_p feed_p_mid vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m={copies}
xfeed_pc gp vcp feed_p_mid vdd sg13_lv_pmos w=20u l=1u ng=2 m={copies}

* unit cascode sink out of gn
xfeed_nc gn vcn feed_n_mid vss sg13_lv_nmos w=40u l=4u ng=4 m={copies}
xfeed_n feed_n_mid vbn vss vss sg13_lv_nmos w=40u l=4u ng=4 m={copies}

.ends classab_stage
