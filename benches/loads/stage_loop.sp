* class-AB test stage on the loads' supply, held by the bench's own loop

* The bench's own loop holds the stage output at vdd/2 by a limited current into both gates, as
* an amplifier's first stage would. It is ideal and belongs to the bench only.
* Its linear range is loop_limit/loop_gm, 40 mV either side. A narrower one turned the loop into a
* relay in power-down, where the unbiased stage has a very high gain, and it rang at about 28 MHz.
.param loop_gm=50u loop_limit=2u
xstage vddl 0 vbn vcn vbp vcp vabn vabp sout gn gp sn classab_stage
vstage sn 0 0
bloop_n 0 gn i=loop_limit*tanh(loop_gm*(v(sout)-vdd/2)/loop_limit)
bloop_p 0 gp i=loop_limit*tanh(loop_gm*(v(sout)-vdd/2)/loop_limit)
bdrive drive 0 v=tanh(loop_gm*(v(sout)-vdd/2)/loop_limit)

* Bleed the stage's gate nodes. With the macro off the feeds are off and the loop sits at its
* limit, and at -40 C these nodes are then too high-impedance for the operating point to converge.
rbleed_gn gn 0 1g
rbleed_gp gp vddl 1g
