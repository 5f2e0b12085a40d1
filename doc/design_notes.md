# Design notes

Each entry is a design failure met on the way, with what caused it and what was done. Figures name
the run that produced them and say whether they come from the schematic or from a hand check.

## NMOS unit too short for the sink output resistance

The first NMOS unit was W=10u L=1u. A unit cascode sink built from it reached only 3.4 MOhm at 0.6 V
at fast_hot against the 5 MOhm the specification asks, and no diode ratio in the wide-swing generator
lifted it above about 3.9 MOhm (schematic, casgen block runs with an ideal 10 uA reference). The cause
is the LV NMOS output conductance: at 10 uA its Early voltage is only 1.5 to 2.5 V, and it grows
slowly with length (154 kOhm at L = 1 um, 193 kOhm at 2 um, 243 kOhm at 4 um, same W/L, tt). The NMOS
unit is now W=40u L=4u, which gives 8.3 to 8.7 MOhm at the three corners with nine series units in the
vcn diode (schematic, casgen second cut). The cost is gate area, which slows the wake-up (see below).

## Plain NMOS copies on vng deliver too much current

The plan fed the P-side legs from plain NMOS copies on vng. Their drains sit at vcp and vbp (0.55 to
0.74 V) while the reference diode M1 has only its VGS across it, so with the short unit the delivered
source current was 19 % high at tt and 33 % high at fast_hot (schematic, casgen first cut). A longer
unit only halves that. The P-side legs of casgen and abgen are now fed by NMOS unit cascode sinks on
vbn and vcn, the same stack that users mirror, so their error is the sink's compliance error. This
changes the plan: P-side lines now wake after vbn and vcn, and vng feeds only the reference.

## Regenerating cascode in triode at fast_hot

At fast_hot vbn is only 0.144 V, so the cascode of the regenerating stack, whose drain is vbn, runs
in triode with about 30 mV across it. Its source then sits at 0.113 V while a user's sink settles at
0.187 V, and the delivered current is 8 % above the regenerated one (schematic, casgen second cut).
Together with the PMOS copy error (+4 % at fast_hot) the delivered currents are 13 % above the
reference at fast_hot and 4 % above it at tt. This is within the 7 to 14 uA of the function rows while
the reference stays near 10 uA, but it leaves little room. A level shift between the regenerating
stack and vbn would remove it.

## Reference pair in moderate inversion

With I = UT ln(K) / R the first resistor (250 um of rsil with K = 4) gave about 24 uA. The pair runs
in moderate inversion, so the drop across R is well above UT ln K. The loop bench prints it at its
operating point: V(R)/UT is 3.59 at tt against ln 10 = 2.30 (schematic, `signoff sim signoff/biasgen.toml
loop --corner tt`). R was therefore sized by sweeping it in simulation. K = 4 sat too close to both
ends of the reference row (7.8 uA at slow_cold, 13.5 uA at fast_hot, schematic block runs), and the
fast_hot to tt ratio falls only slowly with K (1.30 at K = 4, 1.27 at K = 10), so K = 10 was taken.

## Reference centred on the delivered current

The plan centred the monitor current at 10.0 to 10.4 uA. The delivered currents sit 3 % above the
monitor at tt and 10 % above it at fast_hot (see the regenerating cascode above), and with the
monitor at 10.16 uA the function row failed at fast_hot with 14.13 uA (schematic, `signoff run`).
The resistor was lengthened from 690 um to 715 um, which puts the monitor at 9.74 uA and the
delivered currents at 10.07 uA at tt, and the fast_hot function figure at 13.58 uA. The reference row
keeps its margin at slow_cold (7.98 uA).

## Mismatched cut switches between cells

The first cuts used 2 um PMOS cut switches in bmr and 4 um ones in casgen. The copies' sources then
sat 4.3 mV apart, and the copies delivered 11 % more than the vpg diode (schematic, whole macro at
tt). In weak to moderate inversion a PMOS copy moves by 2 to 3 % per mV of source voltage, so every
PMOS cut on vpg, the diode's included, is now W=4u L=0.13u.

## Start-up sensing device with the long unit

The first start-up cell sensed vng with a 2u/1u NMOS. With the 40u/4u unit, vng fell to 0.20 V at
tt, below what that device needs to beat the pull-up, so the injector stayed on (kick at 0.65 V at tt
and 1.02 V at slow_cold, schematic block runs). The sensing device is now 10u/4u, whose threshold
follows M1's, and trips 69 mV below the running vng at tt, 39 mV at slow_cold and 101 mV at fast_hot.

Without the start-up cell the reference starts by itself at tt and fast_hot, from leakage and from
charge shared onto vpg when the cut switches close. Only at slow_cold does it stay off (schematic
block runs, 20 us released from the dead state). A planted fault that disconnects the injector must
therefore be judged at slow_cold.

## Class-AB leg ratio and inversion level

In weak inversion both feeds of the class-AB test stage left saturation at fast_hot (gn at 0.21 V
where the sink feed needs about 0.27 V), so the class-AB devices run in moderate inversion (NMOS
4u/1u, PMOS 80u/1u ng=8). An NMOS unit also conducts about 22 % more at 0.6 V drain-source than as a
diode, and the output NMOS of the stage sits at vdd/2, so the first ratio came out at 1.34. The leg's
floating-side diodes are five units against two floating units in the stage, which centres the ratio
at 1.00 at tt (schematic block runs).

## Power-down leakage of the enable buffer

The second inverter of pdctl leaked 7.5 nA at fast_hot through its PMOS with en low, and a longer PMOS
leaked more (19 nA at 0.3 um, 23 nA at 0.5 um), since the LV threshold falls with length. Its pull-up
is now two minimum-length PMOS in series.

The power-down current by device at fast_hot (ff, 85 C, 1.32 V, best-case resistors) after 20 us with
en low, from `make branches` on the schematic with the benches' own loads, is below. Devices in series in one branch show the same
current. The largest branches are the clamps, which draw their lines' leakage, and the cuts that stop
it.

```
power-down current at fast_hot (ff, 85 C, 1.32 V, bcs), en low, after 20 us
cell        device      current (nA)
pdctl       xm12                5.23
pdctl       xm9                 5.06
bmr         xms2                4.30
abgen       xm15                4.24
abgen       xm16                4.24
abgen       xm17                4.24
pdctl       xm1                 3.50
pdctl       xm4                 2.66
pdctl       xm8                 2.19
pdctl       xm7                 2.17
pdctl       xm6                 2.12
pdctl       xm5                 2.11
pdctl       xm13                2.04
pdctl       xm3                 2.04
pdctl       xm11                1.95
pdctl       xm10                1.92
pdctl       xm2                 1.87
casgen      xm27                1.86
casgen      xm22                1.86
casgen      xm28                1.86
casgen      xm23                1.86
casgen      xm29                1.86
casgen      xm24                1.86
bmr         xm4                 1.64
abgen       xm2                 1.64
casgen      xm2                 1.64
casgen      xm13                1.64
bmr         xms4                1.64
abgen       xm1                 1.64
casgen      xm12                1.64
casgen      xm1                 1.64
bmr         xm5                 1.64
bmr         xms5                1.63
bmr         xm2j                0.43
bmr         xm2i                0.43
bmr         xm2h                0.43
bmr         xm2g                0.43
bmr         xm2f                0.43
bmr         xm2e                0.43
bmr         xm2d                0.43
bmr         xm2c                0.43
bmr         xm2b                0.43
bmr         xm2a                0.43
startup     xm5                 0.19
startup     xm6                 0.19
supply                         29.18
```

## Operating point with the macro off at -40 C

With en low at t = 0, the bench's holding loop sits at its limit while the class-AB stage's feeds are
off, and at slow_cold the gate nodes gn and gp were then too high-impedance for the operating point,
which converged only through ngspice's transient fallback. The bench now bleeds both nodes with
1 GOhm, which moves the stage current by well under a nanoampere. The start-up bench starts from every
node at 0 V (uic) instead, as a power-on does.

## Start-up time counted from the end of the ramp

The plan counted start-up time from vdd reaching 95 % of its final value. On the 100 us ramp that
point lies 5 us before the end, and the currents follow the supply until then, so the figure read
4.9 us for a macro that had settled before the ramp ended. The specification's row counts from the
end of the ramp, and `scripts/measure.py` now takes the time at which vdd reaches 99.999 % of its
final value.

## A dead macro must fail, not crash

A bench whose macro does not start prints no figure. At first the measurement script then exited
with an error, which signoff reads as a check that could not run rather than as a circuit that
failed, so the planted clamp fault was not counted as caught. The script now exits normally and
prints nothing when the circuit fails (a dead, unsettled or unclamped macro, a loop at its limit),
and exits with an error only when it cannot read its waveforms.

## Junction areas

The kit's `sg13_lv_nmos` and `sg13_lv_pmos` wrappers compute source and drain areas and perimeters
when none are given, and the cells give none. For a 40u/4u NMOS unit ngspice reports as = ad =
13.6 pm2 and ps = pd = 80.7 um, and for a 20u/1u ng=2 PMOS unit as = 6.8 pm2, ad = 3.8 pm2 (an
operating point with `show`, outside signoff).

## Compliance deck lost its sweep limit

The compliance deck first read vdd into a vector after its operating point and used it as the end of
both DC sweeps. The first sweep makes a new plot, where that vector no longer exists, so the second
sweep stopped with a syntax error. The limit is now kept in a control variable (`set`), which
survives a change of plot.
