Benches
=======

Two ngspice decks judge the specification's rows: ``benches/tran.sp`` measures one locked operating point, and ``benches/lock.sp`` walks the injection band. Both instantiate ``ilro`` by name, feed it from ``{vdd}``, and print their figures as ``name = value``. Signoff runs them at every corner and point that a row names, first on the schematic (the ``ROW/schematic`` items) and, once the ILRO is laid out, on the extracted netlist. ``chaqir.benches`` runs the same decks outside signoff for the tests and for the scripts under ``studies/``. Every figure that the benches print is listed under Printed figures below.

Testbench
---------

``benches/testbench.inc`` places the ILRO between its sources and loads, and both decks include it.

.. list-table::
   :header-rows: 1

   * - node
     - source or load
   * - VDDA
     - ``{vdd}``, or with ``ripple`` set a 100 MHz square of ``ripple`` peak to peak about it, 100 ps edges, high from 0 to 5 ns of each period
   * - IBIAS
     - 50 uA from VDDA, so the VDDA source carries IBIAS as well
   * - INJ_A, INJ_B
     - CML pulses from VDDA - 0.5 V to VDDA, 30 ps edges, each high for ``duty`` / 2 of an output period and half a period apart, so that their OR has a duty of ``duty`` at ``finj``; each sits at its mean level in the operating point and reaches its pulse within the first edge
   * - INJ_AB, INJ_BB
     - the complements of INJ_A and INJ_B
   * - BAND[2:0]
     - set by the control script, a bit at VDDA being a band capacitor off
   * - TRIM[2:0]
     - code 4, the code that the rows run at
   * - IP, IN, QP, QN
     - 10 fF to ground each
   * - (reference)
     - one stage load (``build/spice/load_ref.spice``, from the record) held at 0.3 V, through which the bench reads the rppd resistance at its corner

Every transient starts with IP at 1.2 V and IN at 1.0 V and prints at a 10 ps step, which also bounds ngspice's internal step. ngspice solves with KLU (``option klu``), which signoff puts into every run's ``.spiceinit`` from ``[spice] init`` and ``chaqir.benches`` into its own.

The injection inputs start at their mean level because the operating point charges each coupling capacitor to its input's level at time zero. Started at the low or high level instead, the injection gates took several of the coupling network's 2 to 2.6 ns time constants to reach their bias, and after 6 ns of settling the quadrature still lay up to 0.19 deg from its settled value (ss_hot, 60% input duty), with the supply current 0.35% high. From the mean level every figure settles within 6 ns (see Settling below).

Calibration
-----------

Each run first chooses a band code with the injection inputs held at their mean level (``drive`` = 0). The three band bits are set by successive approximation, each step a free-running transient of 5 ns whose frequency is read from the rising crossings of IP - IN over its last 2.5 ns. A step with fewer than three rising crossings there is unmeasured, which holds for every ring above 1.2 GHz. The search keeps a bit when the code's lock window centre, its frequency times 1 + ``centre``, lies at or below half the injection frequency. The chosen code is the code so found or the next measured code above it, whichever centre lies nearer the target in ratio. Code 0 is never tried by the search, so a fourth step measures it when the search ends there. When no code is measured, the tran bench prints ``unlocked = 1`` and the lock bench counts every point unlocked without running it.

``centre`` is 0.025. The lock bench's edge mode (``edges`` = 1) finds both lock edges of the code that it chooses at the middle of the band. It first runs that code injected at its free-running frequency and at a fifth below and above it. An edge is bisected in six steps between the free-running frequency and the end a fifth away, and printed, only where the first locks and the second does not. Otherwise the edge is not printed and its reader fails, because a window wider than the bracket, or one that misses the free-running frequency, has no edge inside it:

.. list-table::
   :header-rows: 1

   * - corner
     - code, free-running
     - low edge
     - high edge
     - centre
   * - tt
     - 2, 2.125 GHz
     - -8.67%
     - +14.98%
     - +3.16%
   * - ss_hot
     - 3, 2.102 GHz
     - -7.71%
     - +11.75%
     - +2.02%
   * - ff_cold
     - 2, 2.249 GHz
     - -8.98%
     - +16.96%
     - +3.99%

These come from one run of ``lock.sp`` with ``edges`` = 1 at each corner through ``chaqir.benches.run`` on the record before the mend of the injection, in the run of ``make checks`` on commit 08ed681. The committed record's edges, from the run on commit 37eedd3, are on the Model validation page. The free-running frequencies of the three codes, read over the last 2.5 ns of 5 ns steps, lie within 0.05% of those that the steps of 8 ns read on commit c91e47b (2.125, 2.102 and 2.249 GHz against 2.125, 2.103 and 2.249 GHz). At each corner the free-running point locked and both ends a fifth away did not. Each edge is the last locked point, known to 0.31%. The model's windows for the same codes are compared on the Model validation page.

The band code is chosen at the temperature and supply at which the ILRO runs, and chosen again when the temperature moves. A code chosen at one end of the temperature range fails to lock at the other end at some injection frequencies.

tran
----

After calibration one transient runs for 26 ns, or 36 ns under ripple, and the window is its last 20 ns, which is two ripple periods. A Monte Carlo sample runs no calibration and reads a 10 ns window after the same 6 ns, because mismatch moves a sample's free-running frequency by about 1% while the code's lock window is 18 to 30% wide. It runs on the band code that the calibration chooses for the nominal netlist at its own corner at the quadrature_mc row's point (4.5 GHz, 50% input duty, no ripple). ``chaqir build`` runs ``benches/band_code.sp`` at every corner of the specification's limits file and writes each corner's code into ``build/spice/monte_carlo.inc``, with the values by which a run knows that corner: its temperature and supply, and the kit's ``sg13g2_lv_nmos_ctl``, ``sg13g2_lv_pmos_ctl``, ``rsh_rppd`` and ``cap_carea``, which ``benches/corner.inc`` reads as the run's own. The bench knows a sample by the kit's mismatch sections that signoff gives it, not by its point. Only those sections give a device a threshold offset, so the bench holds one idle ``sg13_lv_nmos``, reads its ``delvto`` and prints ``mismatch_sample`` = 1 when it is not zero. A nominal run at the sample's point calibrates as every other run does. A sample at a corner or a point for which the build wrote no code stops with an ngspice error that gives the run's temperature, supply and corner parameters, or its point, because tt's code leaves the slower ring at ss, 125 C unlocked. The run is locked when the rising crossings of IP - IN in the window number 20 ns times ``finj`` / 2, give or take one, and when their spread about the injection's grid of output periods stays within 0.025 of a period. One crossing either way is allowed because phase wander within that spread can move a crossing across either end of the window. Every run prints ``unlocked``.

Every set of crossings (``benches/crossings.inc``) is searched from two print steps before its span and cut to the span afterwards. ngspice's ``meas ... when ... from=`` misses a crossing that lies between ``from`` and the next time point, so a locked sine whose first crossing fell 2 ps into the window counted 44 crossings of 45 and read unlocked. Two print steps are at least one internal step, which the print step bounds. In the run of ``.ci/run`` on a clean clone of commit c91e47b a locked run spread by at most 0.0015 of a period on the schematic (a point of the lock bench), and by up to 0.0098 under the supply ripple (ss_hot, 5.0 GHz). A free-running ring within about 0.1% of half the injection frequency drifts by only a few hundredths of a period over the window, so a bound of 0.05 read such a ring locked (DR-24), and 0.025 leaves 2.5 times the ripple's spread.

The deviation and the duty come from four sets of crossings, the rising and the falling ones of each output, over whole output cycles. Each set must be regular in the same sense as the lock test: it numbers the periods of its span give or take one and spreads by at most 0.025 of a period about its own grid. Otherwise the deck prints no deviation (``irregular_sets`` counts the sets that failed) or no duty (``duty_irregular``), so the rows fail for want of a figure. The lock test reads IP - IN alone, and without this a flat QP - QN read 1.80 deg and one at twice the frequency 46.8 deg.

Under ripple the deviation is taken over the whole output cycles within each 5 ns supply level, less the 100 ps edge that opens it, and the level of greatest magnitude is printed. An average over whole ripple periods would cancel a deviation that changes sign with the supply. On an unlocked run the quadrature, duty and FFT figures are not printed, and the bench's ``may_fail`` lists them, so every row on that point fails for want of a figure while the lock rows read theirs. ``may_fail`` also lists ``crossing_time``, the measure that each crossing loop repeats until it finds no more crossings.

Parameters: ``finj`` (4.5 GHz), ``duty`` (0.5), ``ripple`` (0), ``code`` (-1 calibrates, 0 to 7 sets the code), ``inject`` (1, and 0 holds the inputs at their mean level throughout), ``centre``, ``print_step`` (10 ps), ``settle`` (6 ns) and ``window`` (20 ns).

lock
----

The lock bench measures the frequency of every code from the one chosen at 4.0 GHz injection up to the first whose centre lies above the 5.0 GHz target. It then runs the code chosen at each end of the band and, at every injection frequency at which the chosen code changes, the code chosen 0.2% below it and the code chosen 0.2% above it. These are the ``points``, and a point counts as unlocked when its chosen code does not lock. Each point is one run of 26 ns read over its last 20 ns, as in the tran bench. With ``neighbours`` = 1 the other code of each change-over then runs at the same two frequencies, and its failures are counted apart as ``neighbour_unlocked``, which no row judges. ``quad_err_deg`` is the greatest deviation over the chosen codes' points. It is printed only when every point ran and locked with regular crossings, so the quadrature_band row is never read from part of the band.

A lock row's limit of 0 is decided by its first unlocked point, so the bench stops there unless ``every`` is 1, which ``signoff sim`` can ask for to count every point. Parameters: ``duty`` (0.5), ``inject``, ``centre``, ``print_step``, ``finj_low`` and ``finj_high`` (4.0 and 5.0 GHz), ``every`` (0), ``neighbours`` (0), ``edges`` (0), ``settle`` (6 ns) and ``window`` (20 ns).

Printed figures
---------------

Each bench prints its figures as ``name = value``, and a row of the specification reads one of them as ``BENCH.name``. ``benches/fft.py`` runs after every tran run and prints its figures into the same log.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - meaning
   * - ``band_code``
     - tran, band_code
     - the band code of the run, from the calibration, from ``code`` or the one written for a Monte Carlo sample's corner, and -1 when no code is measured
   * - ``calibration_steps``
     - tran, lock, band_code
     - free-running steps that the calibration ran
   * - ``injection_ghz``
     - tran
     - ``finj`` in GHz
   * - ``mismatch_sample``
     - tran
     - 1 for a Monte Carlo sample, which runs on the code written for its corner, else 0
   * - ``corner_temp``, ``corner_vdd``, ``corner_nmos``, ``corner_pmos``, ``corner_rppd``, ``corner_cmim``
     - band_code
     - the corner's temperature, supply, ``sg13g2_lv_nmos_ctl``, ``sg13g2_lv_pmos_ctl``, ``rsh_rppd`` and ``cap_carea``, which ``chaqir build`` writes beside the corner's code
   * - ``unlocked``
     - tran
     - 0 or 1
   * - ``out_ghz``
     - tran, lock
     - frequency of IP - IN from its rising crossings in the window, at each point on the lock bench
   * - ``lock_spread``
     - tran, lock
     - spread of those crossings about the injection's grid, in output periods
   * - ``idd_ma``
     - tran
     - mean VDDA current over the window, IBIAS included
   * - ``cs_min_v``
     - tran
     - lowest CS1 or CS3 voltage in the window
   * - ``tail_diff_ua``
     - tran
     - S3 minus S1 mean tail current, from the mean drop across each pair's two loads divided by the reference load's resistance
   * - ``interval_start``, ``interval_stop``, ``interval_irregular``, ``interval_dev_deg``
     - tran
     - each interval of whole output cycles that the deviation is taken over, its irregular sets of crossings, and its deviation
   * - ``irregular_sets``
     - tran
     - irregular sets of crossings over all intervals, and no deviation is printed unless it is 0
   * - ``quad_dev_deg``
     - tran
     - deviation from 90 deg of QP - QN behind IP - IN, Q late positive, from the mean phase of the rising and the falling zero crossings, in the interval of greatest magnitude
   * - ``quad_err_deg``
     - tran, lock
     - its magnitude, on the lock bench the greatest over the chosen codes' points
   * - ``duty_irregular``
     - tran
     - irregular sets of crossings over the whole window, and no duty is printed unless it is 0
   * - ``out_duty_pct``
     - tran
     - duty of IP - IN, then of QP - QN, over the whole output cycles of the window
   * - ``quad_fft_deg``
     - tran (``fft.py``)
     - the same deviation from the phase of the outputs' fundamentals over the same intervals, the greatest in size
   * - ``quad_fund_err_deg``
     - tran (``fft.py``)
     - its magnitude
   * - ``quad_diff_deg``
     - tran (``fft.py``)
     - greatest difference between the two deviations in any interval
   * - ``amp_diff_pct``
     - tran (``fft.py``)
     - amplitude difference of the fundamentals, I less Q, in percent of their mean, the greatest in size
   * - ``amp_balance_pct``
     - tran (``fft.py``)
     - its magnitude
   * - ``irr_db``
     - tran (``fft.py``)
     - least image rejection of a linear mixer driven by the two fundamentals
   * - ``band_index``, ``band_ghz``
     - lock
     - each measured band code and its free-running frequency
   * - ``points``
     - lock
     - points of the chosen codes in the sweep
   * - ``points_run``
     - lock
     - those run before the sweep stopped
   * - ``unlocked_points``
     - lock
     - chosen codes' points that did not lock
   * - ``neighbour_unlocked``
     - lock
     - other codes' points that did not lock, with ``neighbours`` = 1
   * - ``unmeasured``
     - lock
     - locked points whose crossings were irregular
   * - ``point_ghz``, ``point_band``, ``point_unlocked``, ``point_irregular``, ``point_dev_deg``
     - lock
     - each point's injection frequency, band code, lock, irregular sets of crossings and deviation
   * - ``edges_code``, ``bracket_side``, ``free_unlocked``, ``outer_unlocked``
     - lock
     - with ``edges`` = 1, the code whose edges are found, and on each side (-1 or +1) 1 where the free-running point or the end a fifth away did not lock
   * - ``window_low_pct``, ``window_high_pct``, ``window_centre_pct``
     - lock
     - with ``edges`` = 1, the lock edges and their centre in percent of the free-running frequency

Figures on the schematic
------------------------

``studies/bench_table.py`` wrote the table from ``spec/values.csv`` of the run of ``.ci/run`` on a clean clone of commit 2609481 on 2 cores, whose figures equal those of the run of commit cee8a60 one for one.

.. csv-table:: Figures on the schematic, in the order of each row's points
   :file: tables/bench_table.csv
   :header-rows: 1

Each cell lists the row's figure at the row's points in the order of the points column. The quadrature_mc row gives mean minus and plus three sigma of its 40 samples at tt. The rows under the spec's own are the project's stretch rows with their goals (DR-21, DR-28): ``quad_agreement`` at most 0.2 deg, ``quadrature_fundamental`` at most 2 deg, ``amplitude_balance`` at most 3%, ``image_rejection`` at least 30 dB, ``cs_headroom`` at least 0.31 V, the greatest saturation voltage of an injection unit while on over the corners (0.26, 0.31 and 0.24 V at tt, ss_hot and ff_cold, read from PSP's ``vdss`` in a probe run of ``tran.sp`` at 4.5 GHz and 60% duty on the record before this one, whose commit was not recorded and which was not run again), and ``tail_balance`` within 30 uA, about 0.8 deg at the 1.4 deg per 50 uA of DR-2.

Figures before and after the mend of the injection
--------------------------------------------------

The record changed with the mend of the injection's two sides (the Symmetry of I and Q page): a 71.4 fF coupling in place of 200 fF, units of 6 finger currents, solved shift resistors and a fixed Mc leg of 3 quarters. Each row's worst figure on the schematic in the run of ``.ci/run`` on a clean clone of commit c53eb1e, the record before, against the run on a clean clone of commit cee8a60, the committed record:

.. list-table::
   :header-rows: 1

   * - row
     - c53eb1e
     - cee8a60
   * - lock (unlocked points, tt, ss_hot, ff_cold)
     - 0 of 8, 6, 8
     - 0 of 6, 6, 8
   * - quadrature
     - 1.624 deg (tt, 45%, 5.0 GHz)
     - 1.248 deg (ff_cold, 55%, 4.0 GHz)
   * - quadrature_band
     - 0.713 deg (ff_cold)
     - 0.197 deg (ff_cold)
   * - quadrature_mc, mean - 3 sigma and mean + 3 sigma
     - -0.015 and +1.092 deg
     - -0.458 and +0.618 deg
   * - duty
     - 49.999% (ss_hot, 40%)
     - 49.999% (ff_cold, 40%)
   * - current
     - 2.4858 mA (ff_cold, 60%)
     - 2.4918 mA (ff_cold, 60%)
   * - ripple_lock
     - every run locked
     - every run locked
   * - ripple_quadrature
     - 0.471 deg (tt, 5.0 GHz)
     - 0.179 deg (ss_hot, 4.0 GHz)
   * - quad_agreement
     - 3.281 deg (ff_cold, 45%, 4.0 GHz)
     - 1.934 deg (same point)
   * - quadrature_fundamental
     - 2.389 deg (ff_cold, 45%, 4.0 GHz)
     - 0.893 deg (same point)
   * - amplitude_balance
     - 6.886% (ff_cold, 45%, 4.0 GHz)
     - 2.938% (ss_hot, 55%, 5.0 GHz)
   * - image_rejection
     - 27.90 dB (ff_cold, 45%, 4.0 GHz)
     - 36.64 dB (ss_hot, 55%, 5.0 GHz)
   * - cs_headroom
     - 0.3430 V (ss_hot, 40%)
     - 0.3216 V (ss_hot, 40%)
   * - tail_balance
     - -36.43 uA (ff_cold, 40%)
     - -21.03 uA (ss_hot, 40%)

The c53eb1e run had no fundamental rows, so their figures in that column are those of ``studies/symmetry.py`` on commit cee8a60 for the record before, at the same points and codes. The headroom fell by 21 mV at ss_hot, because the larger units carry their current at a higher overdrive, and it still meets its 0.31 V goal.

Figures before and after the shorter runs
-----------------------------------------

Commit a12635f shortened the runs (calibration steps of 5 ns, 6 ns of settling, Monte Carlo samples without a calibration of their own) and started the injection inputs at their mean level, and commit 08ed681 gave the samples their 10 ns window. Each row's worst figure in the CI run of commit 8095b9d, whose benches are those of commit c91e47b, against the CI run of commit 08ed681:

.. list-table::
   :header-rows: 1

   * - row
     - 8095b9d
     - 08ed681
   * - lock (unlocked points, tt, ss_hot, ff_cold)
     - 0 of 8, 6, 8
     - 0 of 8, 6, 8
   * - quadrature
     - 1.620 deg (tt, 45%, 5.0 GHz)
     - 1.624 deg (same point)
   * - quadrature_band
     - 0.738 deg (ff_cold)
     - 0.713 deg (ff_cold)
   * - quadrature_mc, mean - 3 sigma and mean + 3 sigma
     - -0.601 and +1.390 deg
     - -0.015 and +1.092 deg
   * - duty
     - 49.999% (ff_cold, 40%)
     - 49.999% (ss_hot, 40%)
   * - current
     - 2.4871 mA (ff_cold, 60%)
     - 2.4858 mA (same point)
   * - ripple_lock
     - every run locked
     - every run locked
   * - ripple_quadrature
     - 0.476 deg (tt, 5.0 GHz)
     - 0.471 deg (same point)
   * - quad_agreement
     - 3.314 deg (ff_cold, 45%, 4.0 GHz)
     - 3.281 deg (same point)
   * - cs_headroom
     - 0.3365 V (ss_hot, 40%)
     - 0.3430 V (same point)
   * - tail_balance
     - -40.18 uA (ff_cold, 40%)
     - -36.43 uA (same point)

Three figures moved by more than 0.1 deg or 0.1%. The Monte Carlo row moved because its samples no longer calibrate. In the earlier run 9 of the 40 samples chose code 3 at 4.5 GHz and read -0.14 deg on average there, while the 31 on code 2 read +0.55 deg with a sigma of 0.155 deg. On code 2 the same 9 samples read +0.23 to +0.94 deg, and the 31 others moved by -0.049 deg (sigma 0.005 deg) with the shorter run. The sigma of all 40 fell from 0.332 to 0.184 deg, because the new figure leaves out the spread that a die's own choice of code adds. The tail balance moved by +3.7 to +13.7 uA at every point, and ``cs_headroom`` by up to 6.5 mV, because the old runs started the injection gates away from their bias and the tail currents had not settled by 10 ns. From the mean level they settle within 6 ns (the settling check gives at most 0.13 uA between 6 and 26 ns of settling). One quadrature point moved by -0.102 deg (ss_hot, 55%, 5.0 GHz, from 0.814 to 0.711 deg), and the other quadrature figures by less than 0.1 deg.

Zero crossings against fundamentals
-----------------------------------

The two quadrature figures agree within 0.05 deg on a pair of outputs whose Q is a delayed copy of I (``tests/test_bench_measures.py``). On the ILRO they differed by up to 3.28 deg on the record before the mend (ff_cold, 45% input duty, 4.0 GHz, in the run of ``.ci/run`` on a clean clone of commit 08ed681), and they differ by up to 1.93 deg on the committed record at the same point (the run on commit cee8a60). IP - IN is no delayed copy of QP - QN, because S1's tail takes pulses of D/2 of the output period and S3's pulses of 1 - D/2, whose harmonics at four times the output frequency have the opposite sign. At 45% input duty IP - IN carries 9.2 to 11.4 mV of third harmonic at 4.0 GHz against 0.5 to 2.3 mV on QP - QN (``studies/symmetry.py`` on commit cee8a60). With pulses of one width on both tails the two figures agree within 0.06 deg, so the ``quad_agreement`` goal stays open in the pending list with its figure until the two outputs have the same shape. The fundamentals themselves meet their own goal, and the Release 3 image rejection bench will show which of the two figures predicts a mixer.

``benches/fft.py`` takes each output's fundamental over the deck's intervals by the trapezoid rule. The deviation is that of the two fundamentals' phases from 90 deg, Q late positive. The amplitude balance is the difference of the two amplitudes, I less Q, in percent of their mean. The image rejection is that of a linear mixer whose Q path has the ratio g of the two amplitudes and the phase error e, 10 log10((1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2)), capped at 200 dB for two outputs that match exactly. Each figure is the worst over the intervals, and an output whose fundamental is below 1% of its range has none, which fails the run. Its tests compare the amplitude and the image rejection with a hand calculation on a synthetic pair (6.897% and 28.26 dB for 0.3 V against 0.28 V at 2 deg) and pick the worst of two intervals in either order.

Settling
--------

``studies/settling_check.py`` runs the tran bench at every point of its rows at each corner twice, with 6 ns and with 26 ns of settling before the same window, 20 ns, and the Monte Carlo sample's point at tt on the built code with its 10 ns window. In its run on commit 08ed681, with the inputs starting at their mean level, no point's quadrature moved by more than 0.012 deg between the two (ss_hot, 4.5 GHz, 60% input duty) and the output duty by at most 0.003%. The supply current read 0.060 to 0.097% low after 6 ns at the rows' points and 0.149% low at the sample's point, and the tail balance, read from the same runs' logs, moved by at most 0.13 uA at the rows' points and 0.21 uA at the sample's. On the committed record, after the mend of the injection, the run on commit 37eedd3 found no point's quadrature moved by more than 0.007 deg (ss_hot, 5.0 GHz, 55% input duty), the output duty by at most 0.0015%, and the supply current 0.042 to 0.066% low after 6 ns at the rows' points and 0.110% low at the sample's point; that run did not read the tail balance. The same script, run before commit a12635f on its benches but with the pulses starting at their low or high level, found 7 of the 19 points more than 0.1 deg away after 6 ns, up to +0.19 deg (ss_hot, 4.5 GHz, 60%), and the supply current 0.17 to 0.35% high. That run took the sample's point with a 20 ns window.

Run time and print step
-----------------------

At tt on one thread, from the run of ``studies/step_check.py`` on commit a12635f, its six runs sharing four cores:

.. list-table::
   :header-rows: 1

   * - run
     - transients
     - 10 ps
     - 1 ps
   * - tran, 4.5 GHz, 50%
     - 3 calibration steps of 5 ns and one locked run of 26 ns
     - 40.1 s
     - 134.4 s
   * - tran, 5.0 GHz under ripple
     - 3 calibration steps of 5 ns and one locked run of 36 ns
     - 43.5 s
     - 160.6 s
   * - lock
     - 5 calibration steps of 5 ns and 8 points of 26 ns each
     - 136.7 s
     - 622.3 s

The same run compares every figure at the two steps. At 10 ps the quadrature moves by +0.018 deg (tran), +0.053 deg (ripple) and -0.005 deg (lock), the FFT figure by +0.004 deg (tran) and +0.011 deg (ripple), their difference by -0.014 deg, ``idd_ma`` by +2.3 uA, ``cs_min_v`` by -0.9 mV, ``tail_diff_ua`` by -0.24 uA and the output duty by at most 0.0002%, and no lock decision or band code changes. The runs shared their cores, so the times are longer than on an idle machine. The CI budget document gives each row's cost in CI.

Stage-Q fault
-------------

``tests/faults/stage_q_half_tail.patch`` draws the tail mirror legs of both of Stage-Q's pairs at half width, S3's one finger and S4's eleven, and gives S4 a copy of the stage cell so that S2 keeps its full tail. Its fault entry runs the quadrature row again on a patched copy. In the faults check of ``.ci/run`` on a clean clone of commit 2609481 it gave these deviations (deg, Q late positive) against the clean design's in the spec check of the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - 45%, 4.0 GHz
     - 45%, 5.0 GHz
     - 55%, 4.0 GHz
     - 55%, 5.0 GHz
   * - tt
     - -1.952 (clean -1.038)
     - -2.662 (-0.545)
     - -0.433 (+1.164)
     - -0.528 (+0.640)
   * - ss_hot
     - -1.497 (-0.766)
     - -1.399 (-0.522)
     - -0.433 (+0.963)
     - -1.219 (+0.586)
   * - ff_cold
     - -2.529 (-1.042)
     - -2.379 (-1.033)
     - +0.043 (+1.248)
     - -0.867 (+1.106)

The halved tails pull Q early by 0.7 to 2.1 deg at every point, and three points pass 2 deg, so the faults check catches the fault on the schematic. With S3's mirror leg alone at half, as the patch drew it before, the worst point read 1.324 deg (ff_cold, 55%, 4.0 GHz, 1.248 deg clean) in the run of ``tests/test_stage_q_fault.py`` on commit 3192404, because the injection into CS3 sets the phase of that half whatever its one mirror finger does. That narrower reading is kept as ``tests/faults/stage_q_s3_leg_half.patch``, run by ``make checks`` as a strict expected failure and listed in the pending list as ``miss:stage_q_s3_leg_half``.
