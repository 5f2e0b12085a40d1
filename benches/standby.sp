* biasgen standby: entered with en, a wake, back to standby, power-down, stby toggled with en low, and
* stby released 50 ns after en while the reference is still starting
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

.param receivers=1 cline=1

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 3.4u {vdd} 3.402u 0 4.2u 0 4.202u {vdd})
vstby stby_src 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 3u 0 3.002u {vdd} 3.6u {vdd} 3.602u 0 3.8u 0 3.802u {vdd}
+ 4.25u {vdd} 4.252u 0)

.include $ROOT/benches/loads/banks.sp
.include $ROOT/benches/loads/stage_bank.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(stby) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)
tran 0.5n 5.75u
wrdata waves.txt v(vdd) v(en) v(stby) v(vbn) v(vcn) v(vbp) v(vcp) v(vabn) v(vabp) i(vsink) i(vsrc) i(vmon) i(vstage) i(vdd)
.endc
.end
