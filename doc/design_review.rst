Design review findings of strongarm_sa
======================================

Two reviews of the plan of the StrongARM amplifier preceded the design work. The first gave the findings R1 to R10, and the plan was changed for each. The second, made by reading the plan and the specification, gave the cases S1 to S5. After the first cut landed, a review of the revised plan gave the findings T1 to T5. The circuit changes of attempts 2 and 3 added the failing cases U1 to U6. A review of the plan for the offset row after extraction gave the findings V1 to V5, of which V2, V3 and V5 bear on the drawing (section 6). Section 5 gives the drawn point's figures for R5. This page holds the project's own record of each finding, with the test or run that covers it. A finding whose part is not built yet names its row in ``signoff/pending``.

1 First review
--------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R1
     - high
     - trnoise ignores the seed in ngspice 45, so a probit fit of 7 x 40 decisions would fail a 1.3 mV block against the 1.5 mV row in about 6 % of CI runs at each corner.
     - The gated noise figure will use seeded trrandom sources of the same density, with the fit's standard error printed and a trnoise twin outside CI.
     - Not built yet: ``strongarm:spec:noise`` and ``zinlatch:noise_static``.
   * - R2
     - high
     - The energy budget did not close, and the enable's charge had been moved out of the row. A slow decision at a small input draws more than one at 50 mV.
     - The decision bench counts the charge that the enable pin draws over its rising half period, times vdd, and prints the worse of the 50 mV and 5 mV inputs of both polarities.
     - ``tests/test_decision.py`` (window, worst of both orders) and ``tests/test_energy_hand.py`` (load and enable energy against C V squared). The row is still missed: ``strongarm:spec:energy``.
   * - R3
     - high
     - At a common mode of vdd - 25 mV no schematic point held offset, energy and delay together.
     - A feasibility gate comes before layout tuning, and the circuit changes if no point exists. The first cut confirms the finding (section 3 of the first-cut sizing note).
     - ``zinlatch:feasibility``, ``strongarm:spec:offset``.
   * - R4
     - high
     - A hand offset model with one gain for both latch pairs would have grown the wrong devices.
     - Each pair is referred by its own factor. The first cut measured them with 10 mV gate-offset sources (input 1.0, NMOS latch 0.76, PMOS latch 0.006 at tt).
     - First-cut sizing note, section 3. The sizer is ``zinlatch:sizer``.
   * - R5
     - high
     - 0.1 fF on ``p`` alone moves the trip point by tens of mV, and a dummy gated to vss on a diffusion of ``p`` is an extra device.
     - ``p``/``q`` and ``lp``/``ln`` are drawn as mirror images that cross once each, and dummies are tied wholly to vss. The drawn point's extracted capacitances and trip points are in section 5. Its crossing of ``p`` and ``q`` leaves 81.5 aF more on ``p`` and a trip point of +3.9 to +6.0 mV.
     - Section 5, and the first-cut sizing note, section 5. The mean is listed under ``strongarm:spec:offset``. The symmetry report is a rule of ``make check-layout`` (Layout rules of strongarm_sa, sections 1 to 3). Its prediction of the mean from the capacitance differences misses by a ratio of 4.7 (same page, section 4), listed under ``zinlatch:predict``.
   * - R6
     - high
     - An offset search fixed at +-100 mV pins at its end when a fault moves the trip point by hundreds of mV, so the fault goes unseen.
     - The offset bench brackets from +-64 mV, doubling towards the trip point up to 1.6 V, then bisects to 0.1 mV. A trip point beyond 1.6 V prints +-1600 mV, which fails the row.
     - ``tests/test_offset_search.py``: trip points from 12 mV to 1.599 V, two beyond the widest bracket, and a half-width input device (110.6 mV at tt).
   * - R7
     - medium
     - Fixed skews at the aggressor's sources put its bounce after the decision at ss_cold, and only one edge direction was planned.
     - The aggressor bench will measure the chain delay per corner, align its last stage with the enable pin and sweep both directions.
     - Not built yet: ``strongarm:spec:supply_shift``.
   * - R8
     - medium
     - Input levels spaced for the wrong corner leave one mixed level, and the probit fit then returns 0 or its bound.
     - A first pass finds the trip point, a coarse pass sets the spacing, and the fit needs three mixed levels and an inner optimum.
     - Not built yet: ``strongarm:spec:noise``.
   * - R9
     - medium
     - A fault patch that names no build leaves the clean netlist and GDS in the copy, so the fault is never caught.
     - Each ``[[fault]]`` has ``build = "make views"``, which remakes the netlist, GDS and LEF from the patched sources.
     - ``output_short`` in ``signoff/strongarm.toml``, tried with ``signoff run --only faults``. The other faults are ``zinlatch:fault:*``.
   * - R10
     - high
     - The CI budget was undercounted, and ngspice ran multithreaded by default.
     - Every ngspice run of the project sets one thread, and each issue measures its share of the budget.
     - The control block of every bench sets ``num_threads=1``, and the tool's own runs (device tables, mismatch pairs) start ngspice with a ``.spiceinit`` that sets it (``zinlatch/spice.py``). CPU and wall time of ``.ci/run`` are recorded with each landing, and the README's section on CI gives each step's CPU minutes. The offset bench fits its searches to the sample and conditions once (first-cut sizing note, section 8), and the sizer's rebuild simulates only its last round.

2 Second review
---------------

The cases of the second review are listed below. A case that holds for a part not built yet is kept as a rule in the reason of its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Case
     - State
     - Covered by
   * - S1
     - The noise bench takes every density from the evaluation operating point, where the precharge switches are off, so the kT/C noise that they leave on ``p`` and ``q`` is missed.
     - Not built yet. The noise bench must give the precharge switches their on-state density until the enable edge, and the other devices their evaluation density after it, and check the precharged nodes once against kT/C.
     - ``strongarm:spec:noise``.
   * - S2
     - Delay could be timed on a rise that both outputs make before the decision.
     - Fixed. Delay is taken to the last 50 % crossing of either output while the enable is high, for both input polarities, and the losing output's peak is printed. On the extracted first cut the losing output peaks at 503 mV at most (ff_hot, 5 mV input), a quarter of the supply, so only one output crosses 50 %.
     - ``tests/test_decision.py`` (a losing pulse just over and just under half supply).
   * - S3
     - The supply-shift bench on a matched amplifier reads about 0 mV however sensitive the circuit is.
     - Not built yet. The aggressor bench must run the quiet and the aggressor searches on the same mismatch sample, for a fixed set of seeds that includes large offsets of both signs, and report the worst shift.
     - ``strongarm:spec:supply_shift``.
   * - S4
     - Offset under mismatch is never run at ss_hot or ff_cold.
     - Held. The extracted first cut at ss_hot and ff_cold was run once with 40 samples, and misses the row there as it does at the CI corners (54.6 and 52.0 mV, section 3 of the first-cut sizing note). The crossing run must add both corners to the offset bench with 40 fixed-seed samples.
     - ``zinlatch:crossings``.
   * - S5
     - An aggressor chosen so that the clean block passes would in effect ease the limit.
     - Not built yet. The aggressor is fixed from the column's surroundings before any shift is simulated: sky130_fd_sc_hd buf_1, buf_4 and buf_16 into 200 fF on a 5 ohm grid. The study may only make it harsher, and a clean block that misses the row stays listed.
     - ``strongarm:spec:supply_shift``.

3 Review of the revised plan
----------------------------

The findings of the review of the revised plan are listed in the following table. T1 and T3 concern the two benches, which decide in steady state, and the sizer's history rule and start level. T2, T4 and T5 concern the sizer.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - T1
     - high
     - A sizer that minimises energy would shrink the ``lp``/``ln`` precharge to 0.42 um, where a previous decision moves the next trip point by 7 to 56 mV at ss, and no gated figure saw it, because the decision bench held one input for all three periods.
     - The decision bench flips the input in each precharge, so the measured third decision follows one of the opposite sign, and its post-processing refuses a run whose second period has the same sign as the third. The offset bench prints ``history_mv``, which the goal ``history`` holds within 1 mV at the five corners with nominal devices. The sizer takes its history rule from a simulated sweep of the ``lp``/``ln`` precharge: without the ``p``/``q`` switches no swept width holds 0.5 mV at both ss corners (0.42 um gives -8.3 and +9.1 mV), so the sizer refuses that topology and names the history row. At the final point it simulates the history at both ss corners.
     - ``tests/test_decision.py`` (a second period of the same sign fails, a wrong second decision prints no delay). ``tests/test_offset_search.py``: a behavioural amplifier with a set memory gives ``history_mv`` within 0.1 mV of it in both signs and on either side of 1 mV, and the first cut without ``p``/``q`` precharge and with a 0.42 um ``lp``/``ln`` precharge (``tests/cases/strongarm_sa_weak_reset.spice``) gives 6.2 mV at ss_cold on the schematic. ``tests/test_sizer.py``: the same sizes (``tests/cases/strongarm_sa_weak_reset.toml``) are refused by the sizer on the history row, and the first cut with its switches meets the rule. The sweep is in section 3 of the feasibility page.
   * - T2
     - high
     - The study's front flattens at a sigma of 10 to 12 mV, so the offset row misses on its own, and a sizer that meets offset and then minimises energy has no feasible point.
     - The sizer's offset target is 7.5 mV. It reads SLSQP's exit status and fails, naming the offset row and the best sigma that the other goals allow, where no point meets it. With the target out of reach (best 9.13 mV), ``make size`` writes the least-energy point within 2 % of the best sigma and records the miss in the sizes file.
     - ``tests/test_sizer.py``: a goal of 2 mV fails and names the offset row and its best sigma. ``make size`` on the committed inputs (feasibility page, section 4).
   * - T3
     - medium
     - Without ``p``/``q`` switches, ``p`` and ``q`` start each evaluation about 0.3 V from their DC operating point, so a bench that decides from the DC solution measures another circuit.
     - The decision bench decides in its third period. Each trial of the offset search runs one conditioning period at +200 mV or at -200 mV and then decides at the trial input, because a second period moved no trip point at 0.01 mV, with or without the ``p``/``q`` switches; ``offset_mv`` is the mean of the two trip points and ``history_mv`` half their difference. The sizer takes the start level of ``p`` and ``q`` from a periodic simulation at every grid point (``pq_start_v``, 1.10 to 1.13 V at tt without the switches, against a supply of 1.8 V), never from the DC solution.
     - ``xschem/tb/offset.sch`` and ``xschem/tb/decision.sch``, with ``tests/test_offset_search.py`` (trip points from 12 mV to 1.599 V, a trip point beyond the widest bracket after only one of the two conditionings, and one against two conditioning periods without the ``p``/``q`` switches at ss_cold). One against two periods on the extracted first cut: first-cut sizing note, section 8.1. On the extracted first cut the conditioned offset bench gives a sigma 2.2 to 2.6 % below the bench that decided from the DC solution, on the same samples (first-cut sizing note, section 3). History and offset of attempt 1, with and without the ``p``/``q`` switches, at the five corners from conditioned runs: feasibility page, sections 4 and 6.
   * - T4
     - medium
     - The common-centroid input pair needs at least two fingers a device, which the study's best point did not have.
     - The input pair has at least two fingers a device, as a fixed setting of the sizer, and more where a finger would pass 4 um. The sizer refuses a sizes file with one finger in the input pair.
     - ``tests/test_sizer.py``: the sizer writes two fingers at 0.84 and at 8 um, four at 8.2 um, the committed point has two, and a one-finger input pair is refused. The layout draws two fingers a device as a quad of two columns, and refuses any other count (``tests/test_layout.py``).
   * - T5
     - medium
     - Referral factors cached once go stale when the tail or latch moves, and factors simulated inside SLSQP give useless gradients.
     - Factors are simulated on a grid over the tail, NMOS latch and input widths, with the ``lp``/``ln`` precharge and the inverter PMOS swept alone, committed under ``data/`` and interpolated. They are simulated again at the final point, and a difference over 10 % fails the sizer. The first grid, over the tail and latch only, missed by 14 to 17 % at the sizer's points, which is why the input width and the two sweeps were added.
     - ``tests/test_sizer.py``: the interpolated NMOS latch factor against a fresh simulation at tail 1.2 um, latch 2.5 um and input 4 um, none of them grid values, within 10 %, and a lookup just outside the grid on each axis fails. The sizer's own check at its final point (feasibility page, section 4).

4 Cases of the new devices
--------------------------

Attempt 2 of the feasibility page adds a strong tail on an enable that two inverters inside the cell delay, and attempt 3 adds switches between ``p``, ``q`` and the input drains. Neither is kept in the block's point, but both are written by ``zinlatch.writer`` and sized or run by the tool, so the failing cases that they bring are recorded here. The runs are those of the feasibility page, sections 7 and 8, and the probed runs of the two-step grid's base, ``python3 -m zinlatch.split sizes/strongarm_sa.base_two_step.toml --grid specs/strongarm_grid_two_step.toml --corner CORNER --lp-ln-drop V``, with V the corner's PMOS threshold from the device figures (0.927 V at ss_cold, 0.728 V at tt, 0.436 V at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - State
     - Covered by
   * - U1
     - Start-up of the delayed enable. If ``clkd`` came up high while the enable is low, the strong tail would conduct through the first precharge and the first evaluation would have no weak phase.
     - Held by construction. The second inverter's pull-up hangs from ``clk``, so ``clkd`` cannot rise while the enable is low, and the DC solution with the enable low has ``clkd`` at ground. No bench decides from the DC solution: the decision bench decides in its third period and the offset bench after one conditioning period.
     - ``tests/test_sizer.py``: ``clkd`` is below 0.05 V at the start of a probed run at ss_cold and at ff_hot (0.00 V at both).
   * - U2
     - A decision shortened at ff_hot. The delay stage is fastest at ff_hot, so the strong tail joins before the integration has ended and the NMOS latch factor rises there.
     - Measured, not fixed. On the grid's base ``clkd`` rises 98 ps after the enable at ff_hot against an integration of 145 ps, and 206 ps at ss_cold against 396 ps. The grid's centre gives a latch factor of 0.50 at ff_hot against 0.42 at tt and 0.38 at ss_cold. The sizer takes the factor at every offset corner from the grid, so ff_hot binds the offset of attempt 2.
     - ``data/referral_two_step_strongarm_sa.csv``, ``tests/test_sizer.py`` (hand edges and integration against the probed run at ss_cold and ff_hot), and the simulated factors and sigma of attempt 2 at ff_hot (feasibility page, section 7).
   * - U3
     - The strong tail conducts into precharge. ``clkd`` falls 67 ps (ff_hot) to 171 ps (ss_cold) after the enable, and until then the precharge switches drive current to ground through it.
     - Measured and counted. The probed split of the grid's base gives 18 to 20 fJ through the tails in precharge, against about 2 fJ with one tail, and the sizer's energy counts it.
     - ``tests/test_sizer.py``: the hand crowbar term against the probed run at ff_hot, and the delay stage's own charge against its probes.
   * - U4
     - The delay stage's nets are not drawn, so its delay and energy rest on 1 fF stand-ins on ``clkb`` and ``clkd``.
     - Open for any layout of this topology. The stand-ins are stated once, in ``specs/strongarm_grid_two_step.toml``, and the sizer refuses a two-step point without them.
     - ``tests/test_sizer.py`` (a two-step table without the stand-ins fails). The block's point has one tail, so nothing of this kind is drawn.
   * - U5
     - Without ``p``/``q`` switches the two-step tail's history misses. The two-step study's best point, reproduced on the project's benches, leaves -3.3 mV at both ff corners.
     - Held: attempt 2 keeps the ``p``/``q`` switches.
     - ``doc/feasibility/strongarm_sa.study_q01.rst``, feasibility page, section 7.1.
   * - U6
     - Input drains cut off from ``p`` and ``q`` in precharge start each evaluation at ground, so the input pair begins in triode with no drain voltage and the integration gain collapses.
     - Measured: attempt 3 fails on this and is not kept.
     - Feasibility page, section 8, and ``doc/feasibility/strongarm_sa.attempt3_isolation.rst``.

5 The drawn point
-----------------

The extracted wiring of the matched nets of the block's drawing is listed in the following table. It comes from ``python3 -m zinlatch.wiring`` and from the net-to-net sums of the same netlist, the extraction of ``signoff run signoff/strongarm.toml``, device junctions excluded.

.. list-table::
   :header-rows: 1

   * - Pair
     - First net (fF)
     - Second net (fF)
     - Difference (aF)
     - Largest parts (aF)
   * - p, q
     - 3.319
     - 3.238
     - +81.5
     - to vss +71, to the tail -33, to the far latch node +18, to the input gates +18, to its own latch node -13, to clk +11
   * - lp, ln
     - 3.496
     - 3.517
     - -20.5
     - to the far integration node -18, to its own integration node -13, to vss +7

The trip point of the extracted block with nominal devices, and the mean of the 40 samples on signoff's seeds, are listed in the following table. Both come from the offset row of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point, nominal devices (mV)
     - Mean of 40 samples (mV)
   * - tt
     - +4.98
     - +5.26
   * - ss_cold
     - +3.98
     - +4.28
   * - ss_hot
     - +3.93
     - not run
   * - ff_cold
     - +6.03
     - not run
   * - ff_hot
     - +6.03
     - +6.43

The positive trip point follows the larger ``p``: ``p`` falls more slowly than ``q``, so ``inp`` must lead by a few millivolts. The imbalance comes from the one crossing of ``p`` and ``q`` between the quad's columns, where ``p`` takes metal 3 and ``q`` metal 2 along mirrored outlines. Drawing that crossing mirrored once, with ``q`` on metal 3, turned the difference to -82.0 aF, with every part's sign turned (feasibility page, section 11.3). The first cut evened out the same kind of imbalance with two plates tuned by hand, which the drawn point does not repeat.

6 Review of the offset plan
---------------------------

The findings of that review which bear on the drawing are listed in the following table. V1 and V4 belong to the Verilog model and the predictions, which are not built yet (``zinlatch:views:verilog`` and ``zinlatch:predict``).

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - V2
     - high
     - The fault patches apply at fixed lines of the layout script. A redraw moves them, so that a hunk is rejected, Tcl stops, or the fault lands on another net and catches nothing.
     - Every redraw remakes the patches in the same commit. A test applies each patch to the project with ``patch -p1 --dry-run -F0`` and builds a patched copy of each, to check that it is the fault it names.
     - ``tests/test_faults.py``: the half-width copy is LVS clean with Minp at half width and one finger in the netlist and in the extraction and Minn whole, the output_short extraction joins ``outp`` and ``lp`` and its LVS fails, the cut_guard_ring copy fails the layout check with a guard ring open. The patches were remade with each redraw (commits de39d6c, 548ecf9 and 430a010) and hold on the block of attempt 3.
   * - V3
     - high
     - Delay holds 493 ps against 500 ps at ss_hot, so wiring added by a redraw or by the hand-over's edge pins loses the row.
     - Every redraw is measured on the extracted block before it is kept. The sizer's delay goal is the 500 ps row less the larger gap measured at the ss corners on attempt 2's drawing (47.1 ps) and 10 ps, and its area is the drawn outline against 99.7 um2. The edge pins are not drawn yet. The loop of sizing and drawing was run twice: on the drawing that is judged the gap is 35.5 and 31.4 ps against the 47.1 and 37.4 ps that the sizer used, and the second pass moved the sizes by at most 20 nm with less margin on the offset rows, so the block keeps the first (feasibility page, section 12.3).
     - Feasibility page, sections 12.1 and 12.3: attempt 1 (commit de39d6c) reached 510.6 ps at ss_hot and was not kept; the block of attempt 3 holds 478.7 ps at 99.25 um2. ``tests/test_outline.py`` and ``tests/test_sizer.py`` (delay goal from the larger gap in both orders, a missing gap, the sigma ratio's range).
   * - V5
     - medium
     - A new binding row without an allowed pending row turns CI red while it misses.
     - The locked pending list allows ``strongarm:spec:offset_systematic``, which the project's list carried with the figures while the row missed.
     - ``signoff run signoff/strongarm.toml``: the row ``offset_systematic`` (trip point with nominal devices within 1 mV at the five corners) read +3.9 to +6.0 mV on the block before the attempts and +2.7 to +5.5 mV on attempt 1, and is met by attempt 3 (+0.08 to +0.93 mV), so its pending row is gone.
