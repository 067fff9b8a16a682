.. ============================================================
.. unit_study.rst  Coarse unit study: sweep, candidates and choice
.. ============================================================

=============================
Boavar DCO: coarse unit study
=============================

1 Scope
=======

The study chooses the coarse varactor unit and the coarse bank's gate
bias so that three figures close together: the chance that a 30-sample
run fails the DNL rows (below 5% at the step sigma's one-sided 95%
upper bound), the high end with the off state at its code-255 swing
(935 MHz or more at every corner), and the supply power with the tail
that gives 0.33 V at every corner (180 uW or less). The targets are
those of architecture sections 1.3, 4.1 and 4.3.

The chosen unit is three cap_var_lvt fingers of 2.5 um by 0.35 um a
side at a gate bias of 0.75 V. It meets all three targets in the
sizing model: 1.74% at the bound, 956.5 MHz at ff_cold and 166.9 uW.

The figures below come from the runs in the following table. Every run
was made outside CI on an 8-core machine, with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - What it made
     - Wall time
   * - ``make sweep SWEEP_JOBS=6``
     - 8d8d1d8
     - ``sizing/sweep_data.tcl`` and ``sizing/sweep_report.txt``
     - 562 s
   * - ``make study JOBS=8``
     - cb2dbcc
     - ``sizing/candidates.tcl``, the wiring of each candidate
     - 155 s
   * - ``signoff run signoff/dco.toml`` and ``make unit-data``
     - 2938d72
     - ``sizing/unit_data.tcl``, the chosen unit at every corner
     - 15 s
   * - ``make mismatch JOBS=8``
     - 32e8019
     - ``sizing/mismatch_data.tcl``, 2,000 samples of the chosen unit
     - 119 s
   * - ``make layout-grid JOBS=8``
     - 0bb8680
     - drc and lvs of 75 generator geometries
     - 130 s

``sizing/report.txt`` is generated from these files by
``sizing/sizing.tcl`` and holds every figure of sections 6 and 7 at
every corner.

2 Bare fingers
==============

The sweep runs one bare finger of every width (1.0 to 3.0 um), length
(0.25, 0.35 and 0.5 um) and gate bias (0.6 to 1.0 V, with 0.75 V) at
780 and 915 MHz, at all nine corners, in both states. A unit of NF
fingers a side has NF C / 2 differential before wiring. The following
table gives units of L = 0.35 um at 0.75 V (``sizing/sweep_report.txt``
section 1): the step and off state at 915 MHz and the on state's Q at
ss_hot and 780 MHz.

.. list-table::
   :header-rows: 1

   * - Fingers a side x W (um)
     - Step tt (fF)
     - Off tt (fF)
     - Off ff (fF)
     - Q on, ss_hot
   * - 4 x 1.5
     - 7.41
     - 3.46
     - 3.80
     - 25.9
   * - 3 x 2.0
     - 7.36
     - 3.03
     - 3.33
     - 23.8
   * - 2 x 3.0
     - 7.31
     - 2.59
     - 2.86
     - 20.7
   * - 3 x 2.5
     - 9.16
     - 3.45
     - 3.82
     - 22.1

For the same step, fewer and wider fingers carry less off state,
because the model charges every finger a fixed part whatever its
width, and they cost Q. The finger length sets Q far more than the
width. The following table gives one finger of 2.5 um at 0.75 V
(``sizing/sweep_data.tcl``, records ``fingers``).

.. list-table::
   :header-rows: 1

   * - L (um)
     - Step tt (fF)
     - Off tt (fF)
     - Q on, tt, 915 MHz
     - Q on, ss_hot, 780 MHz
   * - 0.25
     - 4.27
     - 2.09
     - 43.7
     - 33.5
   * - 0.35
     - 6.11
     - 2.30
     - 29.6
     - 22.1
   * - 0.5
     - 8.85
     - 2.63
     - 18.7
     - 13.6

L = 0.25 um steps 30% less a finger than 0.35 um and so needs more
fingers for the same matching, each with its fixed off-state charge.
L = 0.5 um steps most, but its Q at ss_hot is under two thirds of
that at 0.35 um, and the tail for 0.33 V grows with the loss. All
drawn candidates use L = 0.35 um.

The gate bias moves Q on and the C-V knee together. At ss_hot and
780 MHz one 2.5 um finger has Q 20.2 at 0.7 V, 22.1 at 0.75 V, 24.1 at
0.8 V and 28.3 at 0.9 V.

3 Large signal
==============

A sine of peak A on the gate against a fixed well gives the finger's
large-signal C and Q from the fundamental of its current over whole
cycles. The off state was driven to 0.60 V a side at 915 MHz, the on
state to 0.20 V at 780 MHz, at tt_room, ss_hot and ff_cold. The
following table gives the off-state growth of one 2.5 um finger at
ff_cold, where the high end binds (``sizing/sweep_report.txt``
section 2).

.. list-table::
   :header-rows: 1

   * - Bias (V)
     - 0.20 V
     - 0.30 V
     - 0.36 V
     - 0.40 V
     - 0.45 V
   * - 0.7
     - +0.8%
     - +2.5%
     - +4.3%
     - +6.2%
     - +9.3%
   * - 0.75
     - +1.4%
     - +4.3%
     - +7.4%
     - +10.2%
     - +14.4%
   * - 0.8
     - +2.5%
     - +7.2%
     - +11.9%
     - +15.7%
     - +20.9%
   * - 0.9
     - +7.0%
     - +16.8%
     - +23.7%
     - +28.4%
     - +34.1%

The ss corners grow least, as their knee sits 0.112 V higher. The on
state at its code-0 swing of 0.155 V a side keeps its C within 1% and
its Q within 2% of the small-signal values at 0.7 V bias and above
(section 3 of the sweep report).

Three checks hold these figures. At 0.01 V the large-signal C agrees
with the AC C within 0.043% and Q within 0.55% for every record
(``tests/sweep.test``). The extraction returns a linear capacitor's
value on a planted ideal capacitor. The fundamental C worked from the
model's charge equation by numerical integration
(``tests/ls_hand.test``) agrees within 0.05%, at 0.36 V into the knee
and at ff_cold, and with the architecture's section 9 entries (+10.6%
and +22.0% for a 2.0 um finger at 0.9 V).

4 Core on the code-255 tank
===========================

A bench core of 150 um pairs with an ideal tail first reproduced the
ideal-tank amplitudes of architecture section 9 within 1.4% at all
nine corners (0.737 V at code 255 and 0.423 V at code 0 at tt_room,
against 0.74 and 0.425 V). It then ran on a code-255 tank that holds
the off bank as kit varactors of the candidate's fingers with the
model's own multiplier, behind 40 pF a side, with the planning wiring
of 1.66 fF differential a unit and the fixed part of architecture 4.1
as capacitors, and again with each varactor replaced by a lossless
capacitor of its small-signal off state. The following table gives the
chosen unit at 0.75 V (``sizing/sweep_report.txt`` section 6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (uA)
     - Peak, varactors (V)
     - Peak ratio to lossless
     - Bank node, a side (V)
     - f, varactors (MHz)
     - f, lossless (MHz)
   * - tt_room
     - 125
     - 0.685
     - 0.968
     - 0.321
     - 951.3
     - 951.9
   * - ss_hot
     - 125
     - 0.675
     - 0.961
     - 0.318
     - 965.9
     - 964.5
   * - ff_cold
     - 110
     - 0.664
     - 0.965
     - 0.310
     - 935.9
     - 941.1
   * - ff_cold
     - 125
     - 0.696
     - 0.963
     - 0.325
     - 932.1
     - 938.0
   * - ff_cold
     - 140
     - 0.724
     - 0.960
     - 0.337
     - 928.7
     - 935.2

The off units' own loss lowers the swing by 3 to 4% at 0.75 V. At
0.9 V bias it lowers it by up to 10% (0.904 for three 2.0 um fingers
at ff_cold), because the knee adds loss as well as capacitance.

The sizing script takes the growth at the ideal-tank swing, with the
loss left out, so its growth is the larger of the two. Taking the
transient's own bank swing and the lossless tank's frequency, the
script's growth model predicts a drop of 9.1 MHz at ff_cold and
125 uA, where the transient drops 5.9 MHz, and 2.4 against 0.5 MHz at
tt_room. Part of the gap is the core's own capacitance, which falls
with the lower swing of the lossy tank. The script is therefore
pessimistic by 2 to 3 MHz at the chosen bias.

The transient's absolute frequencies sit below the sizing report's,
because the bench core is not the core of the budget. From the ideal
tanks' frequencies the 150 um bench core has 0.35 to 0.46 pF at the
code-255 swing, 0.39 pF at ff_cold, against the 0.30 pF line of
architecture 4.1. The chosen unit holds 935 MHz at every corner while
the block's fixed part is 1.007 pF or less (sizing report section 8),
so it carries 0.107 pF over the plan: the bench core's excess of about
0.09 pF at ff_cold fits, with little left. The core step must size its
pairs to the 0.30 pF line. This stands in the ``boavar:cell:core`` row
of ``signoff/pending``.

With 1 MOhm bias resistors on the bank nodes (a 40 us time constant)
the bank nodes sat near 0.75 V instead of 0.9 V after 300 ns, as the
core's common mode moved once it oscillated. The bench holds each bank
node through 10 uH and 1 kOhm instead, and fails a run whose bank node
ends more than 20 mV off its bias. The top cell's transient will meet
the same drift with the real bias resistors. This stands in the
``boavar:bench:tran`` row of ``signoff/pending``.

5 Drawn candidates and their wiring
===================================

The generator now places the unit logic in the band between the two
varactor rows, so the pitch along the bank straps is the row's width
and not the row plus the logic. ``make layout-grid`` drew every
combination of W in 1.0 to 3.0 um, L in 0.25 to 0.5 um and 1 to 6
fingers a side, and signoff's drc and lvs passed all 75, the licon.16
tool marks aside (one mark on each varactor gate, accepted only with
``tests/check_taps.py`` passing). Four candidates were drawn, extracted
and measured by ``unit_ac`` at every corner and at 0.7, 0.75, 0.8 and
0.9 V. The following table gives each at 0.75 V and tt_room, with the
first drawn unit of architecture section 9 for comparison.

.. list-table::
   :header-rows: 1

   * - Unit
     - Pitch along straps x height (um)
     - C on (fF)
     - C off (fF)
     - Step (fF)
     - C off, ff_cold (fF)
     - Q on, ss_hot
   * - 6 x 1.07, first unit, 0.9 V
     - 24.6 x 7.4
     - 15.66
     - 7.64
     - 8.02
     - 8.27
     - 40.1
   * - 4 x 1.5
     - 11.80 x 12.16
     - 12.53
     - 5.12
     - 7.41
     - 5.46
     - 25.9
   * - 3 x 2.0
     - 8.85 x 13.16
     - 11.62
     - 4.26
     - 7.36
     - 4.57
     - 23.0
   * - 2 x 3.0
     - 6.81 x 15.16
     - 10.76
     - 3.46
     - 7.31
     - 3.73
     - 19.4
   * - 3 x 2.5, chosen
     - 8.85 x 14.16
     - 13.88
     - 4.72
     - 9.16
     - 5.08
     - 21.0

The chosen unit's wiring is 1.26 fF differential in both states
(extracted unit less its bare fingers), against 3.11 fF for the first
unit and 1.66 fF for the three-finger unit drawn with the first
generator. The bench ``unit_wiring`` prints the extracted capacitance
of each bank node to each neighbouring net in every signoff run. The
following table gives bank node P of each candidate from the study
run, in fF.

.. list-table::
   :header-rows: 1

   * - Unit
     - VSS
     - CTRL
     - N
     - AN
     - CN
     - VDD
     - Total
   * - 6 x 1.07, first unit (architecture 9)
     - 2.73
     - 1.81
     - 0.45
     - 0.36
     - 0.04
     - 0.30
     - 5.77
   * - 4 x 1.5
     - 1.83
     - 1.18
     - 0.003
     - 0.056
     - 0.055
     - 0.157
     - 3.29
   * - 3 x 2.0
     - 1.34
     - 0.91
     - 0.002
     - 0.041
     - 0.054
     - 0.105
     - 2.45
   * - 2 x 3.0
     - 0.91
     - 0.66
     - 0.000
     - 0.026
     - 0.050
     - 0.064
     - 1.72
   * - 3 x 2.5, chosen
     - 1.33
     - 0.97
     - 0.002
     - 0.040
     - 0.056
     - 0.096
     - 2.51

Moving the logic and the row lines off the bank straps took P to N
from 0.45 to under 0.01 fF and P to AN from 0.36 to 0.04 fF. P to VSS,
most of it the met4 strap's fringe to the substrate (0.081 fF a um of
strap), falls only with the strap length, which is now the row width.

6 Mismatch
==========

Each candidate ran 500 mismatch samples at tt_room and 0.9 V, and the
chosen unit 2,000 samples at 0.75 V, all through ``unit_ac`` with C
and Q taken from the differential-mode current. No sample was voided:
the bench starts each control node at its logic level, which removed
the "out of range for cosh" errors of the first 300-sample run. The
following table gives the relative step sigma beside the value worked
by hand from the kit's mismatch terms (``tests/mismatch_hand.test``
holds the chosen unit's within its sampling error).

.. list-table::
   :header-rows: 1

   * - Unit
     - Samples
     - Step sigma
     - 95% upper bound
     - Hand value
   * - 4 x 1.5
     - 500
     - 10.42%
     - 10.96%
     - 9.55%
   * - 3 x 2.0
     - 500
     - 9.61%
     - 10.11%
     - 9.51%
   * - 2 x 3.0
     - 500
     - 10.01%
     - 10.53%
     - 9.47%
   * - 3 x 2.5, 0.75 V, chosen
     - 2,000
     - 8.59%
     - 8.81%
     - 8.48%

The candidates' sigma is taken at 0.9 V and used at every bias. The
kit's mismatch terms scale cmax and cmin, whose difference sets the
step at every bias, so the relative sigma does not move with the bias
to first order. The chosen unit at 0.75 V gives 8.59% against 8.60%
at 0.9 V.

The mean Q on under mismatch is 4.5% below the nominal at 0.75 V
(31.07 against 32.53) and 7% below for the first unit. A mismatched
unit drives common-mode current into its control node, whose
resistance to ground dissipates it. The sizing script carries the
ratio into Reff at code 0.

7 Choice
========

``sizing/report.txt`` section 11 evaluates every candidate at every
bias as it evaluates the signed-off unit. The following table gives
the rows that meet all three targets and the nearest misses.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Chance at bound
     - High end (MHz)
     - Fixed part at 935 MHz (pF)
     - Power (uW)
     - Misses
   * - 3 x 2.5, 0.7 V
     - 2.73%
     - 962.0
     - 1.034
     - 176.9
     - none
   * - 3 x 2.5, 0.75 V
     - 2.81%
     - 956.2
     - 1.006
     - 168.0
     - none
   * - 3 x 2.5, 0.8 V
     - 2.85%
     - 948.0
     - 0.966
     - 159.9
     - none
   * - 3 x 2.5, 0.9 V
     - 2.79%
     - 921.9
     - 0.831
     - 146.4
     - high end
   * - 3 x 2.0, 0.75 V
     - 7.43%
     - 986.2
     - 1.144
     - 157.8
     - chance
   * - 2 x 3.0, 0.75 V
     - 14.11%
     - 1028.3
     - 1.318
     - 171.9
     - chance
   * - 4 x 1.5, 0.75 V
     - 24.38%
     - 945.5
     - 0.953
     - 149.6
     - chance

Only the 2.5 um three-finger unit steps enough for the DNL rows, and
its gate bias trades the high end against power. 0.7 V leaves 3 uW of
the power target, 0.8 V leaves 0.066 pF for the fixed part, which the
bench core's measured capacitance already exceeds. 0.75 V leaves
21.5 MHz of the high end, 0.107 pF of fixed part and 12 uW of power,
and is chosen.

The signed-off unit (``coarse_unit``, size file ``layout/sizes.tcl``)
and its 2,000-sample run give, at every corner, the figures in the
following table (``sizing/report.txt`` sections 5, 8 and 9).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Target
   * - DNL-fail chance at the sigma bound
     - 1.74%
     - tt_cold
     - below 5%
   * - High end, off state at its code-255 swing
     - 956.5 MHz
     - ff_cold
     - 935 MHz or more
   * - Supply power, tail 149.8 uW set at ss_hot
     - 166.9 uW
     - ff_hot
     - 180 uW or less

8 Open points
=============

The following points stay open after the choice, each where it is
tracked.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Point
     - Where it stands
   * - The larger unit raises the bank's capacitance, and behind 20 pF
       the systematic DNL at the ff corners is +0.1223 LSB, past the
       +-0.12 LSB of architecture 1.3. The DNL rows run their samples at
       the typical corners, where it is +0.110 LSB.
     - Listed in ``sizing/report.txt`` section 12. The chance at the
       bound already includes it. A series capacitor of 24 pF would
       bring it back within +-0.12 LSB at a cost in MIM area.
   * - The bench core's capacitance at the code-255 swing exceeds the
       0.30 pF line by about 0.09 pF at ff_cold.
     - ``boavar:cell:core`` in ``signoff/pending``: the core step sizes
       its pairs to the line. The chosen unit carries 0.107 pF.
   * - Bank nodes behind high-value resistors drift once the core
       oscillates.
     - ``boavar:bench:tran`` in ``signoff/pending``.
   * - Abutment of the unit in an array is designed for (wells 0.635 um
       from the boundary, straps, rails and lines on the shared ring) but
       no array is checked yet.
     - The tiler of step 5.
