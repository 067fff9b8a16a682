.. ============================================================
.. core_study.rst  Active core study: topology, sizes and margins
.. ============================================================

===============================
Boavar DCO: active core study
===============================

1 Scope
=======

This study chose the active core of step 4 (architecture 1.6, 4.2 to
4.4) before it was drawn. Every figure below comes from
``make core-study`` at commit ``6321533``, which ran
``benches/core_study.tcl`` on 20 schematic-level variants at the nine
corners and both coarse ends, 360 transients in 339 s with 5 jobs. The
generated tables are in ``doc/core_study.txt``. They are study figures
on kit devices with estimated junction areas, not signed-off figures.
The signed-off figures of the drawn core come from the ``tran`` and
``supply`` benches on the extracted cell (``doc/datasheet.rst``
section 11).

Each run puts the variant on the core bench's tank of
``sizing/bench_tank.tcl``: 12 nH with 4.75 kOhm, 0.12 pF of pads, and
the capacitor and resistor that stand for the banks at that corner's
coarse end, from the sizing report (section 12) with the measured
core of the signoff run of ``16759d3``. The study was first run on the
tank of the planning core line, before the core was drawn, and chose
the same core. The refreshed tank loses less at code 0, so every
variant's amplitude reads about 0.01 V higher than in that first run. IREF is an ideal 10 uA sink and the banks' leakage a
current source. The run starts from the operating point, is kicked by
20 uA for 0.2 ns and lasts 300 ns. The operating point before the kick
also gives the resting supply power and the small-signal start-up
margin, (gmn + gmp)/2 of one device of each pair over the tank's
conductance.

2 The plan's core does not start at ss_cold
===========================================

The plan's candidate has pairs of 150 um with the PMOS n-well on the
tail node, and a mirror of 16 units of 8 by 1 um from IREF. On the
core bench it gives the figures in the following table at the two
corners that matter (variant ``plan150``).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Peak (V)
     - Tail node (V)
     - Resting power (uW)
     - Start-up margin
   * - ss_cold, 0
     - 0.000
     - 0.985
     - 31.8
     - 0.52
   * - ss_cold, 255
     - 0.014
     - 0.985
     - 31.9
     - 1.20
   * - ss_hot, 0
     - 0.301
     - 0.742
     - 138.2
     - 1.56

At ss_cold the resting stack needs more than the 1.0 V supply, as
architecture 4.2 expects. The architecture's ideal-tank runs used an
ideal tail current, which may lift the tail node above VDD. A real
mirror cannot, so the tail node sits at 0.985 V, the mirror is in its
linear region, and the pairs' thresholds set the current: 31.8 uW
less the 10 uA reference leaves 10.9 uA a branch. The start-up margin
is 0.52 and the core never starts. At code 255 the margin is 1.20 and
the core is still growing at 0.014 V after 300 ns.

Three changes were tried before the body bias that solved it. The
following table gives each with its worst figures.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Variants
     - Result
   * - wider pairs, the n-well on the tail
     - ``wide200``, ``wide300``
     - no start at ss_cold, code 0, even at 300 um. The core's
       capacitance grows to 0.629 and 0.903 pF at ff_hot, code 255.
   * - the PMOS n-well forward biased by a fixed voltage, the NMOS on
       the substrate
     - ``pfbb150_04``, ``pfbb150_03``, ``pfbb100_02``, ``pfbb100_01``
     - starts, but slowly: 195 to 271 ns at 150 um pairs, at or past
       the 200 ns of architecture 4.4, and 160 to 172 ns at 100 um pairs
       with the final mirror.
   * - the NMOS pair forward biased in an isolated p-well, the n-well
       on the tail
     - ``nfbb150_03``, ``nfbb150_04``
     - no start at ss_cold, code 0.

Forward bias of both pairs' bodies from one node does start the core
at every corner. At 150 um pairs and 0.3 V (``both150_03``) the slowest
start is 138 ns. Architecture 4.2 holds forward body bias of the PMOS
n-well in reserve for this corner. The study extends it to the NMOS
pair, whose p-well an isolated deep n-well takes off the substrate.

3 Chosen core
=============

The chosen core (variant ``chosen``, and ``layout/sizes.tcl``) has the
parts in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - NMOS pair, isolated p-well on VB
     - 100 um each, L 0.35 um
     - least width that starts at ss_cold with 60 ns to spare
   * - PMOS pair, n-well on VB
     - 100 um each, L 0.35 um
     - as the NMOS pair
   * - VB divider
     - 5 and 3 units of res_xhigh_po_0p35, 35 um each
     - VB at 3/8 of VDD, 0.375 V, under 0.6 uA
   * - tail mirror
     - 1 and 18 units of 16 by 2 um
     - tail for 0.33 V at ss_hot, code 0
   * - mirror-gate filter
     - 2 units of the divider's resistor, about 0.5 MOhm, and 20 pF
       (``mim_mirror``)
     - architecture 1.6
   * - tail decoupler
     - 5 pF to VDD (``mim_tail``)
     - faster start, more amplitude, less core capacitance

The divider's resistors are of one kind, so VB holds its ratio at the
resistor corners. The first drawn core had a divider of 13 and 7 units
of 17.5 um (VB at 0.35 V) and a filter of 2 such units. Each kit poly
resistor costs the core bench about 2.5 s of transient time at a
corner, so the drawn core takes 10 longer units. The study's variants
with ideal body sources at 0.3 to 0.4 V bracket both choices. VB has no decoupler of its own. The bench on the
extracted core, which carries the wells' own capacitance and junctions
on VB, judges it.

The following table gives the choice among its neighbours, each
figure the worst over the nine corners and both ends.

.. list-table::
   :header-rows: 1

   * - Variant
     - Least peak (V)
     - Slowest start (ns)
     - Greatest power (uW)
     - Core C, ff_hot 255 (pF)
   * - ``pair080``
     - 0.352
     - 183
     - 190.5
     - 0.281
   * - ``pair090``
     - 0.360
     - 154
     - 190.8
     - 0.314
   * - ``pair100``
     - 0.366
     - 135
     - 191.0
     - 0.346
   * - ``pair120``
     - 0.374
     - 112
     - 191.5
     - 0.411
   * - ``mirror17``
     - 0.339
     - 143
     - 181.2
     - 0.343
   * - ``mirror_l1``
     - 0.359
     - 146
     - 190.4
     - 0.346
   * - ``tail0``
     - 0.355
     - 153
     - 191.0
     - 0.367
   * - ``tail10``
     - 0.366
     - 126
     - 191.0
     - 0.346
   * - ``chosen``
     - 0.365
     - 139
     - 191.7
     - 0.345

Pairs of 80 um save 0.065 pF but start in 183 ns at ss_cold, too close
to 200 ns for an extracted core with more capacitance. Pairs of 90 um
save 0.032 pF and start in 154 ns. The drawn core of 100 um pairs
starts 14 ns later than its study variant after extraction (section
11.5 of ``doc/datasheet.rst``), so 90 um would leave about 30 ns to
200 ns. The core keeps 100 um, with about 45 ns to spare, because the
top cell adds the banks' nonlinear loss and wiring to the start-up
that this tank leaves out. Pairs of 120 um cost 0.065 pF of the high
end. The mirror at L = 2 um holds its current closer to 18 times IREF
at ss_hot, where the tail node leaves it the least drop after ss_cold,
than the same ratio at 1 um.

4 Amplitude against power
=========================

The least amplitude is at ss_hot, code 0, where Reff is lowest
(1.469 kOhm in the sizing report, section 6). The greatest power is at
ff_hot, where the mirror has the most drop and the leakage is highest.
The following figures show that the two design margins of the issue,
0.33 V and 180 uW at the worst corner, do not both hold.

- ``mirror17`` gives 0.339 V at ss_hot and 181.2 uW at ff_hot, so
  0.33 V with a small margin takes 17 units and already 181 uW.
- At ss_hot that core draws 175.4 uW for its 0.339 V: the tail, the
  10 uA reference and the divider. At ff_hot the mirror, with more
  drop, gives about 4 uA more, and the leakage adds 1.9 uA.

The chosen core takes 18 units: 0.365 V at ss_hot, 11% over 0.33 V,
and 191.7 uW at ff_hot, inside the 200 uW row but above the 180 uW
target. Amplitude keeps the margin because the top cell will
lower Reff (the bank wiring's series resistance, second review case 1)
while it adds only the bank bias dividers' 3 uA to the power.
