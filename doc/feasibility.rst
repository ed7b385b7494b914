Feasibility of strongarm_sa
===========================

The sizer, ``zinlatch.sizer``, sizes the StrongARM amplifier from hand equations whose device figures come from the project's gm/ID tables, whose offset comes from the project's per-finger mismatch fit, and whose referral factors, delay and energy are held to schematic simulations on a grid. It then refines the point with SLSQP, meets delay, history and offset, and minimises energy. This page gives the sizer's method, its point, the front that it finds and the first of the three recorded attempts of the plan. Every figure names the run that made it. All runs are schematic runs with the wiring of the last extraction added as grounded capacitors in the testbench, and with every finger written as its own device with its own mismatch draw, as extraction writes it.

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
   * - ``specs/strongarm_sizer.toml``
     - Goals, bounds and fixed sizes of the sizer
     - Written by hand
   * - ``data/devices_strongarm_sa.csv``
     - Device figures per um at fixed biases, and the input device's current and gm along VGS, at each corner
     - ``make devices``, from the tables of ``make tables``
   * - ``data/mismatch_sky130.csv``
     - Per-finger fit of sigma(delta VT)
     - ``make mismatch``
   * - ``data/wiring_strongarm_sa.csv``
     - Wiring capacitance of each net of the extracted first cut
     - ``make wiring``
   * - ``data/referral_strongarm_sa.csv``
     - Simulated referral factors, delay, energy, start level of ``p`` and ``q`` and history on the grid
     - ``make referral``, from ``specs/strongarm_grid.toml`` and ``sizes/strongarm_sa.base.toml``

The wiring table gives 2.76 fF on ``p``, 2.77 fF on ``q``, 3.40 fF on ``lp`` and ``ln``, 3.00 fF on ``tail`` and 3.63 fF on ``clk``, from the extracted first cut of ``signoff run``.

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

At the final point the sizer simulates the input and NMOS latch factors at the offset corners, the delay at ss_cold and ss_hot and the history at both ss corners. A factor more than 10 % from the interpolated value fails the sizer. A delay over the goal scales the delay of that corner by the simulated over the predicted figure and sizes again, for three rounds at most, after which a miss fails the sizer.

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

``make size`` writes ``sizes/strongarm_sa.sized.toml`` with the ``p``/``q`` switches kept. The sigma goal of 7.5 mV is out of reach: the least sigma that delay, history and area allow is 9.13 mV at ff_hot, so the sizer records the miss and writes the least-energy point within 2 % of it, at a goal of 9.31 mV. Its sizes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Role
     - W / L (um)
     - Fingers
   * - tail
     - 0.93 / 0.15
     - 1
   * - input
     - 4.61 / 0.3
     - 2
   * - latch_n
     - 3.41 / 0.15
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
     - 1.97 / 0.15
     - 1
   * - inverter_n
     - 0.42 / 0.15
     - 1

The goals that bind are the offset at ff_hot, the delay at ss_hot and the area estimate (91.4 um2 against 92). The first round's point simulated to 465 ps at ss_hot, the second to 452 ps, and the third met every goal with delay scales of 1.060 (ss_cold) and 1.044 (ss_hot).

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
     - 8.54
     - 9.16 / 8.69
     - 28.4 / 26.5
     - 285 / 296
     - 274 / 273
     - 0.00
   * - ss_cold
     - 8.06
     - 8.56 / 8.30
     - 26.4 / 25.2
     - 417 / 417
     - 213 / 213
     - 0.00
   * - ss_hot
     - 8.84
     - 9.66 / 9.01
     - 29.8 / 27.5
     - 448 / 448
     - 228 / 228
     - 0.00
   * - ff_cold
     - 8.14
     - 8.68 / 8.35
     - 26.9 / 25.5
     - 205 / 211
     - 326 / 327
     - 0.00
   * - ff_hot
     - 9.28
     - 10.06 / 9.31
     - 31.1 / 28.6
     - 228 / 243
     - 362 / 377
     - 0.00

The sizer's predictions hold offset within 8 % (it predicts low at every corner), delay within 7 % and energy within 4 %, all inside the 30 % of the plan. The hand equations alone are further off. Without the grid's correction, the hand delay at ss_hot is 304 ps against 448 ps simulated (32 % low), the hand energy at ff_hot 342 fJ against 377 fJ (9 % low), and the plan's hand estimate of the latch factor, 1 / ((gm/ID) V_thn), is 0.15 to 0.25 against 0.49 to 0.63 simulated. These two misses of the hand form stand under ``zinlatch:predict``.

The point misses two rows on the schematic already. abs(mean) + 3 sigma reaches 31.1 mV at ff_hot on seeds 1 to 40, against 30 mV, and the energy is 377 fJ against 200 fJ. Extraction will add to both. The hand split of the energy at ff_hot is 78 fJ for the load, 94 fJ for the tail node and the input channels, 66 fJ for ``lp`` and ``ln``, 64 fJ for ``p`` and ``q``, 32 fJ for the enable and 9 fJ of inverter self-load (342 fJ, before the grid's scale of 1.06).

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
     - 9.16 / 8.69
     - 9.38 / 8.78
     - 296 / 268
     - 273 / 250
   * - ss_cold
     - +0.00 / 0.03
     - +0.81 / 1.00
     - 8.56 / 8.30
     - 9.43 / 8.71
     - 417 / 367
     - 213 / 189
   * - ss_hot
     - +0.00 / 0.03
     - +0.41 / 0.56
     - 9.66 / 9.01
     - 10.91 / 9.81
     - 448 / 397
     - 228 / 207
   * - ff_cold
     - +0.00 / 0.03
     - -3.00 / 3.25
     - 8.68 / 8.35
     - 8.80 / 8.43
     - 211 / 194
     - 327 / 303
   * - ff_hot
     - +0.00 / 0.03
     - -2.94 / 3.12
     - 10.06 / 9.31
     - 9.84 / 9.24
     - 243 / 225
     - 377 / 360

Without the switches the history misses the 1 mV goal at tt (-1.09 mV), ff_cold (-3.00 mV) and ff_hot (-2.94 mV) with nominal devices, and the worst sample reaches 3.25 mV. The sweep of section 3 was made at the grid's centre and at the ss corners only, and at this point and at the fast corners the cancellation does not hold. Dropping the switches saves 17 fJ at ff_hot and 51 ps at ss_hot, and does not lower sigma (10.91 against 9.66 mV at ss_hot on seeds 1 to 40).

Attempt 1 therefore keeps the ``p``/``q`` switches. It holds delay and history at the five corners, but its offset sigma is 9.3 to 10.1 mV at ff_hot against the 7.5 mV that a 40-sample check needs, and its energy is 377 fJ against 200 fJ (180 fJ with the allowance for extraction). ``zinlatch:feasibility`` stays open, counting attempt 1 of 3.

7 What limits the point
-----------------------

The NMOS latch pair is the larger part of the offset at every corner of the sizer's point: its one 3.41 um finger has 11.2 mV of pair sigma, referred by 0.49 to 0.63, against 5.8 mV of the input pair referred by 1.0. A wider latch lowers its own sigma but loads ``lp`` and ``ln`` and costs delay at ss_hot. A weaker tail lowers its factor but costs delay too. The area estimate binds as well, at the first cut's drawn area. The energy is set by the load, the channel charge of a 4.61 um input pair that is refilled in every precharge, and ``p``, ``q``, ``lp`` and ``ln``, which swing the full supply. The two-step tail of attempt 2, which lowers the latch factor without the delay, is the next step.

8 Runs
------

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
