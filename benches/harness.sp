* biasgen with its loads and meters, shared by the whole-macro benches

* enable through a source impedance
ren en_src en 1k
xdut vdd 0 en vbn vcn vbp vcp vabn vabp iref biasgen

* loads on their own supply
vddl vddl 0 {vdd}
xcap_vbn vbn 0 line_cap
xcap_vcn vcn 0 line_cap
xcap_vbp vbp 0 line_cap
xcap_vcp vcp 0 line_cap
xcap_vabn vabn 0 line_cap
xcap_vabp vabp 0 line_cap

* monitor held at vdd/2
vmon iref mon_hold 0
vmonhold mon_hold 0 {vdd/2}

* unit sink and source at vdd/2
xsink sink vbn vcn 0 unit_sink
vsink sink_hold sink 0
vsinkhold sink_hold 0 {vdd/2}
xsource source vbp vcp vddl unit_source
vsrc source src_hold 0
vsrchold src_hold 0 {vdd/2}

* class-AB test stage with its holding loop
.include $ROOT/benches/loads/stage_loop.sp
