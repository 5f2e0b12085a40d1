* bench loads of biasgen

* copies folds that many identical loads in parallel into m on the kit devices, so they share
* one mismatch draw. Use copies of 1 or more only, since the kit devices fail at m = 0.

* unit cascode sink, as a user mirrors vbn and vcn
.subckt unit_sink out vbn vcn vss params: copies=1
xcascode out vcn mid vss sg13_lv_nmos w=40u l=4u ng=4 m={copies}
xbottom mid vbn vss vss sg13_lv_nmos w=40u l=4u ng=4 m={copies}
.ends unit_sink

* unit cascode source, as a user mirrors vbp and vcp
.subckt unit_source out vbp vcp vdd params: copies=1
xtop mid vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m={copies}
xcascode out vcp mid vdd sg13_lv_pmos w=20u l=1u ng=2 m={copies}
.ends unit_source

* 1 pF of wiring on a bias line
* 25.8 um square of MIM at 1.5 fF/um2 gives 1.0 pF at the typical corner.
.subckt line_cap line vss params: copies=1
xcap line vss cap_cmim w=25.8u l=25.8u m={copies}
.ends line_cap
