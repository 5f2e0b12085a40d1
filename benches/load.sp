* biasgen wake-up into receivers unit loads and cline pF of wiring on every line
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

.param receivers=1 cline=1

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 3u {vdd} 3.002u 0 5.5u 0 5.502u {vdd})

.include $ROOT/benches/loads/banks.sp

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 8.5u
wrdata waves.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd) v(xdut.xcascode.vcp_assist) v(xdut.xcascode.vbp_assist)
.endc
.end
