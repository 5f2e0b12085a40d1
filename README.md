# biasgen

biasgen is a power-gated bias macro for duty-cycled amplifiers on IHP SG13G2 at 1.2 V. A
beta-multiplier reference with its own start-up circuit sets a current of about 10 uA. PMOS copies
of it feed a wide-swing cascode generator and a class-AB generator, which regenerate six gate-voltage
lines that an amplifier mirrors with its own unit devices. A static enable powers the whole macro down,
clamping every line to its off rail, and wakes it again in about half a microsecond.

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

All figures come from `signoff run signoff/biasgen.toml` on the schematic netlists (no layout is drawn
yet), at the three corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C,
worst-case resistors) and fast_hot (ff, 1.32 V, 85 C, best-case resistors). Mismatch rows use 20
fixed-seed samples at tt.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| reference_current (uA) | 7 to 14 | 9.74 | 7.98 | 12.35 | met |
| reference_mismatch (uA, mean -3 sigma to +3 sigma, 20 samples) | 7 to 14 | 9.35 to 10.15 | | | met |
| reference_loop_gain | at most 0.8 | 0.370 | 0.374 | 0.366 | met |
| startup (ns, 100 ns ramp; the 100 us ramp settles before its end) | at most 1000 | 465 | 441 | 445 | met |
| function_typical, function (uA, sink and source, two enable cycles) | 7 to 14 | 10.07 | 8.19 | 13.57 | met |
| wake_time (ns) | at most 1000 | 453 | 413 | 510 | met |
| wake_time_target (ns, stretch) | at most 300 | 453 | 413 | 510 | missed |
| powerdown_current (nA) | at most 100 | | | 25.2 | met |
| supply_current (uA) | at most 200 | 79.5 | | | met |
| sink_compliance (%) | at most 2 | 0.59 | 0.49 | 1.29 | met |
| source_compliance (%) | at most 2 | 0.58 | 0.36 | 1.51 | met |
| sink and source compliance over mismatch (%, worst of 20 samples) | at most 2 | 0.60, 0.62 | | | met |
| sink_output_resistance (MOhm at 0.6 V) | at least 5 | 8.93 | 10.21 | 7.41 | met |
| classab_quiescent | 0.7 to 1.4 | 0.992 | 0.866 | 1.092 | met |
| classab_quiescent_mismatch (mean -3 sigma to +3 sigma) | 0.7 to 1.4 | 0.923 to 1.062 | | | met |
| classab_quiescent_low_supply (at 1.08 V, stretch) | 0.7 to 1.4 | 0.938 | 0.831 | 1.011 | met |
| model_agreement (%) | at most 3 | | | | not built |

The model agreement row has no figure yet, because the Verilog-A model is not built. The wake-up
stretch goal of 300 ns is missed. Both are listed in `signoff/pending`, with the layout, the planted
faults and the datasheet that are not built yet, so the run ends with `SIGNOFF OPEN`. The macro draws
79.5 uA at tt, of which casgen takes about 41 uA and the class-AB generator about 21 uA (schematic block runs).

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with NumPy and
pytest, and `signoff`, the project's sign-off command, which is installed on the design machines.
`signoff` judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/xschem/` |
| `make sim` | builds, then prints every bench's figures at tt |
| `make test` | the Python tests, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make branches` | a record of every device's power-down current at fast_hot |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (bmr, startup, casgen, abgen, pdctl), each with the script that types it out |
| `spice/biasgen.sp` | top level, with estimated wire loads on the nets between cells |
| `benches/` | ngspice decks, one for each figure group, and the bench loads in `benches/loads/` |
| `scripts/measure.py` | the measurements that a `.meas` cannot make, run after each deck |
| `tests/` | tests of the measurements, their cases, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
