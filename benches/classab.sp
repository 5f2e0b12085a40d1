* biasgen class-AB test stage quiescent current
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vstby stby_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vectors that measure.py reads
save v(vdd) i(vsink) i(vsrc) i(vmon) i(vstage) v(gn) v(gp) v(drive)

* The step is bounded at 20 ns only to keep 25 points in the last fifth of the run (2 to 2.5 us),
* where every figure is read. ngspice still takes short steps through the enable edge because its
* corners are breakpoints.
tran 1n 2.5u 0 20n
wrdata waves.txt v(vdd) i(vsink) i(vsrc) i(vmon) i(vstage) v(gn) v(gp) v(drive)
.endc
.end
