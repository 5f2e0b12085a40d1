* biasgen delivered currents through two enable cycles
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0 4.5u 0 4.502u {vdd} 6.5u {vdd} 6.502u 0)
vstby stby_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vectors that measure.py reads
save v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage)

* The step is bounded at 20 ns only to keep 20 points in the last fifth of each 2 us window,
* where every figure is read. ngspice still takes short steps through each edge because the
* enable corners are breakpoints.
tran 1n 8.5u 0 20n
wrdata waves.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage)
.endc
.end
