* biasgen power-down current after an enabled spell
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

.param stby_high=0

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 4.5u {vdd} 4.502u 0)
* stby_high raises stby once en is low, so that the enabled spell still shows the macro live
vstby stby_src 0 pwl(0 0 4.6u 0 4.602u {stby_high*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 14.5u
wrdata waves.txt v(vdd) v(en) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)
.endc
.end
