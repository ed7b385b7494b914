Layout rules of strongarm_sa
============================

Extraction gives resistance and capacitance only, so a guard ring that is open or an output that has lost its shield does not show in any simulation. ``zinlatch.layoutcheck`` reads the built GDS with KLayout's Python module and the netlist that ``signoff extract`` writes, and judges three rules. ``make check-layout`` prints one line a rule and exits non-zero when any rule fails or cannot be judged. ``make check`` runs it after the unit tests and before ``signoff run``.

1 Rules
-------

Nets are traced by KLayout from the cell's labels through diffusion, poly, li1 and metal 1 to metal 4 with their contacts and vias. Source and drain diffusion are cut apart at the gate, so a channel joins no nets. The rules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Rule
     - Passes when
     - Limit
   * - guard ring
     - On each of tap, li1 and metal 1, the shapes of the ``vss`` net close a loop around every diffusion shape of the cell (every diff shape and every tap that is not part of the ring). A loop is open when the plane outside it reaches a diffusion shape.
     - none open
   * - shield outp, shield outn
     - The output's metal 2 is one wire, and ``vss`` metal 2 lies beside each of its long sides, measured side by side over the wire's length.
     - within 0.30 um, over at least 90 % of each side
   * - symmetry p/q, symmetry lp/ln
     - The difference of the capacitance summed on each net (every capacitor that touches a piece of the net, as ``zinlatch.wiring`` sums it) is at most the difference that the simulated sensitivity turns into 3 mV of trip point, counted as capacitance to a fixed node. The rule bounds nothing else. Coupling between nets that swing and wire resistance are outside its sum, and on the drawn cell they carry about 3.6 mV of the 5 mV trip point at tt (section 4). The ``offset_systematic`` row of ``signoff/strongarm.toml`` judges the trip point itself, within 1 mV at every corner.
     - 160.3 aF on p/q, 149.3 aF on lp/ln (section 2)

An open ring is reported with the place of its gap. The script closes the loop by growing and shrinking it by 0.15 um, then by larger steps up to 4 um, and names the filled piece that alone closes it. A missing or unreadable GDS, extraction or sensitivity file, or a net without a label, fails the rule with a message that names the file or net.

2 Sensitivity
-------------

The trip point of the extracted cell was simulated with the offset bench at tt on nominal devices, to 0.01 mV, once as extracted and once with 100 aF added from each of ``p``, ``q``, ``lp`` and ``ln`` to ``vss``. ``make symmetry-sensitivity`` made the runs and wrote ``data/symmetry_sensitivity_strongarm_sa.csv`` from the extraction of the layout at commit 14f2430. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Node
     - Trip point, mV
     - Shift, mV
     - mV/fF
   * - none
     - +4.998
     -
     -
   * - p
     - +6.848
     - +1.850
     - +18.50
   * - q
     - +3.105
     - -1.894
     - -18.94
   * - lp
     - +6.998
     - +2.000
     - +20.00
   * - ln
     - +2.980
     - -2.019
     - -20.19

The pair's sensitivity is half the difference of its two probes, 18.72 mV/fF for ``p``/``q`` and 20.09 mV/fF for ``lp``/``ln``, so 3 mV allows 160.3 aF and 149.3 aF. The same file holds a run at 50 aF on ``p`` and on ``q``, which moved the trip point by +0.925 and -0.950 mV, half the 100 aF shifts, so the response is linear over the range that the rule judges. The first plan put 0.1 fF on ``p`` at 26 mV. The drawn point's tail, stronger reset and larger latch nodes bring it to 1.9 mV.

3 The drawn cell
----------------

``make check-layout`` on the GDS of the layout at commit 14f2430, run again with the rule's reworded line at commit 733a545, printed the lines below. The figures are those of the run at commit 18228e4.

::

    pass  guard ring     closed vss loop on tap, li1, met1 around all 18 diffusion shapes
    pass  shield outp    outp on metal 2, 1.70 um long: vss shield within 0.30 um over 100.0 % above, 100.0 % below (at least 90 %)
    pass  shield outn    outn on metal 2, 1.70 um long: vss shield within 0.30 um over 100.0 % above, 100.0 % below (at least 90 %)
    pass  symmetry p/q   C(p) 3.319 fF, C(q) 3.238 fF, difference +81.5 aF against 160.3 aF (3 mV from capacitance alone at 18.72 mV/fF), +1.53 mV
    pass  symmetry lp/ln C(lp) 3.496 fF, C(ln) 3.517 fF, difference -20.5 aF against 149.3 aF (3 mV from capacitance alone at 20.09 mV/fF), -0.41 mV

On the block of attempt 3 of the offset row (feasibility page, section 12), whose ``p``/``q`` crossing gives its bridge to ``q``, the rule reads -81.8 aF on ``p``/``q`` and -17.4 aF on ``lp``/``ln`` (-1.53 mV and -0.35 mV from capacitance alone), while the trip point with nominal devices is +0.48 mV at tt (``make check-layout`` and ``make symmetry-predict`` on the extraction of commit c6f9cec, whose prediction of -1.88 mV against the offset row's mean of +1.68 mV misses). The outputs run on metal 1 from the inverters' drains and only their last 1.70 um to the cell's edge is on metal 2, so the shield rule judges that part.

4 Second check of the sensitivity
---------------------------------

The capacitance differences of both pairs predict the systematic offset. ``make symmetry-predict`` compares that prediction with the mean trip point of the offset row at tt from the last ``signoff run``. The prediction is +1.11 mV (+1.53 mV from ``p``/``q`` and -0.41 mV from ``lp``/``ln``). The offset row's mean of the 40 samples at tt was +5.26 mV (sigma 9.99 mV) in the run on the drawn cell at commit aa1f0f2, and again in ``.ci/run`` at commit 2882839; the nominal trip point is +5.00 mV. The sign agrees, but the ratio is 4.7, so the check misses. The miss is listed under ``zinlatch:predict``.

The sensitivity runs also split where the systematic offset comes from. Each row of the following table changes the extracted netlist in one way and gives its nominal trip point at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Extracted netlist
     - Trip point, mV
   * - as extracted
     - +5.00
   * - coupling between ``p``/``q`` and ``lp``/``ln`` split to vss
     - +3.00
   * - coupling between ``p``/``q`` and ``tail`` split to vss
     - +4.33
   * - every coupling between signal nets split to vss
     - +1.36
   * - every resistor shorted
     - +3.29
   * - every coupling split to vss and every resistor shorted
     - +1.14

Where coupling goes to fixed nodes and the wires have no resistance, the sum of capacitance per net predicts the trip point within 3 % (+1.11 against +1.14 mV). In the drawn cell, about 2.0 mV comes from the coupling between ``p``/``q`` and the latch nodes, whose totals match within 18 aF a pair but which swing during regeneration, and about 1.7 mV from wire resistance. The symmetry rule bounds neither, so a cell can pass it with several millivolts of systematic offset.

5 Cases
-------

The tests in ``tests/test_layoutcheck.py`` judge small GDS cells written by ``tests/cases/layoutcheck_cells.py``. Each is a 20 x 12 um cell with a ring on tap, li1 and metal 1, a transistor and a well tap inside, and two 10 um outputs on metal 2 between ``vss`` shields tied down to the ring. The cases and their results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Change
     - Result
   * - clean
     - none
     - every rule passes
   * - cut_ring
     - 1 um gap in the left side, on every ring layer
     - guard ring open on tap, li1 and metal 1 near (0.34, 2.50) um, a gap of 1.00 um
   * - li1_only_ring
     - no metal 1 ring
     - guard ring open on met1
   * - diffusion outside
     - a diffusion shape beyond the ring
     - guard ring open, one diffusion shape left out
   * - shield_cut_15
     - shield above outp removed over 15 % of its length
     - 85.0 %, fails
   * - shield_89, shield_91
     - shield above outp over 89 % and 91 % of its length
     - fails, passes
   * - p/q and lp/ln just past the limit
     - each node of each pair larger by 1 aF more than the limit
     - fails in both orders, passes 1 aF inside

Three more tests edit a copy of the drawn cell's GDS. As drawn, the ring and both shields pass. With the metal 1 ring removed (and the ``vss`` name moved to li1), the ring fails on metal 1. With the shield above ``outp`` cut over 16 % of the wire's length at its inner end, that side reads 84.0 % and fails, while ``outn`` still passes.

The planted fault ``cut_guard_ring`` erases 1 um of the left side of the drawn ring on tap, its contacts, li1 and metal 1. Run by ``signoff run --only faults`` on a copy of the project at commit 18228e4 whose configuration held that fault alone, it printed "pass cut_guard_ring: the command exited with 2 and printed 'guard ring open'" in 5 s. The gap was reported near (0.21, 2.39) um on all three layers. In the full ``.ci/run`` at commit 2882839 the faults group caught it again with the same text, beside output_short.

6 Runs
------

The figures on this page come from the runs in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Figures
   * - ``make symmetry-sensitivity``, on the extraction of the layout at commit 14f2430
     - section 2, and the split of section 4
   * - ``make check-layout`` at commit 18228e4
     - section 3
   * - ``signoff run signoff/strongarm.toml`` at commit aa1f0f2, and ``.ci/run`` with ``make symmetry-predict`` at commit 2882839
     - the offset row's mean in section 4
   * - ``.ci/run`` at commit 2882839, from a fresh clone with an empty HOME
     - section 3 again, and cut_guard_ring caught in the full faults group
   * - ``signoff run --only faults``, cut_guard_ring alone, at commit 18228e4
     - the fault in section 5
