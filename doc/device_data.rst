Device data of zinlatch
=======================

Every sizing step of zinlatch reads the same device data: gm/ID tables of the two 1.8 V devices, a mismatch fit of device pairs and a thermal-noise model. The tables and the fit are made by the project's own ngspice runs on the kit's models under ``$PDK_ROOT/sky130A``, and no coefficient is taken from the literature or from the kit's files. The spec file ``specs/strongarm.toml`` names the locked limits file, whose corners the tables follow, and holds the operating conditions of the block.

1 Spec file
-----------

``zinlatch.spec`` reads the spec file together with the limits file that it names. The operating conditions that it holds are listed in the following table. They are fixed, and none is moved to bring a row within its limit.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``supply.min_v``, ``supply.max_v``
     - 1.62, 1.98 V
     - Must equal the lowest and highest vdd over the corners of the limits file
   * - ``temperature.min_c``, ``temperature.max_c``
     - -40, 125 C
     - Must equal the lowest and highest temperature over the corners
   * - ``input.delay_differentials_mv``
     - 50 mV
     - Bitline differential of the delay row, at a common mode of vdd - vdiff/2
   * - ``input.energy_differentials_mv``
     - 50, 5 mV
     - Energy counts the worse of the two
   * - ``input.common_below_vdd_mv``
     - 25 mV
     - Common mode of every other row, below vdd
   * - ``enable.*``
     - 4 ns, 50 %, sky130_fd_sc_hd__clkbuf_4
     - Period, duty and driver of the enable
   * - ``load.output_ff``
     - 20 fF
     - On each output
   * - ``aggressor.*``
     - buf_1, buf_4, buf_16 into 200 fF, 5 ohm
     - Chain on the amplifier's local supply and ground, each local node 5 ohm from the ideal supply
   * - ``kickback.bitline_ff``
     - 100 fF
     - Floating bitline on each input

The reader refuses, with a message naming the file and the key, a missing or garbled spec or limits file, an unknown or missing key, a value of the wrong type or sign, a kit that differs from the limits file's, and a supply or temperature range that is wider or narrower than the corners. ``tests/test_spec.py`` holds a case just past each end of both ranges.

2 Device tables
---------------

2.1 Sweep
~~~~~~~~~

``make tables`` sweeps one sky130_fd_pr__nfet_01v8 and one sky130_fd_pr__pfet_01v8 at each length, loading ``libs.tech/combined/sky130.lib.spice`` once per corner, for every corner of the limits file. One corner is one ngspice process with one thread, and the corners run in parallel up to the cores available. Each device is drawn with the diffusion geometry of the kit's xschem symbol at one finger (``ad = as = 0.29 W``, ``nrd = nrs = 0.29 / W``), so it carries the junctions and series resistance of a drawn device. The sweep axes are listed in the following table. The pfet is swept with the same magnitudes and stored as magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Range
     - Step
     - Points
   * - VGS
     - 0 to 1.98 V
     - 20 mV
     - 100
   * - VDS
     - 0 to 1.98 V
     - 45 mV
     - 45
   * - VSB
     - 0 to 0.6 V
     - 0.1 V
     - 7
   * - L
     - 0.15, 0.18, 0.25, 0.3, 0.5, 1.0 um
     -
     - 6
   * - W
     - 1.0 um, one finger
     -
     - 1

Each corner is written to ``build/tables/CORNER.npz``. The stored quantities are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - Source
   * - ``id``
     - A
     - Drain terminal current, DC sweep
   * - ``gm``, ``gds``, ``gmb``
     - S
     - Real part of the drain terminal current in an AC run at 1 kHz with the gate, drain or body driven, so the device's own series resistance is included
   * - ``cgg``, ``cgs``, ``cgd``, ``cdd``
     - F
     - The model's charge capacitances plus the overlaps (``cgg + cgso + cgdo + cgbo``, ``-cgs + cgso``, ``-cgd + cgdo``, ``cdd + cgdo + capbd``)
   * - ``vth``
     - V
     - The model's threshold at the bias point
   * - ``sid``
     - A^2/Hz
     - Drain thermal noise density at 1 MHz, short-circuited terminals: the sum of the channel, the source and drain series resistances and the body network, flicker and gate shot noise left out

2.2 Lookup
~~~~~~~~~~

``zinlatch.tables.Table`` reads one corner. ``at`` gives a quantity at terminal biases, and ``lookup`` gives it at a gm/ID, with ``vgs_for`` and ``gm_id_range`` beside them. Between grid points the quantity is interpolated bilinearly in VDS and VSB and by a monotone cubic in VGS, each in its logarithm where the neighbouring values are positive. A gm/ID is found on the falling branch of each table length above its weak-inversion peak, walked down from the top of the sweep, because a short pfet shows a second, leakage-made rise towards VGS = 0. Across lengths the value is interpolated by a monotone cubic in log L, at fixed VGS for ``at`` and at fixed gm/ID for ``lookup``. Extensive quantities scale linearly with width, and ``vth`` does not. A length, bias, gm/ID or width outside the table is an error and never an extrapolation. ``tests/test_tables.py`` holds a case just past each bound.

2.3 Accuracy
~~~~~~~~~~~~

The table reproduces ngspice on its grid (within 1e-4 in ID and gm at four grid points, ``tests/test_tables.py``). Between lengths the error is set by the kit's binning, because the models change their parameters at 0.18, 0.25 and 0.5 um and the threshold bends inside each bin. The errors at lengths and gate biases off the grid, at the table's width of 1 um, are listed in the following table at VDS = 0.9 V and VSB = 0. The figures are from ``make tables-accuracy`` on the tables of ``make tables``, both run on the source of the commit that added this page. The last two columns give the largest error over the five corners, with its corner.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - VGS (V)
     - ID, tt
     - gm, tt
     - ID, worst
     - gm, worst
   * - nfet_01v8
     - 0.2
     - 0.61
     - -1.4 %
     - -1.6 %
     - -9.9 % (ff_cold)
     - -9.1 % (ff_cold)
   * - nfet_01v8
     - 0.2
     - 0.91
     - -1.9 %
     - -0.9 %
     - -3.8 % (ff_cold)
     - -1.8 % (ff_cold)
   * - nfet_01v8
     - 0.2
     - 1.31
     - -0.9 %
     - -0.5 %
     - -1.6 % (ff_cold)
     - -1.4 % (ff_hot)
   * - nfet_01v8
     - 0.4
     - 0.61
     - -11.7 %
     - -11.1 %
     - -16.2 % (ff_cold)
     - -15.0 % (ff_cold)
   * - nfet_01v8
     - 0.4
     - 0.91
     - -1.4 %
     - -0.6 %
     - -3.1 % (ss_cold)
     - -0.7 % (ff_cold)
   * - nfet_01v8
     - 0.4
     - 1.31
     - -0.6 %
     - +0.1 %
     - -0.8 % (ff_hot)
     - +0.4 % (ff_cold)
   * - nfet_01v8
     - 0.7
     - 0.61
     - -12.6 %
     - -10.0 %
     - -13.4 % (ss_cold)
     - -12.3 % (ss_cold)
   * - nfet_01v8
     - 0.7
     - 0.91
     - -2.3 %
     - -0.2 %
     - -4.3 % (ss_hot)
     - -0.8 % (ss_hot)
   * - nfet_01v8
     - 0.7
     - 1.31
     - 0.0 %
     - +1.4 %
     - -1.0 % (ss_hot)
     - +1.9 % (ff_cold)
   * - pfet_01v8
     - 0.2
     - 0.61
     - +21.3 %
     - +25.5 %
     - +74.4 % (ff_cold)
     - +79.6 % (ff_cold)
   * - pfet_01v8
     - 0.2
     - 0.91
     - +13.3 %
     - +7.5 %
     - +68.1 % (ff_cold)
     - +46.6 % (ff_cold)
   * - pfet_01v8
     - 0.2
     - 1.31
     - +3.4 %
     - +1.7 %
     - +12.3 % (ff_cold)
     - +8.6 % (ff_cold)
   * - pfet_01v8
     - 0.4
     - 0.61
     - -1.5 %
     - -1.7 %
     - -3.2 % (ff_cold)
     - -3.9 % (ff_cold)
   * - pfet_01v8
     - 0.4
     - 0.91
     - +2.5 %
     - +2.7 %
     - +4.1 % (ff_cold)
     - +5.2 % (ff_cold)
   * - pfet_01v8
     - 0.4
     - 1.31
     - +0.8 %
     - +0.6 %
     - +1.4 % (ff_hot)
     - +1.1 % (ff_hot)
   * - pfet_01v8
     - 0.7
     - 0.61
     - +0.2 %
     - +1.3 %
     - +3.7 % (ff_cold)
     - +4.5 % (ff_cold)
   * - pfet_01v8
     - 0.7
     - 0.91
     - +2.5 %
     - +3.1 %
     - +3.3 % (ff_hot)
     - +3.1 % (tt)
   * - pfet_01v8
     - 0.7
     - 1.31
     - -0.3 %
     - -0.6 %
     - +1.1 % (ff_hot)
     - -1.2 % (ss_cold)

The nfet at L = 0.4 um and VGS = 0.91 V reproduces ID within 1.4 % and gm within 0.6 % at tt, which ``tests/test_tables.py`` holds within 2 % on a small table that the test builds. The same point of the pfet (2.5 % in ID) and the nfet near threshold (11.7 %) are listed misses of that test. A pfet length between 0.18 and 0.25 um must be simulated, not looked up.

Scaling with width leaves out the kit's width bins, which a table at one width cannot follow. The errors at other widths, at L = 0.5 um and VDS = 0.9 V, are listed in the following table from the same run.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - VGS (V)
     - ID, tt
     - gm, tt
     - ID, worst
     - gm, worst
   * - nfet_01v8
     - 0.42
     - 0.90
     - -6.2 %
     - -0.4 %
     - -14.9 % (ff_cold)
     - +6.5 % (ss_cold)
   * - nfet_01v8
     - 0.75
     - 0.90
     - -1.0 %
     - +0.6 %
     - -3.1 % (ff_cold)
     - +2.9 % (ss_cold)
   * - nfet_01v8
     - 2
     - 0.90
     - -7.2 %
     - -5.4 %
     - -12.6 % (ss_cold)
     - -9.8 % (ss_cold)
   * - nfet_01v8
     - 4
     - 0.90
     - -13.7 %
     - -10.1 %
     - -21.4 % (ss_cold)
     - -16.6 % (ss_cold)
   * - nfet_01v8
     - 0.42
     - 1.50
     - +2.4 %
     - +4.4 %
     - +11.4 % (ss_hot)
     - +16.6 % (ss_hot)
   * - nfet_01v8
     - 0.75
     - 1.50
     - +0.4 %
     - +0.5 %
     - +2.7 % (ss_cold)
     - +2.3 % (ss_cold)
   * - nfet_01v8
     - 2
     - 1.50
     - -4.3 %
     - -3.1 %
     - -7.9 % (ss_hot)
     - -6.1 % (ss_hot)
   * - nfet_01v8
     - 4
     - 1.50
     - -7.6 %
     - -4.7 %
     - -12.1 % (ss_hot)
     - -9.6 % (ss_hot)
   * - pfet_01v8
     - 0.42
     - 0.90
     - -51.2 %
     - -46.7 %
     - -65.7 % (ff_cold)
     - -65.8 % (ff_cold)
   * - pfet_01v8
     - 0.75
     - 0.90
     - -21.3 %
     - -19.5 %
     - -28.4 % (ff_cold)
     - -28.5 % (ff_cold)
   * - pfet_01v8
     - 2
     - 0.90
     - +81.6 %
     - +73.7 %
     - +123.1 % (ff_cold)
     - +121.8 % (ff_cold)
   * - pfet_01v8
     - 4
     - 0.90
     - +150.3 %
     - +137.3 %
     - +239.4 % (ff_cold)
     - +235.5 % (ff_cold)
   * - pfet_01v8
     - 0.42
     - 1.50
     - -16.8 %
     - -10.6 %
     - -20.8 % (ff_cold)
     - -14.5 % (ff_hot)
   * - pfet_01v8
     - 0.75
     - 1.50
     - -4.9 %
     - -2.2 %
     - -5.8 % (ff_cold)
     - -3.6 % (ff_hot)
   * - pfet_01v8
     - 2
     - 1.50
     - +8.8 %
     - +3.2 %
     - +12.5 % (ff_cold)
     - +5.3 % (ff_cold)
   * - pfet_01v8
     - 4
     - 1.50
     - +12.9 %
     - +3.7 %
     - +20.2 % (ff_cold)
     - +7.9 % (ff_cold)

The nfet scales within 22 % between 0.42 and 4 um. The pfet near its threshold does not scale at all (-66 % to +239 %), and even at 1.5 V it is 21 % off at 0.42 um. A lookup at a width other than 1 um therefore needs a correction or a simulation, which belongs to ``zinlatch:sizer``. ``tests/test_tables.py`` keeps an nfet at 3 um and a pfet at 2 um as listed misses of a 5 % test.

The other checks of the table are listed in the following table, each a test of ``tests/test_tables.py`` on its small tt table.

.. list-table::
   :header-rows: 1

   * - Check
     - Second figure
     - Held within
   * - gm/ID of 10 /V at L = 0.4 um, VDS = 0.9 V, both devices
     - Finite difference of the drain current, 1 mV either side, in two operating points
     - 5 %
   * - ``gm``, ``gds``, ``gmb``, ``cgg``, ``cgs``, ``cgd``, ``cdd`` of the nfet at L = 0.5 um, VGS = VDS = 0.9 V
     - AC run at 1 MHz with each terminal driven in turn
     - 5 %
   * - ``sid`` at the same point
     - A second deck that reads the device's thermal noise sources through a gain of 1000
     - 1 %, and gamma = sid / 4kT gm between 0.5 and 3

2.4 Build time
~~~~~~~~~~~~~~

``make tables`` took 6 min 28 s wall and 1,365 s user plus 156 s system CPU for the five corners on eight cores, 1.6 GB at most in memory. Each corner holds about 27 MB. The full build is not run in CI, because section 6 of the plan has no line for it. CI builds a small table of the tt corner (every length and the full VGS axis, VDS at 0, 0.45 and 0.9 V, VSB at 0) in each run of ``tests/test_tables.py``.

3 Mismatch fit
--------------

3.1 Method
~~~~~~~~~~

``make mismatch`` runs 200 pairs of each device at each of 16 W x L points with the kit's ``tt_mm`` section and writes ``data/mismatch_sky130.csv``. The points are every combination of W = 0.42, 0.75, 1.5 and 4 um with L = 0.15, 0.25, 0.5 and 1 um, so the corners of the range are fit points. Each device of a pair is a single finger. Every point is one ngspice process with one thread and its own fixed ``.option seed``, counted up from 1000 for the nfet and from 1100 for the pfet. Each device's threshold is read at a constant current of 100 nA x W/L at a drain bias of 0.1 V, from a gate sweep in 1 mV steps. Its beta is read as its current at 0.6 V above its own threshold, so that a pure threshold shift leaves no beta difference. The pair differences give sigma(delta VT) and sigma(delta beta)/beta.

3.2 Model
~~~~~~~~~

sigma(delta VT) of a pair of single fingers of W x L is fitted to

.. code-block:: text

   sigma(delta VT) = A / sqrt(WL) x (1 + B/W) x (1 + C/L) x (1 + D/(WL))

by least squares on relative error (Levenberg-Marquardt, started from the one-coefficient fit). B, C and D are the width, length and area terms. The fit and the data file are refused unless sigma is positive and its slopes in W and in L are negative at every node of a 65 x 65 grid over the fitted range, because the sizer's optimiser takes gradients of it. sigma(delta beta)/beta is fitted to A_beta / sqrt(WL) alone. A sum of variance terms in 1/(WL), 1/(W^2 L) and 1/(W L^2) was fitted to the same points and left the nfet 36 % off at 0.42 x 0.15 um, so the product form is used.

The coefficients are listed in the following table (``make mismatch`` on the working tree of 2026-12-24, each device from 3,200 pairs at 16 points).

.. list-table::
   :header-rows: 1

   * - Device
     - A (mV um)
     - B (um)
     - C (um)
     - D (um^2)
     - Residual, standard deviation (n - 4)
     - Worst point
     - A_beta (% um)
   * - nfet_01v8
     - 4.7359
     - +0.22855
     - +0.06515
     - +0.05269
     - 3.6 %
     - +8.5 % at 1.5 x 1 um
     - 0.141
   * - pfet_01v8
     - 8.1550
     - +0.02924
     - -0.00687
     - -0.00933
     - 3.2 %
     - +4.7 % at 4 x 0.15 um
     - 0.056

The nfet's terms raise sigma above A / sqrt(WL) by a factor of 1.14 at 4 x 1 um and 4.07 at 0.42 x 0.15 um. The pfet's terms lower its narrow and short corner by 13 % and move the rest of the range by less than 4 %.

3.3 Fit points
~~~~~~~~~~~~~~

The points, the fit and the residuals (measured over fit, less one) are listed in the following table, from the same run.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - sigma(delta VT) (mV)
     - Fit (mV)
     - Residual
     - sigma(delta beta)/beta (%)
     - Correlation with delta VT
   * - nfet_01v8
     - 0.42
     - 0.15
     - 77.66
     - 76.74
     - +1.2 %
     - 3.430
     - -0.999
   * - nfet_01v8
     - 0.42
     - 0.25
     - 42.65
     - 42.73
     - -0.2 %
     - 1.135
     - -0.998
   * - nfet_01v8
     - 0.42
     - 0.5
     - 22.48
     - 22.56
     - -0.4 %
     - 0.267
     - -0.997
   * - nfet_01v8
     - 0.42
     - 1
     - 13.07
     - 13.53
     - -3.4 %
     - 0.174
     - -0.999
   * - nfet_01v8
     - 0.75
     - 0.15
     - 37.75
     - 38.80
     - -2.7 %
     - 1.085
     - -0.999
   * - nfet_01v8
     - 0.75
     - 0.25
     - 22.97
     - 23.04
     - -0.3 %
     - 0.533
     - -0.999
   * - nfet_01v8
     - 0.75
     - 0.5
     - 13.15
     - 13.01
     - +1.1 %
     - 0.198
     - -0.999
   * - nfet_01v8
     - 0.75
     - 1
     - 8.41
     - 8.13
     - +3.4 %
     - 0.184
     - -1.000
   * - nfet_01v8
     - 1.5
     - 0.15
     - 21.21
     - 20.37
     - +4.2 %
     - 0.521
     - -1.000
   * - nfet_01v8
     - 1.5
     - 0.25
     - 12.83
     - 12.81
     - +0.1 %
     - 0.254
     - -1.000
   * - nfet_01v8
     - 1.5
     - 0.5
     - 7.47
     - 7.62
     - -2.1 %
     - 0.139
     - -1.000
   * - nfet_01v8
     - 1.5
     - 1
     - 5.33
     - 4.91
     - +8.5 %
     - 0.128
     - -1.000
   * - nfet_01v8
     - 4
     - 0.15
     - 9.99
     - 10.08
     - -1.0 %
     - 0.203
     - -1.000
   * - nfet_01v8
     - 4
     - 0.25
     - 6.58
     - 6.64
     - -1.0 %
     - 0.105
     - -0.999
   * - nfet_01v8
     - 4
     - 0.5
     - 4.11
     - 4.11
     - +0.0 %
     - 0.093
     - -1.000
   * - nfet_01v8
     - 4
     - 1
     - 2.58
     - 2.70
     - -4.7 %
     - 0.065
     - -1.000
   * - pfet_01v8
     - 0.42
     - 0.15
     - 28.26
     - 28.25
     - +0.0 %
     - 0.365
     - +0.949
   * - pfet_01v8
     - 0.42
     - 0.25
     - 24.97
     - 23.85
     - +4.7 %
     - 0.075
     - -0.348
   * - pfet_01v8
     - 0.42
     - 0.5
     - 17.47
     - 17.94
     - -2.6 %
     - 0.136
     - -0.995
   * - pfet_01v8
     - 0.42
     - 1
     - 13.43
     - 13.07
     - +2.8 %
     - 0.176
     - -1.000
   * - pfet_01v8
     - 0.75
     - 0.15
     - 21.80
     - 22.11
     - -1.4 %
     - 0.439
     - +0.990
   * - pfet_01v8
     - 0.75
     - 0.25
     - 17.68
     - 18.08
     - -2.2 %
     - 0.158
     - -0.993
   * - pfet_01v8
     - 0.75
     - 0.5
     - 13.21
     - 13.31
     - -0.7 %
     - 0.166
     - -0.999
   * - pfet_01v8
     - 0.75
     - 1
     - 9.47
     - 9.60
     - -1.3 %
     - 0.144
     - -1.000
   * - pfet_01v8
     - 1.5
     - 0.15
     - 15.81
     - 16.03
     - -1.4 %
     - 0.220
     - +0.991
   * - pfet_01v8
     - 1.5
     - 0.25
     - 12.48
     - 12.88
     - -3.1 %
     - 0.094
     - -0.995
   * - pfet_01v8
     - 1.5
     - 0.5
     - 9.65
     - 9.35
     - +3.2 %
     - 0.156
     - -1.000
   * - pfet_01v8
     - 1.5
     - 1
     - 6.48
     - 6.70
     - -3.3 %
     - 0.121
     - -1.000
   * - pfet_01v8
     - 4
     - 0.15
     - 10.43
     - 9.96
     - +4.7 %
     - 0.084
     - +0.991
   * - pfet_01v8
     - 4
     - 0.25
     - 7.81
     - 7.91
     - -1.3 %
     - 0.085
     - -0.999
   * - pfet_01v8
     - 4
     - 0.5
     - 5.69
     - 5.70
     - -0.2 %
     - 0.105
     - -1.000
   * - pfet_01v8
     - 4
     - 1
     - 4.25
     - 4.07
     - +4.5 %
     - 0.095
     - -1.000

No point lies more than 10 % from the fit, so the run prints none and the fit has no miss to list. A count of 200 pairs has a standard error of 5.0 % in sigma (1 / sqrt(2 x 199)), so 10 % is two standard errors of a point's own count. The residual spreads of 3.6 % and 3.2 % lie below that error, which means that the four terms follow part of the counts' scatter.

``tests/test_mismatch.py`` also holds the nfet points within 10 % of the kit's own size expression, which the fit does not use. The count at 1.5 x 1 um reads 11.4 % above that expression and is kept there as a listed miss.

The kit draws a threshold only, and the beta spread that the runs find follows from that draw through the model. Its correlation with delta VT is 0.95 to 1.00 in magnitude at 31 of the 32 points (0.35 for the pfet at 0.42 x 0.25 um). A_beta is therefore no independent term, and adding it to the threshold term would count the same draw twice.

3.4 Fingers
~~~~~~~~~~~

Extraction writes every finger of a device as its own device with its own draw, so a pair of devices of nf fingers of total width W has ``Fit.device_pair_sigma_mv(W, L, nf)`` = sigma(W/nf, L) / sqrt(nf). A finger narrower than 0.42 um or wider than 4 um and a length outside 0.15 to 1 um are refused with ``MismatchError``, within 1e-9 um of the limits. The split of one 3 x 0.3 um device is compared in the following table, from the fit of section 3.2.

.. list-table::
   :header-rows: 1

   * - Device
     - One 3 um finger (mV)
     - Two 1.5 um fingers (mV)
     - Four 0.75 um fingers (mV)
   * - nfet_01v8
     - 6.92
     - 7.82
     - 9.78
   * - pfet_01v8
     - 8.39
     - 8.39
     - 8.37

An area law gives the same sigma for every split. The nfet in four 0.75 um fingers matches 41 % worse than in one finger of the same area, while the pfet does not depend on the split.

3.5 Second count
~~~~~~~~~~~~~~~~

``python3 -m zinlatch.mismatch --check data/mismatch_sky130.csv`` counts 200 new pairs of each device at W = 0.75, L = 0.3 um (the first cut's input finger, not a fit point) on seeds 5000 and 5001, which no fit run uses. It fails if sigma(delta VT) lies outside the fit's 95 % prediction band. The band is t(n - 4) times the residual spread times sqrt(1 + 4/n), with n = 16 points, so the mean leverage of the fit stands in for that of the check point. The results are listed in the following table (``--check`` on the working tree of 2026-12-24, and the same figures from the run inside ``tests/test_mismatch.py``).

.. list-table::
   :header-rows: 1

   * - Device
     - New count (mV)
     - Fit (mV)
     - 95 % band (mV)
     - Result
   * - nfet_01v8
     - 19.55
     - 19.57
     - 17.85 to 21.29
     - inside
   * - pfet_01v8
     - 17.76
     - 16.73
     - 15.43 to 18.03
     - inside

The band runs 8.8 % (nfet) and 7.8 % (pfet) either side of the fit. That is narrower than 1.96 standard errors of the new count alone (9.8 %), so a correct fit fails the check about one time in ten. The pfet count lies 6.1 % above its fit.

3.6 Run time
~~~~~~~~~~~~

``make mismatch`` took 2 min 39 s wall and 596 s user plus 11 s system CPU for the 32 runs, limited to five cores of a machine that other jobs shared (``taskset -c 0-4``, working tree of 2026-12-24). The committed file is not rebuilt in CI. The second count took 49 s wall and 48 s of CPU.

4 Noise model
-------------

``zinlatch.noise`` holds the thermal-noise set of "Noise in Linear and Non-Linear Circuits and Systems" (Ulrich L. Rohde). Its functions are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
     - Section of the reference document
   * - ``resistor_voltage_density``, ``resistor_current_density``
     - 4kTR (V^2/Hz), 4kT/R (A^2/Hz)
     - "Noise in Linear Electronic Components", "Resistor"
   * - ``capacitor_variance``
     - kT/C (V^2)
     - "Thermal Noise of a Low pass RC circuit"
   * - ``available_power``, ``available_power_dbm``
     - kTB (W, dBm)
     - "Available Noise Power and Equivalent Noise Temperature"
   * - ``open_circuit_voltage``, ``matched_load_voltage``
     - sqrt(4kTRB), half of it into a matched load
     - "Noise in Linear Circuits, Cont'd."
   * - ``channel_current_density``, ``channel_voltage_density``
     - 4kT gamma gm, 4kT gamma / gm, gamma = 2/3
     - "Mixer Noise Model"
   * - ``noise_bandwidth``, ``single_pole_noise_bandwidth``
     - B_n = (1/G0) integral of G(f) df, pi/2 f3dB
     - "Noise in 2-Port", "Noise Bandwidth"

``tests/test_noise.py`` recomputes the document's figures, which are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Document
     - Module
   * - kTB in 1 Hz at 290 K
     - -174 dBm
     - -173.98 dBm
   * - 75 ohm, 10 MHz, 290 K, open circuit
     - 3.46 uV (from sqrt(4kTBR))
     - 3.466 uV
   * - Same, into a matched load
     - 1.73 uV
     - 1.733 uV
   * - Numerical integral of 4kTR / (1 + (omega R C)^2), 1 pF, 1 kohm and 1 Mohm, 300 K
     - kT/C, independent of R
     - 4.142e-9 V^2 for both, within 0.1 %
   * - Numerical noise bandwidth of one pole
     - pi/2 f3dB
     - 1.5707963 f3dB

The document calls the 1.73 uV figure the EMF, while the same paragraph defines the EMF as the open-circuit voltage and the terminated voltage as half of it. The module follows the definition, so the 3.46 uV figure is the EMF. The document's kT at 290 K of 4e-18 W is 4e-21 W (4e-18 mW), which is the figure that gives -174 dBm.

5 Open points
-------------

- Between table lengths the lookups follow the kit's length bins only as far as six lengths allow (section 2.3). A pfet between 0.18 and 0.25 um is not to be looked up.
- The table is drawn at one width, and scaling it misses the kit's width bins: the nfet by up to 22 % in ID between 0.42 and 4 um, the pfet near its threshold by -66 % to +239 % (section 2.3).
- ``gm``, ``gds``, ``gmb`` and ``sid`` are terminal figures that include the device's own series resistance. The model's thermal noise does not follow 4kT gds at VDS = 0 (0.76 to 0.89 of it in strong inversion at tt), so no identity of that kind is used as a check.
- Each mismatch fit point carries the 5.0 % standard error of a 200-pair count, half the 10 % that the fit is held to, and the second count's band is narrower than that error (section 3.5).
