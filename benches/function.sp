* biasgen delivered currents through two enable cycles
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 4.5u {vdd} 4.502u 0 7u 0 7.002u {vdd} 11u {vdd} 11.002u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 13.5u
wrdata waves.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)
.endc
.end
