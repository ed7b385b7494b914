First-cut sizing of strongarm_sa
================================

The first cut of ``strongarm_sa`` starts from the best point of the plan's review (input pair W=3 L=0.3, tail W=0.6, NMOS latch W=3, PMOS latch W=0.5, precharge W=0.6, output inverters P 0.8 and N 0.42, all L=0.15 unless given). That point misses the delay row once the layout's wiring is added, so the tail and the output inverter's PMOS were widened. No point of this circuit holds the offset and energy rows, which confirms the review's finding R3. Those two rows stay open until the circuit changes.

1 Sizes
-------

The first-cut sizes are held in ``sizes/strongarm_sa.first_cut.toml`` and are listed in the following table. Widths are the total of all fingers.

.. list-table::
   :header-rows: 1

   * - Role
     - Devices
     - Model
     - W (um)
     - L (um)
     - Fingers
   * - tail
     - Mtail
     - nfet_01v8
     - 1.0
     - 0.15
     - 1
   * - input
     - Minp, Minn
     - nfet_01v8
     - 3.0
     - 0.3
     - 4
   * - latch_n
     - Mnlp, Mnln
     - nfet_01v8
     - 3.0
     - 0.15
     - 2
   * - latch_p
     - Mplp, Mpln
     - pfet_01v8
     - 0.5
     - 0.15
     - 1
   * - precharge
     - Mpcp, Mpcq, Mpclp, Mpcln
     - pfet_01v8
     - 0.6
     - 0.15
     - 1
   * - inverter_p
     - Mbpp, Mbpn
     - pfet_01v8
     - 2.0
     - 0.15
     - 2
   * - inverter_n
     - Mbnp, Mbnn
     - nfet_01v8
     - 0.42
     - 0.15
     - 1

2 Delay
-------

At the review's point the 50 mV decision takes 592 ps at ss_cold on the schematic. The node voltages of that run show where the time goes. The enable reaches 50 % at 9.13 ns, ``p`` and ``q`` are down by a threshold within about 100 ps, and ``lp`` has fallen to 0.4 V by 9.40 ns. The output inverter then needs another 340 ps to bring ``outp`` through 0.81 V, because a 0.8 um PMOS at ss_cold slews the 20 fF load at about 2.4 V/ns (about 47 uA) in that run. The output inverter is therefore the largest share, and the integration the smallest.

A larger inverter PMOS shortens the output stage almost in proportion to its width, at the cost of gate load on ``lp`` and ``ln`` and more crowbar current while they fall. A wider tail shortens integration and regeneration, but it raises the input pair's overdrive and with it the offset (section 3). With the review's point, the extracted cell took 803 ps at ss_cold, and the wiring alone accounted for 253 ps of it. The first cut takes the inverter PMOS to 2.0 um in two fingers and the tail to 1.0 um. On the schematic this gives 326 ps at ss_cold and 344 ps at ss_hot, the worst corner (``signoff sim signoff/strongarm.toml decision offset --schematic`` on the first-cut sizes).

3 Offset
--------

The input offset was measured with 10 mV sources in series with one gate of each pair, at tt and without mismatch, on the review's point. The trip point moved by the factors listed below.

.. list-table::
   :header-rows: 1

   * - Pair
     - Trip-point shift per gate offset
   * - input (Minp)
     - 1.006
   * - NMOS latch (Mnlp)
     - 0.756
   * - PMOS latch (Mplp)
     - 0.006
   * - precharge of lp (Mpclp)
     - 0.025
   * - tail, inverters, other precharge switches
     - 0.013 or less

The PMOS latch has almost no effect, because ``lp`` and ``ln`` have separated before either PMOS device turns on. The NMOS latch is referred almost one to one. With 40 samples of the kit's mismatch at tt, the review's point gives a sigma of 14.8 mV. Doubling the input pair's area takes sigma to 11.4 mV (W=6) or 12.5 mV (L=0.6), while doubling the NMOS latch's area takes it only to 14.1 mV (W=6) or 15.1 mV (L=0.3). An earlier reading of these doublings took the input pair to dominate. The decomposition of the first cut by ``make referral`` (``data/decomposition_strongarm_sa.csv``, schematic with the wiring table, every finger its own device) does not bear that out. Each pair's factor times its own sigma of delta VT, with every finger drawn at its own width (per-finger fit of the device data page), gives the shares listed below. The input pair's four 0.75 um fingers give 9.8 mV of pair sigma, referred one to one, and the NMOS latch's two 1.5 um fingers give 14.4 mV, referred by 0.62 to 0.83. The two pairs therefore carry about half each, and the latch carries the larger share at the hot corners. The sum, 13.3 to 15.4 mV, is below the extracted 17.3 to 18.9 mV, so the threshold draw alone does not hold the whole offset of the extracted cut.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input factor
     - NMOS latch factor
     - Input share (mV)
     - NMOS latch share (mV)
     - Root sum of squares (mV)
   * - tt
     - 1.000
     - 0.713
     - 9.8
     - 10.3
     - 14.2
   * - ss_cold
     - 1.000
     - 0.622
     - 9.8
     - 9.0
     - 13.3
   * - ss_hot
     - 1.002
     - 0.744
     - 9.8
     - 10.7
     - 14.5
   * - ff_cold
     - 1.000
     - 0.666
     - 9.8
     - 9.6
     - 13.7
   * - ff_hot
     - 1.003
     - 0.825
     - 9.8
     - 11.9
     - 15.4

The PMOS latch and the precharge switches add less than 0.6 mV at any corner.

A random search of 48 points on the schematic (input W from 3 to 6 um at L 0.15 to 0.5, tail 0.42 to 1.5 um, NMOS latch 2 to 4 um, PMOS latch 0.42 to 1 um, precharge 0.42 to 0.6 um, inverter PMOS 1 to 1.6 um, 20 mismatch samples at tt each) found no sigma below 11.0 mV. The 30 mV row needs about 9.5 mV. Every point at or under 11.7 mV took more than 600 ps at ss_cold on the schematic or drew more than 300 fJ at ff_hot. The search script was a study outside the repository and is not kept. The sizer of a later issue replaces it.

The wider tail of the first cut raises sigma from 14.7 mV to 16.7 mV at tt on the schematic. The offset row fails with either, and the delay row holds only with the wider tail, so the first cut takes it. The figures of the first cut over 40 samples are listed below. The schematic column comes from ``signoff sim signoff/strongarm.toml decision offset --schematic``, the extracted column at tt, ss_cold and ff_hot from ``signoff run signoff/strongarm.toml``, and the extracted column at ss_hot and ff_cold from ``signoff sim signoff/strongarm.toml offset --corner ss_hot,ff_cold --samples 40``, all on the first-cut layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, schematic (mV)
     - Sigma, extracted (mV)
     - Mean, extracted (mV)
     - Worst of mean +- 3 sigma, extracted (mV)
   * - tt
     - 16.7
     - 17.9
     - 0.11
     - 53.8
   * - ss_cold
     - 15.8
     - 17.3
     - -0.04
     - -52.0
   * - ss_hot
     - not run
     - 18.2
     - 0.07
     - 54.6
   * - ff_cold
     - not run
     - 17.3
     - -0.01
     - 52.0
   * - ff_hot
     - 17.8
     - 18.9
     - 0.31
     - 57.0

The offset bench of the first landing decided once, from the DC operating point. The next bench decided in the third period, after two conditioning periods at +200 mV and again after two at -200 mV, on the same sample, and printed the mean of the two trip points (section 8 gives the present form, which conditions once). On the first cut, which keeps its ``p``/``q`` switches, this lowers sigma by 2.2 to 2.6 %, and the two benches agree sample by sample within about 0.5 mV rms. The extracted figures of both benches over the same 40 samples are listed below. The conditioned column at tt, ss_cold and ff_hot comes from ``signoff run signoff/strongarm.toml``, and at ss_hot and ff_cold from ``signoff sim signoff/strongarm.toml offset --corner ss_hot,ff_cold --samples 40``, both with the conditioned benches on the first-cut layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, DC start (mV)
     - Sigma, conditioned (mV)
     - Mean, conditioned (mV)
     - Worst of mean +- 3 sigma, DC start (mV)
     - Worst of mean +- 3 sigma, conditioned (mV)
   * - tt
     - 17.9
     - 17.4
     - 0.13
     - 53.8
     - 52.4
   * - ss_cold
     - 17.3
     - 17.0
     - -0.05
     - -52.0
     - -50.9
   * - ss_hot
     - 18.2
     - 17.7
     - 0.09
     - 54.6
     - 53.3
   * - ff_cold
     - 17.3
     - 16.9
     - 0.07
     - 52.0
     - 50.8
   * - ff_hot
     - 18.9
     - 18.4
     - 0.37
     - 57.0
     - 55.6

4 Energy
--------

The energy row counts the charge drawn by the supply pin over one period and by the enable pin over its rising half, times vdd. The hand figures of its two fixed parts are compared with the bench in ``tests/test_energy_hand.py`` at tt on the schematic, as listed below. The load's figure is the difference between runs with and without the 20 fF loads. The enable drives the tail gate and the four precharge gates, whose oxide capacitance follows from toxe = 4.148 nm (4.25 fF on the first-cut sizes).

.. list-table::
   :header-rows: 1

   * - Part
     - Hand (fJ)
     - Bench, first cut (fJ)
     - Bench, review's point (fJ)
   * - load, C vdd squared
     - 64.8
     - 65.8
     - 65.4
   * - enable, C_ox W L vdd squared
     - 13.8 (12.1 on the review's point)
     - 13.4
     - 11.6


On the review's point at ff_hot and a 5 mV input, the schematic draws 234 fJ. Without the output loads it draws 161 fJ (75 fJ less), and without the output inverters 130 fJ (the inverters' own share is 31 fJ). The core thus draws about 115 fJ and the enable 15 fJ, where the plan allows 40 fJ and 20 fJ. The nodes ``p`` and ``q`` both discharge fully in every decision, so the core's energy follows their capacitance, and the input pair's drains and the NMOS latch's sources set most of it. No size found in the search brought the schematic under 232 fJ, so the energy row needs the circuit change of the plan (a dynamic-bias tail, then integration capacitance).

5 Layout and extraction
-----------------------

The first cut was drawn by the version of ``layout/strongarm_sa.tcl`` at commit ad25c53, which drew its finger counts only, in 9.6 um by 9.6 um (92.16 um2), inside a P+ tap ring on li1 and metal 1. The script now draws the sizer's point (feasibility page, section 11). The input pair is a two-row cross-coupled quad, so that ``p`` and ``q`` are mirror images with one crossing between them. Two small metal plates, sized from extraction and from the simulated trip point, even out what the crossings leave unequal. The extracted wiring capacitance of the inner nets is listed below (``signoff run signoff/strongarm.toml``, first-cut layout, all capacitors on each net summed).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring C (fF)
     - Pair difference (fF)
   * - p, q
     - 2.758, 2.770
     - C(p) - C(q) = -0.0125
   * - lp, ln
     - 3.397, 3.404
     - C(lp) - C(ln) = -0.0073
   * - tail
     - 3.001
     -
   * - clk
     - 3.633
     -
   * - outp, outn
     - 1.095, 1.093
     -

The mean trip point of 40 samples is within 0.31 mV of zero at every corner, so the remaining imbalance costs far less than the 3 mV that the plan budgets for it. Note that equal totals are not zero offset. The trip point moves by up to about 0.15 mV per aF of unequal coupling to ``clk`` or to the far half, so the plates were sized on the trip point.

The wiring slows the cell and raises its energy. With the review's point and the first layout, the ss_cold delay grew from 592 ps to 803 ps, of which shorting the wiring resistors recovered 80 ps and removing the wiring capacitors another 173 ps. The second layout cut the wiring of ``p``, ``q``, ``lp``, ``ln`` and ``tail`` by 25 to 36 % and the lp-ln coupling from 1.35 fF to 0.80 fF. The extracted figures of the first cut are listed in the following table (``signoff run signoff/strongarm.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, 50 mV (ps)
     - Energy, worst input (fJ)
     - Enable share (fJ)
     - Losing output's peak, 5 mV (mV)
   * - tt
     - 300.5
     - 247.5
     - 26.8
     - 183
   * - ss_cold
     - 442.1
     - 183.4
     - 20.7
     - 5
   * - ss_hot
     - 455.6
     - 207.5
     - 21.7
     - 236
   * - ff_cold
     - 214.7
     - 298.4
     - 32.8
     - 204
   * - ff_hot
     - 239.0
     - 354.4
     - 34.0
     - 503

The decision bench now flips the input in each precharge, so the measured decision follows one of the opposite sign. On the first cut the figures of the table above move by at most 0.06 ps, 0.03 fJ and 0.4 mV (``signoff run signoff/strongarm.toml`` with the conditioned benches, against the run of the first landing), and the 5 mV decision is at most 1.2 ps later (ss_cold), because the ``p``/``q`` switches reset the core almost fully. The delay row holds at every corner, with 44 ps to spare at ss_hot. The energy row fails at every corner but ss_cold. The enable's share doubles after extraction (17.7 fJ on the schematic at ff_hot), because the clock trunks add 3.6 fF and couple to nodes that fall while the enable rises. The losing output rises to at most 503 mV (ff_hot, 5 mV input), a quarter of the supply, so only one output crosses 50 % in any run.

6 History
---------

A decision can leave its mark on the next one, through ``p`` and ``q`` where they have no switch of their own, or through a weak ``lp``/``ln`` precharge. The offset bench therefore prints ``history_mv``, half the trip point after a +200 mV period less the trip point after a -200 mV period, and the goal ``history`` holds it within 1 mV at every corner with nominal devices. The figures of the first cut are listed below, extracted. They come from ``signoff run signoff/strongarm.toml`` with the conditioned benches, and the samples at ss_hot and ff_cold from the ``signoff sim`` run of section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - History, nominal devices (mV)
     - History, 40 samples, least and greatest (mV)
   * - tt
     - 0.00
     - -0.06 to 0.03
   * - ss_cold
     - 0.00
     - -0.06 to 0.00
   * - ss_hot
     - -0.03
     - -0.03 to 0.03
   * - ff_cold
     - 0.00
     - -0.06 to 0.06
   * - ff_hot
     - 0.00
     - -0.03 to 0.03

The spread is within the bisection's resolution of 0.06 mV. The bench does see a real memory. With the ``p``/``q`` switches removed and the ``lp``/``ln`` precharge narrowed to 0.42 um (``tests/cases/strongarm_sa_weak_reset.spice``, schematic, nominal devices), the first cut gives 6.22 mV at ss_cold in ``tests/test_offset_search.py``, which holds that case to a miss of the goal. The same deck, run through the tests' deck runner outside CI, gives 0.84 mV at tt, 4.09 mV at ss_hot and -2.97 mV at ff_hot, so a check at tt alone would pass it. These figures come from the deck runner with the startup file of signoff's runs (``ngbehavior=hsa`` and one thread). Without it the runner gave 6.53 mV at ss_cold and 4.41 mV at ss_hot.

Note that ``history_mv`` reads the memory of the last decision only where the two conditioning inputs give opposite decisions, that is, where the trip point lies within 200 mV of zero. Such a sample fails the offset row anyway.

7 Open rows
-----------

The offset and energy rows stay in ``signoff/pending`` with the figures above. Both need the circuit change of the plan, and the sizer of a later issue must also count the wiring: about 3 fF on each of ``p``, ``q``, ``lp`` and ``ln``, and 3.6 fF on the enable.

8 Cost of the offset bench
--------------------------

The offset bench of section 3 ran 26 transients of 10.3 ns a sample. Each search stepped to +64 mV and -64 mV and then halved a 128 mV bracket eleven times, so every sample within 64 mV of zero took 2 bracket steps and 11 halvings a search. Every one of the 120 samples at tt, ss_cold and ff_hot in the runs below took exactly 26. The second search repeated the whole first search, although the two trip points of the first cut differ by 0.12 mV or less (section 6).

The bench now fits each search to the sample. The first search decides at 0 V and then 12.8 mV to the side of the trip point, about 1.4 times the sigma that the sizer predicts at its point. It doubles that step until the decision flips, up to 1.6 V. The second search does the same from the first trip point with a step of 0.4 mV. Both halve the bracket until it is 0.1 mV wide and take its middle, so the resolution of 0.1 mV is kept and each trip point lies within 0.05 mV of the decision's flip. A sample inside the first bracket takes 9 transients for the first search and 4 for the second. Each trial also conditions for one period in place of two, and the decision is still read 50 ps before the end of its evaluation, at 6.25 ns.

8.1 One conditioning period against two
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Both forms were run on the same extracted decks at a resolution of 0.01 mV, with ``python3 -m zinlatch.offset_study conditioning`` on the run folders of ``signoff sim signoff/strongarm.toml offset``. The largest differences of either trip point are listed below.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Largest difference (mV)
     - Over 0.05 mV
   * - nominal devices, five corners
     - 5
     - 0.000
     - 0
   * - samples at tt
     - 40
     - 0.000
     - 0
   * - samples at ss_cold
     - 40
     - 0.000
     - 0
   * - samples at ff_hot
     - 40
     - 0.000
     - 0

With the ``p``/``q`` switches, the precharge returns every node to the same level after one evaluation, so no trip point moved at all. The case without those switches and with a weak ``lp``/``ln`` reset (``tests/cases/strongarm_sa_weak_reset.spice``, schematic, nominal devices, ss_cold) keeps 6.2 mV of history, and there too both forms give trip points of 6.197 mV and -6.194 mV, in ``tests/test_offset_search.py``. The bench therefore conditions once. The referral grid's start level of ``p`` and ``q`` is still read after two periods, as in the committed grid.

8.2 Old against new trip points
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The committed bench of commit d15a458 and the present one were run on the same 40 samples of the extracted first cut at each corner, with ``signoff sim build/study/old.toml offset --corner C --samples 40`` (a copy of ``signoff/strongarm.toml`` naming the earlier deck) and ``signoff sim signoff/strongarm.toml offset --corner C --samples 40``. ``python3 -m zinlatch.offset_study compare --samples`` gives the agreement listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference, first trip point (mV)
     - Largest difference, second trip point (mV)
     - Largest difference, history (mV)
     - Correlation
     - Sigma, old (mV)
     - Sigma, new (mV)
   * - tt
     - 0.069
     - 0.069
     - 0.056
     - 0.999998
     - 17.42
     - 17.42
   * - ss_cold
     - 0.069
     - 0.056
     - 0.056
     - 0.999998
     - 16.96
     - 16.96
   * - ff_hot
     - 0.069
     - 0.056
     - 0.056
     - 0.999998
     - 18.41
     - 18.41

Every sample agrees within 0.1 mV. The largest difference, 0.069 mV, is within the sum of both benches' half brackets (0.031 mV and 0.05 mV). The row's figures moved by 0.015 mV or less, to 52.37 mV at tt, -50.92 mV at ss_cold and 55.59 mV at ff_hot.

8.3 Cost per sample
^^^^^^^^^^^^^^^^^^^

The cost of one run is listed below. Transients are counted in each run's log. CPU seconds are the user and system time of the whole ``signoff sim`` run on eight cores, divided by its 41 runs (the nominal run and 40 samples). The old run at ss_cold shared the cores with the unit tests for part of its time, which inflates its figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transients, old
     - Transients, new (mean and most)
     - CPU s a run, old
     - CPU s a run, new
   * - tt
     - 26
     - 13.7, 16
     - 14.7
     - 5.2
   * - ss_cold
     - 26
     - 13.6, 16
     - 16.9
     - 5.9
   * - ff_hot
     - 26
     - 13.8, 18
     - 15.1
     - 5.7

A second measurement, the CPU time of each ngspice process in the conditioning study of section 8.1, gives 5.9 s at tt and ss_cold and 6.3 s at ff_hot for the present form, with all eight cores busy. The whole offset bench of ``signoff sim signoff/strongarm.toml offset``, 125 runs over the three Monte Carlo corners and the five nominal ones, took 11.7 CPU minutes.
