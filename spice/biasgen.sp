* biasgen top level

.subckt biasgen vdd vss en vbn vcn vbp vcp vabn vabp iref stby
xpower vdd vss en stby on off lon loff vpg vng vbn vcn vbp vcp vabn vabp ntop pdctl
* the monitor copy's cut takes loff, so iref is off in standby as well
xreference vdd vss on off loff vpg vpg vng iref bmr
xstart vdd vss on off vpg vng startup
* In standby the whole generator is cut and only the reference runs, so casgen and abgen take the
* line enable where the reference takes en's.
xcascode vdd vss lon loff vpg vbn vcn vbp vcp ntop ntop vbnl casgen
* abgen reads the inner vbnl, so that no load on the distributed vbn enters its assist or feed
xclassab vdd vss lon loff vpg vbnl vcn vabn vabp abgen

.ends biasgen
