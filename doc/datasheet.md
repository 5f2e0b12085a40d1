# biasgen datasheet

biasgen is a power-gated bias macro for duty-cycled amplifiers on IHP SG13G2 at 1.2 V. A
beta-multiplier reference (bmr) sets a current of about 10 uA from an rsil resistor, whose positive
temperature coefficient offsets the fall of mobility, and its own start-up circuit (startup) gets it
going at power-on and at every enable. PMOS copies of the reference feed a wide-swing cascode
generator (casgen) and a class-AB generator (abgen), which regenerate six gate-voltage lines. An
amplifier mirrors those lines with its own unit devices, so each unit it places carries one
reference current. A static enable (pdctl) clamps every line to its off rail and cuts every branch
of the macro, and wakes it again in well under 1 us. A second static input, stby, parks the lines
with the reference left running, a standby mode from which the macro wakes without restarting the
reference.

```
      en, stby ──► pdctl ──► clamps on every line, cuts in every branch
                                        │
  ┌──────────┐ vpg ┌─────────── PMOS copies of vpg ────────────────┐
  │ bmr      ├────►│ casgen: N leg ──► vcn, vbnl ──► buffer ──► vbn│
  │ +startup │ vng │         P leg ◄── sinks on vbnl, vcn ──► vcp, vbp
  └──────────┘     │ abgen:  N leg ──► vabn                        │──► outputs
                   │         P leg ◄── sink on vbnl, vcn ──► vabp  │
                   └── monitor copy ──► iref ──────────────────────┘
```

The reference pair runs with K = 10 and R = 686 um of rsil (ten 68.6 um segments). The wide-swing
generator sets vcn and vcp with one undersized diode each, which sets the drain-source margin of
the bottom device of a unit sink or source. A level-shift follower keeps the cascode
of the regenerating stack saturated at the fast corner, where vbn sits below 0.2 V. That loop closes
on an inner node (vbnl), and a second follower, matched to the first, copies vbnl onto the
distributed vbn, so the amplifiers' load on vbn never sits inside a loop. The class-AB leg
is a translinear loop of two stacked gate-source voltages on each side, with its devices in moderate
inversion so that the stage's feeds stay saturated at the fast corner. Four slew assists speed up the wake. One
in pdctl pulls vcn up, one in abgen pulls vabp down, and two in casgen pull vcp and vbp down, and each
is turned off by its own line's current once that reaches a set share of its final value. With en
low the lines and every inner node that no switch ties at enable are clamped to a rail.

## Pins

The subcircuit `biasgen` (`spice/biasgen.sp`) has its pins in this order:
`vdd vss en vbn vcn vbp vcp vabn vabp iref stby`.

| Pin | Direction | Function | Powered down and in standby |
|---|---|---|---|
| vdd | supply | 1.14 to 1.32 V | |
| vss | ground | substrate and ground | |
| en | input | high runs the macro, low powers it down (static CMOS input, driven rail to rail) | |
| vbn | output | gate of the bottom device of a unit sink | vss |
| vcn | output | gate of the cascode of a unit sink | vss |
| vbp | output | gate of the top device of a unit source | vdd |
| vcp | output | gate of the cascode of a unit source | vdd |
| vabn | output | gate of the floating NMOS of a class-AB output stage | vss |
| vabp | output | gate of the floating PMOS of a class-AB output stage | vdd |
| iref | output | one unit PMOS copy of the reference, a monitor | no current |
| stby | input | high with en high holds the macro in standby (static CMOS input, driven rail to rail; tie it low when unused) | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Output voltage of a unit sink or source | 0.25 | | vdd - 0.25 | V |
| Load on each line, rated at tt, slow_cold and fast_hot | | | eight unit receivers and 4 pF | |

All figures are untrimmed.

## Using the lines

Each line pair is mirrored by the macro's own unit devices, and each unit carries one reference
current.

| Line pair | User device | Unit |
|---|---|---|
| vbn, vcn | NMOS cascode sink, bottom on vbn, cascode on vcn | sg13_lv_nmos W=40u L=4u ng=4 |
| vbp, vcp | PMOS cascode source, top on vbp, cascode on vcp | sg13_lv_pmos W=20u L=1u ng=2 |
| vabn, vabp | floating pair of a class-AB output stage | NMOS W=4u L=1u, PMOS W=80u L=1u ng=8 |

These rules go with them:

- Place whole units. A current other than 10 uA takes several units in parallel, each drawn as its
  own instance, never as one wider device, so that it matches the macro's own.
- Every PMOS of a class-AB output stage, the floating pair and the output device alike, sits in its
  own N-well tied to its own source, as in the bench load `benches/loads/classab_stage.sp`. The
  quiescent current follows the device ratio only when both sides of the translinear loop see the
  same body effect, and the abgen leg that sets vabp has its PMOS in wells tied the same way.
- The figures hold with each line loaded by 1 pF of wiring and one unit receiver, as the benches
  load them. The macro is rated for eight unit receivers and 4 pF on every line, the largest load of
  the sweep that wakes within 1 us at tt, slow_cold and fast_hot with the sink and source within 10
  % and the class-AB stage within 20 % of their final values (see the load curve, `make loads` on
  the whole macro extracted, which runs those three corners). With 8 pF on every line the wake at
  slow_cold takes 1.25 to 1.38 us for one to eight receivers. No output of the sweep overshoots
  beyond its limit: the sink peaks at up to 1.060, the source at 1.034 and the class-AB stage at
  1.110 (one receiver and 1 pF at slow_cold).
- The peak figures and the rating hold at tt, slow_cold and fast_hot, and the peak figures also at
  slow_cold with the supply at 1.32 V, not over the whole of the ranges. At -40 C with fast devices,
  and with typical devices at the top of the supply, the sink and source overshoot well beyond 1.10
  times their final values during a wake and the class-AB stage can pass 1.20, most on a wake that
  follows a short power-down, which fails the project's own peak limits there. With fast devices at
  the top of the supply the sink passes 1.10 slightly at 27 C too (wakes of the whole macro
  extracted run outside the project's benches; "Results" says which crossings the benches leave
  out).
- The monitor pin iref sources one reference current into a node held between 0.25 V and vdd - 0.25
  V. During a wake it overshoots to 2.57 times its final value at slow_cold (3.40 at 1.32 V, 1.36 at tt, wake bench of the run in "Results"),
  because it copies vpg directly while the start-up circuit pulls vpg down. Use it to observe the reference, not as a bias. Left open, it rises to vdd and
  carries nothing.
- With en low every line sits at its off rail and the supply current is only leakage. The nodes
  behind the cut switches are not clamped, and at the cold end they keep part of their charge
  through a power-down of a few microseconds, so a wake that follows a short power-down can
  overshoot more and take longer than the first one.

## Modes

| en | stby | Mode | Supply current, tt | Lines | Wake to running |
|---|---|---|---|---|---|
| low | either | power-down | 48.7 nA at fast_hot with stby low, 47.6 nA with stby high | at their off rails | en rising: 256, 293 and 253 ns |
| high | high | standby: reference and start-up running, every generator branch cut | 20.6 uA (16.8 uA at slow_cold, 25.7 uA at fast_hot) | at their off rails, iref off | stby falling: 194, 295 and 151 ns |
| high | low | running | 114.1 uA | driven | |

Wake times are at tt, slow_cold and fast_hot, until every delivered current (sink, source, monitor
and class-AB stage) is within 2 % of its final value, on the benches' own load. All figures are
from `signoff run signoff/biasgen.toml` on the whole macro extracted (rows standby_current,
standby_wake_time, powerdown_current, powerdown_current_standby_high, wake_time, supply_current; the
standby current at slow_cold and fast_hot is printed by the same standby bench).

In standby pdctl cuts casgen, abgen and the monitor copy with a line enable (en high and stby low)
and clamps the six lines as in power-down, while en keeps the reference and its start-up cell
running. Releasing stby then restarts only the generator, so the wake skips the reference's start.
That saves 62 ns at tt and 102 ns at fast_hot. At slow_cold the wake from standby takes as long as
the one from power-down, because there the generator's own restart sets the wake (vabp slews about
0.84 V, and vbnl's loop creeps to its final value), and after power-down the start-up kick briefly
drives every PMOS copy harder. Standby holds no state that a wake needs beyond the reference, so
every mode change is defined:

- stby changes nothing while en is low.
- en rising with stby high starts the reference with the lines parked.
- en falling in standby powers the macro down.
- stby released while the reference is still starting ends in an ordinary wake: released 50 ns
  after en, the currents settle 180, 243 and 220 ns after stby falls (row standby_early_release).

![wake from standby](plot_standby.png)

The wake from standby peaks at 1.034, 1.008 and 1.097 times the final sink current, 1.030, 1.010
and 1.077 times the source current, and 1.043, 1.114 and 1.071 times the stage's quiescent current.
At fast_hot the sink's peak comes within 0.003 of its 1.10 limit, because vcn is still 20 to 35 mV
low while the vbnl loop comes up at full current, so vbn overshoots by 8 mV. With four receivers and
4 pF on every line, the load of the rated-load rows, the wake takes 432, 676 and 321 ns, with the
sink at up to 1.085. The load sweep behind the rating (`make loads`) covers the wake from en only.

Going into standby, the sink, source and monitor currents fall under 1 % of their running values
within 26 ns at tt. At fast_hot a unit sink with its gates at vss still leaks 132 nA (1.03 % of its
current), as it does in power-down, so the standby_entry row is open there. A class-AB output stage
is turned off only by its amplifier's own first stage: the macro parks vabn and vabp and cuts the
stage's feeds, but the output devices' gates keep whatever charge the first stage leaves on them.

When en rises into standby, the start-up kick on vpg couples into iref through the monitor copy's
gate-drain capacitance, a pulse of about 10 uA for under 2 ns at tt. After that the monitor carries
under 1 nA at tt and about 6 nA at fast_hot. Both figures are from the schematic (design notes,
"bmr's monitor cut on the line enable").

### Choosing power-down or standby

Standby costs about 20 uA for as long as it lasts, so power-down always draws less on average. The
curve gives the mean supply current for a burst of 3 us every period T, with power-down or standby
between bursts, from the Verilog-A model with the cards of the run above (`make records`, section
"Bursts with power-down or standby between them" of `build/records/records.md`, made by
`scripts/records.py standby`). At T = 4 us the two come to 84.4 and 90.8 uA at tt, and at T = 1 ms
to 0.34 and 20.9 uA. The model leaves out the power-down leakage (at most 48.7 nA at fast_hot), which
adds under 0.05 uA. Choose standby only where a wake of 194 ns instead of 256 ns at tt (151 instead
of 253 ns at fast_hot) is worth about 20 uA, and note that it buys nothing at slow_cold.

![mean supply current against burst period](plot_burst.png)

## Placing the macro

biasgen is delivered as a hard macro of 205.0 by 131.5 um (26,958 um2). The top cell
(`layout/biasgen.tcl`) places the five drawn cells and wires them by explicit segments: signals run
on Metal4 tracks in a channel between casgen and the cells above it, with Metal5 drops from each
cell's pins, and the supplies on TopMetal1 straps. casgen is flipped so that its two MIM capacitors
sit at the bottom edge, with no metal of the top cell over them, and bmr is flipped so that its empty
upper strip comes down beside the channel, where pdctl and startup are placed.

![biasgen floorplan](layout_biasgen.png)

| Pin | Metal | Edge | Position (um from the lower left corner) |
|---|---|---|---|
| vdd | TopMetal1 | left | x = 0, y = 16.0 to 75.5 (8 um wide strap) |
| vss | TopMetal1 | top | y = 131.5, x = 10.0 to 205.0 (9.5 um wide strap) |
| en | Metal2 | left | x = 0, y = 63.10 |
| stby | Metal3 | left | x = 0, y = 66.74 |
| iref | Metal3 | left | x = 0, y = 79.34 |
| vcn | Metal4 | right | x = 205.0, y = 43.00 |
| vbn | Metal4 | right | x = 205.0, y = 44.20 |
| vcp | Metal4 | right | x = 205.0, y = 45.40 |
| vbp | Metal4 | right | x = 205.0, y = 46.60 |
| vabn | Metal4 | right | x = 205.0, y = 47.80 |
| vabp | Metal4 | right | x = 205.0, y = 49.00 |

Signal pins are 0.2 um wide tracks ending at the edge. The views that `make` builds are these:

| View | File | For |
|---|---|---|
| GDS | `build/layout/biasgen.gds` | the layout, with the five cells as subcells |
| LEF | `build/lef/biasgen.lef` | an OpenROAD or LibreLane top level: CLASS BLOCK, each pin on its own metal, vdd USE POWER, vss USE GROUND, and obstructions over all other metal |
| Verilog | `verilog/biasgen.v` | a blackbox for a digital top level, with vdd and vss under `USE_POWER_PINS` |
| xschem symbol | `xschem/biasgen.sym` | placing the macro in an xschem schematic; its netlist includes `spice/biasgen.sp` |
| SPICE | `spice/biasgen.sp` with `build/xschem/*.spice` | the schematic netlist, joined into `build/spice/biasgen.spice` |

These rules go with the macro:

- Connect vdd and vss to the chip's grid at their straps, with as many TopVia2 cuts as the strap
  allows. Inside the macro the straps join every cell that holds mirrors (bmr, casgen and abgen).
  The drop along a strap between the farthest taps of two such cells is at most 84 uV on vdd and
  77 uV on vss at 200 uA, the specification's supply-current limit. That moves a weak-inversion
  copy by about 0.3 %. The figure is computed from the drawn TopMetal1 with the kit's high-end sheet
  resistance (`scripts/strap_drop.py`, the row supply_strap_drop of `signoff run
  signoff/macro.toml`), because the extraction holds no resistance. The stacks of cuts from the
  straps down into each of those cells come to 0.27 to 2.3 ohm at the kit's high-end cut
  resistance, which the cell's own current of tens of uA turns into tens of uV. The wiring inside
  each cell is not counted.
- Route nothing over the macro. The LEF obstructs every metal from Metal1 to TopMetal1 outside the
  pins, the MIM capacitors included, so a router keeps off. TopMetal2 is not drawn in the macro, and
  the LEF leaves it free, so a top level that runs TopMetal2 over the macro must block it there
  itself.
- Run each line to its receivers as a plain wire. The rated load (eight unit receivers and 4 pF on
  every line) includes up to 4 pF of that wiring.
- A receiver copies a line's gate voltage against its own rail, so keep its ground at the macro's
  vss and its supply at the macro's vdd (see below).

### Receivers away from the macro's rails

A receiver copies a line's gate voltage against its own rail. If its ground is not at the macro's
vss (for example because of IR drop in the ground grid), the sink's gate-source voltage changes by
the difference, and so does a source's against its supply. The delivered current then moves by the
gm/I of the unit's device on that rail for each volt. The units run in moderate inversion, so this is
below the weak-inversion value of 1/(n UT).

| Slope (% of the current per mV) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Sink against its ground's offset from vss | -1.83 | -2.41 | -1.44 |
| Source against its supply's offset from vdd | +1.41 | +1.76 | +1.17 |

A positive offset puts the receiver's rail above the macro's. The sink's current then falls and the
source's rises. The figures come from the offset bench (`benches/offset.sp`) on the whole macro
extracted, at tt in `signoff run signoff/biasgen.toml` (rows receiver_ground_offset and
receiver_supply_offset) and at the other corners from `signoff sim signoff/biasgen.toml offset`.

For 1 % of current error at every corner, keep a receiver's ground within 400 uV of the macro's vss
and its supply within 550 uV of vdd (550 and 700 uV at tt alone). For example, a ground strap that
carries 1 mA through 0.2 ohm between the macro and a receiver puts 200 uV between them, which moves
a sink by 0.37 % at tt. The figures assume that the receiver's substrate ties sit on its own ground.
Place receivers on the same ground and supply straps as the macro, close to it, or budget the drop
from the drawn grid, because no extracted netlist of this flow holds the grid's resistance.

## Results

Every figure below comes from one `signoff run signoff/biasgen.toml` of this revision, at the three
corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, worst-case resistors
and capacitors) and fast_hot (ff, 1.32 V, 85 C, best-case resistors and capacitors). The whole
macro is drawn, and every row simulates the flat extraction of the top cell with wiring
capacitance, the wiring between the cells included, so the source column reads "whole macro
extracted". Mismatch rows use 20 fixed-seed samples and give the mean minus and plus three sigma.
The margin is the distance from the worst figure to its limit.

| Row | Limit | tt | slow_cold | fast_hot | Margin | Source |
|---|---|---|---|---|---|---|
| reference_current (uA) | 7 to 14 | 9.99 | 8.19 | 12.61 | 1.19 uA | whole macro extracted |
| reference_mismatch (uA) | 7 to 14 | 9.62 to 10.35 | | | 2.62 uA | whole macro extracted |
| reference_mismatch_extremes (uA) | 7 to 14 | | 7.83 to 8.55 | 12.20 to 13.02 | 0.83 uA | whole macro extracted |
| reference_loop_gain | at most 0.8 | 0.371 | 0.377 | 0.371 | 0.42 | whole macro extracted |
| startup (ns) | at most 1000 | 505 | 530 | 452 | 470 ns | whole macro extracted |
| function_typical, function (uA, sink and source) | 7 to 14 | 10.07, 10.08 | 8.12, 8.11 | 12.83, 12.86 | 1.11 uA | whole macro extracted |
| function_sink_mismatch_extremes (uA) | 7 to 14 | | 7.65 to 8.60 | 12.34 to 13.33 | 0.65 uA | whole macro extracted |
| function_source_mismatch_extremes (uA) | 7 to 14 | | 7.67 to 8.51 | 12.35 to 13.33 | 0.67 uA | whole macro extracted |
| wake_time (ns, slower of two wakes) | at most 1000 | 256 | 293 | 253 | 707 ns | whole macro extracted |
| wake_time_target (ns, stretch) | at most 300 | 256 | 293 | 253 | 7 ns | whole macro extracted |
| wake_sink_peak (peak over final, larger of two wakes) | at most 1.10 | 1.000 | 1.008 | 1.000 | 0.092 | whole macro extracted |
| wake_source_peak | at most 1.10 | 1.000 | 1.008 | 1.000 | 0.092 | whole macro extracted |
| wake_stage_peak (over quiescent) | at most 1.20 | 1.000 | 1.110 | 1.000 | 0.090 | whole macro extracted |
| wake_sink_peak_high_supply (slow_cold at 1.32 V) | at most 1.10 | | 1.022 | | 0.078 | whole macro extracted |
| wake_source_peak_high_supply (slow_cold at 1.32 V) | at most 1.10 | | 1.022 | | 0.078 | whole macro extracted |
| wake_stage_peak_high_supply (slow_cold at 1.32 V) | at most 1.20 | | 1.095 | | 0.105 | whole macro extracted |
| rated_load_wake_time (ns, four receivers and 4 pF) | at most 1000 | 472 | 670 | 371 | 330 ns | whole macro extracted |
| rated_load_sink_peak (four receivers and 4 pF) | at most 1.10 | 1.023 | 1.041 | 1.000 | 0.059 | whole macro extracted |
| rated_load_source_peak (four receivers and 4 pF) | at most 1.10 | 1.001 | 1.008 | 1.000 | 0.092 | whole macro extracted |
| rated_load_stage_peak (four receivers and 4 pF) | at most 1.20 | 1.000 | 1.009 | 1.000 | 0.191 | whole macro extracted |
| powerdown_current (nA) | at most 100 | | | 48.7 | 51.3 nA | whole macro extracted |
| supply_current (uA) | at most 200 | 114.1 | | | 85.9 uA | whole macro extracted |
| sink_compliance (%) | at most 2 | 0.70 | 0.64 | 1.20 | 0.80 % | whole macro extracted |
| source_compliance (%) | at most 2 | 0.58 | 0.34 | 1.39 | 0.61 % | whole macro extracted |
| sink_compliance_mismatch, source_compliance_mismatch (%, worst sample) | at most 2 | 0.74, 0.61 | | | 1.26 % | whole macro extracted |
| sink_output_resistance (MOhm at 0.6 V) | at least 5 | 6.91 | 8.29 | 6.15 | 1.15 MOhm | whole macro extracted |
| shift_loop_phase_margin (degrees) | at least 45 | 53.2 | 55.1 | 50.3 | 5.3 degrees | whole macro extracted |
| rated_load_phase_margin (degrees, four receivers and 4 pF) | at least 45 | 52.9 | 54.8 | 50.1 | 5.1 degrees | whole macro extracted |
| classab_quiescent | 0.7 to 1.4 | 0.990 | 0.862 | 1.092 | 0.162 | whole macro extracted |
| classab_quiescent_mismatch | 0.7 to 1.4 | 0.918 to 1.067 | | | 0.218 | whole macro extracted |
| classab_quiescent_mismatch_extremes | 0.7 to 1.4 | | 0.781 to 0.948 | 1.028 to 1.161 | 0.081 | whole macro extracted |
| classab_quiescent_low_supply (at 1.08 V, stretch) | 0.7 to 1.4 | 0.935 | 0.826 | 1.009 | 0.126 | whole macro extracted |
| model_agreement (%) | at most 3 | 0.12 | 0.11 | 0.14 | 2.86 % | model against the whole macro extracted |
| model_i0 (uA) | 7 to 14 | 9.99 | 8.18 | 12.62 | 1.18 uA | model fitted to the whole macro extracted |
| receiver_ground_offset (%/mV, tt only) | -2.5 to -1.0 | -1.83 | | | 0.67 %/mV | whole macro extracted |
| receiver_supply_offset (%/mV, tt only) | 1.0 to 2.5 | +1.41 | | | 0.41 %/mV | whole macro extracted |
| standby_current (uA, tt only) | at most 40 | 20.57 | | | 19.4 uA | whole macro extracted |
| standby_current_target (uA, tt only, aim) | at most 25 | 20.57 | | | 4.4 uA | whole macro extracted |
| standby_wake_time (ns, from stby falling) | at most 150 | 194 | 295 | 151 | missed by 145 ns, pending | whole macro extracted |
| standby_wake_time_target (ns, stretch) | at most 100 | 194 | 295 | 151 | missed, pending | whole macro extracted |
| standby_sink_peak (either release of stby) | at most 1.10 | 1.034 | 1.008 | 1.097 | 0.003 | whole macro extracted |
| standby_source_peak | at most 1.10 | 1.030 | 1.010 | 1.077 | 0.023 | whole macro extracted |
| standby_stage_peak | at most 1.20 | 1.043 | 1.114 | 1.071 | 0.086 | whole macro extracted |
| standby_rated_load_wake_time (ns, four receivers and 4 pF) | at most 1000 | 432 | 676 | 321 | 324 ns | whole macro extracted |
| standby_rated_load_sink_peak, source_peak | at most 1.10 | 1.075, 1.004 | 1.052, 1.008 | 1.085, 1.022 | 0.015 | whole macro extracted |
| standby_rated_load_stage_peak | at most 1.20 | 1.000 | 1.009 | 1.000 | 0.191 | whole macro extracted |
| standby_entry (ns, currents under 1 % of running) | at most 200 | 26 | 20 | no figure: the sink stays at 1.03 % | missed at fast_hot, pending | whole macro extracted |
| standby_early_release (ns, stby released 50 ns after en) | at most 1000 | 180 | 243 | 220 | 757 ns | whole macro extracted |
| standby_sink_peak_high_supply, standby_source_peak_high_supply (slow_cold at 1.32 V) | at most 1.10 | | 1.021, 1.021 | | 0.079 | whole macro extracted |
| standby_stage_peak_high_supply (slow_cold at 1.32 V) | at most 1.20 | | 1.124 | | 0.076 | whole macro extracted |
| powerdown_current_standby_high (nA) | at most 100 | | | 47.6 | 52.4 nA | whole macro extracted |
| model_standby_wake (%) | at most 10 | 0.02 | 0.02 | 0.03 | 9.97 % | model fitted to the whole macro extracted |

The run ends `SIGNOFF OPEN`. At the three corners every row of the specification is met, the
stretch rows included, and so is every standby row but three, which stand in `signoff/pending`: the
wake from standby misses 150 ns and its 100 ns stretch (see "Modes" and the design notes' section on
the standby mode), and the entry into standby misses 1 % at fast_hot on the receiver's own leakage.
The standby rows are the project's own. The wake bench wakes the macro from its operating point and
again after 2.5 us of power-down, and the rows take the slower wake and the larger peak. The rows at
1.32 V run slow_cold with the supply at the top of its range. Six other crossings of the ranges are
in the design notes (`make crossings`, whole macro extracted), and no bench of the project runs
typical or fast devices at -40 C or slow or typical devices at 85 C. Beyond the three corners the
wake takes longer at 85 C, except with fast devices at the top of the supply, and with slow devices
at 1.14 V and 27 C, and misses the 300 ns of the stretch row there, while it stays within 1 us
(ff, 85 C, 1.14 V in `make crossings`, the others in wakes of the whole macro extracted run outside
the project's benches). The peaks beyond the corners run are under "Using the lines".

The top cell and the drawn cells have their own configurations, each of which passes DRC, LVS,
extraction, its own row and the project's measurement of the latch-up tie distance (LU.b) and of the
spacing beside wide metal. The top cell's run also checks its LEF and holds the supply straps' drop
to 100 uV (84 uV, see "Placing the macro"):

| Cell | Area (um2) | Own row | tt | slow_cold | fast_hot | Largest distance to a tie (um) | Run |
|---|---|---|---|---|---|---|---|
| biasgen (top cell) | 26958 | function (uA) | 10.07 | 8.11 | 12.86 | 5.45 | `signoff run signoff/macro.toml` |
| bmr | 7364 | reference_current (uA) | 9.99 | 8.19 | 12.61 | 5.45 | `signoff run signoff/bmr.toml` |
| startup | 258 | startup (ns) | 504 | 539 | 455 | 2.56 | `signoff run signoff/startup.toml` |
| casgen | 7769 | sink_output_resistance (MOhm) | 6.91 | 8.29 | 6.15 | 5.45 | `signoff run signoff/casgen.toml` |
| abgen | 2242 | classab_quiescent | 0.990 | 0.862 | 1.092 | 5.45 | `signoff run signoff/abgen.toml` |
| pdctl | 364 | powerdown_current (nA) | | | 49.2 | 2.56 | `signoff run signoff/pdctl.toml` |

### Planted faults

Each fault is a patch in `tests/faults/` that the sign-off run applies to a copy of the project, and
each must turn a passing row into a failing one. All seven are caught in the runs above.

| Fault | Slip | Caught by |
|---|---|---|
| clamp_gates_at_vdd | the vbp and vcp clamps' gates on vdd instead of lon, in the schematic and as drawn | powerdown_current, which prints nothing with the lines off their rails |
| pdctl_assist_cut_on_en | the vcn assist's three cuts on en's buffer (off) instead of the line enable (loff), in the schematic and as drawn, so the assist pulls vcn up against its clamp in standby (183 mV and 228 uA at tt, pdctl extracted) | standby_current, which prints nothing with vcn off its rail |
| bmr_resistor | R1 entered and drawn with eight segments instead of ten (16.5 uA at fast_hot) | reference_current |
| bmr_resistor_model | the same slip, seen by the model | model_i0 (16.5 uA at fast_hot) |
| startup_pullup_on | the start-up pull-up's gates on vss instead of off, in the schematic and as drawn | powerdown_current (514 nA at fast_hot) |
| startup_injector_open | the injector's drain left off vpg in the layout | wake_time (at slow_cold the sink current has not settled 2.5 us after enable, so no figure) |
| bmr_drain_open | one M2 unit's drain left off the d2 line in the layout | LVS of bmr |

The injector fault is judged by the wake row, not the startup row. A power-on starts every node at
0 V, so vpg starts low and the reference comes up without a kick, while after power-down the clamps
hold it in its zero-current state and only the injector gets it out in time.

## Verilog-A model

`model/biasgen.va` models the delivered currents for system simulation and for records too long
for the transistors. `make model` compiles it with OpenVAF into `build/model/biasgen.osdi`, which
ngspice loads with `pre_osdi` (or, in a sign-off run, through `[spice] osdi`). Each output current is

    I = i0 (1 + a dT + b dT^2) (1 + c dV) r l,    dT = T - tnom,  dV = V(vdd, vss) - vnom
    tau d(r)/dt + r = 1 when V(en) > V(vdd)/2, else 0
    tau_line d(l)/dt + l = 1 when V(en) > V(vdd)/2 and V(stby) < V(vdd)/2, else 0

with the sink and source scaled by sink_ratio and source_ratio. r is the reference, a continuous lag
on en, and l the lines, a lag of their own on en with stby low, both written with `ddt` only. A wake
from power-down waits for both, and a wake from standby, where r is already 1, for l alone. Each
output loses its current smoothly within a few vsat of its rail, so that an open pin settles at the
rail.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | supply; it also carries i (standby_ratio r + (supply_ratio - standby_ratio) r l) + ioff |
| en | input | enable, threshold at half the supply |
| iref | output | monitor current, flowing out of the pin from vdd |
| sink | output | one unit sink's current, flowing into the pin to vss |
| source | output | one unit source's current, flowing out of the pin from vdd |
| stby | input | standby with en high, threshold at half the supply |

| Parameter | Meaning | Unit |
|---|---|---|
| i0 | monitor current at tnom and vnom | A |
| tnom, vnom | temperature and supply of the fit, the corner's own | C, V |
| a, b | first and second temperature coefficients | 1/K, 1/K^2 |
| c | supply coefficient | 1/V |
| sink_ratio, source_ratio | delivered sink and source current over the monitor | |
| tau | time constant of the reference's lag | s |
| tau_line | time constant of the lines' lag, the wake from standby over ln 50 | s |
| supply_ratio | supply current over the monitor when running, outputs and monitor excluded | |
| standby_ratio | supply current over the monitor in standby | |
| ioff | supply current with en low (0 unless set) | A |
| vsat, ven | knee of the outputs at their rail, width of the enable threshold | V |

The model bench (`scripts/model_bench.py`, bench model of `signoff/biasgen.toml`) fits a card at each
corner from the transistors of the same run: the reference at -25, 5, 35 and 65 C at the corner's
supply gives i0, a and b, two runs at 1.14 and 1.32 V at the corner's temperature give c, one wake
from standby gives tau_line and standby_ratio, and one wake from power-down then gives tau, the
reference's lag that puts the product of the two lags within 2 % at the transistors' wake time. It
then runs the compiled model against the transistors at -40, -10, 20,
50, 70 and 85 C, none of which the fit used, and prints the largest error of the monitor current as
iref_error_pct. The card is left in the run folder as `spec/model/CORNER/model.spice`.

The cards fitted in the run above, and the model's agreement with the transistors at the six
comparison temperatures:

| Corner | i0 (uA) | a (ppm/K) | b (ppm/K^2) | c (%/V) | sink_ratio | source_ratio | supply_ratio | standby_ratio | tau (ns) | tau_line (ns) | iref error (%) | sink, source error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.986 | 161 | 1.88 | 25.5 | 1.0080 | 1.0081 | 11.43 | 2.060 | 56.5 | 49.6 | 0.12 | 0.42, 0.46 |
| slow_cold | 8.178 | 24 | 1.62 | 31.7 | 1.0004 | 0.9989 | 11.40 | 2.052 | 33.9 | 60.6 | 0.11 | 0.71, 0.75 |
| fast_hot | 12.619 | 335 | 2.27 | 21.1 | 1.0151 | 1.0167 | 11.47 | 2.042 | 63.4 | 38.5 | 0.14 | 0.20, 0.23 |

The lags reproduce the wake of the three modelled outputs from the operating point (245, 240 and
253 ns on the transistors, the same to 0.1 ns on the model) and from standby (194, 237 and 151 ns,
within 0.03 %, row model_standby_wake). It does not model the class-AB stage,
which settles last at slow_cold (293 ns after power-down, 295 ns after standby), or the slower wake
after a short power-down. The
reference drifts by 146, 208 and 91 ppm/K over -40 to 85 C (box method, on the transistors at the
comparison temperatures).

### Records on the model

`make records` drives the model with the cards of the last sign-off run (`build/signoff/biasgen`) over
ranges that would take the transistors too long, and writes `build/records/records.md` with its
tables. The figures below are from the run above. Every one of them is met.

| Corner | iref over -40 to 85 C in 1 C steps (uA) | Box drift (ppm/K) | iref change over 1.14 to 1.32 V | iref at 1.08 V against own supply |
|---|---|---|---|---|
| tt | 9.95 to 10.14 | 153 | +4.6 % | -3.1 % |
| slow_cold | 8.18 to 8.41 | 224 | +5.7 % | -1.9 % |
| fast_hot | 12.46 to 12.62 | 100 | +3.8 % | -5.1 % |

The supply sweep runs from 1.08 to 1.32 V in 10 mV steps. Below 1.14 V the model extrapolates its
linear supply term, which was fitted at 1.14 and 1.32 V only.

In the duty-cycled record en is high for 1 us every 100 us (1 % duty), 100 times, with 2 ns edges
through 1 kOhm:

| Corner | Wake of every wake (ns) | Charge delivered in the 1 us window | Mean supply current (uA) |
|---|---|---|---|
| tt | 245.4 | 92.0 % | 1.09 |
| slow_cold | 239.6 to 239.7 | 92.7 % | 0.89 |
| fast_hot | 252.6 to 252.7 | 92.2 % | 1.38 |

The mean supply current leaves out the power-down leakage, because the cards leave ioff at 0. With
the 48.7 nA of the powerdown row it would rise by about 0.05 uA at fast_hot. The same records hold
the bursts with power-down or standby between them, which "Choosing power-down or standby" plots.

## Curves

Each plot is made by `make plots` (`scripts/plots.py`) from the run above and from `make records`,
and says so in its footnote.

Reference current over temperature at each corner, the model in 1 C steps and the transistors at the
model bench's comparison temperatures:

![reference current over temperature](plot_reference_temperature.png)

Delivered sink and source current over output voltage, with the compliance ends of 250 mV and
vdd - 250 mV:

![sink and source current over output voltage](plot_compliance.png)

Delivered currents after en rises, each over its final value, from the operating point and again
after 2.5 us of power-down. The monitor's overshoot is the copy of vpg while the start-up circuit
pulls it down:

![wake transient](plot_wake.png)

Wake time, the sink and source peaks over final and the class-AB stage's peak over its quiescent
current against the load, 1 to 8 unit receivers and 1 to 8 pF on every line, at the three corners
(`make loads`, whole macro extracted). Every load of the sweep up to eight receivers and 4 pF meets
1 us and the peak limits at each of the three corners, which sets the rated load. At 8 pF the wake
at slow_cold passes 1 us:

![wake and overshoot against load](plot_load.png)

The wake from standby and the mean supply current against the burst period are in "Modes" above.

Supply current after en falls at fast_hot, outputs and monitor excluded:

![power-down current](plot_powerdown.png)

## Layout

Every cell is drawn in Magic (`layout/*.tcl`), with each NMOS unit as four 10 um fingers in its own
guard ring, and the top cell places them as shown in the floorplan above. bmr places its eleven
units and four dummies in a 3 by 5 common-centroid array with M1 at the centre:

![bmr](layout_bmr.png)

![startup](layout_startup.png)

casgen draws the loop follower and the vbn buffer as one common-centroid row (M9, M39, M39, M9,
each half two 8 um fingers, with a dummy at each end), and their one-unit loads side by side in the
unit row:

![casgen](layout_casgen.png)

abgen arrays each diode stack in one orientation with a dummy at each end, and keeps the five
floating-side PMOS in one N-well on pmid, apart from the wells at vdd:

![abgen](layout_abgen.png)

pdctl places each clamp at the edge beside the port of the line it clamps, with the NOR of off and
stby and its inverter (the line enable) beside the enable buffer:

![pdctl](layout_pdctl.png)
