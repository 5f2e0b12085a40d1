* biasgen wake-up into receivers unit loads and cline pF of wiring on every line
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

.param receivers=1 cline=1

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 3u {vdd} 3.002u 0 5.5u 0 5.502u {vdd})
vstby stby_src 0 0

.include $ROOT/benches/loads/banks.sp
.include $ROOT/benches/loads/stage_bank.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 8.5u
wrdata waves.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd) v(xdut.xcascode.vcp_assist) v(xdut.xcascode.vbp_assist)
.endc
.end
