* bench loads of biasgen

* unit cascode sink, as a user mirrors vbn and vcn
.subckt unit_sink out vbn vcn vss
xcascode out vcn mid vss sg13_lv_nmos w=40u l=4u ng=4 m=1
xbottom mid vbn vss vss sg13_lv_nmos w=40u l=4u ng=4 m=1
.ends unit_sink

* unit cascode source, as a user mirrors vbp and vcp
.subckt unit_source out vbp vcp vdd
xtop mid vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=1
xcascode out vcp mid vdd sg13_lv_pmos w=20u l=1u ng=2 m=1
.ends unit_source

* 1 pF of wiring on a bias line
* 25.8 um square of MIM at 1.5 fF/um2 gives 1.0 pF at the typical corner.
.subckt line_cap line vss
xcap line vss cap_cmim w=25.8u l=25.8u m=1
.ends line_cap
