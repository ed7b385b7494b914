Bench conditions of strongarm_sa
================================

The testbenches in ``xschem/tb/`` hold circuits and measurements, and no operating condition. ``make benches`` writes the conditions of the spec file (``specs/strongarm.toml``, or another given as ``SPEC=FILE``) into one include, ``build/benches/conditions.spice``, with ``python3 -m zinlatch.conditions``, and every bench reads it through ``.include conditions.spice`` and ``.param`` names. The include names the command and the spec file that wrote it. It is rewritten when the spec file, its name, the limits file or the writer changes, and the benches are netlisted again after it. The decision bench's post-processing (``python3 -m zinlatch.benches decision``) takes its delay and energy levels from the same include. Outside the benches, the sizer's hand model takes the load and the smallest delay differential from the spec file, and the energy split (``make split``) runs at its smallest energy differential.

1 Conditions
------------

The include sets the parameters in the following table. The values are those of the committed spec file.

.. list-table::
   :header-rows: 1
   :widths: 18 34 30 18

   * - Parameter
     - Meaning
     - Spec key
     - Value
   * - ``cload``
     - Load on each of ``outp`` and ``outn``
     - ``load.output_ff``
     - 20f
   * - ``vcm_below``
     - Input common mode below vdd
     - ``input.common_below_vdd_mv``
     - 0.025
   * - ``t_period``
     - Enable period
     - ``enable.period_ns``
     - 4n
   * - ``t_high``
     - Enable high, 50 % to 50 %
     - ``enable.period_ns`` and ``enable.duty_pct``
     - 2n
   * - ``dec_level_N``
     - Differentials of the decision bench, each at both signs, largest first
     - ``input.delay_differentials_mv`` and ``input.energy_differentials_mv``
     - 0.05, -0.05, 0.005, -0.005
   * - ``delay_level_N``, ``energy_level_N``
     - Levels that the delay and the energy figures count
     - the same keys, each alone
     - 0.05, -0.05, and 0.05, -0.05, 0.005, -0.005

The enable driver (``enable.driver``, sky130_fd_sc_hd__clkbuf_4) is a kit cell placed in each bench's schematic, so no parameter can choose it. ``make benches`` checks each built deck against the spec file instead, and deletes a deck whose enable is driven by another cell, with a message that names the key.

The supply is not a condition of the include. Each bench holds ``.param vdd=1.8`` for a run by hand, and ``signoff`` and ``zinlatch.runs`` set the corner's supply after it.

2 Schedule
----------

The enable is a pulse source with 20 ps edges (``t_edge``) that drives the kit's sky130_fd_sc_hd__clkbuf_4, so the flat top of the source is ``t_high - t_edge``. An input changes in 50 ps (``t_step``) in the middle of a precharge, and the offset bench reads its decision 50 ps (``t_margin``) before the enable falls. The times that follow from the committed spec file are listed in the following table. Each is written in the include as an expression of the parameters above.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Event
     - Committed value
   * - ``t_dec_start``
     - First enable edge of the decision bench
     - 1 ns
   * - ``t_dec_flip``
     - Input flips, again one period later
     - 4 ns and 8 ns
   * - ``t_dec_stop``
     - End of the decision bench's run, after three periods
     - 13 ns
   * - ``t_off_start``
     - First enable edge of the offset bench
     - 0.3 ns
   * - ``t_off_switch``
     - Input moves from the conditioning level to the trial level
     - 3.3 ns
   * - ``t_off_edge``
     - Enable edge of the decision under trial
     - 4.3 ns
   * - ``t_off_stop``, ``t_off_read``
     - End of the trial's evaluation, and the read of its decision
     - 6.3 ns and 6.25 ns

``off_periods`` counts the conditioning periods of the offset bench (1). ``zinlatch.runs.offset_periods`` sets it to 2 for the start level of ``p`` and ``q`` and for the conditioning study, which moves the switch, the end and the read by one period.

The writer refuses a spec file whose timing the benches cannot honour, with a message that names ``enable.period_ns`` and ``enable.duty_pct``. The evaluation must be longer than 70 ps, the enable's edge and the read margin, and the precharge at least 100 ps, which holds the input step clear of both edges. It also refuses a differential of more than twice ``input.common_below_vdd_mv``, which would drive an input above vdd (section 3). A missing or garbled spec file stops ``make benches`` with a message that names the file and the key, and leaves no include behind.

3 Common mode of the decision bench
-----------------------------------

The bitlines are precharged to vdd, so the spec file puts a decision at a common mode of vdd - vdiff/2 at the enable edge. The decision bench holds every differential at ``vdd - vcm_below``. At 50 mV the two agree, but the 5 mV decisions of the energy row are run at vdd - 25 mV, not at vdd - 2.5 mV. This departure is kept as it was, because the sizer's energy term reads the 5 mV energies of the referral grid, which were made with it. It is written into the energy row's open item in ``signoff/pending`` (``strongarm:spec:energy``), with the figures of the extracted block at the spec file's common mode, and a listed miss of ``tests/test_bench_conditions.py``, which compares the decision deck's common mode at 50 mV and at 5 mV with the spec file's.

4 Checks
--------

``tests/test_conditions.py`` evaluates the include with ngspice and compares the times with those that the benches held when they were typed by hand, for one and for two conditioning periods and for another period and duty. It also fails when a bench under ``xschem/tb/`` holds the spec file's load, common mode, period or high time as a literal. ``tests/test_bench_conditions.py`` works on a copy of the project. A load of 30 fF in the spec file gives a decision deck with 30 fF on each output, and the tt delay on the schematic rises from 247.5 ps to 282.5 ps, by 35.0 ps, against a hand figure of 32.4 ps (10 fF times vdd/2 over the 278 uA that the output inverter's PMOS draws at tt with its gate at 0 V and its drain at vdd/2). A common mode of 50 mV below vdd gives 1.75 V at the offset bench's inputs. Missing and garbled spec files stop ``make benches``. The figures of this paragraph were printed by ``python3 -m pytest -s tests/test_bench_conditions.py``, run at commit 60a1084.

5 Sign-off before and after the include
---------------------------------------

The full ``make signoff`` was run on a fresh clone of commit 6b4b138, whose benches held their conditions typed by hand, and on the working tree of commit 9cf46bb, whose benches read the include. The figures of the two runs are compared in the following table. Each figure is the one of the run's ``spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Largest difference
   * - delay, ps
     - 324.886
     - 473.722
     - 493.364
     - 229.959
     - 259.830
     - 0.000 ps
   * - energy, fJ
     - 314.992
     - 214.035
     - 247.456
     - 353.286
     - 420.777
     - 0.0000 %
   * - offset row, mV
     -
     -
     -
     -
     - 37.995
     - 0.0000 mV over the 125 offset runs

Both runs ended ``SIGNOFF OPEN`` with the specification and the faults open. The offset row is given at its worst corner only; its 120 samples and five nominal runs gave the same trip point and history, to the fourth decimal in mV, in both runs. A second comparison ran ``signoff sim signoff/strongarm.toml decision`` and ``signoff sim signoff/strongarm.toml offset`` on fresh clones of commits 6b4b138 and 60a1084, side by side, and the two clones wrote the same ``spec/values.csv``, line for line, for each bench.
