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
