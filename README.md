# biasgen

biasgen is a power-gated bias macro for duty-cycled amplifiers on IHP SG13G2 at 1.2 V. A
beta-multiplier reference with its own start-up circuit sets a current of about 10 uA. PMOS copies
of it feed a wide-swing cascode generator and a class-AB generator, which regenerate six gate-voltage
lines that an amplifier mirrors with its own unit devices. A static enable powers the whole macro down,
clamping every line to its off rail, and wakes it again in 175 to 372 ns over the corners (core
extracted, see the results below).

```
            en ──► pdctl ──► clamps on every line, cuts in every branch
                                        │
  ┌──────────┐ vpg ┌─────────── PMOS copies of vpg ────────────┐
  │ bmr      ├────►│ casgen: N leg ──► vcn, vbn                │
  │ +startup │ vng │         P leg ◄── sinks on vbn, vcn ──► vcp, vbp
  └──────────┘     │ abgen:  N leg ──► vabn                    │──► outputs
                   │         P leg ◄── sink on vbn, vcn ──► vabp
                   └── monitor copy ──► iref ──────────────────┘
```

## Ports

The subcircuit `biasgen` (in `spice/biasgen.sp`) has its pins in this order:
`vdd vss en vbn vcn vbp vcp vabn vabp iref`.

| Port | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| en | input | high runs the macro, low powers it down (static, 1.2 V CMOS) |
| vbn, vcn | output | NMOS sink gate and cascode gate, wide swing |
| vbp, vcp | output | PMOS source gate and cascode gate, wide swing |
| vabn | output | class-AB NMOS floating-source gate |
| vabp | output | class-AB PMOS floating-source gate |
| iref | output | unit PMOS copy of the reference current, left open when unused |

With en low, vbn, vcn and vabn sit at vss, vbp, vcp and vabp at vdd, and iref carries no current.

A user mirrors the lines with the macro's unit devices, and the delivered current is that of one unit:

| Line pair | User device | Unit |
|---|---|---|
| vbn, vcn | NMOS sink, bottom on vbn, cascode on vcn | sg13_lv_nmos W=40u L=4u |
| vbp, vcp | PMOS source, top on vbp, cascode on vcp | sg13_lv_pmos W=20u L=1u ng=2 |
| vabn, vabp | class-AB output stage, ten times the leg | NMOS W=4u L=1u, PMOS W=80u L=1u ng=8 (PMOS wells tied to their own sources) |

Every PMOS of a class-AB output stage must sit in its own well tied to its source, as in the bench
load `benches/loads/classab_stage.sp`, because the quiescent current follows the device ratio only
when both sides of the translinear loop see the same body effect.

## Results

The figures below come from `signoff run signoff/biasgen.toml` at the three corners of the
specification: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, worst-case resistors) and fast_hot (ff,
1.32 V, 85 C, best-case resistors). The drawn core (bmr, startup and casgen) is simulated from its
extracted layout with wiring capacitance, and pdctl and abgen from their schematics. Mismatch rows use
20 fixed-seed samples.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| reference_current (uA) | 7 to 14 | 10.12 | 8.32 | 12.80 | core extracted | met |
| reference_mismatch (uA, mean -3 sigma to +3 sigma) | 7 to 14 | 9.71 to 10.47 | 7.90 to 8.67 | 12.36 to 13.16 | core extracted | met |
| reference_loop_gain | at most 0.8 | 0.372 | 0.376 | 0.369 | core extracted | met |
| shift_loop_phase_margin (degrees) | at least 45 | 60.6 | 62.3 | 58.5 | core extracted | met |
| startup (ns, 100 ns ramp; the 100 us ramp settles before its end) | at most 1000 | 485 | 470 | 449 | core extracted | met |
| function_typical, function (uA, sink and source, two enable cycles) | 7 to 14 | 10.18 | 8.22 | 13.00 | core extracted | met |
| function sink over mismatch (uA, mean -3 sigma to +3 sigma) | 7 to 14 | | 7.67 to 8.73 | 12.39 to 13.48 | core extracted | met |
| function source over mismatch (uA, mean -3 sigma to +3 sigma) | 7 to 14 | | 7.43 to 8.83 | 12.16 to 13.63 | core extracted | met |
| wake_time (ns) | at most 1000 | 301 | 372 | 175 | core extracted | met |
| wake_time_target (ns, stretch) | at most 300 | 301 | 372 | 175 | core extracted | missed |
| powerdown_current (nA) | at most 100 | | | 28.0 | core extracted | met |
| supply_current (uA) | at most 200 | 92.0 | | | core extracted | met |
| sink_compliance (%) | at most 2 | 0.65 | 0.46 | 1.38 | core extracted | met |
| source_compliance (%) | at most 2 | 0.59 | 0.34 | 1.41 | core extracted | met |
| sink and source compliance over mismatch (%, worst of 20 samples) | at most 2 | 0.67, 0.61 | | | core extracted | met |
| sink_output_resistance (MOhm at 0.6 V) | at least 5 | 9.18 | 10.70 | 7.89 | core extracted | met |
| classab_quiescent | 0.7 to 1.4 | 0.989 | 0.861 | 1.090 | core extracted | met |
| classab_quiescent_mismatch (mean -3 sigma to +3 sigma) | 0.7 to 1.4 | 0.922 to 1.079 | 0.788 to 0.961 | 1.030 to 1.170 | core extracted | met |
| classab_quiescent_low_supply (at 1.08 V, stretch) | 0.7 to 1.4 | 0.934 | 0.826 | 1.006 | core extracted | met |
| model_agreement (%) | at most 3 | | | | | not built |

In the same run the delivered currents stay within 1.6 % of the monitor at every corner, and the
peak delivered current after enable is at most 11 % over its final value (the function and wake
benches print both). The model agreement row has no figure yet, because the Verilog-A model is not built. The
wake-up stretch goal of 300 ns is missed at tt and slow_cold, where the class-AB line vabp settles
last. Both are listed in `signoff/pending`, with the planted faults and the datasheet that are not
built yet, so the run ends with `SIGNOFF OPEN`.

Each drawn cell has its own configuration, whose run passes DRC, LVS and extraction, its own row on
the extracted cell at the three corners, and the project's measurement of LU.b and of the spacing
beside wide metal (`scripts/layout_rules.py`).

| Cell | Area (um2) | Row on the extracted cell | tt | slow_cold | fast_hot | Largest distance to a substrate tie (um) | Run |
|---|---|---|---|---|---|---|---|
| bmr | 5714 | reference_current (uA) | 10.12 | 8.32 | 12.80 | 2.56 | `signoff run signoff/bmr.toml` |
| startup | 278 | startup (ns) | 485 | 470 | 450 | 2.56 | `signoff run signoff/startup.toml` |
| casgen | 4655 | sink_output_resistance (MOhm) | 9.18 | 10.70 | 7.89 | 2.56 | `signoff run signoff/casgen.toml` |

The plots in `doc/` (`layout_bmr.png`, `layout_startup.png`, `layout_casgen.png`) are made from the
GDS by `make pictures`.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout with
its Python module, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command,
which is installed on the design machines.
`signoff` judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/xschem/` and draws the layouts into `build/layout/` |
| `make sim` | builds, then prints every bench's figures at tt |
| `make test` | the Python tests, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make branches` | a record of every device's power-down current at fast_hot |
| `make crossings` | each block's shortest bench at the crossings of the ranges, once, outside CI |
| `make pictures` | the layout plots in `doc/` from the drawn cells |

CI runs `.ci/run`, which installs what the checks use and calls `make test`. On a clean clone with an
empty HOME it took 289 s on an 8-core design machine, of which the whole macro's `signoff run` took
about 4 minutes.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (bmr, startup, casgen, abgen, pdctl), each with the script that types it out |
| `spice/biasgen.sp` | top level, with estimated wire loads on the nets between cells |
| `benches/` | ngspice decks, one for each figure group, and the bench loads in `benches/loads/` |
| `layout/` | Magic scripts of the drawn cells (bmr, startup, casgen) |
| `scripts/measure.py` | the measurements that a `.meas` cannot make, run after each deck |
| `scripts/layout_rules.py` | LU.b and the spacing beside wide metal, measured on a drawn cell's GDS |
| `scripts/layout_png.py` | the layout plots in `doc/` |
| `tests/` | tests of the measurements and of the layout rules, their cases, and the planted faults |
| `signoff/` | the sign-off configurations (the whole macro and each drawn cell), the locked limits and the pending list |
| `crossings/` | the configuration of the one-off runs at the crossings of the ranges |
| `doc/` | design notes, the design review table and the layout plots |
