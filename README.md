# biasgen

biasgen is a power-gated bias macro for duty-cycled amplifiers on IHP SG13G2 at 1.2 V. A
beta-multiplier reference with its own start-up circuit sets a current of about 10 uA. PMOS copies
of it feed a wide-swing cascode generator and a class-AB generator, which regenerate six gate-voltage
lines that an amplifier mirrors with its own unit devices. A static enable powers the whole macro down,
clamping every line to its off rail, and wakes it again in 253 to 293 ns at tt, slow_cold and
fast_hot. A second static input, stby, parks the lines while the reference keeps running (standby,
20.6 uA at tt), and the macro wakes from there in 151 to 295 ns at the same corners (`signoff run
signoff/biasgen.toml`, whole macro extracted, see the results below).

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

## Ports

The subcircuit `biasgen` (in `spice/biasgen.sp`) has its pins in this order:
`vdd vss en vbn vcn vbp vcp vabn vabp iref stby`.

| Port | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| en | input | high runs the macro, low powers it down (static, 1.2 V CMOS) |
| vbn, vcn | output | NMOS sink gate and cascode gate, wide swing |
| vbp, vcp | output | PMOS source gate and cascode gate, wide swing |
| vabn | output | class-AB NMOS floating-source gate |
| vabp | output | class-AB PMOS floating-source gate |
| iref | output | unit PMOS copy of the reference current, left open when unused |
| stby | input | high with en high holds the macro in standby (static, 1.2 V CMOS, tied low when unused) |

With en low, vbn, vcn and vabn sit at vss, vbp, vcp and vabp at vdd, and iref carries no current,
whatever stby is. With en and stby high the lines and iref are the same, and only the reference and
its start-up cell run. With en high and stby low the macro runs.

A user mirrors the lines with the macro's unit devices, and the delivered current is that of one unit:

| Line pair | User device | Unit |
|---|---|---|
| vbn, vcn | NMOS sink, bottom on vbn, cascode on vcn | sg13_lv_nmos W=40u L=4u ng=4 |
| vbp, vcp | PMOS source, top on vbp, cascode on vcp | sg13_lv_pmos W=20u L=1u ng=2 |
| vabn, vabp | class-AB output stage, ten times the leg | NMOS W=4u L=1u, PMOS W=80u L=1u ng=8 (PMOS wells tied to their own sources) |

Every PMOS of a class-AB output stage must sit in its own well tied to its source, as in the bench
load `benches/loads/classab_stage.sp`, because the quiescent current follows the device ratio only
when both sides of the translinear loop see the same body effect.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), has the pins, operating conditions, user rules,
the rules for placing the macro, every row with its margin, the Verilog-A model and its records, and
the main curves. The figures below come from `signoff run signoff/biasgen.toml` at the three
corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, worst-case resistors)
and fast_hot (ff, 1.32 V, 85 C, best-case resistors). The whole macro is drawn, and every row
simulates the flat extraction of the top cell with wiring capacitance, the wiring between the cells
included ("whole macro extracted"). Mismatch rows use 20 fixed-seed samples and give the mean minus
and plus three sigma.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| reference_current (uA) | 7 to 14 | 9.99 | 8.19 | 12.61 | whole macro extracted | met |
| reference_mismatch (uA) | 7 to 14 | 9.62 to 10.35 | 7.83 to 8.55 | 12.20 to 13.02 | whole macro extracted | met |
| reference_loop_gain | at most 0.8 | 0.371 | 0.377 | 0.371 | whole macro extracted | met |
| shift_loop_phase_margin (degrees) | at least 45 | 53.2 | 55.1 | 50.3 | whole macro extracted | met |
| rated_load_phase_margin (degrees, four receivers and 4 pF) | at least 45 | 52.9 | 54.8 | 50.1 | whole macro extracted | met |
| startup (ns, 100 ns ramp; the 100 us ramp settles before its end) | at most 1000 | 505 | 530 | 452 | whole macro extracted | met |
| function_typical, function (uA, sink and source, two enable cycles) | 7 to 14 | 10.07, 10.08 | 8.12, 8.11 | 12.83, 12.86 | whole macro extracted | met |
| function sink over mismatch (uA) | 7 to 14 | | 7.65 to 8.60 | 12.34 to 13.33 | whole macro extracted | met |
| function source over mismatch (uA) | 7 to 14 | | 7.67 to 8.51 | 12.35 to 13.33 | whole macro extracted | met |
| wake_time (ns, slower of two wakes) | at most 1000 | 256 | 293 | 253 | whole macro extracted | met |
| wake_time_target (ns, stretch) | at most 300 | 256 | 293 | 253 | whole macro extracted | met |
| wake_sink_peak, wake_source_peak (peak over final, larger of two wakes) | at most 1.10 | 1.000, 1.000 | 1.008, 1.008 | 1.000, 1.000 | whole macro extracted | met |
| wake_stage_peak (class-AB stage over its quiescent current) | at most 1.20 | 1.000 | 1.110 | 1.000 | whole macro extracted | met |
| wake_sink_peak_high_supply, wake_source_peak_high_supply (at 1.32 V) | at most 1.10 | | 1.022, 1.022 | | whole macro extracted | met |
| wake_stage_peak_high_supply (at 1.32 V) | at most 1.20 | | 1.095 | | whole macro extracted | met |
| rated_load_wake_time (ns, four receivers and 4 pF) | at most 1000 | 472 | 670 | 371 | whole macro extracted | met |
| rated_load_sink_peak, rated_load_source_peak | at most 1.10 | 1.023, 1.001 | 1.041, 1.008 | 1.000, 1.000 | whole macro extracted | met |
| rated_load_stage_peak | at most 1.20 | 1.000 | 1.009 | 1.000 | whole macro extracted | met |
| powerdown_current (nA) | at most 100 | | | 48.7 | whole macro extracted | met |
| supply_current (uA) | at most 200 | 114.1 | | | whole macro extracted | met |
| sink_compliance (%) | at most 2 | 0.70 | 0.64 | 1.20 | whole macro extracted | met |
| source_compliance (%) | at most 2 | 0.58 | 0.34 | 1.39 | whole macro extracted | met |
| sink and source compliance over mismatch (%, worst of 20 samples) | at most 2 | 0.74, 0.61 | | | whole macro extracted | met |
| sink_output_resistance (MOhm at 0.6 V) | at least 5 | 6.91 | 8.29 | 6.15 | whole macro extracted | met |
| classab_quiescent | 0.7 to 1.4 | 0.990 | 0.862 | 1.092 | whole macro extracted | met |
| classab_quiescent_mismatch | 0.7 to 1.4 | 0.918 to 1.067 | 0.781 to 0.948 | 1.028 to 1.161 | whole macro extracted | met |
| classab_quiescent_low_supply (at 1.08 V, stretch) | 0.7 to 1.4 | 0.935 | 0.826 | 1.009 | whole macro extracted | met |
| model_agreement (%) | at most 3 | 0.12 | 0.11 | 0.14 | model against the whole macro extracted | met |
| model_i0 (uA) | 7 to 14 | 9.99 | 8.18 | 12.62 | model fitted to the whole macro extracted | met |
| receiver_ground_offset, receiver_supply_offset (%/mV, at tt only) | -2.5 to -1.0, 1.0 to 2.5 | -1.83, +1.41 | | | whole macro extracted | met |
| standby_current (uA, at tt only; aim 25) | at most 40 | 20.57 | | | whole macro extracted | met |
| standby_wake_time (ns, from stby falling; stretch 100) | at most 150 | 194 | 295 | 151 | whole macro extracted | missed, pending |
| standby_sink_peak, standby_source_peak (either release of stby) | at most 1.10 | 1.034, 1.030 | 1.008, 1.010 | 1.097, 1.077 | whole macro extracted | met |
| standby_stage_peak | at most 1.20 | 1.043 | 1.114 | 1.071 | whole macro extracted | met |
| standby_rated_load_wake_time (ns, four receivers and 4 pF) | at most 1000 | 432 | 676 | 321 | whole macro extracted | met |
| standby_rated_load sink, source, stage peaks | at most 1.10, 1.10, 1.20 | 1.075, 1.004, 1.000 | 1.052, 1.008, 1.009 | 1.085, 1.022, 1.000 | whole macro extracted | met |
| standby_entry (ns, every delivered current under 1 % of running) | at most 200 | 26 | 20 | the sink stays at 1.03 % | whole macro extracted | missed at fast_hot, pending |
| standby_early_release (ns, stby released 50 ns after en) | at most 1000 | 180 | 243 | 220 | whole macro extracted | met |
| standby peaks at 1.32 V (sink, source, stage) | at most 1.10, 1.10, 1.20 | | 1.021, 1.021, 1.124 | | whole macro extracted | met |
| powerdown_current_standby_high (nA) | at most 100 | | | 47.6 | whole macro extracted | met |
| model_standby_wake (%) | at most 10 | 0.02 | 0.02 | 0.03 | model fitted to the whole macro extracted | met |

The run ends `SIGNOFF OPEN`: every row of the specification is met at the three corners, and three
standby rows of the project's own stand in `signoff/pending` (the wake from standby and its 100 ns
stretch, and the entry at fast_hot, where a unit sink's own off leakage is 1.03 % of its current).
The datasheet's "Modes" section gives the standby figures and when standby pays. The rated-load rows
put four unit receivers (a unit sink, a unit source and a class-AB stage each) and 4 pF on every
line, and the rows at 1.32 V run slow_cold with the supply at the top of its range. `make loads`
found that eight receivers and 4 pF on every line is the largest load that meets 1 us and every peak
row at tt, slow_cold and fast_hot (whole macro extracted), and the datasheet rates that. The wake
and peak figures and the rating hold at those corners (the peaks also at slow_cold with the supply
at 1.32 V), not over the whole of the ranges. At 85 C (except with fast devices at the top of the
supply) and with slow devices at 1.14 V and 27 C the wake takes longer and misses the 300 ns of the
stretch row, while it stays within 1 us. At -40 C with fast devices, and with typical devices at the
top of the supply, the sink and source overshoot well beyond 1.10 times their final values, most on
a wake after a short power-down, which fails the project's own peak limits (datasheet, "Using the
lines" and "Results"). The monitor pin, a plain copy of vpg, peaks at 2.57 times its final current
at slow_cold during a wake in the same run (3.40 times with the supply at 1.32 V, 1.36 at tt). The
run's fault check plants six slips in copies of the project, and each is caught, as is the layout
slip of bmr's own configuration (see the datasheet).

The top cell has its own configuration, `signoff/macro.toml`, whose run passes DRC, LVS, extraction
and the LEF check of the whole macro, the function row on the top cell alone (8.11 to 12.86 uA over
the three corners), LU.b and the spacing beside wide metal over the whole macro, and the row
supply_strap_drop: at most 84 uV along the vdd or vss strap between any two cells that hold mirrors
at 200 uA, computed from the drawn TopMetal1 because the extraction holds no resistance.

Each drawn cell has its own configuration too, whose run passes DRC, LVS and extraction, its own row
on the extracted cell at the three corners, and the project's measurement of LU.b and of the spacing
beside wide metal (`scripts/layout_rules.py`).

| Cell | Area (um2) | Row on the extracted cell | tt | slow_cold | fast_hot | Largest distance to a substrate tie (um) | Run |
|---|---|---|---|---|---|---|---|
| biasgen (top cell) | 26958 | function (uA) | 10.07 | 8.11 | 12.86 | 5.45 | `signoff run signoff/macro.toml` |
| bmr | 7364 | reference_current (uA) | 9.99 | 8.19 | 12.61 | 5.45 | `signoff run signoff/bmr.toml` |
| startup | 258 | startup (ns) | 504 | 539 | 455 | 2.56 | `signoff run signoff/startup.toml` |
| casgen | 7769 | sink_output_resistance (MOhm) | 6.91 | 8.29 | 6.15 | 5.45 | `signoff run signoff/casgen.toml` |
| abgen | 2242 | classab_quiescent | 0.990 | 0.862 | 1.092 | 5.45 | `signoff run signoff/abgen.toml` |
| pdctl | 364 | powerdown_current (nA) | | | 49.2 | 2.56 | `signoff run signoff/pdctl.toml` |

## Views

biasgen is delivered as a hard macro of 205.0 by 131.5 um, drawn by `layout/biasgen.tcl`. The
datasheet has its floorplan, the pin table and the rules for placing it.

| View | File | Built by | For | Checked by |
|---|---|---|---|---|
| GDS | `build/layout/biasgen.gds` | `make views` (never committed) | the layout, the five drawn cells as subcells | DRC, LVS and extraction in `signoff run signoff/macro.toml` |
| LEF | `build/lef/biasgen.lef` | `make views`, written by Magic in the same run as the GDS | an OpenROAD or LibreLane top level: CLASS BLOCK, each pin on its own metal at the edge, vdd USE POWER, vss USE GROUND, obstructions over all other metal | the LEF check of `signoff run signoff/macro.toml`, and `tests/test_views.py`: the pins must follow the subcircuit's order, en and stby INPUT, the lines and iref OUTPUT, vdd and vss POWER and GROUND |
| Verilog | `verilog/biasgen.v` | hand-written | a blackbox for synthesis and place and route, with vdd and vss only under `USE_POWER_PINS` | `tests/test_views.py`: Icarus compiles a small top level with and without the define and must refuse the supplies without it, and the ports must follow the subcircuit's order and directions |
| Symbol | `xschem/biasgen.sym` | hand-written | placing the macro in an xschem schematic, with the subcircuit's pins and directions | `tests/test_views.py`: xschem netlists a schematic that places the symbol, and the instance line must carry the nets in the subcircuit's order, while a copy with two pins swapped must be caught |
| SPICE | `spice/biasgen.sp` and `build/xschem/*.spice`, joined into `build/spice/biasgen.spice` | `make views` | simulation and LVS | LVS of the top cell |

Both hand-written views and the LEF keep the pins in the order of the `biasgen` subcircuit, and
`tests/test_views.py` reads that line, so a pin added later (stby was) fails the test until every
view follows.
The symbol includes `spice/biasgen.sp` in the netlist, so place it with the project's `xschem/`
folder on xschem's library path.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout with
its Python module, OpenVAF, Icarus Verilog (for the test of the Verilog view), Python 3 with NumPy and
pytest (and Matplotlib for `make plots` and `make pictures`), and
`signoff`, the project's sign-off command, which is installed on the design machines.
`signoff` judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/xschem/`, draws the layouts into `build/layout/`, builds the macro's views and compiles the Verilog-A model into `build/model/` |
| `make views` | the top cell's GDS (`build/layout/biasgen.gds`) and LEF (`build/lef/biasgen.lef`) from `layout/biasgen.tcl`, and the schematic netlist of the whole macro (`build/spice/biasgen.spice`) |
| `make sim` | builds, then prints every bench's figures at tt |
| `make test` | the Python tests, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make branches` | a record of every device's power-down current at fast_hot |
| `make crossings` | each block's shortest bench at the crossings of the ranges on the whole macro extracted, once, outside CI (`CROSSING_FLAGS=--schematic` for the schematics) |
| `make pictures` | the layout plots in `doc/` from the drawn cells, and the floorplan of the top cell |
| `make loads` | the wake into 1, 2, 4 and 8 unit receivers with 1, 2, 4 and 8 pF on every line at the three corners, into `build/records/load.md` and `load.csv` (`LOAD_WORKERS`, at most 6; `LOAD_FLAGS=--schematic` for the schematics), once, outside CI |
| `make records` | the model over temperature in 1 C steps, over supply from 1.08 to 1.32 V, through 100 wakes at 1 % duty, and through a 3 us burst every 4 us to 1 ms with power-down or standby between, from the cards of the last sign-off run, into `build/records/records.md` (also `records-temperature`, `records-supply`, `records-duty`, `records-standby`) |
| `make plots` | the datasheet's curves in `doc/` from the last sign-off run and the records, the load curve from `build/records/load.csv` |

CI runs `.ci/run`, which installs what the checks use and calls `make test`. On a clean clone of
commit a357797 with an empty HOME it took 15 min 17 s on an 8-core design machine, with 57.3 min of
CPU time (3386 s user and 53 s system, `/usr/bin/time`), of which the whole macro's `signoff run`
with its six planted faults took most. 214 tests passed, six configurations ended `SIGNOFF PASS`,
and `signoff/biasgen.toml` ended `SIGNOFF OPEN` with the three standby rows of the pending list. The
run kept 3.7 cores busy on average, so on a 2-core machine it would take about the CPU time over
two, some 29 minutes, against CI's limit of 120. The function, reference and class-AB benches, whose
20-sample runs at two corners make up most of the spec stage's CPU, bound their time step at 20 ns,
save only the vectors that a figure reads and simulate 2 us enabled windows. That took them from
about 41, 17 and 17 s of CPU a run to 7, 5 and 3 s with the same figures to six digits (ngspice rerun
alone on copies of the run folders of `signoff sim signoff/biasgen.toml` at tt, all cells extracted,
before the top cell was drawn).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (bmr, startup, casgen, abgen, pdctl), each with the script that types it out |
| `spice/biasgen.sp` | top level |
| `verilog/biasgen.v` | blackbox module of the macro for a digital top level |
| `xschem/biasgen.sym` | symbol of the macro for an xschem schematic |
| `benches/` | ngspice decks, one for each figure group, and the bench loads in `benches/loads/` |
| `layout/` | Magic scripts of the drawn cells (bmr, startup, casgen, abgen, pdctl), of the top cell that places and wires them (`biasgen.tcl`, which also writes the LEF), and the drawing procedures they share (`draw.tcl`) |
| `scripts/measure.py` | the measurements that a `.meas` cannot make, run after each deck |
| `scripts/layout_rules.py` | LU.b and the spacing beside wide metal, measured on a drawn cell's GDS |
| `scripts/layout_png.py`, `scripts/floorplan_png.py` | the layout plots and the floorplan in `doc/` |
| `scripts/strap_drop.py` | the DC drop along the top cell's supply straps, from the drawn shapes |
| `scripts/loop_bench.py` | the loop bench: opens both loops in the simulated netlist of the top cell |
| `model/biasgen.va` | the Verilog-A model of the delivered currents |
| `scripts/model_bench.py` | the model bench: fits the model to the transistors at a corner and compares them |
| `scripts/records.py` | records of the model over ranges too long for the transistors |
| `scripts/loads.py` | the load sweep of `make loads` and its record |
| `scripts/plots.py` | the datasheet's curves |
| `tests/` | tests of the measurements, the model bench, the loop bench, the records, the plots, the layout rules, the strap drop and the Verilog and xschem views, their cases, and the planted faults |
| `signoff/` | the sign-off configurations (the whole macro's rows in `biasgen.toml`, the top cell's layout in `macro.toml` and each drawn cell), the locked limits and the pending list |
| `crossings/` | the configuration of the one-off runs at the crossings of the ranges |
| `doc/` | the datasheet, design notes, the design review table and the plots |
