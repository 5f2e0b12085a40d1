Design review of the plan
=========================

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification. Each finding below was shown with a failing case. The fixes went into the plan before
design started, and no limit of the specification was changed. Findings S1 to S3 came from a second
reading of the plan and were worked through with the first transistor cut.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference was sized with I = n UT ln(K) / R, but M2's body is the substrate, so the drop
       across R is UT ln(K). With 5 kOhm and K = 4 the current came out near 7.2 uA at tt and under
       7 uA at slow_cold.
     - serious
     - R sized from UT ln(K) / 10 uA, rsil spread carried at 14 %, typical current centred at 10.0
       to 10.4 uA.
     - reference bench at every corner; the loop bench prints V(R)/UT at its operating point
       (3.59 against ln 10 = 2.30 at tt, so R is sized by simulation)
   * - R2
     - With en low the vpg clamp leaves M2 alone across the supply, and stacked long devices only
       halve their leakage. At ff and 85 C the macro would draw several hundred nA against 100 nA.
     - serious
     - Every vdd-to-vss path with en low passes an en-gated cut switch of minimum length, never in
       series with R.
     - powerdown bench at fast_hot; ``make branches`` lists every device's current with en low
       (design notes)
   * - R3
     - A macro that never starts meets every maximum-only row: zero start-up time, tiny supply
       current.
     - serious
     - A time, supply current or error is printed only when every delivered current is at least
       half nominal and flat within 0.5 % over the last fifth of the window.
     - tests of scripts/measure.py with an all-zero and a never-settling waveform; the planted
       fault with the vbp and vcp clamp gates at vdd fails the power-down row; the planted open
       start-up injector fails the wake row, not the startup row, because a power-on from 0 V needs
       no kick (design notes)
   * - R4
     - The wake budget left out the gate capacitance of the leg and mirror devices on each line.
     - serious
     - Each line budgeted with its gates at slow_cold.
     - wake bench, which prints the settling time of every line and delivered current
   * - R5
     - A weak-inversion stack of two NMOS diodes on a common body stands at (1 + n) VGS, and the PMOS
       stack with wells at vdd left no room at 1.14 V. The crossing with best-case rsil at slow_cold
       is bounded by no locked corner.
     - serious
     - NMOS stack budgeted as (1 + n) VGS, every class-AB PMOS in its own well tied to its source,
       and the bench's holding loop prints no ratio at a rail or with a feed out of its range.
     - classab bench, and the crossing run before the corners close
   * - R6
     - The wide-swing margin was taken as n UT ln(ratio) and aimed at accuracy, while it is
       UT ln(ratio) and costs output resistance.
     - minor
     - Ratio chosen from sink output resistance at fast_hot and the 250 mV end at slow_cold.
     - compliance bench at both corners
   * - R7
     - The 100 us start-up ramp at a 1 ns step takes 35 to 70 s.
     - minor
     - The step is bounded only after the ramp.
     - startup bench (a tick source puts breakpoints after the ramp only)
   * - S1
     - The power-down bench cannot print under the liveness rule, because every delivered current is
       zero with en low. Exempting it lets a dead macro pass, and a clamp whose gate is tied to the
       wrong rail leaves vbp and vcp floating near their enabled levels while every row passes.
     - serious
     - The bench enables the macro first and applies the liveness rule, then drives en low, and
       prints idd_na only when all six lines sit within 20 mV of their off rails and the sink,
       source and monitor currents are under 5 % of nominal. The function bench checks the same
       after each enable cycle.
     - powerdown and function benches; test_powerdown_needs_lines_at_rails; the planted fault
       clamp_gates_at_vdd, which the power-down row catches at fast_hot
   * - S2
     - A cut switch in M1's source, matching the cuts of the NMOS copies, subtracts its resistance
       from R: I = UT ln(K) / (R - Rsw), about 13.8 uA instead of 10 uA for a 1 kOhm switch.
     - serious
     - No switch is in the source of M1, of M2 or of any NMOS mirror device. The P-side legs are
       now fed by NMOS cascode sinks on vbn and vcn (see below), each with its cut at its top.
     - schematics of bmr, casgen and abgen; reference bench
   * - S3
     - The specification asks for the project's own measurement of two layout rules (LU.b and the
       spacing beside wide metal), and the plan had none. A 60 um common-centroid array with ties
       only at its edge would pass every planned check with N+ 30 um from a tie.
     - serious
     - A script that measures both rules on every drawn cell, with a short test for each, comes
       with the drawn core, and the arrays get tie rows inside before drawing.
     - ``scripts/layout_rules.py``, run as a command bench of each drawn cell's configuration, with
       its tests in ``tests/test_layout_rules.py``

Review of the first transistor cut
----------------------------------

The first cut met every transistor row on the schematic at the three corners. A second reading of it
found four faults, each shown with a failing case. None of the fixes eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The regenerating stack's cascode had its drain on vbn, 0.144 V at fast_hot, and ran in
       triode there. The delivered currents sat about 10 % above the monitor (13.57 against
       12.35 uA), and twelve fixed-seed samples of the function bench at fast_hot put the mean plus
       three sigma at 14.04 uA, over the function row's 14 uA before any extraction.
     - serious
     - An NMOS follower lifts the stack's top one VGS above vbn, so the cascode saturates at every
       corner. Two MIM capacitors from ntop to vbn compensate the loop that the follower closes, and
       R was recentred for equal margin at both extreme corners.
     - loop bench and its phase-margin row at the three corners; the reference, function and
       class-AB rows with 20 fixed-seed samples at slow_cold and fast_hot; the function bench's
       printed deviation from the monitor; ``make crossings``
   * - F2
     - vcn carried about 37 pF of gate oxide, 22 pF of it in the nine-unit series diode, and settled
       last. Wake was 413 to 510 ns, and at fast_hot the delivered currents overshot by about 22 %
       some 200 ns after enable.
     - serious for the stretch row
     - The vcn and vcp diodes are one device each, sized on the compliance rows. The attempts at the
       300 ns stretch row are in the design notes, and the row stays listed where it is missed.
     - wake bench, which prints each line's settling time and the peak delivered current over its
       final value; the compliance rows
   * - F3
     - A single 40 um finger with substrate ties only at its ends has its middle 20.21 um from a
       tie, over the 20 um of LU.b.
     - serious for layout
     - Every long unit is drawn with its own guard ring, whose sides run along the finger.
     - ``scripts/layout_rules.py`` on every drawn cell, with its tie-distance row in each cell's
       configuration and short tests of shapes just inside and just outside the rule
   * - F4
     - Figures disagreed between documents: the excess at fast_hot was 13 % in one design note and
       10 % in another, and bmr's schematic note gave currents from an older run.
     - minor
     - Every figure in the documents names the run that made it, and the schematic notes carry no
       simulated figures.
     - reading the documents at each change

Changes since the review
------------------------

Two changes to the plan came out of the first transistor cut, and a third out of finding F1. They
had their own independent review, whose findings follow this table. A fourth, the slew assists, came
later and had a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - #
     - Case that forced the change
     - Change
     - Covered by
   * - C1
     - A W=10u L=1u NMOS unit cascode sink reached only 3.4 MOhm at 0.6 V at fast_hot against
       5 MOhm, because the LV NMOS Early voltage at 10 uA is only 1.5 to 2.5 V.
     - The NMOS unit is W=40u L=4u, four 10 um fingers since finding M2 below (6.18 MOhm at
       fast_hot, casgen extracted, ``signoff run signoff/casgen.toml``).
     - compliance bench, sink_output_resistance row
   * - C2
     - Plain NMOS copies on vng, with their drains at vcp and vbp, delivered 19 % too much source
       current at tt and 33 % at fast_hot.
     - The P-side legs of casgen and abgen are fed by NMOS unit cascode sinks on vbn and vcn. The
       P-side lines now wake after vbn and vcn.
     - function and wake benches
   * - C3
     - The regenerating stack's cascode ran in triode at fast_hot with its drain on vbn (finding F1).
     - An NMOS follower between the stack's top and vbn, with two MIM capacitors compensating the
       loop that it closes.
     - loop bench and its phase-margin row, function bench
   * - C4
     - The wake stretch row was missed at every corner, with vcn slewing on one unit current and
       vabp waiting for vbn and vcn before its feed could pull it down.
     - Slew assists on vcn (in pdctl) and on vabp (in abgen), each turned off by its own line's
       current, as the plan allows. Reviewed below (A1).
     - wake bench at the three corners and the crossings

Review of the changes
---------------------

One reviewer who had no part in the design read the specification, the plan with its changes, the
landed netlists, benches and design notes, and worked the cases by hand and with decks of their own
and ``signoff sim`` runs in a copy of the project. The bench change that had just landed (the
class-AB holding loop turned off with en) was in scope too. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the bench's holding loop off while en was low, leakage at 85 C pulled the test stage's
       gate gp down to 0.35 to 0.50 V, and after enable the loop slewed it back at its 2 uA limit.
       Wake was 1511 ns at fast_hot against 1000 ns, 558 ns at tt, and 1482 ns at ff, 85 C,
       1.14 V with worst-case rsil, all set by the bench's loop rather than the macro.
     - serious
     - The loop stays on, with its transconductance lowered from 1 mS to 50 uS, which also stops
       the ringing that turning it off was meant to cure. Wake was then 298, 360 and 176 ns,
       before the unit change of M2.
     - wake bench at the three corners; power-down bench at fast_hot, flat at 29.7 nA
   * - M1
     - The loop bench loaded each line with 1 pF only. With the harness's mirror devices and the
       wire loads the shift loop's margin fell from 58.4 to 54.4 degrees at fast_hot and to 53.3 at
       ff, -40 C, 1.32 V with best-case rsil.
     - minor
     - The loop bench carries the unit sink and source and the wire loads (56.4 to 60.7 degrees).
       The class-AB test stage stays out of it, because with the bench's ideal loop around its gates
       the small-signal ratio across the reference loop's break showed peaks that a 300 us transient
       with kicks on vcn and vabn does not show (design notes, stability of the level-shift loop).
     - loop bench and its phase-margin row
   * - M2
     - The NMOS unit was one 40 um finger, outside the kit's LV model range of 0.15 to 10 um per
       finger. At L = 4 um and VGS = 0.25 V the model gives 0.61 uA per um of width at 40 um against
       0.355 uA at 10 um. With four 10 um fingers the sink output resistance at fast_hot falls from
       7.89 to 6.18 MOhm. No row failed, but the margins rested on the model outside its range.
     - minor
     - Every NMOS unit is W=40u L=4u ng=4 on the schematics and loads, drawn as four 10 um fingers,
       and bmr and casgen were redrawn. Every row still holds. The wake at fast_hot grew from 176 to
       302 ns, from the model of the unit (the schematics alone give the same change).
     - ``signoff run`` of bmr.toml and casgen.toml (DRC, LVS, extraction, their rows); the whole
       macro's rows in ``signoff/biasgen.toml``

Checked with no failing case: the reference extremes at the crossings (the locked corners bound them,
8.32 to 12.80 uA), the follower keeping the regenerating cascode saturated (at least 0.22 V across it
at fast_hot, delivered currents within 1.6 % of the monitor), the level-shift loop (one crossover,
8.4 dB gain margin at fast_hot), start-up and the follower (a single equilibrium, and the follower
never touches vpg or vng), power-down paths (every new P-side feed is cut at its top, 32 nA from an
operating point at fast_hot), the compliance rows, the class-AB ratio at the headroom crossing (0.840),
the single-device vcn diode (about 0.8 mV sigma, which sets only the margin), and the wake order at
the cold crossings.

Review of the slew assists
--------------------------

The slew assists on vcn and vabp, which the plan allows where a line's own current turns them off,
had a review of their own by a reviewer who had no part in them, with hand calculation and runs in a
copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At the second enable of the function bench at slow_cold, ntop still held 0.40 V from before
       power-down and vbn overshot. The sink peaked at 3.9 times its final value (2.5 times without
       the assists), the class-AB stage at 2.5 times, and the vabp assist turned on again and pulled
       vabp 0.12 V past its final value. The wake bench woke the macro only once, from its operating
       point.
     - minor (no row failed)
     - pdctl clamps ntop to vss with en low. The wake bench wakes the macro a second time after
       2.5 us of power-down, prints each wake's peaks, and reports the slower wake.
     - wake bench at the three corners; ``make crossings``

Checked with no failing case: the assists are off once settled at the three corners and the cold and
hot crossings (boost at 0.06 to 0.10 V, assist at 2 to 4 mV, at most 10.5 nA in the vabp pull-down at
fast_hot), the mismatch needed to leave an assist on (at least 15 and 18 mV against a three-sigma
offset of about 4 mV), power-down (1.0 to 1.8 nA a new branch), the supply current at tt (100.9 uA),
and start-up at the crossings.


Review of the signed macro
--------------------------

With every row of the specification met on the extracted core, a reviewer who had no part in the
design read the netlists, benches, layout scripts and design notes, and ran the wake, reference and
class-AB benches with probes on internal nodes, one corner at a time. ss/-40 C/1.32 V is slow_cold
with the supply at 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At each enable the 0.5u/0.13u start-up injector pulled vpg 126 mV below its final value at
       slow_cold before vng caught up. The monitor peaked at 4 to 4.6 times its final current at
       slow_cold and 5.6 to 6.8 times at ss/-40 C/1.32 V, and the vcn assist, whose threshold is a
       vpg copy, followed the dip. The delivered sink peaked at 1.61 times its final value at that
       crossing.
     - hurts a user
     - The injector is 2 um long, which bounds its current. The monitor now peaks at 2.4 times its
       final current at slow_cold and 2.7 times at the crossing, and the sink at 1.04 and 1.14.
       The planted open injector still fails the wake row.
     - wake bench rows wake_sink_peak, wake_source_peak and wake_stage_peak at the three corners,
       with the monitor's peak printed beside them; the crossing in ``make crossings``; the fault
       startup_injector_open
   * - G2
     - The pmid nodes of abgen and casgen floated in power-down and were coupled 0.1 to 0.2 V
       above vdd by the clamps. At the next enable the vabp sense stayed off, the vabp assist ran
       too long, and the class-AB test stage peaked at 1.7 to 1.9 times its quiescent current. The
       design notes blamed the bench's holding loop.
     - hurts a user
     - Every inner node that no switch defines at enable is clamped with en low: pmid in abgen and
       casgen, nmid and the feed mid-nodes. The remaining nodes beyond a rail sit behind an open
       cut, which ties them at enable. The P-side slew assists then removed the rest of the stage's
       peak. The design notes give the corrected cause.
     - wake_stage_peak after the second enable at the three corners; powerdown_current at fast_hot;
       ``make branches``
   * - G3
     - Each line was rated for one unit receiver and 1 pF. With four receivers and 4 pF on every
       line the wake stayed within 1 us, but the sink overshot by 36 to 69 % and the source by 5
       to 7 %.
     - hurts a user
     - Not fixed by the G1 and G2 repairs and the P-side assists, after which the sink still peaked
       at 1.33 to 2.00 and the source at 1.26 to 1.50 at that load. Four recorded attempts on the
       vbn follower and the vcn assist are in the design notes. The cause was found in the next
       review (H1), and its fix meets the rated load.
     - the load bench with its rows rated_load_wake_time, rated_load_sink_peak and
       rated_load_source_peak at four receivers and 4 pF; ``make loads`` sweeps 1 to 8 receivers
       and 1 to 8 pF into the datasheet's load curve

Review of the clean wake
------------------------

With every cell drawn and extracted and the rated-load rows still missed, a reviewer who had no part
in the design read the netlists, benches and design notes, and ran the wake and load benches with
probes on inner nodes. The rated load is four unit receivers and 4 pF on every line. The figures in
the fix column come from ``signoff run signoff/biasgen.toml`` with every cell extracted unless they
say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The vbn loop carried the user's load. At slow_cold and the rated load vbn rose slowly, the
       regenerating stack carried far less than its PMOS copy, ntop wound up to 0.83 V against
       0.70 V, and the follower then drove vbn 31 mV past its final value. The sink peaked at
       1.86 times its final value and the source, fed from vbn, at 1.53. The loop's phase margin
       fell from 59 to 47 degrees with the rated load on the lines.
     - hurts a user
     - The loop closes on an inner node, vbnl, that carries only the macro's own gates, and a
       second follower matched to the loop's copies it onto the distributed vbn. Both followers are
       32u/2u in four fingers, drawn common-centroid, so that their offset costs little of the
       function rows' margin and the wider pair ends the slow tail that 8u/2u followers left.
       At the rated load the sink peaks at 1.026, 1.041 and 1.000 times its final value at tt,
       slow_cold and fast_hot, the source at 1.002, 1.011 and 1.000, and the wake is 469,
       665 and 372 ns. The loop's phase margin is 52.5, 54.5 and 49.7 degrees at the rated load
       and 52.8, 54.8 and 49.9 degrees on the benches' own load. The supply current at tt rose from
       104.8 to 114.1 uA, nearly all of it the second follower and its one-unit load. Over 20
       samples the function rows keep at least 0.51 uA at both extreme corners, after R1 was
       lengthened by 0.9 % to recentre them.
     - rated_load_sink_peak, rated_load_source_peak and rated_load_wake_time at the three corners;
       rated_load_phase_margin; function_sink_mismatch_extremes and
       function_source_mismatch_extremes; ``make loads``
   * - H2
     - At the rated load the class-AB test stage peaked at 2.51 times its quiescent current at
       slow_cold, and no row judged it. abgen's assist threshold sat on vbn, so vbn's overshoot
       fired the vabp assist a second time.
     - hurts a user
     - abgen reads vbnl. The vabp pull-down is also limited by a mirror of the vabn leg (see
       H3). At the rated load the stage peaks at 1.000, 1.008 and 1.000.
     - rated_load_stage_peak at the three corners
   * - H3
     - At ss, -40 C, 1.32 V the second wake missed the peak rows (extracted, sink 1.16, source 1.16,
       stage 1.20), and no row or pending entry held the case.
     - hurts a user
     - The vbp assist's threshold is 0.4 of a quarter unit instead of 0.7, so it lets go before vbp
       passes its final value, and the vabp pull-down is limited by a copy of the vabn leg's
       output-side diode, so vabp cannot fall ahead of vabn. A weaker kick (injectors of 3 and 4 um,
       an earlier release) bounded the peaks but lost the stretch row, so the kick was made to start
       sooner instead, with a 15 um start-up pull-up in place of 20 um. At slow_cold with the supply
       at 1.32 V the sink, source and stage peak at 1.025, 1.024 and 1.107, and with typical rsil
       there at 1.012, 1.024 and 1.168. The attempts are in the design notes.
     - wake_sink_peak_high_supply, wake_source_peak_high_supply and wake_stage_peak_high_supply at
       slow_cold with the supply at 1.32 V (worst-case rsil); ``make crossings`` at ss, -40 C,
       1.32 V with typical rsil
   * - H4
     - The vcp and vbp assists turned on at the enable edge, before the N side was up, because the
       follower's gate shared its charge with the node between the drain cut and the threshold
       device, which had leaked to vss in power-down.
     - minor
     - The cut sits at the threshold device's source, so nothing but the threshold device's own
       channel reaches the gate. In the first 20 ns after enable the gates fall 34 to 62 mV at tt
       and slow_cold on the wake from the operating point and under 2 mV after 2.5 us of
       power-down (whole macro extracted). At fast_hot they fall 212 to 445 mV, because there vbnl
       reaches 0.09 V within 10 ns of enable and the assists then pull as intended.
     - the wake bench prints vcp_assist_fall_mv and vbp_assist_fall_mv for each wake
   * - H5
     - At ff, 85 C, 1.14 V with worst-case rsil the wake was 320 ns extracted, and the documents
       quoted 310 ns from the schematic.
     - minor (stretch row only)
     - The wake at ff, 85 C, 1.14 V with worst-case rsil is 307 ns with every cell extracted,
       305 ns with the whole macro extracted and 304 ns with the standby decode added (``make
       crossings``), and the design notes quote it.
     - ``make crossings`` on the whole macro extracted


Review of the standby mode's plan
---------------------------------

Before any cell changed, a reviewer who had no part in the plan read it with the specification and
the standby rows, and ran the plan's trial netlist and variants of it (schematic, no wire loads,
ideal or transistor line enables, 12 ngspice runs at tt, slow_cold and fast_hot). The plan under
review held the vbnl loop live in standby; it is the first plan in the design notes' section on the
standby mode. Mismatch, extraction, the rated load at tt and slow_cold at 1.32 V were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - With stby low, the ordinary enable wake broke the peak rows: sink, source and stage peaked at
       1.69, 1.29 and 1.33 at tt and 1.84, 1.34 and 1.28 at fast_hot. vcnl, fed 2.5 uA into three
       unit gates, reached only 0.23 V of its 0.42 V in 100 ns, so the stack's cascode stayed off,
       ntop wound up to 0.564 V and vbn overshot by 35 mV. Releasing stby 40 ns after en gave the
       same.
     - hurts a user
     - The built mode has no vcnl. casgen and abgen are unchanged and take the line enable on the
       pins that took en's buffer.
     - wake_sink_peak, wake_source_peak and wake_stage_peak at the three corners with stby low; the
       standby bench's release 50 ns after en (standby peak rows and standby_early_release)
   * - J2
     - The wake from standby stayed over 150 ns at every corner: 186 ns at tt, 252 ns at slow_cold
       (vabp slewing 0.84 V) and 211 ns at fast_hot (vbnl kicked from 0.187 to 0.233 V on release),
       and 162 and 167 ns at tt and fast_hot with J1's fix.
     - hurts a user
     - Not met. Three attempts are recorded in the design notes, and the rows stay in the pending
       list with the built design's figures: 194, 295 and 151 ns (whole macro extracted).
     - standby_wake_time and standby_wake_time_target at the three corners
   * - J3
     - The vcp and vbp assists read the live vbnl, so both fired at full strength on release. The
       source peaked at 1.40 at tt and 1.96 at fast_hot, and 1.57 at fast_hot at the rated load.
     - hurts a user
     - vbnl is clamped in standby and restarts from vss on every release, so the assists behave as
       after an enable.
     - standby_source_peak and standby_rated_load_source_peak at the three corners
   * - J4
     - At fast_hot the unit sink carried 132 nA with vbn and vcn at vss, 1.04 % of its 12.7 uA, for
       as long as standby lasted. This is the off leakage of the receiver's own 40u/4u pair, and no
       park below vss exists.
     - minor
     - The row is kept as written and stands open at fast_hot in the pending list (1.03 %, whole
       macro extracted). The datasheet gives the receiver's off current.
     - standby_entry at fast_hot
   * - J5
     - 200 ns after stby rose the class-AB test stage still carried 14.5 uA at tt, and it never
       turned off, because its gates keep their charge under the bench's holding loop once the
       feeds and the floating pair are cut.
     - minor for the macro, hurts a user if not stated
     - standby_entry judges the delivered currents (sink, source and monitor). The datasheet says
       that the amplifier's own first stage must turn its class-AB output off in standby.
     - standby_entry; the datasheet's standby section
   * - J6
     - The monitor copy's drain sat at vdd in standby and dumped into the iref pin when loff fell:
       103 uA for about 0.3 ns at tt, 10.3 times the final current.
     - minor
     - The switch was dropped. bmr's monitor cut takes loff, so the copy is cut at its source in
       standby and its drain stays at the pin. On release the monitor peaks at 1.43 times its final
       current at tt (whole macro extracted). En rising into standby still couples the start-up kick
       through the copy's gate-drain capacitance, about 10 uA for under 2 ns at tt (schematic),
       which the datasheet gives.
     - iref_peak printed by the standby bench

Checked with no failing case: standby current at tt (33.1 uA, 33.0 uA with the NOR), power-down at
fast_hot with stby low and high (57.9 and 52.3 nA, schematic), stby toggled with en low (1.7 to 1.8
nA, lines unmoved), en raised with stby high (lines within 3 mV of their rails), en lowered in
standby (3.6 nA within 1 us), and the rated-load wake from standby at fast_hot (319 ns).
