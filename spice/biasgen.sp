* biasgen top level

.subckt biasgen vdd vss en vbn vcn vbp vcp vabn vabp iref
xpower vdd vss en on off vpg vng vbn vcn vbp vcp vabn vabp ntop pdctl
xreference vdd vss on off vpg vpg vng iref bmr
xstart vdd vss on off vpg vng startup
xcascode vdd vss on off vpg vbn vcn vbp vcp ntop ntop vbnl casgen
* abgen reads the inner vbnl, so that no load on the distributed vbn enters its assist or feed
xclassab vdd vss on off vpg vbnl vcn vabn vabp abgen

.ends biasgen
