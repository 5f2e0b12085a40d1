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

At fast_hot vbn is only 0.144 V, and in the second cut the cascode of the regenerating stack had its
drain on vbn, so it ran in triode with about 30 mV across it. Its source sat at 0.113 V while a user's
sink settled at 0.187 V, and the delivered currents came out 10 % above the monitor (13.57 against
12.35 uA, schematic, `signoff run` of the second cut). Twelve fixed-seed samples of the function bench
at fast_hot gave 13.29 to 13.87 uA with a sigma of 0.16 uA, so the mean plus three sigma (14.04 uA)
missed the function row with nothing left for extraction.

The stack's top (ntop) now sits one follower VGS above vbn. An NMOS follower (8u/2u, gate on ntop,
source on vbn) drives the vbn diode, which is one unit, so the cascode stays saturated at every
corner. The delivered currents now sit within 1.6 % of the monitor at the three corners and at
every crossing (function bench, `make crossings`, schematic).

## Stability of the level-shift loop

The follower closes a loop from ntop through vbn and the stack's bottom device back to ntop. Without
compensation the loop bench, which breaks it at the follower's gate, gave a phase margin of about
-10 degrees (schematic, tt). A 0.3 pF capacitor from ntop to vbn raised it only to 23 to 31 degrees,
and 1 pF from ntop to vss to 11 to 14 degrees, because the second pole at vbn is set by the follower
load and the large gate area there. Two MIM capacitors of 28 um by 28 um (about 1.2 pF each, the
largest that the layout generator draws) from ntop to vbn give 58 to 62 degrees with crossover at 2.5
to 4.3 MHz over the three corners and the crossings (`make crossings`, schematic). The loop bench
keeps this as the row shift_loop_phase_margin (at least 45 degrees).

The loop bench first loaded each line with its 1 pF alone. It now carries the harness's unit sink
and source and the top level's wire loads as well, and the margin is 58.8, 60.7 and 56.4 degrees at
tt, slow_cold and fast_hot (`signoff sim signoff/biasgen.toml loop`, core extracted). The class-AB
test stage is left out of it. With the stage and the harness's ideal loop in place, the ratio across
the reference loop's break showed sharp peaks at fast_hot, 3.5 near 7 kHz, and still 1.05 with the
stage's gates held at AC ground by 1 F, and the shift loop's margin fell to 54.4 degrees. A 300 us
transient of the whole harness at fast_hot, with 1 uA kicks of 100 ns on vcn and on vabn, settled
within 5 us of each kick with no ringing (a one-off run of the wake deck, core extracted), so we
read the peaks as the small-signal picture of the bench's ideal loop around the stage's
high-impedance gates rather than of the macro.

## Slow wake of vcn

In the second cut vcn carried about 37 pF of gate oxide, 22 pF of it in the nine-unit series diode
that set it. vcn was the last line to settle (wake 413 to 510 ns over the corners), and at fast_hot
vbn settled first, so the sink and source currents overshot by about 22 % some 200 ns after enable
(schematic, wake bench of the second cut). The attempts at the 300 ns stretch row were wake bench
runs at the three corners, on the schematic except the last, which has the core extracted:

| Attempt | Result |
|---|---|
| nine-unit diode kept, with the follower and a 0.3 pF loop capacitor | 1488 ns at slow_cold, the loop slowed vbn |
| 20 um MIM loop capacitor with a 10 uA follower load | 800 to 1100 ns, vbn rang before it settled |
| 10 um wide follower load | 450 to 550 ns, slow recovery of vbn after the first overshoot |
| vcn and vcp diodes as one device each (NMOS 6u/4u, PMOS 3u/1u), one-unit follower load, two 28 um MIM capacitors | 175 to 372 ns, met at fast_hot only |

The single-device diodes set only the margin of the unit sink and source, so they need no matching,
and their ratio was set from one compliance sweep over the three corners. They take about 22 pF off
vcn, and vcn now settles in 170 to 234 ns. The last current is now the class-AB test stage, whose
vabp line settles in 345 ns at slow_cold, so wake is 301 ns at tt, 372 ns at slow_cold and 175 ns at
fast_hot, and the peak delivered current is at most 11 % over its final value (`signoff run
signoff/biasgen.toml`, core extracted). The stretch row was still missed (see the next entry).

## Slew assists on vcn and vabp

With the single-device diodes two lines still held the wake back. At tt vcn rose at about 1 mV/ns
from 100 to 225 ns after enable, one unit current into about 10 pF of cascode gates, and through the
regenerating stack it kept vbn and the delivered currents 2 to 4 % low until about 300 ns at tt and
fast_hot. A copy of the wake deck with vcn held at its final value from the enable edge, kept out of
the project, gave sink and source times of 189 and 233 ns at tt and 170 and 167 ns at fast_hot. At
slow_cold vabp starts to fall only when vbn is up, about 100 ns after enable, and then falls 0.82 V
on the 8.1 uA of its feed into about 2 pF, which takes another 230 ns.

Each of the two lines now has a slew assist that the line's own current turns off. The vcn assist
sits in pdctl and the vabp assist in abgen.

| Line | Cell | Assist | Turned off when |
|---|---|---|---|
| vcn | pdctl | NMOS follower (1u/0.13u) from boost onto vcn | the vcn diode carries 0.7 of its final current, where a copy of it (6u/4u) outruns a 0.7-unit PMOS copy on vpg and pulls boost low |
| vabp | abgen | NMOS pull-down (1u/1u) on vabp, gate assist | the leg carries about 0.6 of its final current, where a quarter-size copy of its output-side diode outruns an eighth-unit sink on vbn, so sense rises and pulls assist low |

Because each threshold is a copy of the line's own driver, the assist follows the reference while
that comes up and does not push a line far past the point where its current is set. On a wake from
the operating point vabp passes its final value by at most 10 mV (fast_hot). vcn reaches 0.53 V against 0.42 V at slow_cold about 90 ns
after enable, because the threshold follows the reference's own start-up overshoot, and is back
within 2 % by 141 ns. Once settled, boost sits at 0.07 to 0.11 V with vcn at 0.38 to 0.42 V, and
assist at 2 to 4 mV, so both pull devices are off at every corner and at the operating point of
every other bench. With en low every new branch
passes an en-gated cut. boost is held low, so the vcn pull-up is off in series with its cut. assist
is held high so that the pull-down starts at once, and the pull-down then waits behind its own cut.

The attempts were wake runs at the three corners (`signoff sim signoff/biasgen.toml wake`, core
extracted). The third was a copy of the wake deck with the pdctl netlist edited by hand, with the
same models and extraction.

| Attempt | Wake at tt, slow_cold, fast_hot (ns) | Result |
|---|---|---|
| both assists, boost held high in power-down | 240.5, 293.3, 241.5 | met, but the power-down current rose from 29.5 to 41.4 nA at fast_hot, because the cut of the vcn pull-up leaked 7.5 nA into the vcn clamp |
| boost held low in power-down, the sense device's cut dropped | 240.6, 295.7, 243.0 | met, 36.1 nA, kept |
| a third assist of the same kind on vcp, and a fourth on vbp | 240.5, 295.0, 249.4 with vcp, 339.5, 366.1, 263.0 with both | no gain with vcp alone. With vbp as well the P-side feed of the class-AB stage arrived before the N-side feed, gn rose to 0.80 V, and the bench's 2 uA loop took 200 ns to pull it back |

The last current is now the class-AB stage at every corner (240.6, 295.7 and 243.0 ns). At
slow_cold it follows the unit source, which settles at 269 ns because vcp settles at 255 ns, and the
bench's loop then needs about 25 ns to rebalance the stage's gates. At tt and fast_hot the monitor
itself settles only at 217 and 229 ns, so the reference's own tail is the floor there, and at
fast_hot the sink and source dip back to -1.9 % at 275 ns as that tail and vbn settle. The cost is
9.0 uA of supply current at tt (91.9 to 100.9 uA), 6.6 nA of power-down current at fast_hot, and
0.1 degree of phase margin in the shift loop (57.9, 59.9 and 55.3 degrees). The other rows moved by
little (`signoff sim` of every bench at the three corners, and 20 samples of the function and
class-AB benches).

The margin at slow_cold was thin even for a wake from the operating point. Over 20 mismatch samples
there that wake was 288 to 309 ns (mean 297 ns, sigma 5.4 ns), with 6 samples over 300 ns (`signoff
sim signoff/biasgen.toml wake --corner slow_cold --samples 20`, before the bench's second wake was
added). Since the bench also wakes the macro after 2.5 us of power-down, the stretch row is missed
at slow_cold by 14 ns (see the next entry).

What bounds the wake, from the runs above:

- At tt and fast_hot the monitor, a plain copy of vpg, settles only at 217 to 229 ns, so nothing
  outside bmr and startup can bring the wake much below about 230 ns.
- At slow_cold the reference starts about 75 to 100 ns after enable and vbn is up some 40 ns later.
  Without an assist vabp then slews 0.82 V on its 8.1 uA feed into about 2.1 pF, about 210 ns, and
  the stage follows some 30 ns later, about 340 to 370 ns in all. The feed and the load are set by
  the class-AB ratio and the bench load, so abgen alone cannot do better without an assist.
- With the assists the stage follows the unit source at slow_cold, whose vcp settles at 255 ns, and
  the bench's loop then needs about 25 ns to rebalance the stage's gates. The next gain has to come
  from the P legs of casgen, a drawn cell, which set vcp and vbp. The P-side slew assists (see
  their entry below) took that gain.

## Re-enable with ntop left floating

The wake bench woke the macro once, from its operating point, where ntop sits at vss. A review of the
slew assists ran the function bench, which enables the macro again 2.5 us after power-down, and
read its second wake at slow_cold. In power-down ntop floated at 0.40 V, held by the follower's MIM
capacitors to the clamped vbn, so at the next enable the follower drove vbn to 0.38 to 0.42 V
against 0.31 V final. The sink current peaked at 2.5 times its final value without the assists and
3.9 times with them, and the vabp assist turned on a second time and pulled vabp 0.12 V past its
final value (the reviewer's runs of the function bench, core extracted). No row failed, because the
function row reads settled values and the wake bench never woke the macro a second time.

pdctl now clamps ntop to vss with en low, like the other lines, and the wake bench wakes the macro
a second time after 2.5 us of power-down and reports the slower of the two wakes. After the second
enable the sink peaks at 1.02, 1.09 and 1.02 times its final value at tt, slow_cold and fast_hot, and
the vabp assist no longer turns on again. The second wake is slower at tt and slow_cold, 260 and
314 ns against 241 and 296 ns for the first, because the loop capacitors no longer start charged
(`signoff sim signoff/biasgen.toml wake`, core extracted). The class-AB test stage still peaked at
1.9 and 1.7 times its quiescent current after the second enable at tt and slow_cold. We first put
that down to the bench's holding loop, but the cause was abgen's pmid node left floating above vdd
(see the entry on inner nodes in power-down).

## Inner nodes beyond the rails in power-down

The class-AB test stage peaked at 1.7 to 1.9 times its quiescent current after the second enable.
The cause was abgen's pmid node, which nothing drives with en low. When the clamps pulled vabp to
vdd they coupled pmid 0.1 to 0.2 V above the supply, where it stayed through the power-down. At the
next enable the vabp sense PMOS, whose gate is on pmid, stayed off, the vabp assist ran too long and
pulled vabp past its final value. casgen's pmid floated the same way.

A copy of the wake deck that saves every node, kept out of the project, listed each node that sat
beyond a rail at the end of a 2.5 us power-down (schematic, tt and slow_cold). Every node that no
switch defines at the enable edge now has a clamp of minimum length that en holds on: pmid in abgen
and casgen to vdd, and nmid and the feed mid-nodes (pfeedmid, pfeedmid1, pfeedmid2) to vss. After
the change the same scan finds only nodes that sit between an open cut and its device (the sources
of the PMOS cuts, the start-up pull-up and injector, the assist cuts and the enable buffer's
stacked pull-up), up to 0.29 V above vdd and 0.14 V below vss at slow_cold. Each of them is tied to
its rail by its own cut within a few ns of enable. The scan looked only for nodes beyond a rail.
Nodes behind the cut switches that sit between the rails are not clamped (casgen's follower drains
fdrain and bdrain, bmr's d2), and at the cold end they keep part of their charge through a
power-down of a few microseconds, so a wake that follows a short power-down can overshoot more and
take longer than the first one (see the entry on the crossings of the ranges). With the clamps and
the P-side assists below, power-down is 45.6 nA at fast_hot against 100 nA (`signoff sim
signoff/biasgen.toml powerdown --corner fast_hot --schematic`), and `make branches` lists each
device's share in the entry on the enable buffer.

With the clamps alone the stage peaked at 1.19 at tt and 1.29 at slow_cold after the second enable
(`signoff sim signoff/biasgen.toml wake --schematic`). The rest came from the P-side lines, see the
entry on the P-side slew assists.

## Start-up kick

At each enable the start-up kick node climbs on its weak pull-up until the sense device on vng
pulls it down, and vng rises slowly because it carries eleven unit gates. Meanwhile the injector,
0.5u/0.13u, pulled vpg far below its final value, and the monitor peaked at 4.6 times its final
current at slow_cold and 6.8 times at ss, -40 C, 1.32 V. The vcn assist takes its threshold from a
vpg copy, so the dip reached the delivered currents too. We bounded the kick at its cause with a
longer injector. The runs below are a copy of the wake deck with one enable from the power-down
operating point, kept out of the project (schematic, with the inner clamps but before the P-side
assists, so the source and stage peaks still carry the P-side problem). The wake is the last current within 2 %.

| Injector L | slow_cold: monitor, sink, source peak, wake (ns) | ss, -40 C, 1.32 V: monitor, sink, source peak, wake (ns) |
|---|---|---|
| 0.13 um | 4.60, 1.07, 1.13, 265 | 6.79, 1.27, 1.20, 216 |
| 1 um | 3.37, 1.05, 1.11, 283 | |
| 2 um | 2.35, 1.03, 1.10, 319 | 3.00, 1.05, 1.12, 271 |
| 4 um | 1.48, 1.02, 1.10, 369 | 1.87, 1.04, 1.11, 316 |

At fast_hot the reference starts without the kick and nothing moved. The injector is now 2 um long,
which takes the delivered peaks well inside the rows and costs about 50 ns at slow_cold, and the
P-side assists below win that back. A 4 um injector would cost another 50 ns for a smaller monitor
peak, which no delivered current needs. The monitor still peaks at 2.4 times its final current at
slow_cold and 2.7 times at ss, -40 C, 1.32 V, and the datasheet says so.

## P-side slew assists

vbp and vcp start to fall only once vbn and vcn are up, and each falls on the 10 uA of its own feed.
vbp runs ahead of vcp, so the vbp leg's top device works in triode behind a cascode that is not yet
on, vbp falls up to 15 mV past its final value, and the unit source overshot by 10 to 15 % at tt and
slow_cold. At slow_cold the class-AB test stage followed it, its N-side feed settled some 100 ns
before its P-side feed, and it peaked at 1.26 to 1.29.

| Attempt | Result (slow_cold) |
|---|---|
| PMOS follower pull-down on vcp, threshold a 28u/4u copy on vbn against a full-size copy of the vcp diode | source peak 1.03, but the sink rose to 1.13 and the stage stayed at 1.29 |
| the same on vcp and on vbp, each threshold a 7u/4u copy on vbn against a quarter-size copy of the line's own diode | sink 1.04, source 1.04, stage 1.00, wake 274 ns, kept |

Both runs are a copy of the wake deck with one enable (schematic, 2 um injector). Each assist is a
PMOS follower (2u/0.13u) from the line to a cut to vss. Its gate is pulled down by a 7u/4u NMOS on
vbn (0.7 of a quarter unit), and pulled up by a quarter-size copy of the line's own diode (0.75u/1u
for vcp, 5u/1u for the vbp leg's top), so the follower lets go once the line carries 0.7 of its
share. Since the threshold sits on vbn, the assist follows the N side as it comes up and never runs
ahead of the feeds, which was what broke the vbp assist tried earlier. In power-down the follower's
gate is held at vdd and its drain is cut, and the sense and threshold branches are cut too.

With the assists, the wake bench gives 258, 274 and 243 ns at tt, slow_cold and fast_hot, and the
peaks over final of the sink, source and stage are 1.035, 1.034 and 1.00 at tt, 1.036, 1.036 and
1.001 at slow_cold, and 1.036, 1.035 and 1.00 at fast_hot, the larger of two wakes (`signoff sim
signoff/biasgen.toml wake --schematic`). This was the recorded attempt on the P legs of casgen for
the stretch row, and it meets 300 ns at every corner on the schematic. The figures with every cell
extracted are in the datasheet.

## vabp assist with abgen extracted

With every cell extracted, the class-AB test stage peaked at 2.17 times its quiescent current at
slow_cold and 1.34 at tt on the first wake, against 1.00 on the schematic (`signoff run
signoff/biasgen.toml`). The spike lasted about 2 ns, some 25 ns after enable. The vabp pull-down
(1u/1u) took vabp from vdd to 0.38 V within 25 ns, about twice as fast as on the schematic, while
vabn and the stage's feeds were still off, so the stage's floating PMOS dumped gp into gn and both
output devices conducted at once. Wakes of the extracted netlists with the pull-down edited, kept
out of the project, gave a stage peak of 1.00 with a 2 um pull-down and 1.40 with the assist node
held low in power-down instead of high. The pull-down is now 1u/2u, and the stage peaks at 1.00 at
every corner with the wake at 290 ns at slow_cold.

## Planted clamp fault with pdctl drawn

Once pdctl was simulated from its layout, the planted fault clamp_gates_at_vdd was no longer
caught, because its patch changed only the schematic and the sign-off run simulated the unchanged
extraction. The patch now ties the two clamp gates to their own source stripes in `layout/pdctl.tcl`
as well, and the fault is built with the layouts. The slip matches in schematic and layout, so LVS
still passes in the fault's copy and only the power-down row sees it.

## Load record and missed rated-load rows

Once the rated-load rows were in `signoff/biasgen.toml`, `signoff sim` of the load bench exited 1 at
every point whose overshoot missed them, and the load record counted 42 of 48 points as failed runs
with no figures. The record now takes the figures of a run that exited 1 when it printed every
figure, and still fails a point that exited 1 with a figure missing, or exited with any other status.

## Several receivers on every line

The benches load each line with one unit receiver and 1 pF. The load bench puts `receivers` unit
receivers (a unit sink, a unit source and a class-AB stage each) and `cline` pF on every line, and
the row rated_load_* holds it to 1 us and 10 % at four receivers and 4 pF. With the repairs above it
wakes in 554, 613 and 515 ns at tt, slow_cold and fast_hot, but the sink peaks at 1.51, 2.00 and
1.33 times its final value and the source at 1.40, 1.50 and 1.26 (`signoff sim
signoff/biasgen.toml load --at receivers=4 --at cline=4 --schematic`). With every cell extracted the
sink peaks at 1.49, 1.86 and 1.31 and the source at 1.36, 1.53 and 1.25 (`signoff run
signoff/biasgen.toml`).

At slow_cold the sink peaks about 240 ns after enable. The receivers' cascode gates on vcn see
their sources fall as the sinks turn on, which drags vcn 30 to 50 mV low, the regenerating stack's
cascode then starves, ntop rises, and the follower drives vbn 11 to 35 mV past its final value. The
extra units on vbn hold that charge against a follower load of one unit. In weak inversion at
slow_cold 10 % of the sink current is only n UT ln 1.1, about 2.6 mV on vbn, so vbn must approach its
final value from below with almost no ringing. The attempts, each a wake of the load deck or of an
equal deck with explicit copies at four receivers and 4 pF (schematic, with the repairs above):

| Attempt | Result |
|---|---|
| vcn assist's follower and cut 4u instead of 1u and 2u, with the threshold at 0.85 instead of 0.7 of a unit | sink 2.02, no gain, because vcn's sag is not where the assist is weak |
| follower fed through a PMOS copy of vpg of 2, 3 or 4 units, to limit how fast vbn can run ahead | 2 units: sink 1.03, source 1.04 and wake 982 ns at slow_cold, 1.00 at tt and 1.05 at fast_hot, but with the benches' own load the sink never settled at slow_cold within the window. 3 units never settled, 4 units gave 1.09 with a 1202 ns wake |
| vcn diode fed by three unit copies of vpg, with the diode three times as wide, to hold vcn harder against the receivers | sink 2.07 at slow_cold and 1.56 at tt, no gain |
| follower load of 2 or 4 units in place of one, or one short diode (40u/1u, 40u/0.5u) | sink 1.70 and 1.30 at slow_cold with 2 and 4 units (1.08 at tt with 4), 1.84 and 1.98 with the short diodes. With 4 units the stage peaked at 1.25 at slow_cold with the benches' own load, over its row |

None of them was kept. What the attempts show is that vbn's loop must stay well damped with up to
eight more unit gates and 4 pF on vbn, while vcn sags as the receivers turn on, and a follower whose
load and feed are of the order of one reference current cannot do both. The cure was to take the
user's load out of the loop (next entry).

## The vbn loop kept off the line

The regenerating stack's loop used to close through the distributed vbn, so every receiver on vbn
sat inside it. At the rated load vbn rose slowly, the stack carried far less than its PMOS copy,
ntop wound up, and the follower then drove vbn past its final value. The loop now closes on an inner
node, vbnl, which carries only the macro's own gates: the stack's bottom, the loop follower and its
one-unit load, the two MIM capacitors, the P-feed bottoms, the P-side assist thresholds and abgen's
vbn input. A second follower, gated by ntop with its own cut and one-unit load, copies vbnl onto the
distributed vbn. Nothing that reads vbn sits inside a loop any more, and the loop's phase margin no
longer depends on the load (54.7 degrees at slow_cold with the benches' own load and with four
receivers and 4 pF, schematic).

The two followers' offset now sits between vbnl and every user's sink, and in weak inversion 1 mV
on vbn moves the sink by about 3.5 % at slow_cold. With 8u/2u followers a trial of this split gave a
sink sigma of 0.194 uA against 0.110 uA over ten seeds at slow_cold. The follower size trades
matching against the level shift that keeps the stack's cascode saturated (a wider follower has a
smaller VGS, so ntop sits lower and the delivered currents drift up against the monitor at
fast_hot) and against the wake, because both followers' gates sit on ntop. Each row is the pair at
that size, with every other device as kept (schematic, `signoff sim` of the wake bench at slow_cold
and the function bench at fast_hot):

| Followers | Gate area (um2) | Wake at slow_cold (ns) | Sink over monitor at fast_hot (%) |
|---|---|---|---|
| 8u/2u | 16 | 296 | +1.19 |
| 16u/4u | 64 | 312 | +1.24 |
| 12u/6u | 72 | 394 | +0.78 |
| 8u/8u | 64 | 482 | +0.22 |
| 16u/8u | 128 | 431 | +0.83 |
| 32u/2u, four fingers | 64 | 267 | +1.79 |
| 64u/2u, eight fingers | 128 | 268 | +2.03 |

The followers are 32u/2u in four fingers. With 8u/2u the wake was slow because ntop crept up on the
difference between its copy and the stack's current while vbnl, charged early by the follower, hung
on its own capacitance. The wider pair ends that tail. Over 20 fixed-seed samples the extreme
corners keep at least 0.45 uA inside the function rows (sink 7.81 to 13.37 uA, source 7.60 to 13.55
uA, `signoff sim signoff/biasgen.toml function --samples 20 --schematic`). One of the two MIM
capacitors alone gave a margin of 52 degrees but a sink peak of 1.86 at slow_cold, because vbnl
then ran ahead of ntop on the first large step, so both stay.

With every cell extracted, the first full run left the source's mean plus three sigma at 13.62 uA
at fast_hot, 0.38 uA from the limit, because the wider pair's smaller level shift puts the
delivered currents 2.0 % over the monitor there against 1.2 to 1.4 % before (the stack's cascode sits
nearer its knee). R1's ten segments went from 68 to 68.6 um, which moves every current down by
0.9 %, and the function rows now keep 0.62 and 0.51 uA at slow_cold and 0.64 and 0.52 uA at
fast_hot (sink and source). At the rated load the sink peaks at 1.026, 1.041 and 1.000 times its
final value at tt, slow_cold and fast_hot, the source at 1.002, 1.011 and 1.000, the stage at 1.000,
1.008 and 1.000, and the wake is 469, 665 and 372 ns (`signoff run signoff/biasgen.toml`, all cells
extracted). `make loads` now rates eight receivers and 4 pF on every line, and at 8 pF only the
wake at slow_cold passes 1 us. The supply current at tt went from 104.8 to 114.1 uA.

## Peaks at ss, -40 C, 1.32 V

With the loop split, the source peaked at 1.19 times its final value on the first wake at ss,
-40 C and 1.32 V and at 1.29 on the second (sink 1.02, stage 1.00, schematic). The start-up kick is strong there: the kick node climbs faster on its pull-up
at the higher supply and reaches 1.13 V, vpg is pulled 80 mV under its final value, and the monitor
peaks at 3.2 times its final current. vbnl arrives early and high, the vbp assist's threshold (0.7
of a quarter unit on vbnl) keeps the assist on while vcp is still 0.1 V high, and vbp is pulled 25
mV past its final value. Each attempt is a wake at slow_cold with the supply at 1.14 and 1.32 V
(schematic):

| Attempt | Source peak at 1.32 V | Wake at 1.14 V (ns) |
|---|---|---|
| injector 3 um long instead of 2 um | 1.13 | 299 (tt 283) |
| injector 4 um long | 1.01 | 326 (tt 304) |
| start-up sense 20u/4u instead of 10u/4u, so the kick is released earlier | 1.17 | 309 |
| the same with a 3 um injector | 1.04 | 340 |
| vbp assist off | 1.01, stage 1.46 | 274, stage 1.36 |
| vbp pull-down 1u instead of 2u | 1.11 | 267 |
| vbp threshold 0.5 of a quarter unit | 1.09 | 268 |
| vbp threshold 0.4 of a quarter unit | 1.02 | 268, kept |
| vbp threshold 0.3 of a quarter unit | 1.02, stage 1.11 | 268 |

A weaker kick costs the stretch row at slow_cold and tt, because the reference then starts later.
The vbp assist now lets go at 0.4 of the line's share instead of 0.7, which also leaves it further
from the settled point under mismatch.

With casgen drawn and extracted, two more cases showed up that the schematic had hidden. The wake
at tt was 300.6 ns, with every delivered current trailing the monitor's own slow tail (the monitor
settles at 275 ns at tt), and the class-AB stage peaked at 1.27 times its quiescent current on the
second wake at ss, -40 C and 1.32 V (1.11 at slow_cold). The stage's peak comes from the vabp
assist. Its gate is held high in power-down so that the pull-down starts at once, and within 20 ns
of enable it takes vabp down to the point where the leg first conducts (0.65 V), while vabn, a plain
vpg copy, is still low. In the bench's test stage the floating PMOS then opens ahead of the floating
NMOS, the stage sits at about half its current for 60 ns, and it overshoots as vabn and the feeds
arrive. Each attempt below is a copy of the extracted wake deck with the netlist edited, at tt,
slow_cold and slow_cold with the supply at 1.32 V (wake in ns, then the stage peak at slow_cold and
at 1.32 V):

| Attempt | Wake at tt, slow_cold (ns) | Stage peak at slow_cold, at 1.32 V |
|---|---|---|
| as drawn | 300.6, 296.7 | 1.11, 1.27 |
| vcn assist off | 318, 287 | 1.04, 1.22 |
| pull-down limited by an NMOS on vbnl, 10u/1u | 290, 354 | 1.00, 1.01 |
| the same, 20u/1u | 297, 318 | 1.09, 1.11 |
| the same, 40u/1u | 303, 304 | 1.25, 1.31 |
| start-up pull-up 10 um long instead of 20 um | 200, 215 | 1.30, 1.56 |
| pull-up 5 um long | 146, 199 (sink 1.18 at tt) | 1.44, 1.89 |
| pull-up 10 um and injector 3 um | 232, 252 | 1.21, 1.33 |
| pull-up 10 um and the vbnl limit 10u/1u | 201, 288 | 1.07, 1.21 |
| pull-up 14 um and the vbnl limit 10u/1u | 240, 315 | 1.04, 1.08 |
| pull-down limited by a mirror of the vabn leg's output-side diode, 4u/1u | 296, 319 | 1.09, 1.08 |
| the mirror 8u/1u | 300, 310 | 1.22, 1.22 |
| pull-up 10 um and the mirror 4u/1u | 177, 251 | 1.15, 1.22 |
| pull-up 10 um and the mirror 3u/1u | 185, 256 | 1.12, 1.21 |
| pull-up 10 um and the mirror 2u/1u | 194, 279 | 1.08, 1.20 |
| pull-up 12 um and the mirror 4u/1u | 213, 265 | 1.14, 1.15 |
| pull-up 12 um and the mirror 3u/1u | 211, 270 | 1.10, 1.14 |

A limit on vbnl ties vabp to the N side in general, while a mirror of the vabn leg ties it to the
very line it must not run ahead of, and that needs the smaller device. The mirror alone slows vabp
at slow_cold, and a pull-up that starts the kick sooner wins the time back at every corner.

The 12 um pull-up with the 3u/1u mirror met every row, but `make crossings` then found ss, -40 C,
1.32 V with typical rsil (about 7 % more current than the row's worst-case rsil) over the peak
limits on the second wake: sink 1.095, source 1.112 and stage 1.243. The kick there drove ntop and
vbnl 7 to 10 mV past their final values, and vcn and the P-side feeds followed. The pull-up length
and the mirror were then swept together on copies of the extracted decks (wake in ns, stage peak):

| Pull-up, mirror | tt | slow_cold | slow_cold at 1.32 V | ss, -40 C, 1.32 V, typical rsil |
|---|---|---|---|---|
| 12 um, 3u/1u | 210 | 272, 1.11 | 1.15 | sink 1.095, source 1.112, stage 1.243 |
| 14 um, 3u/1u | 233 | | | 1.026, 1.046, 1.186 |
| 14 um, 4u/1u | | 280, 1.13 | | 1.026, 1.048, 1.203 |
| 14 um, 5u/1u | | 278, 1.17 | | 1.027, 1.050, 1.216 |
| 15 um, 3u/1u | 243 | 293, 1.09 | 1.06 | 1.011, 1.022, 1.155 |
| 15 um, 4u/1u | 252 | 287, 1.13 | 1.11 | 1.013, 1.024, 1.169, kept |
| 15 um, 5u/1u | | 285, 1.16 | | 1.016, 1.025, 1.180 |
| 16 um, 3u/1u | 254 | 300, 1.08 | 1.06 | 1.009, 1.010, 1.124 |
| 20 um, 3u/1u | 292 | | | 1.004, 1.005, 1.015 |

The pull-up is 15 um long and the mirror a full copy of the output-side diode (4u/1u), which keeps
13 ns of the stretch row at slow_cold and every peak inside its limit at the crossing. The pull-up
carries about a third more current than at 20 um once the reference runs, still well under 1 uA.
The monitor, which copies vpg directly, now peaks at up to 2.6 times its final current at slow_cold
and 3.5 times at 1.32 V.

## P-side assists at the enable edge

The vcp and vbp assists' threshold devices sat behind a cut at their drains. In power-down the
follower's gate was held at vdd while the node between the cut and the threshold device leaked to
vss, and at enable the two shared their charge. The gates fell 0.47 to 0.68 V within a few ns of
enable, with vbn still at vss, so both assists pulled on their lines before the N side was up
(slow_cold, schematic, a probe of the wake deck). The cut now sits at the threshold device's source,
so nothing but the threshold device's own channel touches the gate. The wake bench prints each
gate's fall in the first 20 ns after enable: 0.1 mV after 2.5 us of power-down and 49 to 54 mV on
the wake from the operating point, where the source node starts near vdd by leakage (slow_cold,
schematic). A 54 mV fall leaves the PMOS follower off. With every cell extracted the falls were 35
to 62 mV at tt and slow_cold from the operating point and under 2 mV after power-down, and with the
whole macro extracted they are 34 to 62 mV and under 2 mV. At fast_hot they are 212 to 445 mV
(whole macro extracted), because there the reference needs
no kick and vbnl reaches 0.09 V within 10 ns of enable, so the gates start to fall some 8 ns after
the edge, as the threshold devices on vbnl turn on. That is the assists following the N side, as
designed, not the charge sharing at the edge.

## Reference pair in moderate inversion

With I = UT ln(K) / R the first resistor (250 um of rsil with K = 4) gave about 24 uA. The pair runs
in moderate inversion, so the drop across R is well above UT ln K. The loop bench prints it at its
operating point: V(R)/UT is 3.59 at tt against ln 10 = 2.30 (schematic, `signoff sim signoff/biasgen.toml
loop --corner tt`). R was therefore sized by sweeping it in simulation. K = 4 sat too close to both
ends of the reference row (7.8 uA at slow_cold, 13.5 uA at fast_hot, schematic block runs), and the
fast_hot to tt ratio falls only slowly with K (1.30 at K = 4, 1.27 at K = 10), so K = 10 was taken.

## Reference centred for mismatch at both corners

With the delivered currents 10 % above the monitor at fast_hot, R had first been lengthened from 690
to 715 um to pull the fast_hot function figure under 14 uA. After the level shift the excess was gone,
so R was shortened again to centre the mean plus and minus three sigma between 7 and 14 uA at both
extreme corners. It is ten series rsil segments of 0.5 um by 68 um, which the layout folds into equal
strips. With 69 um segments the source current kept 0.30 uA at slow_cold against 0.60 uA at fast_hot,
and 68 um evened them out. The line buffer's wider follower pair later moved the currents up at
fast_hot, and the segments are now 68.6 um (see the entry on the vbn loop).

The margins from 20 fixed-seed samples (`signoff run signoff/biasgen.toml`, core extracted, pdctl and
abgen schematic) are:

| Figure | slow_cold, mean - 3 sigma | fast_hot, mean + 3 sigma |
|---|---|---|
| reference (uA) | 7.90 | 13.16 |
| function, sink (uA) | 7.67 | 13.48 |
| function, source (uA) | 7.43 | 13.63 |
| class-AB quiescent ratio | 0.788 | 1.170 |

The source current is the tighter line, with 0.43 uA left at slow_cold and 0.37 uA at fast_hot.

## Crossings of the ranges

The corners of the specification pair the slow process with the cold end and the low supply, and the
fast process with the hot end and the high supply. `make crossings` runs each block's shortest bench
once at the crossings of those ranges. The table is from its last run, on the whole macro's
extracted layout (the top cell's flat extraction) with the standby decode and stby tied low. Every bench worked at every crossing. The peaks
are the larger of the two wakes, each over its final value:

| Corner | iref (uA) | loop PM (deg), crossover (MHz) | startup (ns) | sink, source (uA) | from monitor (%) | wake (ns) | sink, source, stage, monitor peak | power-down (nA) | compliance sink, source (%) | Rout (MOhm) | class-AB ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 9.99 | 53.1, 4.16 | 505 | 10.07, 10.08 | +0.9, +0.9 | 256 | 1.00, 1.00, 1.00, 1.36 | 0.9 | 0.70, 0.58 | 6.91 | 0.990 |
| ss, -40 C, 1.14 V, best-case rsil | 11.41 | 52.7, 5.66 | 506 | 11.29, 11.26 | -1.1, -1.3 | 260 | 1.00, 1.00, 1.05, 1.81 | 0.4 | 0.56, 0.42 | 6.67 | 0.841 |
| ff, 85 C, 1.14 V, worst-case rsil | 8.77 | 53.9, 3.12 | 429 | 8.93, 8.94 | +1.8, +2.0 | 304 | 1.00, 1.00, 1.00, 1.00 | 42.0 | 0.92, 0.76 | 7.30 | 1.077 |
| ss, -40 C, 1.32 V | 10.09 | 52.4, 5.35 | 560 | 10.10, 10.09 | +0.1, +0.0 | 236 | 1.01, 1.01, 1.12, 2.90 | 0.5 | 0.71, 0.42 | 7.17 | 0.945 |
| sf, 27 C, 1.2 V | 9.97 | 53.3, 4.14 | 494 | 10.03, 10.03 | +0.6, +0.6 | 247 | 1.00, 1.00, 1.00, 1.49 | 1.5 | 0.71, 0.56 | 6.87 | 0.975 |
| fs, 27 C, 1.2 V | 9.99 | 52.9, 4.18 | 515 | 10.11, 10.11 | +1.2, +1.2 | 271 | 1.00, 1.00, 1.00, 1.12 | 1.0 | 0.70, 0.59 | 6.95 | 1.005 |

At these six crossings every peak is inside the limits of the peak rows, and ss, -40 C, 1.32 V with
worst-case rsil is a row of its own (slow_cold with the supply at 1.32 V). With typical rsil there the first cut of the
line buffer, with a 12 um pull-up and a 3u/1u limit, peaked at 1.095, 1.112 and 1.243 on the second
wake, which set the pull-up and the limit as they are (see the entry on the peaks at 1.32 V). At ff,
85 C and 1.14 V with worst-case rsil the wake is 304 ns, over the 300 ns of the stretch row, which
no locked corner judges there. It was 305 ns on the whole macro before the standby decode, 307 ns
with every cell extracted and estimated wire loads
between them, 320 ns before the line buffer, and 310 ns on the schematic. The class-AB stage and vcn
settle last at that crossing, on the smallest current of the ranges (8.8 uA). The mismatch at the
extreme corners is kept as rows of the project's own configuration (see the entry on centring R
above).

`make crossings` runs no typical or fast devices at -40 C and no slow or typical devices at 85 C,
and its wake bench wakes only from the operating point and after 2.5 us of power-down. Wakes of
the whole macro extracted run outside the project's benches at more crossings, and after shorter
power-downs, show what the table does not. The wake takes longer at 85 C, except with fast devices
at 1.32 V, and with slow devices at 1.14 V and 27 C, and misses the 300 ns of the stretch row there
while it stays within 1 us. At -40 C with fast devices, and with typical devices at 1.32 V, the
sink and source overshoot well beyond 1.10 times their final values and the class-AB stage can pass
1.20, most on a wake after a short power-down, when the nodes behind the cut switches still hold
part of their charge (see the entry on inner nodes beyond the rails in power-down). With fast
devices at 1.32 V the sink passes 1.10 slightly at 27 C too. The circuit is unchanged for these
crossings, since the peak limits are the project's own and no row judges them there; the datasheet
states the peak figures, the load rating and the wake figures for the corners run only.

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

The startup bench cannot judge it, though. A power-on starts every node at 0 V, so vpg starts low,
the mirror is fully on, and the reference comes up from above without any kick. With the injector's
drain left open in the layout the startup figure moved only from 470 to 627 ns at slow_cold and not
at all at tt and fast_hot. After power-down the clamps hold vpg at vdd and vng at vss, which is the
reference's zero-current state, and there the missing kick shows. Wake at slow_cold took 1301 ns
against 372 ns (a copy with the fault planted and the single-finger NMOS unit of that time, `signoff
sim` of the startup and wake benches, core extracted), and with the four-finger unit the sink current
has not settled 2.5 us after enable, so the bench prints no figure (the fault run of `signoff run
signoff/biasgen.toml`). The planted fault startup_injector_open is therefore judged by
the wake row.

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
en low, from `make branches` on the schematic with the benches' own loads, is below. It includes the
inner clamps, the 2 um start-up injector and the P-side slew assists. Devices in series in one branch show the same
current. The largest branches are the clamps, which draw their lines' leakage, and the cuts that stop
it.

```
power-down current at fast_hot (ff, 85 C, 1.32 V, bcs), en low, after 20 us
cell        device      current (nA)
pdctl       xm12                6.97
pdctl       xm1                 5.60
pdctl       xm9                 5.19
abgen       xm29                4.36
bmr         xms2                4.29
abgen       xm15                4.23
abgen       xm16                4.23
pdctl       xm7                 3.99
pdctl       xm11                3.79
pdctl       xm10                3.75
pdctl       xm4                 3.18
pdctl       xm6                 2.61
casgen      xm9                 2.48
casgen      xm8                 2.47
pdctl       xm8                 2.19
pdctl       xm20                2.12
pdctl       xm5                 2.12
pdctl       xm13                2.04
pdctl       xm3                 2.04
casgen      xm23                2.00
casgen      xm22                2.00
pdctl       xm2                 1.87
casgen      xm17                1.86
casgen      xm12                1.86
casgen      xm18                1.86
casgen      xm13                1.86
casgen      xm36                1.84
casgen      xm29                1.84
pdctl       xm18                1.84
casgen      xm28                1.83
casgen      xm35                1.83
casgen      xm37                1.83
casgen      xm30                1.83
pdctl       xm19                1.83
abgen       xm26                1.78
casgen      xm33                1.78
casgen      xm26                1.78
casgen      xm34                1.78
casgen      xm27                1.78
abgen       xm27                1.76
bmr         xm4                 1.64
abgen       xm2                 1.64
casgen      xm5                 1.64
casgen      xm2                 1.64
bmr         xms4                1.64
abgen       xm1                 1.64
casgen      xm4                 1.64
casgen      xm1                 1.64
bmr         xm5                 1.64
bmr         xms5                1.63
abgen       xm21                1.44
pdctl       xm16                1.20
abgen       xm19                0.93
abgen       xm18                0.93
pdctl       xm15                0.81
pdctl       xm14                0.81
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
startup     xm5                 0.24
startup     xm6                 0.24
abgen       xm28                0.18
casgen      xm21                0.16
supply                         47.44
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
when none are given, and the cells give none. For a 40u/4u ng=4 NMOS unit ngspice reports as =
10.6 pm2, ad = 7.6 pm2, ps = 62.1 um and pd = 41.5 um, and for a 20u/1u ng=2 PMOS unit as = 6.8 pm2,
ad = 3.8 pm2 (an operating point with `show`, outside signoff).

## Compliance deck lost its sweep limit

The compliance deck first read vdd into a vector after its operating point and used it as the end of
both DC sweeps. The first sweep makes a new plot, where that vector no longer exists, so the second
sweep stopped with a syntax error. The limit is now kept in a control variable (`set`), which
survives a change of plot.

## Enable edge in the function and power-down windows

With bmr extracted, the function bench printed nothing at fast_hot. The monitor current was flat at
12.58 uA over each enabled window but rose by 1.5 % in the last sample, where en had already started
to fall and its edge coupled into the monitor through the wiring capacitance, so the flatness test of
the window failed (`signoff sim signoff/biasgen.toml function --corner fast_hot`). With the whole core
extracted the power-down bench failed the same way at fast_hot, and the planted clamp fault then
counted as catching nothing, since the row failed without it (`signoff run signoff/biasgen.toml`).
Both enabled windows now end at the last sample where en is still at 99 % of vdd, and tests with a
3 % kick on the falling edge keep this.

## Bench loop ringing in power-down

The power-down supply current at fast_hot swung by about 0.8 uA either way at 28 MHz, before enable
and again from about 1 us after the fall, and the 28.0 nA of the row was the mean of that ringing
over the window (`signoff run signoff/biasgen.toml`, core extracted). The cause was the bench's own
ideal loop around the class-AB test stage. Its linear range was only 2 mV either side of vdd/2, so
with the stage unbiased and its gain very high the loop acted as a relay, and the stage's floating
gates coupled the ringing onto vabn and vabp and through their clamps into the macro's supply.

We first turned the loop off while en was low, as a first stage biased from the macro would be. That
stopped the ringing, but at 85 C leakage then pulled gp down to 0.35 to 0.50 V with only the 1 GOhm
bleed to hold it, and after enable the loop needed about 1.4 us to slew it back at its 2 uA limit.
The wake bench then measured the loop instead of the macro, 1511 ns at fast_hot against the 1000 ns
of the row (found by the review of the changes after the first cut, `signoff sim signoff/biasgen.toml
wake --corner fast_hot`). That version was dropped.

The loop now stays on with its transconductance lowered from 1 mS to 50 uS, so that its linear range
is 40 mV either side. The ringing is gone, the power-down current is 29.7 nA flat both before enable
and at the end of the window, wake is 298, 360 and 176 ns at tt, slow_cold and fast_hot (with the
single-finger NMOS unit of that time), and the
class-AB ratios did not move (`signoff sim` of the powerdown, wake and classab benches, core
extracted).

## Model bench and records

The first model deck compared the model at an operating point, with en low as the pwl source starts,
so every model current was zero and the agreement came out at 100 % (`signoff sim
signoff/biasgen.toml model --corner tt`). The model now runs through the same enable transient as
the transistors, and its currents are read by the same measurement. The first `make records` failed
on every deck, because the script named each deck by a path relative to the project while ngspice
ran in the deck's own folder. The decks are now named by their absolute path.

## Layout

The drawn cells met these failures on the way to a clean DRC, LVS and extraction:

| Cell | Failure | Cause | Fix |
|---|---|---|---|
| bmr | LVS found open gates on the long units | the generator's `botc 0` moved the gate contacts off the lower pad | both gate contacts kept, lower pads extended on Metal2 |
| bmr | Metal2 minimum area on the resistor ends | rsil with `vias 1` draws 0.104 um2 Metal2 pads | `vias 0`, with Via1 and Metal2 drawn in the script |
| bmr | EXTB.c, 0.23 um against 0.31 um | the rsil block layer sat too close to the neighbouring active | `res_diff_spacing 0.6` and `end_spacing 0.6` on the resistor |
| casgen | sink output resistance 6.0 to 7.1 MOhm extracted against 9.3 MOhm on the schematic, and the unit sink at 13.6 uA against 10.0 uA at tt | each 40u/4u unit was first drawn as two 20 um fingers, which LVS merges but the extracted netlist simulates as two 20u/4u devices, and the model does not scale those like one 40u/4u (a small deck gave 10.0 against 13.6 uA at the same bias) | every unit was then drawn as one 40 um finger, as on the schematic, with its own guard ring along both sides for LU.b, and is now four 10 um fingers on both (see the next entry) |
| casgen | port labels moved from Metal3 to Via2 | the labels sat on a via | each port is labelled on a bare stretch of Metal3 |
| abgen | LVS joined vabn and pmid | the Metal3 piece that lifts the pmid clamp's drain to its Via3 reached the vabn track | the vabn track moved 0.3 um up |
| abgen | LVS split vabp in two | the Metal3 jog from the floating-side gate track to the drain track sat 0.5 um left of where the drain track began | the drain track starts at the first gate |
| abgen | M2.d on the assist's 0.5 um gate pads, in a copy built without the fix | the generator draws 0.28 by 0.29 um Metal2 pads there, under the 0.144 um2 minimum | both pads grown outwards over the ring |
| casgen | LVS split the vcp assist's threshold node, and pfeed1 and pfeed2 followed | the Metal2 bar from the cut to the threshold device was drawn at the tall device's middle, above the short cut's stripe | the bar is drawn at the middle of the short cut |
| casgen | M2.d at the inner clamps' gate pads, and M2.d and M3.d on the 0.75 um vcp sense stripes | Via2 on a bare 0.13 um gate pad, and 0.138 um2 stripes | Metal2 stubs on both pads of every clamp, stripes widened by 0.3 um |
| casgen | M4.b, 0.08 um | the assist NMOS row started 1.53 um left of its column, so two Metal4 risers landed side by side | the row moved to its column |
| casgen | M3.b, 0.15 um, beside the vcp assist's threshold device | with the cut moved to the threshold source, M27 took the place of M26, and its assist stripe, lifted on Metal3 from 0.62 um above the ring, came within 0.15 um of the vbnl track on the threshold gate pads | the track steps down 0.31 um at M27's gate and runs on to its riser below the stripe |
| casgen | M3.b notches at that step | the step was first a 0.2 um wire whose ends passed the track ends by 0.15 um | one 0.3 um piece that lines up with the ends of both tracks |
| startup | LVS put the gate of M4 on kick and left it off the off port, once M2 was 12 um long | the riser to the gate of M4 started on the gate contacts of M2, which no longer reached over M4, and crossed the kick wire from the source of M2 | M4 moved to the end of the PMOS row above M3, with its ring tied to vss through the M3 ring below and the kick from M2 run under M4 to the spine. The cell went from 277.9 um2 at L = 20 um to 226.2 um2 |
| startup | M2.b, 0.175 um, at M4 | the off wire ran at the gate height of M2 past the source and drain pads of M4 | the wire rises to the gate height of M4 over the gate contacts of M2 |
| startup | LVS found a device that reached vss only through the substrate, once M2 was 15 um long | M4 moved 3 um right with M2's end, past the right side of the M3 ring, so the Metal1 strip from its ring came down beside that ring | the strip stops at the ring's contact line and jogs left onto the ring, which keeps M4 at the end of the PMOS row (257.9 um2) |
| biasgen | LVS split vpg in four | the Metal5 drop from casgen's vpg and pdctl's riser landed on bmr's vpg net 1.6 um off its Metal3, which is a single line at y = 53.2 um in bmr, not the 53 to 57 um block that its bounding box suggests | every landing point was checked against the cell's own metal with its clearance, and the two landings moved onto the line |
| biasgen | LVS split vng | bmr's vng drop came down at x = 82.5 um and startup's vng pad sat at 82.8 um, 0.01 um apart | both at 82.8 um |
| biasgen | V1.c and V1.c1 (118 and 236 places) | the first vss taps into bmr put rows of Via1 on the 0.2 um Metal1 ties of its dummy gates, which leave 0.005 um of enclosure | the taps moved to a row just outside bmr's substrate ring along the NMOS array |
| biasgen | M1.e (28 places) | the ring, widened outwards along its whole length for those cuts, became a wide line 0.185 um from the gate pads inside it, where a wide line needs 0.22 um | the row stands 0.42 um off the ring, joined to it by 0.3 um bridges every 4.6 um |
| biasgen | M2.b, 0.065 um | the row's Metal2 started beside a Metal2 stub at bmr's lower left corner | the row starts 1 um further in |
| biasgen | M1.b (9 places) | the Metal1 leads to pdctl's vdd and vss ran 0.3 um into the cell, past its ring, and made notches with the gate pads there | the leads end on the ring |
| all | the layout-rule rows gave no value | signoff takes a command bench's figures only from a run that reads the simulated netlist | `scripts/layout_rules.py --netlist` checks that the netlist holds the cell's own subcircuit |

A single 40 um finger with ties only at its ends leaves its middle 20.21 um from a tie, over the
20 um of LU.b, so every long unit has its own guard ring. With the units now four 10 um fingers the
largest distance to a tie is 5.45 um in bmr, casgen and abgen and 2.56 um in startup and pdctl
(`scripts/layout_rules.py`, each cell's `signoff run`). pdctl passed DRC, LVS and extraction at its
first run.

In casgen the offset between the loop follower M9 and the vbn buffer M39, and between their loads M10
and M40, appears directly between vbnl and the user's vbn. M9 and M39 are therefore drawn as one row
right of the MIM, each split into two halves of two 8 um fingers in the order M9 M39 M39 M9, all in
the same orientation, with a one-finger dummy at each end. M10 and M40 are neighbouring units in the
NMOS row, both diodes drawn alike in Metal1, and each source of the pair drops to its own load's drain
track. The added unit made the cell 7769 um2, with the largest distance to a tie still 5.45 um and
the sink output resistance at 6.87, 8.24 and 6.12 MOhm at tt, slow_cold and fast_hot
(`signoff run signoff/casgen.toml`).

## Top cell

The top cell (`layout/biasgen.tcl`) places the five drawn cells and wires them with explicit
segments, which met the layout failures in the table above. Three more failures came from
simulating the whole macro from its flat extraction.

The wake and load benches probe the vcp and vbp assists' gates. signoff turns the deck's
`v(xdut.xcascode.vcp_assist)` into the flat name `xcascode_vcp_assist`, so the waveform column
changed its name and the wake script found no assist column. The script now takes either name.
Under the planted injector fault, though, the layout no longer matches its schematic, the inner
nets keep Magic's own names, ngspice found no such vector, and the fault was reported as an error
instead of a catch. The top cell now labels both gates with their flat names, so a probe finds
them in any layout.

The loop bench repeated the top level from the leaf cells with the mirror gate and the follower gate
apart, so it would have missed the wiring between cells. It is now a command bench that copies the
simulated netlist of the top cell and moves the gates of the devices that close each loop: the PMOS
with its gate on vpg and its drain on vng, and the NMOS with its gate on ntop and a channel terminal
on vbnl. In the flat extraction these are two fingers and four fingers. The figures at tt moved
from 52.8 to 53.1 degrees (`signoff sim signoff/biasgen.toml loop`, whole macro extracted).

The first estimate of the supply drop ran the specification's 200 uA through every part of the path
between any two taps, the stacks of cuts included, and gave 19.6 mV. It was set by startup's taps,
one cut on each level (86 ohm at the kit's high-end cut resistance of 20 ohm a cut), although
startup holds no mirror and draws under 1 uA. The figure now counts only the TopMetal1 strap
between the farthest taps of two cells that hold mirrors (bmr, casgen and abgen), and each such
cell's stacks are printed beside it. The taps grew too. bmr's PMOS ring comes out into the empty
strip on Metal1 under an 84-cut array (1.1 ohm, from three single stacks that would have been 28
ohm), and casgen's vdd is taken by four rows of cuts along its own vdd line under a TopMetal1 foot,
where a pad at the cell's edge needed a 9 um Metal3 lead (1.5 ohm in parallel, from 6.3 ohm). The
vss strap first ran round the macro's edge with a 2.5 um bar along casgen, 0.38 mV at 200 uA. A
middle leg between bmr and abgen and a 16.5 um bar over casgen's upper edge and the channel bring it
to 77 uV (`python3 scripts/strap_drop.py build/layout/biasgen.gds`).

The LEF was meant to obstruct TopMetal2 too, which the macro does not draw. An obstruction painted
over the whole top cell (Magic's `obsm7`) did not reach the LEF, because `lef write -hide` writes
obstructions only for the layers that the cell draws. The painted obstruction was taken out again,
and the datasheet asks a top level that runs TopMetal2 over the macro to block it there.

The xschem symbol's test found that the kit's xschemrc stops with a Tcl error when the caller's
environment sets PDK to another kit, as this machine's does, because it then sources that kit's
files. The netlists still came out, since the library path is set before that line. The Makefile's
netlist rule and the test now run xschem with PDK=ihp-sg13g2.

## Loop gain scattered by the sparse solver

With every cell extracted, the loop bench printed a reference loop gain of 4.18 at fast_hot against
0.37 at tt, and 1.8 to 3.6 after small edits that had nothing to do with the reference. The sweep
scattered between 0.1 and 4 from 2 to 25 kHz, while a linear sweep from 7.0 to 7.2 kHz in the same
run gave a smooth 0.3715 (a copy of the loop deck, `signoff sim` at fast_hot, every cell extracted).
The matrix with the loop break's 1 MH and 1 F spans many decades, and ngspice's sparse solver kept a
poor pivot between frequencies. The deck now sets `pivrel=0.1`, and the gain is 0.371, 0.378 and
0.372 at tt, slow_cold and fast_hot, with the phase margins unchanged. KLU gave the same figures.

## Load bench

The load bench folds the extra receivers into `m` on the kit's devices. With one receiver that
would be `m = 0`, and the kit's MOS wrapper and MIM capacitor each leave an inner node floating
there, so the matrix went singular and the operating point silently fell back to a transient one.
The extra receivers and capacitors now sit in `.if` blocks that only more than one receiver or pF
opens. The bank's holding loops first read `{receivers-1}*loop_limit*...` inside a B-source, which
ngspice expands to `(receivers) - 1*loop_limit*...`, about 4 A of loop current, and the extra stages'
gates sat at 23 V in the operating point. Those expressions now use plain parentheses.

## NMOS unit outside the model's width range

The review of the changes after the first cut found that the 40u/4u NMOS unit was simulated as one
40 um finger, while the kit's LV MOS model covers 0.15 to 10 um per finger. At L = 4 um and VGS =
0.25 V the model gives 0.355 uA per um of width at 10 um but 0.61 uA per um at 40 um, and the two
20 um fingers of the first casgen drawing had met the same effect (see the table above). Every NMOS
unit is now W=40u L=4u ng=4 on the schematics and the bench loads, and is drawn as four 10 um fingers
with sources on the outer and middle stripes. bmr is a 3 by 5 common-centroid array with M1 at the
centre, the ten M2 units around it and a dummy at each corner. casgen keeps its row of units and has
the MIM pair above it. The currents moved by 1 % or less, the sink output resistance fell to 6.95,
8.36 and 6.18 MOhm at tt, slow_cold and fast_hot (casgen extracted, `signoff run
signoff/casgen.toml`), and the cells grew to 7302 um2 (bmr) and 6995 um2 (casgen). The wake at
fast_hot grew from 176 to 302 ns (`signoff sim signoff/biasgen.toml wake`), with the delivered
source current now last there. The same run on the schematics alone gives 177 against 304 ns, so the
change comes from the model of the unit and not from the layout.

## Step bound of the steady-state benches

The function, enabled and class-AB benches ran `tran 1n` with no bound of their own, so ngspice kept
its step at 1 ns over the whole run, although every figure of these benches is a level read over the
last fifth of a window. We first raised the bound to 1 us. Between the edges the step then grew to
the bound, and the last fifth of the function bench's final power-down window, 0.5 us long, held
fewer than two samples, so measure.py stopped without a figure (a rerun of the slow_cold run folder
of `signoff sim signoff/biasgen.toml function`, all cells extracted). The bound is now 20 ns, which
keeps at least 20 points in the last fifth of every window, and each enabled window is 2 us long. The
enable corners are breakpoints, so ngspice still steps through each edge in about 0.2 ns. The figures
at tt, slow_cold and fast_hot, for three slow_cold mismatch samples and at the six crossings agree
with the 1 ns runs to within one unit in the last of the six digits that measure.py prints (`signoff
sim` of the function, reference, supply and classab benches, all cells extracted).

## Standby mode

A second static input, stby, keeps the reference running while the lines are parked at their off
rails, so that a duty-cycled amplifier can wake without waiting for the reference to start. The
pin comes after iref.

| en | stby | Mode |
|---|---|---|
| low | either | power-down, as before |
| high | high | standby: reference and start-up live, every line driver cut, vbn, vcn and vabn at vss, vbp, vcp and vabp at vdd, iref off |
| high | low | running |

### The plan that went to review

The first plan held the vbnl loop live in standby with one leg current. The stack's PMOS copy
stayed on, an NMOS switch on lon sat between ntop and the stack, and two series NMOS switches (gates
on and loff) joined the loop follower's drain to ntop, so that the follower became a diode from ntop
to vbnl with its unit load carrying the copy's current. A quarter-size leg gave an inner vcnl that
ran in both modes for the stack's cascode and the P feeds' cascodes, while the vcn line kept its own
diode leg, cut in standby. pdctl's NOR of off and stby gave the line enable lon and an inverter
loff, and every line driver, line clamp and slew assist moved to them. The estimate was 33 uA in
standby at tt. A schematic trial at tt with ideal lon and loff gave 33.1 uA, a wake from standby of
186 ns with the class-AB stage last, and a source peak of 1.40, because the vbp assist fired at once
on the live vbnl.

The review of this plan (findings J1 to J6 in the design review) showed that vcnl broke the
ordinary wake's peak rows, that the wake from standby stayed over 150 ns at every corner (162, 167
and 252 ns at tt, fast_hot and slow_cold even with vcnl taken off the P feeds) and that the live
vbnl fired the P-side assists at full strength on every release (source peak 1.37 at fast_hot).

### The plan as built

Standby cuts the whole generator and keeps only the reference and the start-up cell running. casgen
and abgen take lon and loff on the pins where they took on and off, so neither cell changes, and
every one of their inner nodes starts each wake from the state that power-down leaves. pdctl keeps
en's buffer (on, off) for the reference, the start-up cell and the clamps of vpg and vng, and adds
the NOR of off and stby (lon) and its inverter (loff). The line clamps, the ntop clamp and the vcn
assist move to lon and loff, and a PMOS switch on loff between bmr's monitor copy and the iref pin
turns the monitor off.

| Attempt at the wake from standby | tt | slow_cold | fast_hot | Peaks |
|---|---|---|---|---|
| Held vbnl loop, vcnl on the stack and P feeds (reviewed plan, schematic) | 186 ns | 252 ns | 211 ns | source 1.40 at tt, 1.96 at fast_hot |
| Held vbnl loop, vcnl on the stack only (review's J1 fix, schematic) | 162 ns | not run | 167 ns | source 1.37 at fast_hot |
| Reference only (schematic with ideal lon, first trial) | 187 ns | 302 ns | not run | sink 1.033, source 1.029 at tt |
| Reference only (as built, whole macro extracted, `signoff run signoff/biasgen.toml`) | 194 ns | 295 ns | 151 ns | sink 1.097 at fast_hot |
| As built with the vcn assist's threshold at 0.85 of a unit instead of 0.7 (M15 widened in copies of the extracted run folders) | 195 ns | 294 ns | 151 ns | sink 1.093 at fast_hot |

Holding a line's diode leg live costs its 10 uA, and the reference alone draws about 20.5 uA, so
the 40 uA limit leaves room for one leg at most. The wake from standby is then set by the legs that
restart, the slowest being vabp, which swings about 0.8 V on 5 pF of diodes and stage gates at
slow_cold. The attempts point to a generator in which every line is driven by a buffer from an
inner node kept live at a fraction of the leg current, which is a new design. The standby wake rows
therefore stay open in the pending list with this design's figures.

At slow_cold the wake from standby (295 ns) is no shorter than the one from power-down (293 ns).
Without the reference's start the generator starts at once, but the start-up kick, which after
power-down drives vpg about 75 mV below its final value for some 40 ns and every PMOS copy harder with
it, is missing, and at that corner the generator's own restart (vabp slewing 0.84 V behind a
pull-down limited by the vabn leg, and the vbnl loop's slow final creep) sets the wake either way
(schematic runs of both wakes at slow_cold, 282 and 302 ns). At fast_hot the wake from standby
overshoots: vcn is still 20 to 35 mV low 40 to 110 ns after the release, so the stack's cascode is
underdriven while the vbnl loop comes up at full current, and vbn runs 8 mV past its final value
(sink peak 1.097 against 1.10). The stronger vcn assist in the table did not move either figure.

### Failures

| Failure | Cause | Fix |
|---|---|---|
| held-loop trials kicked vbnl at every release: ntop fell 40 to 60 mV with a switch between ntop and the stack, rose 136 mV with the stack's cascode on the vcn line (sink peak 1.75), and rose 100 mV with the switch under the cascode (sink peak 1.68) (tt, schematic, ideal line enable) | the stack's inner nodes charge-share with ntop, the vcn line takes some 10 ns to turn the stack on while the copy keeps charging ntop, and the vbn buffer's gate-source capacitance lifts ntop as vbn rises | the held loop was dropped, and standby cuts the whole generator |
| the standby bench printed no supply current in standby | the supply wobbled by 0.8 uA with a period of about 200 ns, although vpg and vng held to 0.1 mV, because the class-AB stage's gates wander under the bench's holding loop and couple into the line clamps | the standby current is a mean over the last fifth, as the power-down current is (the model bench reads it the same way) |
| the standby bench printed nothing at fast_hot | its parking check held the delivered currents to 1 % of nominal, and a unit sink with its gates at vss leaks 132 nA there | the parking check uses the power-down check's 5 %, and only the entry row judges 1 %, leaving out its own figure when a current never gets under it |
| the monitor failed the parking check just after en rose into standby (-10 uA for 1.6 ns at tt, schematic) | the start-up kick on vpg couples through the monitor copy's gate-drain capacitance, which no cut in its source can stop | the monitor is judged parked from 200 ns after en, and the datasheet gives the pulse |
| the power-down row with stby high printed nothing | the bench raised stby from the start, so the enabled spell was standby and failed the liveness check | stby rises only after en has fallen |
| the top cell failed DRC at its first build with the new pdctl (M3.d and V3.c1) | the line enables' risers carried Via3 cuts onto their Metal4 tracks, and pdctl's pins end in bare 0.2 um Metal3 stubs that give a Via3 no endcap | the risers meet their tracks on Metal4 without a cut, and each via onto a pdctl pin gets a 0.3 um Metal3 pad |
| the planted assist fault no longer applied after the monitor switch was taken out of pdctl | its context in pdctl.sch had moved | the patch was made again from a copy with the same slip |
| the floorplan picture printed the two probe labels of casgen's assist gates over each other | it labelled every text in the top cell as a pin | only labels within 5 um of the outline are pins |

## pdctl with the line enable

This section describes pdctl as first redrawn, with a monitor switch M28. The switch was then taken
out again, because bmr's own monitor cut moved to loff (next section), and the cell lost M28 and its
irefc and iref pins. It now measures 31.99 by 11.38 um (364 um2), and with the whole macro extracted
power-down takes 48.7 nA at fast_hot with stby low and 47.6 nA with stby high (`signoff run
signoff/biasgen.toml`), 49.2 nA with pdctl alone extracted (`signoff run signoff/pdctl.toml`).

pdctl now makes two enables. en's buffer (on, off) is unchanged and still drives bmr, startup and
the vpg and vng clamps. The line enable lon is the NOR of off and stby, and loff its inverse. They
drive the cuts of casgen and abgen, the clamps of vbn, vcn, vabn, vbp, vcp, vabp and ntop, the three
cuts of the vcn assist (M14, M16, M18) and a new PMOS switch M28 between bmr's monitor copy (irefc)
and the iref pin. The pins are `vdd vss en stby on off lon loff vpg vng vbn vcn vbp vcp vabn vabp
ntop irefc iref`.

| Device | Type | W/L (um) | Gate | Use |
|---|---|---|---|---|
| M21 | PMOS | 2/0.13 | stby | NOR pull-up from vdd |
| M22, M23 | PMOS | 2/0.13 each | off | NOR pull-up, stacked below M21 |
| M24 | NMOS | 1/0.13 | off | NOR pull-down |
| M25 | NMOS | 1/0.13 | stby | NOR pull-down |
| M26, M27 | PMOS, NMOS | 2/0.13, 1/0.13 | lon | loff inverter |
| M28 | PMOS | 16/0.13, eight fingers | loff | monitor switch |

With en low, off holds lon low while stby may sit either way, so the off side of the NOR's pull-up
is a stacked pair, as in the second inverter of en's buffer. Alone, a 2 um device would leak about
7 nA at fast_hot. The stacked pull-up leaks 2.2 nA with stby low and 1.2 nA with stby high, and the
loff inverter's NMOS 2.1 nA (a deck of the line enable alone at ff, 85 C, 1.32 V). Into 0.3 pF at
slow_cold the three 2 um PMOS raise lon in 4.1 ns (10 to 90 %), 3.0 ns after en, and loff falls
5.2 ns after en. Two-finger 4 um pull-ups halve the rise, but cost 2 nA and break the row pitch.
The real load is smaller, and in the macro lon and loff cross half the supply within about 1 ns
of en or stby at tt.

The layout keeps the two rows and the channel. The line enable takes columns 3 to 6 between the
buffer and the clamps, the channel has nine tracks instead of six, so the PMOS row moved up 1.56 um,
and M28 stands above the buffer, next to bmr's monitor pin. The cell's bounding box is 31.99 by
15.56 um. At its present place it reaches x = 47.53 um, clear of the top cell's vdd tap for bmr
at 48 um, and M28's top stays 0.9 um below bmr's vpg line.

The figures below come from a copy of the top level with the new ports (bmr's iref pin on irefc,
casgen and abgen on lon and loff, stby appended to biasgen's pins) and a harness that drives stby
through 1 kOhm. The copy is not committed.

| Figure | Corner | Before | Now | Run |
|---|---|---|---|---|
| power-down current, stby low | fast_hot | 44.6 nA | 49.2 nA | powerdown bench, pdctl extracted |
| power-down current, stby high | fast_hot | | 48.1 nA | powerdown bench with stby raised after en falls, pdctl extracted |
| wake from en, stby low | tt | 227.2 ns | 227.3 ns | wake bench, schematic |
| wake from en, stby low | slow_cold | 284.0 ns | 284.0 ns | wake bench, pdctl extracted (before: schematic) |
| lines from their rails in standby | tt | | under 1 uV | standby deck, schematic |
| monitor current in standby | tt, fast_hot | | 0.4 nA, 36 nA | standby deck, schematic |
| supply current in standby | tt | | 20.4 uA | standby deck, schematic |
| wake from standby | tt, slow_cold | | 188 ns, 299 ns, sink and source peaks at most 1.037 | standby deck, schematic |

When stby falls, irefc has been pulled to vdd by the idle monitor copy, and M28 dumps that charge
into the pin. The monitor peaks at 6.3 times its final current at tt for about 0.2 ns (standby
deck, schematic).

### Monitor switch

M28's source follows the pin, so its gate drive is only the pin voltage, and at slow_cold the
threshold with the body at vdd is close to vdd/2. With the pin held at vdd/2 the switch drops
70, 48 and 32 mV at 8, 16 and 32 um, and the monitor reads 0.68, 0.47 and 0.30 % under a plain
wire (8.187 uA) (reference bench at slow_cold, schematic, M28 edited in the run folder). At
vdd - 0.25 V the 16 um switch drops 2.1 mV. At 0.25 V it drops 0.34 V, so the copy's drain still
sits near 0.6 V and the monitor reads 8.17 uA, against 8.15 uA at vdd/2 and 8.38 uA with a wire.
A drop of a few mV at vdd/2 would take well over 100 um, so M28 is 16 um, as eight 2 um fingers. A single finger wider than 10 um is outside the model's range, and
there a sweep gave a drop that rose with the width. A cut in the monitor copy's source, where bmr
already has MS5 on off, would see the full supply on its gate if it were moved to loff, and would
replace M28. That needs a pin on bmr.

### Failures

| Failure | Cause | Fix |
|---|---|---|
| M1.b at 14 places on M28 | with the poly contacts moved off the gate, the generator's gate pads stand 0.08 um apart when fingers share a diffusion | each row of pads is filled into one Metal1 bar, since all eight gates are loff |
| M4.c1 at both ends of the irefc bar | the Metal4 bar ended flush with its last Via3 | the bar runs 0.15 um past the end cuts |
| the planted clamp_gates_at_vdd fault no longer applied | its context was the old clamp loop and schematic | the patch was rewritten for the new files, with the same slip (vbp and vcp clamp gates at vdd instead of lon) |

`signoff run signoff/pdctl.toml` passes DRC, LVS, extraction and the layout rules (largest distance to
a substrate tie 2.56 um, no wide-metal spacing errors). Its power-down row cannot run until
spice/biasgen.sp gives pdctl its new pins, because ngspice stops at the old instance with "too
few nodes". The same configuration with its deck on the copied top level signs off, at 49.2 nA.

## bmr's monitor cut on the line enable

The monitor copy's source cut MS5 now takes loff, so iref carries no current in standby while the
reference keeps running. MS3 and MS4 stay on off, so the diode and the M4 side are cut only in
power-down. This replaces pdctl's monitor switch M28, and bmr gains a pin.

| Pin | Direction | Layer | x (um) | y (um) |
|---|---|---|---|---|
| vdd | inout | Metal1 | 44.35 to 44.65 | 55.95 to 56.05 |
| vss | inout | Metal1 | 5.06 to 5.34 | 0 to 0.4 |
| on | input | Metal2 | 0 to 0.3 | 3.6 to 3.9 |
| off | input | Metal2 | 0 to 0.3 | 50.6 to 50.9 |
| loff | input | Metal2 | 0 to 0.3 | 51.35 to 51.65 |
| vpg | inout | Metal3 | 1.33 to 1.63 | 53.05 to 53.35 |
| vpm | input | Metal2 | 0 to 0.3 | 44.1 to 44.4 |
| vng | inout | Metal3 | 36.0 to 36.3 | 11.03 to 11.33 |
| iref | inout | Metal3 | 0 to 0.3 | 49.85 to 50.15 |

The coordinates are the cell's own. In the layout the off line now stops at MS4, and MS5's gate stub
rises past it to a Metal2 line of its own 0.75 um higher, which runs to the left edge. The switches'
Metal2 stripes fill the row below the gate pads, so the line cannot leave downwards. Nothing else
moved: an XOR of the GDS before and after the change shows only the two Metal2 lines and the new pin
shape. In the top cell, where bmr is flipped at y = 129.34 um, loff lands at (10.15, 77.84) um,
0.75 um below off.

| Figure | Corner | Value | Run |
|---|---|---|---|
| reference current | tt, slow_cold, fast_hot | 9.99, 8.19 and 12.61 uA, as before | `signoff run signoff/bmr.toml`, bmr extracted |
| monitor current, loff low | tt, slow_cold, fast_hot | 9.99, 8.19 and 12.61 uA | deck of bmr and startup from their schematics, ideal on, off and loff, iref held at vdd/2 |
| monitor current, loff high, reference running | tt, slow_cold, fast_hot | 0.12 nA, 0.08 pA and 6.2 nA | same deck |
| monitor current in standby | tt, fast_hot | 0.71 and 6.2 nA | standby bench, schematic |
| monitor peak and settling after stby falls | tt, fast_hot | 1.011 of final in 105 ns, 1.000 in 85 ns | standby bench, schematic |
| MS5 in power-down | fast_hot | 1.63 nA, of 51.3 nA in all | `make branches` |

The release from standby is cleaner than with M28. No node between the copy and the pin is left to
charge up in standby, so the 6.3-fold spike on iref is gone, and the monitor settles well inside the
lines' wake (about 190 ns at tt).

### Failures

| Failure | Cause | Fix |
|---|---|---|
| the standby bench's check that iref is off fails at en's rising edge, with -10.2 uA at tt and -15.9 uA at fast_hot, over the 0.1 uA limit for 1.6 and 6.9 ns | when en rises, the start-up cell pulls vpg down by 0.3 V within 0.5 ns, and M5's gate-drain capacitance couples that edge into the pin (2.7 fC at tt). M5 carries under 5 nA through the edge at tt, so a cut in its source cannot stop it. M28 used to hold the pin apart from M5's drain | not fixed in bmr, because a switch in M5's drain would change the device placement. A drain switch, or a slower release of vpg, would remove it |

In the same runs the sink check fails at fast_hot on the harness's unit sink, which leaks 0.13 uA
with its gates at vss in power-down as well, so that failure does not come from bmr.
