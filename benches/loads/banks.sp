* receivers unit sinks and sources and cline pF on every line, beyond the harness's first of each
* The deck sets receivers and cline. Each bank is folded into m, and a bank is left out at 1 because
* the kit devices make the matrix singular at m = 0.

.if (receivers > 1)
xbank_sink bank_sink vbn vcn 0 unit_sink copies={receivers-1}
vbank_sink bank_sink 0 {vdd/2}
xbank_source bank_source vbp vcp vddl unit_source copies={receivers-1}
vbank_source bank_source 0 {vdd/2}
.endif

.if (cline > 1)
xbank_cap_vbn vbn 0 line_cap copies={cline-1}
xbank_cap_vcn vcn 0 line_cap copies={cline-1}
xbank_cap_vbp vbp 0 line_cap copies={cline-1}
xbank_cap_vcp vcp 0 line_cap copies={cline-1}
xbank_cap_vabn vabn 0 line_cap copies={cline-1}
xbank_cap_vabp vabp 0 line_cap copies={cline-1}
.endif
