* biasgen receivers with their ground and supply offset from the macro's rails
.include $ROOT/spice/biasgen.sp
.include $ROOT/benches/loads/loads.sp
.include $ROOT/benches/loads/classab_stage.sp
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vstby stby_src 0 0

* Both offsets hold 0 until 2 us, then -0.5 mV and +0.5 mV for 1 us each. A positive offset
* puts the receiver's rail above the macro's, so the sink's current falls and the source's rises.
.param offset_step=0.5m

* unit sink on its own ground
* Its bulk sits on that ground too, as a receiver's own substrate ties do, so only its gate-source
* voltage moves.
xreceiver_sink receiver_sink vbn vcn receiver_ground unit_sink
vreceiver_ground receiver_ground 0 pwl(0 0 2u 0 2.01u {-offset_step} 3u {-offset_step} 3.01u {offset_step})
vreceiver_sink receiver_sink_hold receiver_sink 0
vreceiver_sink_hold receiver_sink_hold 0 {vdd/2}

* unit source on its own supply
xreceiver_source receiver_source vbp vcp receiver_supply unit_source
vreceiver_supply receiver_supply vdd pwl(0 0 2u 0 2.01u {-offset_step} 3u {-offset_step} 3.01u {offset_step})
vreceiver_source receiver_source receiver_source_hold 0
vreceiver_source_hold receiver_source_hold 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 4u
let ground_offset = v(receiver_ground)
let supply_offset = v(receiver_supply) - v(vdd)
wrdata waves.txt v(vdd) v(en) i(vsink) i(vsrc) i(vmon) i(vstage) ground_offset supply_offset i(vreceiver_sink) i(vreceiver_source)
.endc
.end
