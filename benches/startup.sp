* biasgen power-on with enable high, fast and slow supply ramps
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

.param ramp=100n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_src vdd 0
vstby stby_src 0 0

* step bound after the ramp
* The tick's edges are breakpoints from the end of the ramp on, so the slow ramp itself
* runs at a coarse step and only the settling is resolved finely.
vtick tick 0 pulse(0 1 {ramp} 5n 5n 0 10n)

* Both runs start from every node at 0 V (uic), as a power-on does, rather than from an
* operating point with the loads' supply already up.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3.1u uic
wrdata fast.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)
alterparam ramp=100u
reset
tran 50n 103u uic
wrdata slow.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)
.endc
.end
