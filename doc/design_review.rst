.. ============================================================
.. design_review.rst  Review findings and the tests that cover them
.. ============================================================

=========================
Boavar DCO: design review
=========================

1 Scope
=======

This table tracks every finding of the plan's design review (DR1 to
DR29) and the cases of the second review of the plan, each with the
test or run that covers it. A finding not yet covered names the step of
the work order (architecture section 7) where it will be. Steps done so
far: step 1, the project skeleton, the sizing script and the coarse
unit, step 2, the unit study and the chosen coarse unit
(``doc/unit_study.rst``), and step 3, the fine unit, the decoder, the
dummies, the guard ring and the MIM arrays (``doc/datasheet.rst``
sections 2.4, 8, 9 and 10), and step 4, the centroid generator, the
active core, its benches on a bench tank and its two faults
(``doc/core_study.rst``, ``doc/datasheet.rst`` section 11), and the
whole of step 5, the tiler and the coarse bank with its AC bench, then
the coarse bench that composes every code with its mismatch rows and
its two faults (``doc/datasheet.rst`` section 12), and step 6, the fine
bank with its bench, the layout check of both banks' rings and dummies
and its two faults (``doc/datasheet.rst`` section 13).

2 Findings of the design review
===============================

The following table gives each finding with its failing case, severity,
fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One small series capacitor makes the coarse step depend on code
     - high
     - Cs of 20 pF differential, compression computed at every code
     - ``tests/sizing.test`` compression-code0 and compression-code255 (hand
       values at two codes). Systematic DNL at every corner in
       ``sizing/report.txt`` section 4. The 30-sample coarse bench is not
       built yet (step 5).
   * - DR2
     - A 4 to 5 fF unit mismatches too much for 30 samples
     - high
     - Unit step of 7 to 8 fF, chance of failing from the measured sigma
     - ``make mismatch``: 2,000 extracted units of the chosen unit give a
       step sigma of 8.59% on a 9.14 fF step, held to the kit's formula
       by ``tests/mismatch_hand.test``. The chance of failing is section 5
       of ``sizing/report.txt``. Four candidates ran 500 units each
       (``doc/unit_study.rst`` section 6).
   * - DR3
     - Core capacitance twice its budget
     - high
     - Pairs near 200 um, core capacitance read from the core bench
     - The core bench prints the core's large-signal capacitance at both
       ends of every corner: 0.28 to 0.39 pF with pairs of 100 um
       (``doc/datasheet.rst`` section 11.5). The sizing script carries
       the measured figure in place of the 0.30 pF line
       (``sizing/report.txt`` section 3).
   * - DR4
     - Amplitude and power do not close with a lossy bank
     - high
     - Reff of 2.0 kOhm or more at code 0 at every corner, replaced by
       DR19's power test
     - ``sizing/report.txt`` sections 6, 7 and 9: Reff at both ends, tail
       and power at every corner from the measured unit Q, its
       large-signal value and its mean under mismatch. The core bench
       measures amplitude and power on the bench tank at both ends of
       every corner: 0.350 V and 191.7 uW at worst.
   * - DR5
     - The static headroom stack judges a state the oscillator never sits in
     - high
     - Headroom judged in the oscillating transient
     - The core bench's ``vtail_c0_v`` and ``vtail_c255_v`` at every
       corner: the tail node sits at 0.774 V at ss_cold, code 0, which
       leaves the mirror 0.226 V, and the core still gives 0.527 V there
       (``doc/datasheet.rst`` section 11.6).
   * - DR6
     - A start-up margin of three cannot be reached
     - medium
     - G = 1/Reff, margin reported without a limit, start-up by transient
     - ``sizing/report.txt`` section 7 uses G = 1/Reff at code 0. The
       core bench's ``startup_ns`` is held to 200 ns at every corner by
       the row ``startup`` of ``signoff/dco.toml``: 155 ns at most, at
       ss_cold. The core study prints the margin at the operating point
       of every variant (``doc/core_study.txt``).
   * - DR7
     - An initial condition on the tank blows up the transient
     - high
     - Start from the operating point with a 20 uA, 0.2 ns kick
     - The core's tran and supply benches (``benches/core.tcl``) start
       from the operating point with the kick and no initial condition.
       ``tests/core_bench.test`` starts the stand-in core at tt from the
       kick. The top cell's tran bench is step 7.
   * - DR8
     - A dead core passes coverage_low
     - medium
     - Plain maximum and minimum, no frequency under 20 cycles
     - ``tests/core_bench.test``: the bench tank with no core reads
       0 V and prints no frequency, start-up or power.
       ``tests/core_meas.test`` holds 19 full cycles to no frequency and
       20 to one, and microvolt noise to 0 V.
   * - DR9
     - CI time counted by analyses
     - high
     - Budget by processes, load and simulated time
     - Runtime table of the datasheet, section 7, for this step's CI run.
   * - DR10
     - The ends are compared with nothing, and 2% fails a correct design
     - medium
     - Prediction with the core's large-signal capacitance, swap fault
     - Not covered yet: step 7.
   * - DR11
     - The fine unit's floor is 113 aF, not 72 aF
     - medium
     - Window from the real top coarse step and the least span, 20% margin
     - ``tests/sizing.test`` fine-window-hand, fine-below-floor,
       fine-above-ceiling and fine-inside. ``tests/fine_bank.test``
       fine-check-below-floor, fine-check-above-floor,
       fine-check-above-ceiling and fine-check-below-ceiling hold a fine
       bank 1 aF either side of each end. The window at every corner from
       that corner's coarse ends is in ``sizing/report.txt`` section 10.3.
   * - DR12
     - A fault on a row that already fails is no catch
     - medium
     - Each fault added once its row passes at every corner
     - signoff's faults check. ``spacing_cut`` was added with the coarse
       unit clean in drc apart from the tool row of section 4, and is
       caught by nwell.2a. ``mirror_double`` and ``pair_shrunk`` were
       added once the core bench held power and amplitude at every
       corner (section 7).
   * - DR13
     - The top-cell transient ends before the core has started
     - high
     - Start-up judged on the core bench, top cell kicked near amplitude
     - The core bench runs 300 ns from the 20 uA kick and prints
       ``startup_ns`` at both ends of every corner, 155 ns at most. The
       top cell's kicked transients are step 7. These times hold from the
       biased operating point only (``doc/datasheet.rst`` section 11.5).
   * - DR14
     - The CI budget left out reruns of faults and samples
     - high
     - Every rerun counted, runtimes recorded each step
     - Runtime table of the datasheet, section 7, including the
       ``spacing_cut`` rerun.
   * - DR15
     - A quarter-width pair device still oscillates
     - high
     - pair_shrunk at a tenth of the width
     - signoff's faults check: ``pair_shrunk`` on the redesigned core
       reads 0.023 V at ss_cold and 0.200 V at ss_hot, code 0, and is
       caught by the amplitude row. At ff_hot, the corner of the
       finding, it still gives 0.376 V, so the catch rests on the slow
       corners (section 7).
   * - DR16
     - Logic leakage at ff 85 C about ten times its budget
     - medium
     - Six-transistor unit gate, PMOS L of 1 um, leakage measured
     - ``unit_ac`` prints the unit logic's leakage in three states at every
       corner. The rows unit_leak_low, unit_leak_row and unit_leak_high of
       ``signoff/dco.toml`` hold each under 15 nA, and the fine_leak rows
       do the same for the fine unit. ``decoder_dc`` prints the decoder's
       greatest supply current over its 16 codes at every corner, held
       under 585 nA by decoder_leak: 30.9 nA at ff_hot. The sizing power
       total (report section 9) takes every unit's worst state in both
       banks and four decoders, 1.88 uA at ff_hot. The core's supply
       bench draws that leakage through its VDD source at every corner
       (``sizing/bench_tank.tcl``).
   * - DR17
     - The bare fine pair steps 362 aF, above its window
     - medium
     - Fine series capacitor or lower bias, window at the highest corner
     - ``unit_ac`` measures the extracted fine unit at every corner: it
       steps 353 to 371 aF at 1.0 V gate bias, above the window, as the
       finding says. The sizing script picks the least fine series
       capacitor that meets every corner's window, 1.1 pF differential
       (report section 10.4), and ``mim_fine`` is drawn at 2.2 pF a side.
       The compressed step then sits inside its window at every corner
       (section 10.3). ``tests/fine_hand.test`` holds the bench's step to
       a hand value from the kit's oxide capacitance.
   * - DR18
     - The drawn coarse unit misses the high end by up to 79 MHz
     - high
     - Fewer, wider fingers and a shorter strap length per unit
     - ``doc/unit_study.rst``: the chosen unit of three 2.5 um fingers a
       side, with the logic between the rows and a pitch of 8.85 um along
       the straps, measures 5.08 fF off at ff_cold and predicts 956.5 MHz
       there (``sizing/report.txt`` section 8). ``unit_wiring`` prints the
       bank nodes' wiring in every signoff run.
   * - DR19
     - A fixed Reff of 2.0 kOhm rejects units that meet power
     - medium
     - Power tested at the tail for 0.33 V at every corner against 180 uW,
       with the nine-corner amplitude factors
     - ``sizing/report.txt`` sections 7 and 9 and the candidate table of
       section 11, with ``tests/unit_study.test`` judge-power and
       worst-orders. The measured core's factors replace the planning
       ones in section 7 (``tests/core_data.test`` intake-factor-hand).
   * - DR20
     - The core bench's 20 ns window cannot hold 20 cycles
     - high
     - Frequency and core capacitance from the last 40 ns of 300 ns
     - The core bench (``benches/core.tcl``, ``benches/core_meas.tcl``)
       prints frequency and core capacitance from the last 40 ns at both
       ends of every corner. ``tests/core_meas.test`` holds a settled
       734 MHz sine to its frequency within 0.1%, and
       ``tests/core_bench.test`` a settled 734 MHz tank to its frequency
       and a known extra capacitor to the core capacitance figure.
   * - DR21
     - The high end was judged at the code-0 swing
     - high
     - Off state at the code-255 swing, on state at the code-0 swing
     - The sweep's large-signal tables (``sizing/sweep_data.tcl``), held
       to the model's charge by ``tests/ls_hand.test``. The sizing
       report's high end takes the off state at its code-255 swing
       (section 8), and the bench core on a tank of kit varactors gives a
       second estimate (``doc/unit_study.rst`` section 4). The tran bench
       against the prediction is step 7.
   * - DR22
     - The fine bank's 0.15 pF line left 0.33 fF of wiring a unit
     - medium
     - Fine line of 0.25 pF, core line of 0.30 pF
     - ``sizing/planning.tcl`` carries both lines. The sizing report
       prints the fine bank at the tank at F = 0, 128 and 255 at every
       corner from the extracted fine unit and the measured ``mim_fine``,
       and holds F = 128 against the 0.25 pF line: 0.235 pF at most, at
       ss_cold (section 10.2). ``fine_wiring`` prints the fine unit's
       extracted wiring by neighbouring net: 1.46 fF from P and 0.93 fF
       from N. ``tests/fine_bank.test`` fine-mid-hand, fine-line-over and
       fine-line-under. Since step 6 the report takes the fine bench's
       composition of the extracted fine bank in place of the unit
       model: 0.243 pF at most at F = 128, at ss_cold, within the line
       (``tests/fine_data.test``, ``doc/datasheet.rst`` section 13.6).
   * - DR23
     - The fine window was computed at ss_hot, but ff_cold sets its floor
     - medium
     - Window at every corner, least margin printed with its corner
     - ``sizing/report.txt`` section 10.3 computes floor and ceiling at
       every corner from that corner's coarse ends and fine unit data,
       holds each corner's compressed step against its own window, and
       prints the least margin with its corner: +3.8% at ff_hot, at the
       floor. ``tests/fine_bank.test`` fine-least-margin-orders and
       fine-choice-orders pick from unequal values in both orders, and
       fine-corners-own-window shows ff_cold's floor above ss_hot's. On
       the composed fine bank of step 6 the least margin is +1.9% at
       ff_hot, at the floor (``doc/datasheet.rst`` section 13.6).
   * - DR24
     - A 300-unit sigma cannot decide the 5% DNL-fail limit
     - medium
     - Chance judged at the one-sided 95% upper bound from 2,000 units
     - ``make mismatch`` on 2,000 units with no sample voided, the chance
       at the estimate and at the bound in section 5 of the sizing report
       (1.06% and 1.74% at the typical corners), ``tests/unit_study.test``
       chance-equal-hand, chance-monte-carlo, bound-hand and judge-chance.
   * - DR25
     - The composition stopped on the codes that the bank faults make:
       an idle unit or two units at one code crash it instead of
       printing monotonic and DNL
     - high
     - Compose from each unit's observed state at every code, a
       switch_errors row, a teraohm shunt on every control net, the
       label on the varactor side of the cut
     - Every unit's control net carries a top-cell label
       ``xuR_C_ctrl`` on its spine between the varactor row and the
       logic (``tests/tiler.test`` bank-labels, with swapped and doubled
       labels caught in case-swapped and case-twice). The coarse bench
       composes from the observed states with 1 TOhm on every control
       (``benches/coarse.tcl``); ``tests/coarse.test`` composes a code
       that switches no unit and one that switches two, counts them,
       and reads monotonic 0 on a zero and a negative step. Rows
       switch_errors and switch_errors_typical hold it at zero at
       every corner and in every sample. In signoff's run of commit
       ``ba79761`` the faults control_open and lines_shorted print their
       figures in all 30 samples at tt_cold: the cut control reads
       monotonic 0 with a zero step at code 122 and switch_errors 1,
       the joined lines dnl_max_lsb +1.13 to +1.52 and switch_errors
       32.
   * - DR26
     - A 10 s sample is out of reach, and the faults' rebuilds were not
       budgeted
     - high
     - Time one sample before the bench is designed, AC and DC decks, a
       15 s sample
     - A sample of the coarse bench takes 10.6 to 13.3 s of one core on
       an idle machine (three runs of tt_cold sample 1, commit
       ``ba5f1ff``), its parts and the faults' rebuilds in
       ``doc/datasheet.rst`` section 12.7. Each bank fault in signoff's
       run of commit ``ba79761`` took 12 s to rebuild, 27 to 28 s to
       extract and 284 to 315 s for its 30 samples, about 5.5 minutes
       of wall time, and the clean clone's total is in
       ``doc/datasheet.rst`` section 7.
   * - DR27
     - A failed resistance extraction would take every bank bench down
     - high
     - coarse_bank signed off with "c"; the loop's loss from a second
       extraction, or by hand if that fails
     - coarse_bank is "c" in ``signoff/dco.toml``. Magic's extresist on
       the whole bank crashes (signal 11), and on the four loop nets
       alone it doubles their capacitance, so the loop resistance is
       worked by hand from the drawn geometry (``sizing/bank_loop.tcl``,
       ``tests/loop_hand.test`` against an ngspice ladder) and the item
       stays in ``signoff/pending`` as a 'tool:' row.
   * - DR28
     - bank_ac's figures would have counted the plates and the unit loss
       twice
     - high
     - bank_ac's C at both ends and G at code 0 replace the unit sum, the
       plates and the wiring line together
     - The sizing script's bank part at the tank against bank_ac within
       0.5% at tt_room (``tests/bank_data.test``).
   * - DR29
     - The control-current method overstates the fine unit's step by 22%
     - high
     - The fine bank composed from its state map and the fine unit's C
       read at the bank node
     - The fine bench splits each unit's varactor bodies onto a source
       of their own in its ac deck, so each unit counts its control and
       body currents, the whole current of its gates. The row
       fine_ac_agree holds the composition against the whole extracted
       bank's AC at 17 codes at every corner: 0.161 to 0.177%, against
       0.5%. At tt_room the control alone reads each unit's change at P
       1.217 times its whole change, the same in every unit to 2e-6, so
       the factor cancels in the nominal composition; the split keeps
       units that differ right (``doc/datasheet.rst`` section 13.5).
       ``tests/fine.test`` holds the body current counted on a hand
       network in ngspice.

3 Cases of the second review
============================

The second review of the plan found three cases by reading. Each held
for the plan as written. The following table gives each in short with
what this step did about it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Case, in short
     - Status
   * - 1
     - Series resistance of the coarse bank path adds a loss R (wC)^2 that
       no budget line or extracted netlist carries, so amplitude can read
       0.33 V while the chip misses 0.3 V.
     - The sizing script carries a bank wiring line of 0.1 Ohm loop as a
       budget, and ``tests/sizing.test`` reff-wire shows it lowers Reff. The
       extracted resistance from LP and LN to the units needs the coarse
       bank, so the rule stands in the description of
       ``boavar:cell:coarse_bank`` in ``signoff/pending``.
   * - 2
     - Architecture 1.2 holds back 0.12 pF for pads and bond wires while
       4.1 holds back nothing, so a bench tank without it reads a high end
       that the packaged part misses.
     - The sizing script adds the 0.12 pF to both coarse ends at every
       corner (report sections 3 and 8), and the core bench puts 0.12 pF
       across LP and LN. The top cell's tank bench is step 7, so the rule
       stands in the description of ``boavar:bench:tran``.
   * - 3
     - A supply bench on the operating point reads the resting core, with
       the fine code open, and can read far below the oscillating draw.
     - The sizing power total takes each unit's worst logic state in both
       banks. The core's supply bench takes the mean VDD current over
       whole cycles of the settled transient at both ends
       (``tests/supply_hand.test``). The worst fine code's extra leakage
       needs the fine bank, so that part stands in the description of
       ``boavar:bench:supply``.

4 Findings of this step
=======================

The coarse unit drawn in step 1 raised the following points, each
written where it is tracked.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - The kit generator's cap_var_lvt stops its well 0.015 um past the
       gate poly, which Magic's full rules flag as varac.5.
     - The coarse unit generator extends each finger's well to 0.15 um past
       the poly and widens the guard ring to keep its tap 0.13 um away.
       signoff's drc passes varac.5.
   * - Magic's full rules flag the gate area of every kit varactor as an
       uncontacted tap (licon.16), the generator's own default included.
       KLayout's deck passes.
     - ``tool:`` row in ``signoff/pending``. ``tests/check_taps.py`` stands
       in, with its tests in ``tests/check_taps.test``.
   * - The drawn unit's own wiring and varactor periphery add about 3.6 fF
       of differential capacitance in both states: at tt_room the unit
       measures 15.66 fF on and 7.64 fF off, against 12.10 fF and 4.08 fF
       for its bare fingers by the hand C-V calculation of
       ``tests/unit_hand.test``. The off state cannot afford it.
     - Settled by the unit study of step 2 (``doc/unit_study.rst``): the
       chosen unit's wiring is 1.26 fF differential, and its high end is
       956.5 MHz at ff_cold.

5 Findings of the unit study
============================

The unit study of step 2 raised the following points, each written
where it is tracked.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - A first mismatch run voided samples with "out of range for cosh":
       the operating point's first iterations drove the row-state unit's
       control node far out. Q read from one side swung under mismatch.
     - ``benches/unit_ac.sp`` starts each control node at its logic level
       and reads C and Q from the differential-mode current. 2,000 samples
       ran with none voided.
   * - Under mismatch the mean Q on falls 4.5% below the nominal, as a
       mismatched unit drives current into its control node.
     - The sizing script carries the ratio into Reff at code 0.
   * - The bench core of 150 um pairs measures 0.35 to 0.46 pF at the
       code-255 swing against the 0.30 pF line.
     - ``boavar:cell:core`` in ``signoff/pending``. The chosen unit holds
       935 MHz up to 0.107 pF over the planned fixed part.
   * - Bank nodes behind high-value resistors drift about 0.15 V once the
       core oscillates.
     - ``boavar:bench:tran`` in ``signoff/pending``.
   * - The chosen unit's systematic DNL at the ff corners is +0.122 LSB,
       past the +-0.12 LSB of architecture 1.3.
     - ``sizing/report.txt`` section 12. The DNL rows run at the typical
       corners (+0.110 LSB), and the chance includes it.

6 Findings of step 3
====================

The cells of step 3 raised the following points, each written where it
is tracked. Figures come from the signoff run of a532207 and the sizing
report made from it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - The series capacitors' plates at the tank come to 0.156 to
       0.162 pF against the 0.10 pF line of architecture 4.1 for plates
       and bias resistors: 161.6 fF of differential bottom plate on the
       bank side, referred through Cs, and 16.8 fF of top plate.
     - ``sizing/report.txt`` sections 3 and 12. The block's fixed part is
       0.962 pF against its 0.9 pF limit. The high end still reaches
       935 MHz at every corner with the core at its 0.30 pF line (946.7
       MHz at ff_cold), and holds to a fixed part of 1.015 pF.
   * - Magic's extraction puts met4-over-met3 overlap capacitance under
       each MIM top plate, where the plate itself shields it. The
       extracted ``mim_cs`` reads 4.7% above the kit's model (41.86 pF
       against 40.0 pF a side at tt).
     - Written in ``doc/datasheet.rst`` section 9.4. Every bench and the
       sizing script use the extracted figure, as signoff simulates it.
       No check fails on it, so no pending row holds it.
   * - The drawn ``mim_cs`` meets 20 pF differential at the typical
       corners (20.93 pF extracted). The kit's capacitor corners take it
       to 18.62 pF at ff, where the systematic DNL is +0.130 LSB against
       the +-0.12 LSB of architecture 1.3.
     - ``sizing/report.txt`` sections 4 and 12. The DNL rows run at the
       typical corners (+0.104 LSB). The Cs line is held there.
   * - Dummies at the ends of the rows carry the bank straps through, so
       each adds about 0.8 fF to VSS on each bank node, about 26 fF a node
       over 32 end dummies before compression.
     - Step 5, the tiler: to be carried in the bank's extraction, or the
       straps stopped at the live edge on the side not fed.
   * - signoff's lvs refuses a schematic that holds no device, and a guard
       ring has none.
     - ``tool:`` rows ``dco:lvs:guard_ring_array`` and
       ``dco:lvs:guard_ring_small`` in ``signoff/pending``.
       ``tests/guard_ring.test`` stands in: each ring extracts as one node,
       VSS, with one port and no device, and a ring with its mcon rows
       erased extracts as two.
   * - The coarse dummy carries the coarse unit's varactors, which Magic
       marks as uncontacted taps (licon.16).
     - ``tool:`` row ``dco:drc:dummy_coarse/licon.16``.
       ``tests/check_taps.test`` covers the dummy too.

7 Findings of step 4
====================

The core of step 4 raised the following points, each written where it
is tracked. Figures come from the signoff run of ``fa5a997`` and the
core study at ``6321533``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - With a real mirror the plan's core of 150 um pairs, its n-well on
       the tail, does not start at ss_cold, code 0: the resting stack
       needs more than 1.0 V, the tail node sits at 0.985 V and the
       start-up margin is 0.52. Wider pairs and the NMOS p-well alone
       forward biased did not start it. The PMOS n-well alone forward
       biased started it in 195 to 271 ns with 150 um pairs and in 160
       to 172 ns with 100 um pairs.
     - ``doc/core_study.rst`` section 2. Both pair bodies are forward
       biased from the divider node VB at 3/8 of VDD, the NMOS pair in an
       isolated p-well. This departs from architecture 1.6, which ties
       the n-well to the tail, and uses the reserve of architecture 4.2.
       Both together start the study's 100 um core in 139 ns, and the
       drawn core within 153 ns at every corner.
   * - The design margins of 0.33 V and 180 uW do not hold together on
       the chosen bank: ss_hot, code 0, has the least Reff and needs a
       tail that puts ff_hot above 180 uW.
     - ``doc/core_study.rst`` section 4. The core keeps the amplitude
       margin (0.350 V) and reads 191.7 uW at ff_hot, inside the 200 uW
       row. signoff requires a pending row under which nothing fails to
       be removed, so the power row is closed and the shortfall stands
       in the sizing report's unmet margins (194.7 uW with the bank
       dividers' 3 uA).
   * - The core's capacitance at full swing is 0.33 to 0.39 pF at code
       255 against the 0.30 pF line. The first drawn core had 61.9 fF of
       wiring at LP and LN.
     - The wiring is cut to 36.1 fF (``doc/datasheet.rst`` section 11.4,
       ``tests/core_wiring.test``). The high end is 937.6 MHz at ff_hot,
       2.6 MHz over the 935 MHz target, and the block's fixed part 1.041
       pF against its 0.9 pF limit (``sizing/report.txt`` sections 3, 8
       and 13).
   * - Each kit poly resistor costs the core bench about 2.5 s of
       transient at a corner, and Magic extracts every finger as an
       instance. The first core's tran bench took 211 s at a corner.
     - The core is drawn with 10 poly units, and the bench merges the
       extracted core's parallel fingers into instances with m, exact
       without mismatch (``tests/core_merge.test``). A header with
       mismatch on is refused.
   * - pair_shrunk, one NMOS at a tenth of its width, still gives
       0.377 V at ff_hot, the corner of DR15, on the redesigned core.
     - It is caught at ss_cold (0.014 V) and ss_hot (0.176 V) by the
       amplitude row in signoff's faults check. A quarter was not run.
   * - The extraction lumps each pair's source diffusion into one dummy
       on its body: n+ on VSS in the VB p-well and p+ on TAIL in the VB
       n-well, both forward biased by VB.
     - The junction currents are in the supply bench's figure. No row
       bounds them on their own.
   * - The pairs' contacts stay on li, which adds about 5 Ohm to each
       drain and 1.6 Ohm to each source that the capacitance-only
       extraction does not carry.
     - Written in ``doc/datasheet.rst`` section 11.3. Small beside the
       tank's 1.4 to 4.4 kOhm.
   * - With the measured core the sizing script's fine series capacitor
       pick moves from 1.10 to 1.00 pF, at +3.1% margin on the fine
       window's floor.
     - The drawn 1.10 pF keeps +7.2% margin at ff_hot and is left as it
       is. The report lists the difference among its unmet margins.


8 Findings of the coarse bank step
==================================

The tiler, the coarse bank and its AC bench raised the following
points, each written where it is tracked.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - mim_cs as first drawn, fed at one point of each 2 um bus, reads
       0.36 Ohm of series resistance at 915 MHz on signoff's extraction
       of that cell alone with parasitics = "rc" (a configuration of its
       own at commit ``b9061dd``, run once by hand and not kept), more
       than three times the whole loop's 0.1 Ohm budget for one side.
     - The bank feeds each capacitor's bottom-plate bus all along its
       length on a met5 bus with a line of via4 and its top plates
       through a via4 line along the TOP bus under a met5 sheet. mim_cs
       is redrawn in 8 columns so that its bottom-plate bus runs the
       array's height (``doc/datasheet.rst`` section 12.3).
   * - With every row drawn the same way up, each row's P strap runs
       1.3 um from the next row's N strap along the whole array: about
       0.27 fF of differential capacitance a unit by an estimate of met4
       edge coupling, not extracted.
     - Frame rows alternate in orientation, so only like straps face
       each other, and they merge into one strap with a met5 strip. The
       bank's wiring at the tank is 47 to 58 fF by difference, against
       the 250 fF line (section 12.9).
   * - The loop resistance cannot be extracted: signoff's parasitics =
       "rc" crashes Magic, and a restricted extresist doubles the loop
       nets' capacitance.
     - ``boavar:pex:bank_loop`` in ``signoff/pending`` with a 'tool:'
       reason; the hand figure of ``sizing/bank_loop.tcl``, 210 mOhm,
       stands in (``tests/loop_hand.test``).
   * - The loop is 2.1 times its 0.1 Ohm budget line, and the tail that
       0.33 V needs at ss_hot is 175.2 uA against the core's 173.7 uA.
       On the refreshed bench tank the core bench reads 0.3141 V at
       ss_hot, code 0, where the sizing report predicted 0.327 V.
     - Listed among the sizing report's unmet margins; the amplitude
       row of 0.3 V holds at every corner. Levers in
       ``doc/datasheet.rst`` section 12.9.
   * - Every operating point of the whole bank takes about 30 Newton
       iterations of 0.25 s, so the 17 codes of bank_ac cost about 4
       core-minutes a corner, and without an initial guess on the
       controls and the bank nodes the varactor model's cosh overflows.
     - The deck starts the controls low and the bank nodes at the gate
       bias. In the coarse step it skips gmin stepping, whose steps
       overflowed at ff_hot codes 128 and 192, and runs the 17 codes at
       every nominal corner inside the coarse bench, 24 to 52
       iterations of about 0.12 s a code (section 12.4).
   * - xschem counts an input pin on a net nothing drives as a netlist
       error and exits 10, though it writes the netlist.
     - The dummies' floating lines are tied to VSS in the schematic, on
       no device either way (``xschem/bank_gen.tcl``).
   * - A change of the coarse unit's pitch, as the spacing_cut fault
       makes, left the column decoder's outputs off the column lines and
       the fault's build failed.
     - The decoder and its slice are drawn at the coarse unit's pitch
       read from its generator, as the ring is.

9 Findings of the coarse bench step
===================================

The coarse bench raised the following points, each written where it is
tracked. Figures come from signoff's run of commit ``ae41c7f``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - signoff runs a row's samples at the first typical corner only
       unless the row names its corners, so the locked rows dnl_high,
       dnl_low and monotonic judge 30 samples at tt_cold.
     - The project's rows dnl_high_typical, dnl_low_typical,
       monotonic_typical and switch_errors_typical name tt_cold,
       tt_room and tt_hot, 90 runs, and the rows ending in _corners
       judge the nominal run at every corner (``signoff/dco.toml``).
   * - The three typical corners draw the same 30 seeds, so the 90
       samples are 30 mismatch draws at three temperatures.
     - Written in ``doc/datasheet.rst`` section 12.5 and in the sizing
       report's section 5.1, which judges each corner on its own.
   * - ngspice's print of 255 levels cost about 0.8 s an operating point,
       4 to 5 s of a sample.
     - The DC decks echo each level (``coarse::levels``); a sample takes
       10.6 to 13.3 s of one core on an idle machine.
   * - The least DNL min of the samples, -0.406 LSB, lies at the
       sizing model's 0.12% point, about a 4% event in 30 samples.
     - Written in ``doc/datasheet.rst`` section 12.5; the bulk agrees
       with the model (sizing report section 5.1), and the sample holds
       the -0.5 LSB row by 0.094 LSB.

10 Findings of the fine bank step
=================================

Step 6 raised the following points, each written where it is tracked.
Figures come from signoff's run of commit ``ab23b72``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Where it stands
   * - A fine unit, 5.01 um wide, is narrower than a decoder slice,
       which needs 6.81 um for its well and a well space, so the column
       decoder cannot sit under the columns at their pitch.
     - The tiler's fan channel keeps the decoder at its own pitch and
       orders the tracks so that no rising output runs beside another
       column's line (``tests/tiler.test`` fan cases,
       ``doc/datasheet.rst`` section 13.3).
   * - The fine unit's straps lie inside its row, so the coarse bank's
       merged straps at the row boundaries would have joined P straps
       across whole rows of met4.
     - The tiler's straps = rows runs each live row's own straps out to
       the buses; the dummy rows' straps float.
   * - An early fine bank matched in netgen, but signoff's check of
       nets fed through a well found the array's VSS joined to the VSS band
       only through the substrate: the column decoder's strap, which
       ties the guard ring in the coarse bank, lies right of the fine
       bank's ring.
     - The guard ring's lower side runs out to the strap on met1
       (``lib/boavar/fine_bank.tcl``).
   * - A command bench that never opens ``$SIGNOFF_NETLIST`` gives no
       figures under signoff, so the layout check could not run as a
       plain GDS reader.
     - Under signoff it also counts the extracted netlist's labelled
       controls and holds them equal to the layout's units, rows
       coarse_ring_units and fine_ring_units.
   * - The fine bench's agreement with the whole deck, 0.161 to 0.177%,
       is looser than the coarse bench's: P's wiring couples about
       90 fF to the row and column lines, which float in the ac deck
       and are driven in the whole one. Holding them at AC ground gave
       0.26% at tt_room.
     - Within the 0.5% row at every corner; written in
       ``doc/datasheet.rst`` section 13.5.
   * - lines_shorted's patch still applied after the tiler gained its
       fan branch, but with fuzz and into the wrong procedure, and its
       build failed in the run of ``ab23b72``.
     - The patch is made afresh against the new tiler and draws its bar
       only where the decoder sits under its lines, the coarse bank.
   * - The fine window's floor at ff_hot is now +1.9% away on the
       composed bank, +0.8% on the unit model before.
     - Printed in the sizing report's section 10.3; the levers are the
       series capacitor (section 10.4: 1.20 pF gives +3.6% on the unit
       model, its F = 128 bank 0.2493 pF against the 0.25 pF line) and
       the top cell's measured coarse steps of step 7.
