* biasgen reference loop gain and vbnl loop phase margin, each loop broken at one gate
* scripts/loop_bench.py runs this deck on biasgen_open, a copy of the simulated netlist of the
* top cell with the mirror gate (vpm) apart from vpg and the follower gate (nshift) apart from ntop.

.include $ROOT/benches/loads/loads.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vstby stby 0 0
xdut vdd 0 en vbn vcn vbp vcp vabn vabp iref stby vpg vpm ntop nshift biasgen_open
xcap_vbn vbn 0 line_cap
xcap_vcn vcn 0 line_cap
xcap_vbp vbp 0 line_cap
xcap_vcp vcp 0 line_cap
xcap_vabn vabn 0 line_cap
xcap_vabp vabp 0 line_cap
vmon iref mon_hold 0
vmonhold mon_hold 0 {vdd/2}

* the harness's unit sink and source
* The class-AB test stage is left out. Its gates are held only by the harness's ideal loop, and
* with it in place the ratio across the break showed peaks that no transient run shows.
vddl vddl 0 {vdd}
xsink sink vbn vcn 0 unit_sink
vsinkhold sink 0 {vdd/2}
xsource source vbp vcp vddl unit_source
vsrchold source 0 {vdd/2}

* receivers unit loads and cline pF on every line, as in the load bench, the class-AB stages left out
.param receivers=1 cline=1
.include $ROOT/benches/loads/banks.sp

* loop break
* The inductor closes the loop for the operating point and opens it above a few mHz,
* where the capacitor drives the mirror gate.
lbreak vpg vpm 1e6
cbreak vpm break_drive 1
vdrive break_drive 0 dc 0 ac 1
lshift ntop nshift 1e6
cshift nshift shift_drive 1
vshift shift_drive 0 dc 0 ac 0

* thermal voltage, to print the drop across the reference resistor in units of UT
but ut 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19

* With every cell extracted, ngspice's sparse solver at its default pivot threshold scattered the
* loop gain between 0.1 and 4 from 2 to 25 kHz at fast_hot, where runs at single frequencies gave
* a smooth 0.372. A larger relative pivot threshold keeps the sweep clean.
.options pivrel=0.1

.control
set num_threads=1
op
let monitor = i(vmon)
let resistor_drop = v(xdut.xreference.sr) / v(ut)
echo "vr_over_ut = $&resistor_drop"
if monitor > 5e-6
  ac dec 20 1 10g
  let loopgain = mag(v(vpg) / v(vpm))
  let peak = vecmax(loopgain)
  echo "gain = $&peak"

  * vbnl loop, negative feedback through the follower
  alter vdrive acmag=0
  alter vshift acmag=1
  ac dec 50 1k 1g
  let shift_loop = -v(ntop) / v(nshift)
  let shift_mag = mag(shift_loop)
  let shift_phase = 180 / pi * cph(shift_loop)
  meas ac crossover when shift_mag=1 fall=1
  meas ac crossing_phase find shift_phase at=crossover
  let margin = 180 + crossing_phase
  let crossover_mhz = crossover / 1e6
  echo "phase_margin_deg = $&margin"
  echo "crossover_mhz = $&crossover_mhz"
else
  echo "reference is off at the operating point: no loop gain"
end
.endc
.end
