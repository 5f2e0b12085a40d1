* biasgen cascode sink and source over their output range, and the sink's output resistance
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vstby stby_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = "$&top"
dc vsinkhold 0 $top 5m
wrdata sink.txt v(sink_hold) i(vsink) i(vmon) v(vdd)
dc vsrchold 0 $top 5m
wrdata source.txt v(src_hold) i(vsrc) i(vmon) v(vdd)

* output resistance at 0.6 V
alter vsinkhold dc=0.6
alter vsinkhold acmag=1
ac dec 2 1 10
let y_sink = mag(i(vsink))
wrdata rout.txt y_sink
.endc
.end
