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
       fault with the vbp and vcp clamp gates at vdd fails the power-down row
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

Two changes to the plan came out of the first transistor cut, and a third out of finding F1. None has
had the independent review that the plan had, and all stand in ``signoff/pending`` until it is done.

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
     - The NMOS unit is W=40u L=4u (7.89 MOhm at fast_hot, casgen extracted, ``signoff run
       signoff/biasgen.toml``).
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
