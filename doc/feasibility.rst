Feasibility of strongarm_sa
===========================

The sizer, ``zinlatch.sizer``, sizes the StrongARM amplifier from hand equations whose device figures come from the project's gm/ID tables, whose offset comes from the project's per-finger mismatch fit, and whose referral factors, delay and energy are held to schematic simulations on a grid. It then refines the point with SLSQP, meets delay, history and offset, and minimises energy. This page gives the sizer's method, its point, the front that it finds, the three recorded attempts of the plan and the point that the block carries, with the rows that the attempts leave out of reach, and the drawn point's figures after extraction. Every figure names the run that made it. All runs are schematic runs with the wiring of the last extraction added as grounded capacitors in the testbench, and with every finger written as its own device with its own mismatch draw, as extraction writes it.

1 Method
--------

1.1 Inputs
~~~~~~~~~~

The sizer reads the files listed in the following table. Each is committed and each names its generator.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Made by
   * - ``specs/strongarm_sizer.toml``, ``specs/strongarm_sizer_two_step.toml``
     - Goals, bounds and fixed sizes of the sizer, for one tail and for the two-step tail
     - Written by hand
   * - ``data/devices_strongarm_sa.csv``
     - Device figures per um at fixed biases, and the input device's current and gm along VGS, at each corner
     - ``make devices``, from the tables of ``make tables``
   * - ``data/mismatch_sky130.csv``
     - Per-finger fit of sigma(delta VT)
     - ``make mismatch``
   * - ``data/wiring_strongarm_sa.csv``
     - Wiring capacitance of each net of the extracted layout
     - ``make wiring``
   * - ``data/referral_strongarm_sa.csv``
     - Simulated referral factors, delay, energy, start level of ``p`` and ``q`` and history on the grid
     - ``make referral``, from ``specs/strongarm_grid.toml`` and ``sizes/strongarm_sa.base.toml``
   * - ``data/referral_two_step_strongarm_sa.csv``
     - The same for the two-step tail
     - ``make referral-two-step``, from ``specs/strongarm_grid_two_step.toml`` and ``sizes/strongarm_sa.base_two_step.toml``

The wiring table gives 3.31 fF on ``p``, 3.23 fF on ``q``, 3.48 fF on ``lp``, 3.50 fF on ``ln``, 2.43 fF on ``tail`` and 4.30 fF on ``clk``, from ``signoff run`` on the first drawing of the sizer's point (section 11). Sections 5 to 10 were made with the table of the extracted first cut, 2.76 fF on ``p``, 2.77 fF on ``q``, 3.40 fF on ``lp`` and ``ln``, 3.00 fF on ``tail`` and 3.63 fF on ``clk``. The device figures hold, besides the figures of the hand equations, the saturation current and gate capacitance of each device kind at 0.15, 0.2, 0.25 and 0.3 um, for the delay stage of section 1.5.

1.2 Hand equations
~~~~~~~~~~~~~~~~~~

The node capacitances are the device capacitances per um of the table times the widths, plus the wiring. The tail current is the tail's width times its drain current at VGS = vdd and VDS = 0.3 V. Each input device carries half of it, and its gm/ID is read along the table's VGS sweep at that current density. The integration ends when ``p`` and ``q`` have fallen from their start level to vdd - V_thn and ``lp`` and ``ln`` then by V_thp, so the integration time is C_p V_int / (I_tail / 2) with V_int = (V_start - (vdd - V_thn)) + V_thp C_l / C_p. The start level V_start is vdd with the ``p``/``q`` switches, and without them it is the level that a periodic simulation leaves (finding T3). Regeneration takes C_l / gm_latch times ln(vdd / (2 A_int vdiff)) with A_int = (gm/ID) V_int, and the output inverter charges its load and 20 fF to vdd / 2 with its saturation current. Energy counts the load, the inverter self-load, ``lp`` and ``ln`` (the loser falls to ground and the winner sags by V_thp), ``p`` and ``q`` (both fall to ground and are charged back to V_start), the tail node and the input channels (Cgg at VGS = vcm times vcm - V_th), and the enable's gate and wiring load.

Offset is the root sum of squares of each pair's sigma times its factor. A pair's sigma is that of one finger pair at the finger's width, divided by the square root of the finger count, because extraction draws every finger on its own. The area estimate sums the footprint of each finger, (W + 0.58) x (L + 0.64) um, times a routing factor that maps the first cut onto its drawn 92.16 um2.

1.3 Simulated grid
~~~~~~~~~~~~~~~~~~

The grid varies the tail (0.7, 1.0 and 1.5 um), the NMOS latch (2, 3 and 4 um, one finger) and the input pair (2, 3 and 6 um at L = 0.3 um in two fingers) about the base point of ``sizes/strongarm_sa.base.toml``, and runs each point at the five corners. A factor is the trip-point shift of the conditioned offset bench for a source of +10 mV and of -10 mV in series with the gate of one device of the pair (every finger of it), divided by 20 mV. The sizer interpolates the input and NMOS latch factors linearly over the grid, and scales the hand delay and energy by the interpolated ratio of simulated to hand figure. The latch factor also moves with the ``lp``/``ln`` precharge and the inverter PMOS (0.613 at the centre at tt, 0.669 with a 0.49 um precharge and 0.634 with a 2.25 um inverter, ``make referral``), so each is swept alone at the centre and enters as a factor of its own. The other pairs' factors are taken at the centre. A lookup outside the grid is an error.

1.4 Search and checks
~~~~~~~~~~~~~~~~~~~~~

SLSQP starts from the hand solution (the grid's centre with the input pair sized to half the offset variance), keeps 0.5 % of margin on every goal, and minimises the ff_hot energy. The goals are a delay of 450 ps at ss_cold and ss_hot, an offset sigma of 7.5 mV at tt, ss_cold and ff_hot, the area estimate of 92 um2, and the history rule of section 3. The widths then go to the 10 nm grid, trying every rounding of each width down or up and keeping the least energy that still meets every goal. The sizer reads SLSQP's exit status, and where no point meets every goal it names each missed goal with its figure and the best sigma that the other goals allow.

At the final point the sizer simulates the input and NMOS latch factors at the offset corners, the delay at ss_cold and ss_hot and the history at both ss corners. A factor more than 10 % from the interpolated value fails the sizer. A delay over the goal scales the delay of that corner by the simulated over the predicted figure and sizes again, for three rounds at most, after which a miss fails the sizer. ``make size`` records each round before the last with its sizes and simulated delays in ``data/sizer_rounds_strongarm_sa.toml``. The rebuild in CI repeats the sizing of every round, takes the delays of the recorded ones from that file where the sizes match, and simulates only the last round's check.

1.5 Two-step tail
~~~~~~~~~~~~~~~~~

Attempt 2 adds a strong tail beside the tail on the enable, which becomes the weak tail. The strong tail's gate, ``clkd``, comes from two inverters inside the cell: the first turns the enable into ``clkb``, and the second, whose pull-up hangs from ``clk``, turns ``clkb`` into ``clkd``. The writer emits the five devices where the sizes file's ``[topology]`` has ``tail = "two_step"``. The delay stage's edges are each inverter's output capacitance charged to vdd / 2 with the saturation current of the device that drives the edge, and the first inverter counts twice, because the second starts halfway through the first one's ramp. The integration runs on the weak tail's current until ``clkd`` has risen and on both tails after. The energy adds the swing of ``clkb`` and ``clkd`` and the charge that the precharge switches drive through the strong tail until ``clkd`` has fallen below a threshold, a current that falls from the lesser of the two saturation currents to zero. The grid of ``specs/strongarm_grid_two_step.toml`` varies the weak tail (0.42, 0.6 and 0.84 um), the NMOS latch and the input pair (3, 4.5 and 6 um) about ``sizes/strongarm_sa.base_two_step.toml``, with the ``p``/``q`` switches, and holds the strong tail at 1.5/0.15 and the delay stage at its base sizes. The nets ``clkb`` and ``clkd`` are not drawn, so each carries a 1 fF stand-in, stated in the grid file, as in the two-step study.

1.6 Energy split
~~~~~~~~~~~~~~~~

``zinlatch.split`` runs the decision bench once at 5 mV with a zero-volt source on each group of devices (the precharge switches of ``lp``/``ln`` and of ``p``/``q``, the PMOS latch, the inverter PMOS, the delay stage's pull-ups, the drains of the input pair, the sources of the NMOS latch and the drains of the tails) and books each coulomb over the bench's window on the node that it charges in precharge. ``lp``/``ln`` is what their switches deliver in precharge less what flows on through the NMOS latch, ``p``/``q`` what arrives through their own switches and the latch less what flows on into the input pair, and the tail node and input channels what enters the input drains in precharge less what leaves through the tails. Regeneration is the PMOS latch's charge and the precharge switches' charge while the enable is high. The load is 20 fF times vdd squared, and the inverters are their PMOS charge less the load. The enable is the bench's own enable energy. The parts add up to the bench's energy of the same run to 0.01 fJ, and ``tests/test_split.py`` holds the total against a second, unprobed run of the decision bench within 0.5 %.

2 First cut
-----------

``make referral`` also decomposes the first cut (``data/decomposition_strongarm_sa.csv``). The input pair is referred at 1.00, the NMOS latch at 0.62 (ss_cold) to 0.83 (ff_hot), and the PMOS latch and every precharge switch at 0.022 or less. With each pair's per-finger sigma, the input and NMOS latch pairs carry about half of the offset each, as the first-cut sizing note now gives in its section 3. The sizer's prediction for the first cut is 13.8 mV of sigma at tt, against 17.3 to 18.9 mV of the extracted cut in ``signoff run``.

3 History and the p/q switches
------------------------------

The history of a sizes file is half the difference between the trip points after a +200 mV and a -200 mV decision. ``make referral`` sweeps the ``lp``/``ln`` precharge width at the grid's centre with nominal devices, with and without the ``p``/``q`` switches. The figures are listed in the following table (``data/referral_strongarm_sa.csv``, quantity ``history_mv``).

.. list-table::
   :header-rows: 1

   * - lp/ln precharge (um)
     - With p/q switches, ss_cold / ss_hot (mV)
     - Without p/q switches, ss_cold / ss_hot (mV)
   * - 0.42
     - -0.13 / -0.09
     - -8.31 / +9.13
   * - 0.6
     - 0.00 / 0.00
     - +4.72 / +2.09
   * - 0.8
     - 0.00 / 0.00
     - +0.84 / +0.06
   * - 0.9
     - 0.00 / 0.00
     - +0.25 / -0.56
   * - 1.0
     - 0.00 / 0.00
     - -0.25 / -1.06
   * - 1.5
     - 0.00 / 0.00
     - -2.22 / -2.78
   * - 2.0
     - 0.00 / 0.00
     - -3.22 / -3.59

Without the switches the history does not fall with the precharge's strength. It changes sign between 0.8 and 1.0 um and grows again beyond, so no width holds half of the 1 mV goal at both corners, and the best, 0.9 um, comes within 0.56 mV only by the cancellation of two effects of opposite sign. With the switches every width holds 0.13 mV. The sizer's history rule is therefore taken from runs. A point's ``lp``/``ln`` reset time constant, C_l over the precharge's on-conductance at the corner, must lie between those of the weakest and the strongest width of the run of swept widths that holds 0.5 mV at both ss corners. Without the ``p``/``q`` switches there is no such run, and the sizer refuses the topology and names the history row (finding T1).

4 The sizer's point
-------------------

``make size`` writes ``sizes/strongarm_sa.sized.toml`` with the ``p``/``q`` switches kept. Its wiring is that of the drawn sizer's point (section 11), which replaced the first cut's in the wiring table. The sigma goal of 7.5 mV is out of reach: the least sigma that delay, history and area allow is 9.17 mV at ff_hot, so the sizer records the miss and writes the least-energy point within 2 % of it, at a goal of 9.36 mV. Its sizes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Role
     - W / L (um)
     - Fingers
   * - tail
     - 0.96 / 0.15
     - 1
   * - input
     - 4.56 / 0.3
     - 2
   * - latch_n
     - 3.50 / 0.15
     - 1
   * - latch_p
     - 0.42 / 0.15
     - 1
   * - precharge (lp, ln)
     - 0.99 / 0.15
     - 1
   * - precharge_pq (p, q)
     - 0.42 / 0.15
     - 1
   * - inverter_p
     - 1.92 / 0.15
     - 1
   * - inverter_n
     - 0.42 / 0.15
     - 1

The goals that bind are the offset at ff_hot, the delay at ss_hot and the area estimate (91.4 um2 against 92). The first round's point simulated to 472 ps at ss_hot, the second to 453 ps, and the third met every goal. Before the wiring table was written again, the sizer's point on the first cut's wiring was tail 0.93, input 4.61, NMOS latch 3.41, lp/ln precharge 1.00 and inverter 1.97 um, with 10.05 mV of sigma at ff_hot, 448 ps at ss_hot and 377 fJ at ff_hot on the schematic. Sections 5 to 10 were made with that point and that wiring, and their figures stand for it.

The predicted figures are listed beside the simulated ones in the following table. The prediction is the sizer's, from ``sizes/strongarm_sa.sized.toml``. The simulation is ``make feasibility SIZES=sizes/strongarm_sa.sized.toml`` (generated page ``doc/feasibility/strongarm_sa.sized.rst``), 40 samples on seeds 1 to 40 and 40 on seeds 101 to 140 at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma predicted (mV)
     - Sigma, seeds 1-40 / 101-140 (mV)
     - abs(mean) + 3 sigma, seeds 1-40 / 101-140 (mV)
     - Delay predicted / simulated (ps)
     - Energy predicted / simulated (fJ)
     - History (mV)
   * - tt
     - 8.58
     - 9.05 / 8.63
     - 27.8 / 26.9
     - 283 / 298
     - 274 / 280
     - 0.00
   * - ss_cold
     - 8.10
     - 8.44 / 8.25
     - 25.7 / 25.6
     - 419 / 420
     - 213 / 217
     - 0.00
   * - ss_hot
     - 8.88
     - 9.54 / 8.95
     - 29.0 / 27.7
     - 450 / 450
     - 228 / 234
     - 0.00
   * - ff_cold
     - 8.17
     - 8.49 / 8.23
     - 26.2 / 25.9
     - 205 / 213
     - 326 / 335
     - 0.00
   * - ff_hot
     - 9.31
     - 9.92 / 9.25
     - 30.7 / 29.0
     - 227 / 244
     - 363 / 388
     - 0.00

The sizer's predictions hold offset within 7 % (it predicts low at every corner), delay within 7 % and energy within 7 %, all inside the 30 % of the plan. The hand equations alone are further off. On the point of the first cut's wiring, without the grid's correction, the hand delay at ss_hot was 304 ps against 448 ps simulated (32 % low), the hand energy at ff_hot 342 fJ against 377 fJ (9 % low), and the plan's hand estimate of the latch factor, 1 / ((gm/ID) V_thn), is 0.15 to 0.25 against 0.49 to 0.63 simulated. These two misses of the hand form stand under ``zinlatch:predict``.

The point misses two rows on the schematic already. abs(mean) + 3 sigma reaches 30.7 mV at ff_hot on seeds 1 to 40, against 30 mV, and the energy is 388 fJ against 200 fJ. Extraction adds to both (section 11). On the first cut's wiring, the hand split of the energy at ff_hot was 78 fJ for the load, 94 fJ for the tail node and the input channels, 66 fJ for ``lp`` and ``ln``, 64 fJ for ``p`` and ``q``, 32 fJ for the enable and 9 fJ of inverter self-load (342 fJ, before the grid's scale of 1.06). Section 9 holds it against a probed run.

5 Front
-------

``make front`` sizes the point at each of nine sigma goals (9.2 to 15 mV) with the ``p``/``q`` switches kept and the same rounds of simulation as ``make size``, then runs each at tt with both seed sets and at ss_cold, ss_hot and ff_hot without samples (``build/front/``, not committed). The points are listed in the following table. The delay is the worse of ss_cold and ss_hot.

.. list-table::
   :header-rows: 1

   * - Sigma goal (mV)
     - Tail / input / NMOS latch / lp, ln precharge / inverter PMOS (um)
     - Sigma at tt, predicted (mV)
     - Sigma at tt, seeds 1-40 / 101-140 (mV)
     - Energy at ff_hot, predicted / simulated (fJ)
     - Worse ss delay, predicted / simulated (ps)
     - Area estimate (um2)
   * - 9.2
     - 1.03 / 4.61 / 3.70 / 1.00 / 1.62
     - 8.49
     - 9.08 / 8.65
     - 368 / 377
     - 449 / 448
     - 91.4
   * - 9.5
     - 0.87 / 4.40 / 3.01 / 1.49 / 2.15
     - 8.61
     - 9.27 / 8.85
     - 357 / 373
     - 448 / 448
     - 91.4
   * - 10
     - 0.85 / 4.15 / 2.99 / 1.11 / 2.16
     - 9.06
     - 9.81 / 9.32
     - 347 / 365
     - 450 / 450
     - 88.0
   * - 10.5
     - 0.84 / 3.78 / 2.95 / 0.99 / 2.11
     - 9.54
     - 10.39 / 9.90
     - 338 / 357
     - 449 / 449
     - 84.8
   * - 11
     - 0.83 / 3.50 / 2.81 / 1.00 / 2.08
     - 10.00
     - 10.92 / 10.43
     - 331 / 350
     - 447 / 448
     - 82.4
   * - 12
     - 0.80 / 3.06 / 2.56 / 0.99 / 2.04
     - 10.87
     - 11.98 / 11.49
     - 317 / 337
     - 450 / 450
     - 78.3
   * - 13
     - 0.79 / 2.99 / 2.34 / 0.59 / 2.00
     - 11.72
     - 13.05 / 12.25
     - 307 / 326
     - 448 / 450
     - 74.7
   * - 14
     - 0.78 / 2.99 / 2.08 / 0.42 / 1.99
     - 12.48
     - 14.16 / 12.98
     - 300 / 319
     - 450 / 450
     - 72.5
   * - 15
     - 0.78 / 2.66 / 2.00 / 0.42 / 1.93
     - 13.39
     - 15.16 / 14.00
     - 294 / 312
     - 448 / 449
     - 69.9

The front runs from 377 fJ at a sigma of 9.1 mV to 312 fJ at 15.2 mV (tt, seeds 1 to 40), with every point at 448 to 450 ps at ss after the sizer's rounds of simulation (two or three rounds each). Along it the sizer predicts sigma 6 to 13 % low against seeds 1 to 40 and 2 to 5 % low against seeds 101 to 140, and energy 2 to 6 % low. At 9.2 and 9.5 mV the area estimate binds with the delay and the offset, and beyond them the delay and the offset bind. The tail stays at 0.78 to 1.03 um, and the NMOS latch and the input pair shrink together as the goal loosens. No point of the front comes near 200 fJ, and the least-sigma end is 1.2 times the 7.5 mV that a 40-sample check needs.

6 Attempt 1: wide fingers
-------------------------

Attempt 1 of the plan keeps the circuit and uses wide fingers, at least two a device in the input pair, with the ``p``/``q`` precharge kept or dropped on the history figure. The sizer's point of section 4 is this attempt with the switches kept. Its input pair has two fingers of 2.3 um and its NMOS latch one finger of 3.41 um, so each finger is as wide as the area estimate and the delay allow.

The same point without the switches and with the ``lp``/``ln`` precharge at 0.9 um, the best width of the sweep of section 3, is ``sizes/strongarm_sa.attempt1_nopq.toml``. ``make feasibility SIZES=sizes/strongarm_sa.attempt1_nopq.toml`` (generated page ``doc/feasibility/strongarm_sa.attempt1_nopq.rst``) gives the figures listed in the following table, beside those of the point with the switches.

.. list-table::
   :header-rows: 1

   * - Corner
     - History nominal / worst of 80 samples, switches kept (mV)
     - History nominal / worst of 80 samples, switches dropped (mV)
     - Sigma seeds 1-40 / 101-140, kept (mV)
     - Sigma seeds 1-40 / 101-140, dropped (mV)
     - Delay kept / dropped (ps)
     - Energy kept / dropped (fJ)
   * - tt
     - +0.00 / 0.03
     - -1.09 / 1.38
     - 9.15 / 8.68
     - 9.38 / 8.78
     - 296 / 268
     - 273 / 250
   * - ss_cold
     - +0.00 / 0.03
     - +0.81 / 1.00
     - 8.55 / 8.29
     - 9.43 / 8.71
     - 417 / 367
     - 213 / 189
   * - ss_hot
     - +0.00 / 0.03
     - +0.41 / 0.56
     - 9.64 / 9.00
     - 10.91 / 9.81
     - 448 / 397
     - 228 / 207
   * - ff_cold
     - +0.00 / 0.03
     - -3.00 / 3.25
     - 8.67 / 8.34
     - 8.80 / 8.43
     - 211 / 194
     - 327 / 303
   * - ff_hot
     - +0.00 / 0.03
     - -2.94 / 3.12
     - 10.05 / 9.31
     - 9.84 / 9.24
     - 243 / 225
     - 377 / 360

Without the switches the history misses the 1 mV goal at tt (-1.09 mV), ff_cold (-3.00 mV) and ff_hot (-2.94 mV) with nominal devices, and the worst sample reaches 3.25 mV. The sweep of section 3 was made at the grid's centre and at the ss corners only, and at this point and at the fast corners the cancellation does not hold. Dropping the switches saves 17 fJ at ff_hot and 51 ps at ss_hot, and does not lower sigma (10.91 against 9.64 mV at ss_hot on seeds 1 to 40).

Attempt 1 therefore keeps the ``p``/``q`` switches. It holds delay and history at the five corners, but its offset sigma is 9.3 to 10.1 mV at ff_hot against the 7.5 mV that a 40-sample check needs, and its energy is 377 fJ against 200 fJ (180 fJ with the allowance for extraction). Its energy split is in section 9.

7 Attempt 2: a two-step tail
----------------------------

Attempt 2 keeps the input pair integrating on a weak tail and adds a strong tail once the delay stage of section 1.5 lets ``clkd`` rise, so that the NMOS latch's share of the offset, which settles early, is referred through the weak tail's higher integration gain while regeneration stays fast.

7.1 The study's point on the project's benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-step study's best point, q01, is written by hand from the study's text as ``sizes/strongarm_sa.study_q01.toml`` (no ``p``/``q`` switches, weak tail 0.42/0.15, strong tail 2.0/0.15, the study's fast delay stage with its last pull-up on ``clk``, input 4.0/0.4 in two fingers, NMOS latch 3.0/0.15, inverter PMOS 1.5) and run with the study's wiring stand-ins (``specs/wiring_study.csv``: 2 fF on ``p``, ``q``, ``lp`` and ``ln``, 2.5 fF on ``clk``, and 1 fF on ``clkb`` and ``clkd``) by ``python3 -m zinlatch.feasibility sizes/strongarm_sa.study_q01.toml --grid specs/strongarm_grid_two_step.toml --wiring specs/wiring_study.csv --sample-corners`` (generated page ``doc/feasibility/strongarm_sa.study_q01.rst``, nominal devices only). The study's figures and the project's are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Study
     - Project's benches
   * - Energy at ff_hot (fJ)
     - 382
     - 382.3
   * - Delay at ss_cold / ss_hot (ps)
     - 388 / 388
     - 387.6 / 387.4
   * - NMOS latch factor at tt / ff_hot / ss_cold
     - 0.39 / 0.46 / 0.41
     - 0.402 / 0.484 / 0.402
   * - ``clkd`` after the enable at ff_hot (ps)
     - 57
     - 56.7
   * - History, nominal devices (mV)
     - 0.12 or less at tt, ff_hot, ss_cold and ss_hot
     - -1.34 (tt), +0.16 (ss_cold), -0.03 (ss_hot), -3.34 (ff_cold), -3.28 (ff_hot)

The project's benches reproduce the study's energy, delay, factors and delay-stage edge within 5 %. They do not reproduce its history. The project's offset bench steps the input during the second precharge (finding T1), and without the ``p``/``q`` switches the point remembers the last period by 3.3 mV at both ff corners, as attempt 1 did without them (section 6). Attempt 2 therefore keeps the ``p``/``q`` switches. The energy split of q01 is in section 9.

7.2 The sizer's point with the p/q switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ``p``/``q`` switches, ``p`` and ``q`` start each evaluation at vdd and must fall by a threshold before the NMOS latch conducts, so the integration is longer than without them and the strong tail must wait longer. The delay stage of the grid's base therefore has 0.2 um turn-on devices, where the study's are 0.15 um long and two to 2.4 times as wide, and its strong tail is 1.5 um. On the grid's base at tt, ``clkd`` rises 130 ps after the enable (``python3 -m zinlatch.split sizes/strongarm_sa.base_two_step.toml --grid specs/strongarm_grid_two_step.toml --corner tt``), and the NMOS latch factor at the grid's centre is 0.42 at tt, 0.38 at ss_cold and 0.50 at ff_hot (``data/referral_two_step_strongarm_sa.csv``), against 0.55, 0.49 and 0.63 for one tail at attempt 1's point (``doc/feasibility/strongarm_sa.sized.rst``). The delay stage's sizes were chosen once for this grid and are not swept by it.

``make size-two-step`` sizes the grid of ``make referral-two-step`` (``data/referral_two_step_strongarm_sa.csv``) with the goals and bounds of attempt 1, the weak tail taking the place of the tail. The sigma goal of 7.5 mV is out of reach: the least sigma that delay, history and area allow is 11.16 mV at ff_hot, so the sizer writes ``sizes/strongarm_sa.attempt2_two_step.toml`` at a goal of 11.38 mV. Its sizes are a weak tail of 0.59/0.15 um, input 3.14/0.3 in two fingers, NMOS latch 2.66/0.15, ``lp``/``ln`` precharge 0.42, ``p``/``q`` precharge 0.42 and inverter PMOS 2.12 um, with the strong tail and the delay stage of the base. The delay at both ss corners and the area estimate (91.5 um2) bind. The first round simulated to 456 ps at ss_cold, and the second met every goal.

The predicted figures are listed beside the simulated ones of ``make feasibility SIZES=sizes/strongarm_sa.attempt2_two_step.toml GRID=specs/strongarm_grid_two_step.toml`` (generated page ``doc/feasibility/strongarm_sa.attempt2_two_step.rst``) in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma predicted (mV)
     - Sigma, seeds 1-40 / 101-140 (mV)
     - abs(mean) + 3 sigma, seeds 1-40 / 101-140 (mV)
     - Delay predicted / simulated (ps)
     - Energy predicted / simulated (fJ)
     - NMOS latch factor predicted / simulated
     - History (mV)
   * - tt
     - 10.45
     - 11.22 / 10.90
     - 34.8 / 33.1
     - 299 / 302
     - 277 / 280
     - 0.545 / 0.525
     - 0.00
   * - ss_cold
     - 9.95
     - 10.45 / 10.39
     - 32.3 / 31.4
     - 449 / 447
     - 220 / 219
     - 0.488 / 0.464
     - -0.22
   * - ss_hot
     - 10.72
     - 11.65 / 11.17
     - 36.0 / 34.0
     - 449 / 447
     - 233 / 234
     - 
     - -0.09
   * - ff_cold
     - 10.16
     - 10.79 / 10.59
     - 33.5 / 32.2
     - 214 / 215
     - 331 / 336
     - 
     - 0.00
   * - ff_hot
     - 11.31
     - 12.45 / 11.77
     - 38.6 / 36.1
     - 239 / 241
     - 384 / 389
     - 0.636 / 0.619
     - 0.00

The predictions hold sigma within 11 % (low at every corner), delay within 1 % and energy within 2 %. The worst history of the 400 samples is 0.41 mV (ss_cold).

Attempt 2 does not close the offset row, and it is worse than attempt 1 on every row that the sizer holds. The strong tail and the delay stage take 15.1 um2 of the 91.5 um2 area estimate, so the input pair and the NMOS latch shrink to 3.14 and 2.66 um from attempt 1's 4.61 and 3.41 um. To hold 450 ps at ss with the long integration of the ``p``/``q`` switches, the sizer keeps the weak tail at 0.59 um, where the simulated latch factor (0.46 to 0.62) is barely below that of one tail (0.49 to 0.63). Sigma rises to 10.4 to 12.5 mV, and the energy to 389 fJ at ff_hot, of which the delay stage draws 24 fJ and the strong tail 17 fJ in precharge. The two-step tail is not kept.

8 Attempt 3: the input pair cut off in precharge
------------------------------------------------

At the block's point the tail node and the input pair's channels take 99 fJ of the 375 fJ that the probed run of section 9 draws at ff_hot and 5 mV. The charge comes back in every precharge, because the ``p``/``q`` switches hold ``p`` and ``q`` at vdd and the input pair, its gates at the bitlines, charges the tail node to a threshold below the bitlines and empties its channels. Attempt 3 puts an NMOS switch on the enable between each of ``p`` and ``q`` and its input drain (``[topology] input_isolation``, role ``isolation``). The switches open in precharge, so the input drains, the tail node and the channels keep the ground that the last decision left, and the channels stay formed.

The hand estimate takes the sizer's tail-node and channel term at ff_hot, 94 fJ, less the two switches' gates on the enable, 2 x 2.0 um x 1.29 fF/um x 1.98 V squared = 20 fJ: about 74 fJ saved, which would bring attempt 1's 377 fJ to about 300 fJ. The switches sit in series with the drains of saturated input devices, as cascodes, so the hand estimate expects them to leave the offset as it was.

``sizes/strongarm_sa.attempt3_isolation.toml`` is attempt 1's point with the switches at 2.0 um. The same file with 0.42 and 1.0 um switches was run first with nominal devices (``python3 -m zinlatch.feasibility FILE --sample-corners``), and the three widths gave the figures listed in the following table.

.. list-table::
   :header-rows: 1

   * - Switch width (um)
     - Delay ss_cold / ss_hot (ps)
     - Energy ff_hot (fJ)
     - NMOS latch factor at tt
   * - 0.42
     - 1830 / 947 (ff_cold decides wrongly)
     - 420
     - 27.9
   * - 1.0
     - 787 / 662
     - 376
     - 14.2
   * - 2.0
     - 568 / 551
     - 389
     - 9.76

``make feasibility SIZES=sizes/strongarm_sa.attempt3_isolation.toml`` (generated page ``doc/feasibility/strongarm_sa.attempt3_isolation.rst``) gives a sigma of 179 to 368 mV at the five corners (seeds 1 to 40: 257, 245, 202, 368 and 272 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot), and the energy split of section 9 shows the cut working and the saving lost: the tail node and channels draw -4 fJ in precharge, but the inverters beyond the load rise from 45 to 84 fJ, regeneration from 30 to 48 fJ, ``p`` and ``q`` from 26 to 46 fJ and the enable from 34 to 58 fJ, for 371 fJ in all.

The hand estimate was wrong about the offset. At the enable edge the input drains, the tail node and the channels are all at ground with the gates near vdd, so the input pair starts in triode with no drain voltage, and ``p`` and ``q`` collapse into it through the switches before a difference has integrated. The integration gain falls by more than an order of magnitude, which refers the NMOS latch's offset by 8 to 28 instead of 0.49 to 0.63, and the slow decisions let ``lp`` and ``ln`` sag through the inverters' threshold, so the inverters' crowbar and the longer regeneration take back what the cut saves. The tail node's charge in precharge is what sets the input pair just below its threshold at the start of each integration, where its gm/ID is high, and the charge cannot be removed without the integration gain. Attempt 3 is not kept.

9 The block's point
-------------------

This section and the next were made on the first cut's wiring, with the sizer's point of that wiring. The point rebuilt on the drawn wiring, which the block carries, is in sections 4 and 11.

The offset goal of 7.5 mV comes first after delay and history, and no attempt reaches it. The least sigma that the goals allow is 9.13 mV predicted with attempt 1 (10.05 / 9.31 mV simulated at ff_hot), 11.16 mV with attempt 2 (12.45 / 11.77 mV), and attempt 3 simulates to 179 mV or more. The block's point is therefore attempt 1's, ``sizes/strongarm_sa.sized.toml``, with one tail and the ``p``/``q`` switches. The point of section 10 that meets the offset row on the schematic needs 109 um2 of the area estimate, which the sizer holds at 92 um2, and is not taken. Its sizes, predictions and simulated figures are in section 4: delay 448 ps at ss_hot, history 0.00 mV at the five corners with nominal devices and at most 0.03 mV over the 400 samples, and sigma 8.55 to 10.05 mV on seeds 1 to 40 and 8.29 to 9.31 mV on seeds 101 to 140. The predictions hold sigma within 10 %, delay within 7 % and energy within 4 %. The layout of a later issue draws it.

The energy split at ff_hot and 5 mV of each attempt, from the probed run of its feasibility page, is listed in the following table, with q01 of section 7.1 on the study's wiring.

.. list-table::
   :header-rows: 1

   * - Part (fJ)
     - Attempt 1, the block's point
     - Attempt 2
     - Attempt 3
     - Study's q01
   * - Load
     - 78.4
     - 78.4
     - 78.4
     - 78.4
   * - Inverters beyond the load
     - 45.2
     - 51.4
     - 83.5
     - 37.7
   * - ``lp`` and ``ln``
     - 59.4
     - 52.3
     - 61.3
     - 46.0
   * - ``p`` and ``q``
     - 26.1
     - 26.1
     - 46.2
     - 10.6
   * - Tail node and input channels
     - 99.1
     - 69.8
     - -4.2
     - 91.6
   * - Through the tails in precharge
     - 2.6
     - 16.7
     - 0.4
     - 13.6
   * - Regeneration
     - 30.1
     - 29.6
     - 48.0
     - 33.9
   * - Delay stage from vdd
     - 
     - 12.3
     - 
     - 15.7
   * - Enable (delay stage's share)
     - 33.6
     - 49.4 (12.1)
     - 57.5
     - 54.9 (12.2)
   * - Total
     - 374.6
     - 386.0
     - 371.2
     - 382.3

The study split q01 as 78.4, 37.2, 19.2, 32.5, 94.0, 13.9, 35.9, 15.7 and 54.9 fJ (12.2 fJ through the enable) in the same order. Every part agrees within 2.4 fJ but ``lp``/``ln`` and ``p``/``q``, which the two splits divide differently, the study counting the NMOS latch's channel with ``p`` and ``q``. Their sum (56.6 against 51.7 fJ) agrees within 10 %.

The sizer's hand split of the block's point at ff_hot is listed against the probed run in the following table.

.. list-table::
   :header-rows: 1

   * - Part (fJ)
     - Hand
     - Probed
   * - Load
     - 78.4
     - 78.4
   * - Inverters beyond the load
     - 8.6
     - 45.2
   * - ``lp`` and ``ln``
     - 66.3
     - 59.4
   * - ``p`` and ``q``
     - 63.6
     - 26.1
   * - Tail node and input channels
     - 93.7
     - 101.7, with the tail's share in precharge
   * - Regeneration
     - not modelled
     - 30.1
   * - Enable
     - 31.6
     - 33.6
   * - Total
     - 342.3
     - 374.6

The hand terms of the load, ``lp``/``ln``, the tail node with the channels and the enable are within 12 % of the probed run. The hand leaves out the regeneration current and the inverters' crowbar while ``lp`` and ``ln`` sag (together 67 fJ), and books 64 fJ on ``p`` and ``q`` where the run finds 26 fJ. With the ``p``/``q`` switches, ``p`` and ``q`` reach vdd ahead of ``lp`` and ``ln`` in precharge, and part of their charge flows on into ``lp`` and ``ln`` through the NMOS latch, where the split books it. The grid's scale of 1.06 corrects the total. The probed split is made for every attempt at its feasibility run; it is not a gated figure.

10 Rows out of reach
--------------------

Two binding rows stay out of reach after the three attempts, and their pending rows say so.

Offset. The quantity that sets the offset front is the gate area of the input pair and the NMOS latch that fits in the area goal, once delay and history are held. The sizer's best sigma at each area goal, from ``python3 -m zinlatch.sizer specs/strongarm_sizer.toml --pq kept --best --area AREA --no-check`` (predictions, one tail), is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Area goal (um2)
     - Best sigma predicted (mV)
     - Input / NMOS latch of the point written (um)
   * - 92
     - 9.13
     - 4.61 / 3.41 (section 4)
   * - 96
     - 8.48
     - 4.97 / 3.33
   * - 100
     - 8.02
     - 5.50 / 3.47
   * - 104
     - 7.61
     - 6.00 / 3.61
   * - 110
     - 7.46, within the goal
     - 6.00 / 4.00

The offset goal needs about 106 um2 of the area estimate, beyond the specification's 100 um2 row as well as the plan's 92 um2. ``make size-area`` writes the least-energy point within 7.5 mV at an area goal of 110 um2, ``sizes/strongarm_sa.area_110.toml`` (tail 0.97, input 6.00 and NMOS latch 4.00 um, both at the grid's ends, 109.3 um2, 407 fJ predicted at ff_hot), and ``make feasibility SIZES=sizes/strongarm_sa.area_110.toml`` (generated page ``doc/feasibility/strongarm_sa.area_110.rst``) measures it: sigma 6.46 to 7.92 mV on seeds 1 to 40 and 6.46 to 7.44 mV on seeds 101 to 140, the most at ff_hot, with abs(mean) + 3 sigma at most 24.5 mV, delay 449 ps at ss_hot, history 0.00 mV and 432 fJ at ff_hot (tail node and input channels 126.5 fJ of it). That point meets the offset row's 30 mV on the schematic, its simulated sigma at ff_hot 1.06 times the sizer's prediction (1.08 at the block's point), but its area estimate is 109.3 um2. With no area goal that binds (``--area 300``), the sizer's point reaches 7.47 mV predicted at ff_hot with 106.2 um2 and 400 fJ on one tail, and with 115.2 um2 and 447 fJ on the two-step tail (``specs/strongarm_sizer_two_step.toml``), so attempt 2 needs more area and energy than attempt 1 for the same offset. At the common mode of vdd - 25 mV the offset row and the area row cannot both be met on the area estimate, whose routing factor is fitted to the first cut's drawn outline, and the offset row is the one left open, because the plan holds the area estimate as a hard constraint. A denser drawing than the first cut's is the one way left to meet both.

Energy. The quantity that sets the energy front is the charge of the load, the latch and integration nodes and the input pair's channels, which the amplifier fills and empties in every period. At the block's point the load (78 fJ), ``lp`` and ``ln`` (59 fJ), ``p`` and ``q`` (26 fJ) and the enable (34 fJ) already come to 198 fJ, before the tail node and the input channels (99 fJ, about 36 fJ per um2 of input gate), the regeneration (30 fJ) and the inverters (45 fJ). The channel term grows with the input gate area that the offset needs, attempt 3 shows that it cannot be cut without the integration gain, and attempt 2 adds 24 fJ of delay stage and 17 fJ through the strong tail. The energy row is therefore out of reach by 1.9 times at the block's point, 377 fJ against 200 fJ on the schematic before extraction.

11 The drawn point
------------------

This section holds the drawing before the attempts of section 12, which redrew and resized the block.

11.1 Drawing
~~~~~~~~~~~~

``layout/strongarm_sa.tcl`` draws the sizer's point from ``sizes/strongarm_sa.toml``, whose device tables a test holds equal to those of ``sizes/strongarm_sa.sized.toml``. From the bottom up, the tail lies on its side between two dummies that are tied wholly to vss. The input quad above it is two columns of two fingers lying on their sides, each column holding ``p`` (``q``), one finger of Minp (Minn), the tail, one finger of Minn (Minp) and ``q`` (``p``). The two halves mirror about the vertical axis, so each device has one upper and one lower finger, each finger's drain is an end row of its column, and the columns share their middle tail row. ``p`` and ``q`` cross once between the columns. The NMOS latch pair lies on its side above the quad with its gate heads towards the axis, ``lp`` and ``ln`` cross once above it, and the PMOS row in its well holds, from the axis out, the latch, the ``lp`` (``ln``) and ``p`` (``q``) switches and the inverter, with the inverters' n-fets beyond the well. The outputs leave on metal 2 between grounded metal 2 shields, and the P+ ring is closed. The generator draws every width of the sizer's bounds and the single tail with and without the ``p``/``q`` switches (``make gds`` on ``tests/cases/layout_smallest.toml``, ``layout_largest.toml`` and ``layout_no_pq.toml``, each DRC and LVS clean by ``signoff run --only drc,lvs`` in a copy of the project, ``tests/test_layout.py``). It refuses the two-step tail and input isolation, which it does not draw yet.

The first drawing was of the sizer's point on the first cut's wiring. Its extraction was written into the wiring table by ``make wiring``, the sized file was rebuilt from it by ``make size``, and the sizes moved by more than the 10 nm snap (tail 0.93 to 0.96, input 4.61 to 4.56, NMOS latch 3.41 to 3.50, lp/ln precharge 1.00 to 0.99 and inverter 1.97 to 1.92 um). The rebuilt point was drawn once more, and that drawing is the block's. Its outline is 12.50 x 7.74 um, 96.75 um2 against the 100 um2 row.

11.2 Wiring against the sizer's assumption
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted wiring of each net is listed in the following table, against the first cut's table that the first point was sized on and against the plan's budget. The drawn figures come from ``python3 -m zinlatch.wiring`` on the extraction of the ``signoff run`` of each drawing.

.. list-table::
   :header-rows: 1

   * - Net
     - First cut (fF)
     - First drawing, now the table (fF)
     - Block's drawing (fF)
     - Plan's budget (fF)
   * - p
     - 2.76
     - 3.31
     - 3.32
     - 2.0
   * - q
     - 2.77
     - 3.23
     - 3.24
     - 2.0
   * - lp
     - 3.40
     - 3.48
     - 3.50
     - 2.0
   * - ln
     - 3.40
     - 3.50
     - 3.52
     - 2.0
   * - tail
     - 3.00
     - 2.43
     - 2.42
     - 2.0
   * - clk
     - 3.63
     - 4.30
     - 4.30
     - 2.5

Every net but the tail is over the first cut's figure and every one over the plan's budget, and the misses are listed with the energy row, ``strongarm:spec:energy``. The quad's end rows and the ``p``/``q`` crossing between the columns add to ``p`` and ``q``, and the enable's two trunks are joined across the tail. The cost of each excess was measured on the schematic of the block's sizes with the block's wiring, against the same wiring with one pair set back to the first cut's figures (``python3 -m zinlatch.feasibility sizes/strongarm_sa.toml --wiring FILE --corners ss_hot ff_hot --sample-corners``, one file for each case, made under ``/tmp`` and not kept). A single net set back was not used, because it unbalances the pair and the 5 mV decision with it. The excess on ``p`` and ``q`` costs 5.1 ps at ss_hot and 7.0 fJ at ff_hot, that on ``lp`` and ``ln`` 0.7 ps and no energy (-0.1 fJ), and that on the enable 1.2 ps and 2.5 fJ.

11.3 The extraction's cost, row by row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's figures from ``signoff run signoff/strongarm.toml`` are listed in the following table beside the schematic with the wiring table (``make feasibility SIZES=sizes/strongarm_sa.toml``, generated page ``doc/feasibility/strongarm_sa.rst``). Both use signoff's seeds 1 to 40 at the three offset corners. Offset is given as mean, sigma and abs(mean) + 3 sigma.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, schematic / extracted (ps)
     - Energy, schematic / extracted (fJ)
     - History, schematic / extracted (mV)
     - Offset, schematic (mV)
     - Offset, extracted (mV)
   * - tt
     - 298 / 325
     - 280 / 315
     - -0.03 / -0.03
     - +0.6, 9.05, 27.8
     - +5.3, 9.99, 35.2
   * - ss_cold
     - 420 / 474
     - 217 / 214
     - -0.03 / -0.03
     - +0.3, 8.44, 25.7
     - +4.3, 10.07, 34.5
   * - ss_hot
     - 450 / 493
     - 234 / 247
     - +0.03 / +0.03
     - +0.4, 9.54, 29.0
     - trip point +3.9
   * - ff_cold
     - 213 / 230
     - 335 / 353
     - +0.03 / +0.03
     - +0.7, 8.49, 26.2
     - trip point +6.0
   * - ff_hot
     - 244 / 260
     - 388 / 421
     - +0.03 / +0.03
     - +0.9, 9.92, 30.7
     - +6.4, 10.52, 38.0

Delay holds the 500 ps row at every corner, 493 ps at ss_hot. History holds at every corner, and over the 120 samples it stays within 0.03 mV. Offset misses the 30 mV row at all three Monte Carlo corners, by a sigma 0.6 to 1.6 mV above the schematic's and by a mean of +4.3 to +6.4 mV. The nominal trip point is +3.9 to +6.0 mV at the five corners. Energy misses by 2.1 times at ff_hot, where the 5 mV decision of the +6 mV trip point goes the wrong way and draws 421 fJ, against 349 fJ at 50 mV.

The causes were traced on the extraction of the first drawing at ss_hot, where the delay was 503 ps (``/tmp`` copies of signoff's decision run, not kept):

* Resistance. With every wiring and device-terminal resistance of the extracted netlist shorted the delay falls by 47 ps, and with the coupling capacitors moved to ground by 15 ps more. Shorted one net group at a time, vss takes 14 ps (the tail's source and the bodies), the tail 9 ps, ``p`` and ``q`` 7 ps, ``lp`` and ``ln`` 5.5 ps, the enable 5.6 ps and vdd 5 ps. Magic's extraction puts 130 ohm in each terminal of the 0.96 um tail and 760 ohm in the 3.4 um latch gates, which are contacted at one end. The drawing that followed has metal 1 on the quad's tail rows and on the tail's source, and the enable's trunks joined across the tail, which took the delay to 497 ps before the rebuild and to 493 ps after it.
* The mean. The quad's crossing of ``p`` and ``q`` puts ``p`` on metal 3 and ``q`` on metal 2 along mirrored outlines. The extracted wiring of ``p`` is 81.5 aF above that of ``q`` (3.319 against 3.238 fF), of which 70 aF is to vss, and ``q`` couples 33 aF more to the tail. Drawn once with the crossing mirrored, ``q`` on metal 3, the sign of every one of these differences turned (-82.0 aF), so the crossing is the cause. ``lp`` is 20.5 aF under ``ln``. A crossing of two nets that swap sides puts one of them on the upper layer, and the first cut's hand-tuned balance plates are not repeated, so the mean stays listed under ``strongarm:spec:offset``.
* Sigma. The schematic draws every finger at its own width, as extraction does, and the extracted sigma is 0.6 to 1.6 mV higher. It was not traced further.

11.4 A second seed set
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/strongarm.toml offset --samples 40 --seed 101`` draws 40 other samples of the extracted block. It gives mean +7.0 mV, sigma 10.48 mV and abs(mean) + 3 sigma 38.5 mV at tt, +6.1, 10.57 and 37.8 mV at ss_cold, and +8.2, 11.09 and 41.5 mV at ff_hot, beside 35.2, 34.5 and 38.0 mV on signoff's seeds.

12 The offset row after extraction
---------------------------------

12.1 Attempts
~~~~~~~~~~~~~

The offset row was missed on the extracted block by its mean and by a sigma above the schematic's, and three attempts on it were made on the extracted block. The figures of ``signoff run signoff/strongarm.toml`` on each drawing are listed in the following table. Offset is given as mean, sigma and abs(mean) + 3 sigma on signoff's seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block before (commit 7e24bd3)
     - Attempt 1, two crossings a pair (de39d6c)
     - Attempt 2, latch rows on li (548ecf9)
     - Attempt 2, bridge to q (430a010)
     - Attempt 3, sized on the outline (c6f9cec)
   * - Offset at tt (mV)
     - +5.3, 9.99, 35.2
     - +4.2, 10.53, 35.7
     - +4.9, 9.72, 34.1
     - +0.3, 9.70, 29.4
     - +1.7, 8.60, 27.5
   * - Offset at ss_cold (mV)
     - +4.3, 10.07, 34.5
     - +5.8, 10.70, 37.9
     - +3.9, 9.45, 32.3
     - +0.7, 9.44, 29.0
     - +1.9, 8.48, 27.3
   * - Offset at ff_hot (mV)
     - +6.4, 10.52, 38.0
     - +3.1, 10.91, 35.8
     - +5.9, 10.44, 37.2
     - -0.3, 10.41, 31.5
     - +1.5, 9.15, 28.9
   * - Trip point, nominal devices, tt / ss_cold / ss_hot / ff_cold / ff_hot (mV)
     - +4.98 / +3.98 / +3.93 / +6.03 / +6.03
     - +3.88 / +5.53 / +4.48 / +2.83 / +2.68
     - +4.63 / +3.68 / +3.68 / +5.53 / +5.48
     - +0.03 / +0.38 / -0.18 / +0.38 / -0.73
     - +0.48 / +0.73 / +0.18 / +0.93 / +0.08
   * - Delay at ss_hot (ps)
     - 493
     - 510.6
     - 486.2
     - 482.4
     - 478.7
   * - Energy at ff_hot (fJ)
     - 420.8
     - 414.6
     - 435.1
     - 390.6
     - 430.8
   * - Area (um2)
     - 96.75
     - 96.75
     - 96.75
     - 96.75
     - 99.25

Attempt 3 is the block. It meets the offset row at the three corners with 2.5, 2.7 and 1.1 mV of margin, and the trip point with nominal devices within 1 mV at the five corners, the ``offset_systematic`` row. Its second seed set is given in section 12.4.

Attempt 1 redraws both matched net pairs so that each crosses twice, the bridge layer going to one net at the first crossing and to the other at the second. The quad's rows are swapped so that its lower rows reach the upper rows of the opposite columns through a crossing between the columns, where ``q`` takes metal 3, and the upper rows reach the latch sources of the opposite halves through a second crossing in the band above the quad, where ``p`` takes metal 3. ``lp`` and ``ln`` cross once between the NMOS latch's gate heads and the drain risers, ``lp`` taking metal 1, and once between the risers and the PMOS latch's gate heads, ``ln`` taking metal 1. It loses the delay row and narrows the trip point at only three corners of five, so it stays in the history at its commit. The wiring that the two crossings add was measured with Magic's extraction of each variant of the drawing (capacitance only, a script under ``/tmp`` that was not kept). The coupling between ``p`` and ``q`` rises from 324 aF to 1212 aF and each of ``p`` and ``q`` from 3.32 fF to 4.43 fF in all. Three parts add it. The swapped rows put the quad's upper row of one net 0.28 um from the latch source row of the other along both latch halves. Each crossing's end tracks lie 0.3 um from a row of the other net. The tracks that overlap across the axis add fringe: an earlier form of the drawing with 0.65 um steps gave 1216 aF, and 784 aF with its lower crossing left out (an open drawing, for the figure only). Moving the bridge to metal 4 left the coupling at 1235 aF. The trip point stays at +2.7 to +5.5 mV because the two crossings of a pair sit in different surroundings. The lower ``p``/``q`` crossing lies above the enable's trunk across the tail, where the net on metal 3 couples more to the enable (``q``, 206 aF against 115 aF on ``p``), and the upper one lies beside the first ``lp``/``ln`` crossing, whose metal 2 net faces the metal 2 net of the ``p``/``q`` crossing (``q`` to ``ln`` 941 aF against ``p`` to ``lp`` 814 aF). A mirrored copy of the GDS extracted by the same script gave exactly the same figures with the nets named after their labels, so the extraction itself is mirror-exact and the difference lies in the drawing.

Attempt 2 mends what the trace of section 12.2 found, on the block's drawing of one crossing a pair. Its first drawing puts the NMOS latch's source and drain rows on li alone, contacted where the routes meet them, which takes the coupling of ``p`` to ``lp`` from 750 aF to 476 aF a side and the delay at ss_hot from 493 ps to 486 ps. Its second drawing also gives the ``p``/``q`` crossing's bridge to ``q``. The trip point then falls from +3.7 to +5.5 mV to within 0.73 mV at the five corners. The crossing's bridge and the rest of the cell move the trip point by about the same amount, and with ``q`` on the bridge the two cancel, where with ``p`` on it they added. The symmetry rule's sum of capacitance turns from +81.5 aF to -81.8 aF on ``p`` against ``q`` with it, so the trip point is not set by that sum (section 12.2 and the layout rules page, section 4).

Attempt 3 sizes the amplifier on the drawing of attempt 2, as section 12.3 describes, and the generator draws the new sizes unchanged.

12.2 The extracted sigma traced
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-trace`` writes variants of the extracted block's netlist and runs 40 samples on signoff's seeds at ff_hot on each, with the referral factor of each matched pair (``zinlatch/offset_trace.py``). Every resistor is set to 1 mOhm in the shorted variants, and every capacitor between two signal nets is split into one from each end to vss in the grounded ones. The kit draws one mismatch value a device in netlist order, so the extraction, whose devices are renumbered and which holds two dummies, takes other draws than the schematic for the same seed. The variant in the schematic's device order, with the dummies left out, takes the schematic's draws (the device-only copy matched the schematic within 0.5 mV a seed over eight seeds). The trace of the drawing before attempt 2 (``make offset-trace JOBS=4``, 310 runs, 10.5 min on four cores) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Mean (mV)
     - Sigma (mV)
     - abs(mean) + 3 sigma (mV)
     - Nominal (mV)
     - NMOS latch factor
   * - schematic with the wiring table
     - +0.94
     - 9.92
     - 30.71
     - +1.52
     - 0.625
   * - extracted
     - +6.51
     - 10.53
     - 38.08
     - +6.12
     - 0.857
   * - extracted, in the schematic's device order
     - +5.56
     - 12.33
     - 42.55
     - +6.12
     - 0.857
   * - resistors shorted
     - +4.39
     - 10.15
     - 34.84
     - +4.03
     - 0.810
   * - coupling to vss
     - +1.80
     - 8.95
     - 28.66
     - +1.52
     - 0.637
   * - both
     - +1.69
     - 8.78
     - 28.01
     - +1.48
     - 0.610

The extracted and the schematic samples are uncorrelated (r = -0.18), so the 0.6 mV between their sigmas on signoff's seeds is within the error of two independent 40-sample figures (1.64 mV). On the schematic's own draws the extraction adds 2.4 mV of sigma (12.33 against 9.92 mV, r = 0.99). The part that adds it is the NMOS latch pair, whose referral factor rises from 0.625 to 0.857 and comes back to 0.637 with the coupling to vss, while the input pair's factor stays at 1.00 and the PMOS latch's at 0.03 or less. Coupling groups split one at a time on the block's extraction at ff_hot (the module's functions, from a script under ``/tmp`` that was not kept) give the NMOS latch factor and the nominal trip point listed in the following table.

.. list-table::
   :header-rows: 1

   * - Coupling moved to vss
     - NMOS latch factor
     - Nominal (mV)
   * - none
     - 0.858
     - +6.13
   * - ``p``/``q`` to ``lp``/``ln``
     - 0.703
     - +3.93
   * - ``lp`` to ``ln``
     - 0.805
     - +6.03
   * - ``p``/``q`` to ``tail``
     - 0.795
     - +5.18
   * - ``p`` to ``q``
     - 0.830
     - +5.93
   * - ``lp``/``ln`` to ``clk``
     - 0.913
     - +6.53
   * - ``p``/``q`` to ``clk``
     - 0.873
     - +5.78
   * - every signal pair
     - 0.638
     - +1.53

The coupling between the integration nodes and the latch nodes takes the largest single share of the rise. The NMOS latch's own source and drain rows lie 0.44 um apart along the 3.5 um device on its side with metal 1 on both (750 aF a side), and attempt 2 draws them on li. The factor then moved only from 0.857 to 0.847 at ff_hot (the same script on the extraction of attempt 2's first drawing), and grounding its remaining couplings one group at a time gave 0.770 for ``p`` to ``lp`` and ``q`` to ``ln``, 0.807 for the crossed pairs, 0.800 for ``lp`` to ``ln`` and 0.782 for ``p``/``q`` to ``tail``. The rise is spread over every coupling around the latch, so the drawing cannot take it away, and attempt 3 carries it into the sizer's prediction as a ratio instead.

12.3 Sizing on the drawn outline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizer's area was the sum of finger footprints times a routing factor fitted to the first cut's outline, 91.4 um2 for a drawing of 96.75 um2. ``zinlatch/outline.py`` repeats the arithmetic of the generator's floorplan and gives the outline for any sizes that it draws. ``tests/test_outline.py`` holds it against the outline that the generator prints, exactly, for the three range cases, the block and two cases in which the quad and the NMOS latch set the width. The sizer takes that outline before its round-up to the 10 nm grid, with an area goal of 99.7 um2, the 100 um2 row less at most 0.3 um2 of round-up. A tail too wide for the dummies beside it costs 1000 um2 a um short, so that the search turns back from sizes that the generator refuses.

The delay goal and the sigma prediction carry what extraction adds, measured on attempt 2's second drawing against its schematic with the wiring table of the same drawing (``python3 -m zinlatch.feasibility sizes/strongarm_sa.toml --wiring FILE --corners tt ss_cold ss_hot ff_hot --sample-corners tt ss_cold ff_hot``, run under ``/tmp``). The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic with wiring
     - Extracted
     - Carried into the sizer
   * - Delay at ss_cold (ps)
     - 415.2
     - 462.3
     - gap 47.1
   * - Delay at ss_hot (ps)
     - 445.0
     - 482.4
     - gap 37.4
   * - Sigma at tt, seeds 1 to 40 and 101 to 140 (mV)
     - 9.13 and 8.69
     - 9.70 and 10.12
     - ratio 1.112
   * - Sigma at ss_cold (mV)
     - 8.52 and 8.30
     - 9.44 and 9.79
     - ratio 1.143
   * - Sigma at ff_hot (mV)
     - 10.00 and 9.30
     - 10.41 and 10.95
     - ratio 1.107

The delay goal is the 500 ps row less the larger gap and 10 ps for later changes, 442.9 ps in place of the fixed 450 ps. The extracted sigmas come from the signoff run of commit 430a010 and from ``signoff sim signoff/strongarm.toml offset --samples 40 --seed 101`` on the same commit. ``make size`` (three rounds, 2 min 28 s wall, 6.8 CPU min) writes tail 1.04, input 6.00, NMOS latch 3.85, lp/ln precharge 1.36 and inverter 2.12 um, with the area binding at 99.2 um2 unrounded and 99.25 um2 drawn. The input pair grows to the upper end of its bound and of the simulated grid because the outline's width is set by the inverters at the ends of the PMOS row, so wider input columns cost no area up to 8.16 um. The wiring table was rebuilt from the extraction of attempt 2's second drawing (``python3 -m zinlatch.wiring``), and the generator draws the sized point unchanged. The sizer's predicted sigma is held against the extracted block in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted, with the ratio (mV)
     - Extracted, seeds 1 to 40 (mV)
     - Extracted, seeds 101 to 140 (mV)
   * - tt
     - 8.10
     - 8.60
     - 10.06
   * - ss_cold
     - 8.06
     - 8.48
     - 9.89
   * - ff_hot
     - 8.68
     - 9.15
     - 10.66

The NMOS latch factor of the extraction is 0.745 at ff_hot, against 0.5675 that the sizer's check simulated on the schematic with wiring.

The loop was run a second time on attempt 3's drawing. Its schematic with the wiring table of that drawing (the same feasibility command) gives 418.4 ps at ss_cold and 447.3 ps at ss_hot, so the gaps are 35.5 ps and 31.4 ps against the 47.1 ps and 37.4 ps that the sizer used, and sigmas of 7.59 and 7.22, 7.20 and 6.97, and 8.28 and 7.70 mV at tt, ss_cold and ff_hot, so the ratios are 1.260, 1.296 and 1.240 against 1.112, 1.143 and 1.107. Sized on those figures (commit 64f08a2), the point moves by at most 20 nm (tail 1.02, NMOS latch 3.86 and inverter 2.10 um) and its signoff run gives 28.3, 28.3 and 29.6 mV on the offset row (means +0.9, +1.2 and +0.6 mV, sigmas 9.11, 9.05 and 9.65 mV), +0.18 to +0.98 mV with nominal devices and 484.5 ps at ss_hot. That is within the rows but with 0.4 mV of offset margin at ff_hot and 0.025 mV of systematic margin at ff_cold, so the block keeps the first pass (commit 843185f). The choice between the two passes was made on signoff's seeds. The ratio grew from 1.11 to 1.26 between the two drawings because the schematic's sigma at ff_hot fell by 17 % with the wider input pair and the extraction's by 6 %.

12.4 A second seed set
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/strongarm.toml offset --samples 40 --seed 101`` on attempt 3 gives mean +1.07 mV, sigma 10.06 mV and abs(mean) + 3 sigma 31.25 mV at tt, +1.27, 9.89 and 30.93 mV at ss_cold, and +0.76, 10.66 and 32.74 mV at ff_hot, beside 27.5, 27.3 and 28.9 mV on signoff's seeds. The row holds on signoff's seeds and misses on the second set by up to 2.7 mV, so the pass rests on the draw. Over the 80 samples of both sets the ff_hot bound is about 30.9 mV. The miss is listed under ``zinlatch:feasibility``.


13 Runs
-------

The runs of this page and their cost on this machine (eight cores) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU
     - Note
   * - ``make mismatch``
     - 2 min 39 s
     - 10 min
     - held to five cores
   * - ``make devices``
     - 5 s
     - 5 s
     - from the tables of ``make tables``
   * - ``make referral``, grid
     - 31 min 43 s
     - 191 min
     - made in four parts of one generator (first 102 points on six cores, the input widths, the two sweeps, the added history widths) and merged; a single run over the whole grid afterwards (29 min 3 s wall, 169 min CPU on six cores) gave exactly the committed rows
   * - ``make referral``, first cut
     - 6 min 33 s
     - 11 min
     - two jobs
   * - ``make size``
     - 3 min 46 s
     - 9 min 45 s
     - three rounds, 48 runs at the final points
   * - ``make feasibility SIZES=sizes/strongarm_sa.sized.toml``
     - 10 min 0 s
     - 72 min
     - 410 runs
   * - ``make feasibility SIZES=sizes/strongarm_sa.attempt1_nopq.toml``
     - 11 min 20 s
     - 87 min
     - 410 runs
   * - ``make front``
     - 35 min 51 s
     - 194 min
     - nine sizer runs and nine feasibility runs
   * - ``make tables`` and ``make devices``
     - 10 min 17 s
     - 26 min
     - again, for the delay stage's figures; every earlier row of ``data/devices_strongarm_sa.csv`` came out unchanged
   * - ``make referral-two-step``
     - 23 min 21 s
     - 169 min
     - 180 points, eight jobs
   * - ``make size-two-step``
     - 2 min 11 s
     - 6 min 25 s
     - two rounds
   * - ``make size-area``
     - 2 min 13 s
     - 5 min 24 s
     - two rounds
   * - ``make feasibility``, attempt 2, attempt 1 again and attempt 3
     - 11 min, 9 min 33 s and 10 min 43 s
     - not measured
     - 423 runs each, eight jobs, wall from the files' times
   * - ``make feasibility SIZES=sizes/strongarm_sa.area_110.toml``
     - 8 min 33 s
     - not measured
     - 423 runs, eight jobs
   * - q01 and the three isolation widths, nominal devices
     - 2 min 43 s for q01
     - not measured
     - ``--sample-corners`` with no corner, three jobs each
   * - ``make size``, on the first drawing's wiring
     - 1 min 26 s
     - 4 min 16 s
     - three rounds
   * - ``make feasibility SIZES=sizes/strongarm_sa.toml``
     - 5 min 14 s
     - 38 min 36 s
     - 410 runs, eight jobs
   * - ``signoff run signoff/strongarm.toml``, the block's drawing
     - 4 min 36 s
     - 22 min 17 s
     - the faults included, eight cores
   * - ``signoff sim signoff/strongarm.toml offset --samples 40 --seed 101``
     - 1 min 21 s
     - 9 min 49 s
     - 120 samples and five nominal runs
   * - ``signoff run signoff/strongarm.toml``, attempt 1
     - not measured
     - not measured
     - the spec group took 109 s as signoff printed it; the faults were stopped unfinished, eight cores
   * - ``make offset-trace JOBS=4``
     - 10 min 30 s
     - not measured
     - 310 runs, four jobs
   * - ``signoff run signoff/strongarm.toml``, attempt 2, second drawing
     - 9 min 42 s
     - 27.7 min
     - eight cores, beside other runs
   * - ``make size``, on the outline
     - 2 min 28 s
     - 6.8 min
     - three rounds
   * - ``signoff run signoff/strongarm.toml``, attempt 3
     - 9 min 56 s
     - 28.8 min
     - eight cores, beside other runs
