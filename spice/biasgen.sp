* biasgen top level

.subckt biasgen vdd vss en vbn vcn vbp vcp vabn vabp iref
xpower vdd vss en on off vpg vng vbn vcn vbp vcp vabn vabp ntop pdctl
xreference vdd vss on off vpg vpg vng iref bmr
xstart vdd vss on off vpg vng startup
xcascode vdd vss on off vpg vbn vcn vbp vcp ntop ntop vbnl casgen
* abgen reads the inner vbnl, so that no load on the distributed vbn enters its assist or feed
xclassab vdd vss on off vpg vbnl vcn vabn vabp abgen

* estimated wire loads
* Plain capacitors stand for routing between cells (Metal2, about 0.1 fF/um) until the
* core is drawn. vpg, vng, on and off run to every cell, about 300 um each.
cwire_vpg vpg vss 30f
cwire_vng vng vss 30f
cwire_on on vss 30f
cwire_off off vss 30f
cwire_vbn vbn vss 15f
cwire_vbnl vbnl vss 15f
cwire_vcn vcn vss 15f
cwire_vbp vbp vss 15f
cwire_vcp vcp vss 15f
cwire_vabn vabn vss 15f
cwire_vabp vabp vss 15f
cwire_iref iref vss 10f
.ends biasgen
