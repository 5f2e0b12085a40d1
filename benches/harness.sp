* biasgen with its loads and meters, shared by the whole-macro benches

* enable and standby through a source impedance, each deck driving en_src and stby_src
ren en_src en 1k
rstby stby_src stby 1k
xdut vdd 0 en vbn vcn vbp vcp vabn vabp iref stby biasgen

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

* class-AB test stage on the loads' supply
* The bench's own loop holds the stage output at vdd/2 by a limited current into both gates, as
* an amplifier's first stage would. It is ideal and belongs to the bench only.
* Its linear range is loop_limit/loop_gm, 40 mV either side. A narrower one turned the loop into a
* relay in power-down, where the unbiased stage has a very high gain, and it rang at about 28 MHz.
.param loop_gm=50u loop_limit=2u
xstage vddl 0 vbn vcn vbp vcp vabn vabp sout gn gp sn classab_stage
vstage sn 0 0
bloop_n 0 gn i=loop_limit*tanh(loop_gm*(v(sout)-vdd/2)/loop_limit)
bloop_p 0 gp i=loop_limit*tanh(loop_gm*(v(sout)-vdd/2)/loop_limit)
bdrive drive 0 v=tanh(loop_gm*(v(sout)-vdd/2)/loop_limit)

* Bleed the stage's gate nodes. With the macro off the feeds are off and the loop sits at its
* limit, and at -40 C these nodes are then too high-impedance for the operating point to converge.
rbleed_gn gn 0 1g
rbleed_gp gp vddl 1g
