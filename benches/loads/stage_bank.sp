* class-AB stages with their holding loops, scaled with the receivers beyond the harness's first
* The loop currents take receivers in parentheses. Braces inside a B-source expression lose their
* grouping, so {receivers-1}*x would come out as receivers - 1*x.
.if (receivers > 1)
xbank_stage vddl 0 vbn vcn vbp vcp vabn vabp bank_out bank_gn bank_gp 0 classab_stage copies={receivers-1}
bbank_loop_n 0 bank_gn i=(receivers-1)*loop_limit*tanh(loop_gm*(v(bank_out)-vdd/2)/loop_limit)
bbank_loop_p 0 bank_gp i=(receivers-1)*loop_limit*tanh(loop_gm*(v(bank_out)-vdd/2)/loop_limit)
rbank_bleed_gn bank_gn 0 {1g/(receivers-1)}
rbank_bleed_gp bank_gp vddl {1g/(receivers-1)}
.endif
