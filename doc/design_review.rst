Design review findings
======================

The plan was read in two rounds before any design work, a second reading of the plan and the specification added DR-18, and a reading of the revised plan added DR-19 to DR-23. DR-24 came from a bench test that failed when the ring and lock equations changed the sizing. DR-25 to DR-29 are the plan review's findings on the CI budget after extraction, the hand-over views and the mixer. DR-30 came from the runs of the Symmetry of I and Q page. Each finding below is given with its failing case, the fix now in the plan, the test or run that covers it and its state. A finding whose test belongs to a later piece of work names that work by title. No finding is closed until its test runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR-1
     - A current-steering OR stacked under CS runs in triode (CS at 0.23 to 0.39 V) and steers only 0.40 of its current at ss_hot.
     - serious
     - The OR is embedded in the tails, every injection device hangs from CS to VSSA alone, and its gate is AC coupled onto a bias.
     - An ngspice operating point at ss_hot with every injection device saturated, ``tran.cs_min_v`` with a goal, and the lock row.
     - built in the netlist, and the search holds 50 mV of model margin at ss_hot and ff_cold (54.5 mV at ss_hot on the committed record); in the ngspice operating point at ss_hot every unit keeps more than 50 mV at its on level, while at the model's levels the complement units keep 29.2 mV, 25.3 mV under the model's margin against the 2 mV allowed (the run of ``tests/test_ilro_schematic.py`` on commit cee8a60), a strict expected failure listed in the pending list; on the record before the mend of DR-30 the model read 21.3 mV under the schematic instead. In the run of ``.ci/run`` on a clean clone of commit f5a9c11 the ``cs_headroom`` stretch row and its goal read 0.336 V at worst on the schematic (ss_hot, 40% input duty) against 0.31 V, and the lock row holds at every corner
   * - DR-2
     - TRIM code 4 adds 50 uA to Stage-I only, about 1.4 deg at 50% input duty.
     - serious
     - A fixed leg on CS3 takes up code 4's current, and binding rows run at code 4. Since DR-30 the fixed leg holds the quarter fingers that leave the model's tail balance nearest zero (3 on the committed record), so code 4 adds one quarter finger net.
     - Trim leg currents at codes 0, 4 and 7 from an operating point, and a tran run at 50% duty.
     - built: the operating point test holds codes 0 and 7 within 0.2 units (-2.962 and +3.912 against -3 and +4 in its run on commit cee8a60); code 4 reads +0.942 units against +1 within 0.02, because the two legs are no longer alike, a strict expected failure in the pending list; the quadrature row reads 1.248 deg at worst with TRIM at 4 in the run of ``.ci/run`` on a clean clone of commit cee8a60
   * - DR-3
     - Choosing the band nearest in frequency leaves 0.3% of margin just above a change-over.
     - serious
     - The code is chosen on the centre of its measured lock window, and the lock bench runs both neighbouring codes at every change-over.
     - The lock row and a test of the code choice with unequal windows in both orders.
     - built: ``benches/pick.inc`` chooses by the centre, ``tests/test_bench_measures.py`` tests it with the nearer centre on each side and where the nearer frequency would choose the other code, and the lock row on the schematic runs both codes 0.2% either side of every change-over, with no chosen point unlocked at any corner in the run of ``.ci/run`` on a clean clone of commit f5a9c11; the centre offset of 0.025 lies within the lock bench's edge runs on the record before this one, +1.44 to +3.15%; on the present record the edge runs read +3.32% at tt and +2.02% at ss_hot, and the model centres each window where the injection's mean current moves the ring (+3.1%, +2.3% and +6.3% on the top code with the wiring)
   * - DR-4
     - Three weights can't give equal steps, so a 1.7 span leaves a 9.5% step.
     - serious
     - The span is cut to about 1.45 and the weights minimise the largest step, with L of at least 2 um.
     - The weight search against a brute-force enumeration, and the lock row.
     - built and tested against brute force; with the narrowest contactable capacitor of 0.3 um the largest step is 9.2 to 10.0% with the wiring allowance and 11.6 to 12.7% without, not the plan's 6%, and the search holds both under the model's window less 3%; the lock row is met on the schematic at every corner in the run of ``.ci/run`` on a clean clone of commit f5a9c11
   * - DR-5
     - The current budget belongs to a sizing that can't reach the top band.
     - serious
     - Current is budgeted at the top band with every band bit off, with the stage gain held at ss_hot.
     - The current row and a tran run at the top band at ss_hot.
     - built in the search (2.57 mA by the model at the worst point, 20 fF of wiring a node); the current row reads 2.487 mA at worst on the schematic (ff_cold, 60% input duty) in the run of ``.ci/run`` on a clean clone of commit f5a9c11
   * - DR-6
     - An unlocked run voids itself, so the tap-open fault reads as a crash.
     - serious
     - Every run prints ``unlocked``, and the quadrature, duty and FFT measures are in ``may_fail``.
     - The injection-tap fault failing ``spec:lock`` on a figure, and a bench run with the injection off.
     - built: every run prints ``unlocked`` or ``unlocked_points``, and ``tests/test_benches.py`` runs both benches with the injection off at tt, where every point reads unlocked and no quadrature figure is printed; the tap fault entry comes with the ILRO layout
   * - DR-7
     - Three sigma of a magnitude reads about 40% low.
     - serious
     - The Monte Carlo row takes the signed ``tran.quad_dev_deg`` between -5 and 5 deg.
     - The quadrature_mc row, and a test of the sign convention on a waveform shifted both ways.
     - built: ``tests/test_bench_measures.py`` reads a known shift of +1.5 and -2.5 deg by both methods within 0.05 deg, and the quadrature_mc row reads -0.015 to 1.092 deg on the schematic at tt in the run of ``.ci/run`` on a clean clone of commit 08ed681, every sample on the code that tt calibrates
   * - DR-8
     - The intrinsic ``[cgg]`` is a quarter of the gate capacitance, so the model reads 40% fast.
     - serious
     - The tables carry ``[cgg]`` plus the overlaps ``[cgsol]`` and ``[cgdol]``.
     - A table test of gm/(2 pi Cgg) against ``[fug]``, and the 10-sizing proof.
     - fixed: the tables carry the total, the table test holds fT within 0.1% of ``[fug]`` at the plan's point, and ``chaqir prove`` runs in CI
   * - DR-9
     - An extracted transient of the block takes about 23 s for 40 ns, not 10 s.
     - serious
     - The budget is kept in simulated time, and the first layout issue times an extracted transient.
     - ``doc/ci_budget.rst`` and CI's own duration.
     - partly: ``benches/ring_timing.py`` times a ring of four extracted stage cells at 5.1 to 6.5 times the schematic ring's wall time, so the benches on the extracted block will not fit 2 cores as they stand; ``doc/ci_budget.rst`` sizes the cuts, which come with the ILRO layout
   * - DR-10
     - A 20-cycle window at 5 GHz spans unequal parts of the 10 ns ripple period.
     - moderate
     - Lock is judged by counting output cycles over 20 ns with a bounded phase excursion.
     - The ripple_lock row and a detector test on a phase-modulated and a slipping waveform.
     - built: the lock judgement counts the output's crossings over two ripple periods and bounds their spread about the injection's grid to 0.025 of a period (DR-24); its tests read a phase-modulated output locked, a slipped cycle unlocked and a drift of 0.024 and 0.026 of a period on both sides of the bound, and the ripple_lock row is met on the schematic at every corner in the run of ``.ci/run`` on a clean clone of commit f5a9c11, while locked runs on the schematic spread by at most 0.0098 of a period
   * - DR-11
     - A 40-sample sigma has an 11% standard error, so a correct design fails often.
     - moderate
     - Replaced by the tighter budget of DR-17.
     - ``make mc`` with 200 samples beside the 40-sample CI figure.
     - open, comes with the Monte Carlo view
   * - DR-12
     - The S3 tail at half width adds only 0.1 to 1.5 deg, inside the 2 deg row.
     - moderate
     - None in the design. The fault's figures are measured at every point of the quadrature row and listed when it is not caught.
     - The ``stage_q_half_tail`` fault entry or its listed miss.
     - not caught, listed as ``ilro:faults:stage_q_half_tail``: in the faults check of the run of ``.ci/run`` on a clean clone of commit f5a9c11, with S3's mirror leg at half width the quadrature row reads 1.783 deg at worst (ff_cold, 55% input duty, 4.0 GHz), inside 2 deg at all 12 points; the clean design reads 1.485 deg at that point in the spec check of the same run, and the fault moves the deviation by 0.18 to 0.82 deg, so the injection holds quadrature
   * - DR-13
     - The S3 leg cut is a mirror unit while the injection unit follows its gate voltage, so the halves balance only at tt.
     - serious
     - VBINJ and VBINJC come from diode-connected replicas of the injection unit fed by mirror legs.
     - ``tran.tail_diff_ua`` with a goal at every corner, and the quadrature row at ff_cold.
     - built: replica bias with trim-finger shift sinks, solved since DR-30; the ``tail_balance`` stretch row reads -21.0 uA at worst on the schematic (ss_hot, 40% input duty) in the run of ``.ci/run`` on a clean clone of commit cee8a60, within its 30 uA goal, where the record before read -36.4 uA (ff_cold, 40%, on commit 08ed681); the quadrature row reads 1.248 deg at worst in the same run; ``test_tail_difference_against_device_currents`` holds the bench's figure within 2 uA of the device currents (-13.29 against -13.33 uA at tt in its run on commit a12635f), and ``benches/schematic_check.py`` compares it with the model at three corners outside CI
   * - DR-14
     - With the injection tap open the ring can't start at ss_hot, and a voided calibration gives no lock figure.
     - serious
     - Calibration measures are in ``may_fail``, and no measured code prints ``unlocked_points`` equal to ``points``.
     - A bench run with the tap-open patch at ss_hot, and the injection-tap fault entry.
     - built: ``tests/test_benches.py`` runs both benches at ss_hot with the injection cell cut off CS1 and CS3; the ring still starts there, no point locks and no quadrature figure is printed; the tap fault entry comes with the ILRO layout
   * - DR-15
     - At 60% input duty the injection draws most at ff_cold, 4.2 to 4.4 mA for a sizing set at ss_hot.
     - moderate
     - The 4 mA constraint is held at ff_cold and 60% at the top band.
     - The current row, which runs ff_cold at 60%.
     - built in the search; the current row reads 2.487 mA on the schematic at ff_cold and 60% input duty, its worst point, in the run of ``.ci/run`` on a clean clone of commit f5a9c11
   * - DR-16
     - A 9 ns coupling time constant uses up the 20 ns settling row.
     - moderate
     - The time constant is held near 2 to 2.5 ns at every corner, and ``settle`` starts from static levels.
     - The settling stretch row and a test of the time constant at each corner from the record.
     - still open: 2.25 ns at tt, but the kit's cap_cmim and rppd corners spread it to 2.51 ns at ss_hot and 2.05 ns at ff_cold on the committed record (2.62 and 1.93 ns on the record before the mend of DR-30), which this R and C do not hold inside 2 to 2.5 ns; ``test_coupling_constant_corners`` is a strict expected failure, listed in the pending list as ``miss:coupling_constant_corners``
   * - DR-17
     - The mismatch budget ignores the mean and the corners, so one seed set in five reads over 5 deg.
     - moderate
     - abs(mean) + 3.75 sigma at most 5 deg at every corner, and ``make mc`` at ss_hot and ff_cold.
     - The quadrature_mc row and the corner table of ``make mc``.
     - built in the search with the model's sigma (3.02 deg at worst); not yet compared with a Monte Carlo run, which comes with the Monte Carlo view
   * - DR-18
     - Under the 100 MHz ripple a deviation of +4.5 deg on the high level and -3.5 deg on the low one averages to 0.5 deg over two ripple periods, which passes the 3 deg row, and the FFT phase over the same window agrees.
     - serious
     - In ripple runs the tran bench takes the deviation over whole output cycles within each 5 ns supply level, prints the greatest magnitude as ``quad_err_deg``, and computes ``quad_fft_deg`` over the same intervals.
     - The ripple_quadrature row, and a post-script test on a waveform whose deviation changes sign with the supply.
     - built: ``benches/intervals.inc`` takes each supply level on its own, and ``tests/test_bench_measures.py`` reads +4.5 deg from levels of +4.5 and -3.5 deg, and -4.5 deg from the reverse, by both methods; the ripple_quadrature row reads 0.476 deg at worst on the schematic in the run of ``.ci/run`` on a clean clone of commit f5a9c11
   * - DR-19
     - The search's 10 fF a node takes code 7 at ss_hot from 2.84 to 2.34 GHz, so 2.5 GHz may lie beyond the top code's upper lock edge once the block is extracted.
     - serious
     - The search holds 2.5 GHz times 1.015 under the top code's upper edge at ss_hot with corrected frequency and window equations and with the extracted wiring, and is rerun before the top cell is drawn.
     - The lock row after extraction, and one schematic lock run at 5.0 GHz, ss_hot, top code, with that wiring added as capacitors.
     - built in the search: the top code's upper edge at ss_hot lies at 2.552 GHz by the model with 20 fF of wiring a node (OUTP and INP of the stage as signoff extracted it on commit f5a9c11, 15.0 fF, and 5 fF of routes), against the 2.5375 GHz held; ``benches/wired_lock.py`` adds that wiring on the schematic and locks code 7 at ss_hot from 5.0 up to 5.15 GHz injection, 3.0% of margin; the lock row after extraction comes with the ILRO layout, whose routes will show whether 5 fF holds
   * - DR-20
     - With 21.5 minutes of a 2-core CI gone before any bench (the run of ``.ci/run`` on a clean clone of commit ec8c8f6), the extracted benches fit only if extraction slows a run by no more than 2.6 times.
     - serious
     - An extracted ring of four stage cells is timed before the benches are sized, the tail balance leaves pytest, the lock bench stops at its first unlocked point in CI, and every transient prints at 10 ps or finer.
     - ``doc/ci_budget.rst`` with the timed ring, ``benches/step_check.py`` for 10 ps against 1 ps, and CI's own duration on 2 cores.
     - partly: the ring times at 5.1 to 6.5 times the schematic's with the sparse solver, more than the 2.6 times that fits, and the cuts of DR-25 followed; at 10 ps every figure at tt lies within 0.06 deg, 0.9 mV, 0.24 uA of tail difference and 2.3 uA of supply of its value at 1 ps in the run of ``benches/step_check.py`` on commit a12635f
   * - DR-21
     - A goal sees only a row's worst value, a cell's area and its wiring, so goals on ``cs_min_v``, ``tail_diff_ua`` and the quadrature agreement would never be judged.
     - serious
     - Each such figure gets a stretch row of the project's own configuration that carries the bound, and the goal is put on that row's worst value.
     - The goals check passing or failing on a figure.
     - built on the schematic: in the run of ``.ci/run`` on a clean clone of commit 08ed681, ``cs_headroom`` 0.343 V against at least 0.31 V passes, ``tail_balance`` -36.4 uA against 30 uA and ``quad_agreement`` 3.28 deg against 0.2 deg fail and are listed as ``ilro:goals:spec.tail_balance.schematic/min`` and ``ilro:goals:spec.quad_agreement.schematic`` (the sizing and benches documents explain them); the goals move to the extracted rows with the ILRO layout
   * - DR-22
     - ``make mc`` would compute again the mean and sigma that ``signoff sim`` already prints.
     - moderate
     - ``make mc`` reads the command's own statistics and computes only abs(mean) + 3.75 sigma, the model comparison and the histogram.
     - ``make mc`` and its tests.
     - open, comes with ``make mc``
   * - DR-23
     - The per-net wiring reader and the injection-tap fault were to land one piece of work after the parts that they measure.
     - moderate
     - The reader and its tests come with the cell layouts, and the tap patch and its fault entry with the top cell.
     - The cell layout and top cell work.
     - open, comes with the layouts of the injection OR and the bias cell, and with the ILRO drawn whole
   * - DR-24
     - A free-running ring within about 0.1% of the injection's half frequency drifts too little over the 20 ns window to exceed a spread of 0.05 of a period, so it reads locked. With the injection cut off at ss_hot, code 3 ran free at 2.00225 GHz against the 2.0 GHz end point and drifted 0.044 of a period.
     - serious
     - The spread bound is 0.025 of a period, 2.5 times the greatest spread of a locked run on the schematic (0.0098, under the supply ripple at ss_hot, in the run of ``.ci/run`` on a clean clone of commit c91e47b), so a free ring must lie within about 0.06% of the target to pass.
     - ``tests/test_bench_measures.py``, which reads that drift unlocked, and ``tests/test_benches.py`` with the tap open at ss_hot.
     - built on the schematic; a locked run after extraction whose spread under ripple comes near 0.025 would read unlocked, which the extracted ripple rows will show
   * - DR-25
     - The benches and faults come to 5.2 us of simulated time on the schematic, and an extracted ring of stage cells ran 7.5 to 11 times slower than the schematic ring with the sparse solver, so the benches after extraction would take two to three hours of a 2-core CI.
     - serious
     - Every bench runs with KLU, calibration steps are 5 ns read over their last 2.5 ns, 6 ns of settling precede the window, the Monte Carlo samples run on the code that tt calibrates with a 10 ns window, the lock bench runs the other code at a change-over only when asked, the sizing search and the model's ngspice checks leave CI, and a reduced extraction is compared with signoff's.
     - ``benches/solver_check.py`` and ``benches/settling_check.py``, the tests of ``make checks``, ``doc/ci_budget.rst`` with every row's measured share, and CI's own duration on 2 cores.
     - partly: the run of ``.ci/run`` on a clean clone of commit 08ed681 on 2 cores took 21 min 7 s against 54 min 26 s for commit c91e47b, with 2.28 us of simulated time in the benches and faults against 5.48 us, 242 s of pytest and no search. KLU agreed with the sparse solver to the six digits that the benches print (``benches/solver_check.py`` on commit 08ed681). The reduced extraction of ``cml_pair`` passes signoff's pex and lvs and ran the stage ring 2.5 times faster than signoff's extraction with KLU in ``make checks`` on commit 08ed681 (2.2 to 3.4 times in other runs). The extracted block's own cost per ns comes with the ILRO layout
   * - DR-26
     - The coupling capacitors of ``inj_or`` have plates on Metal5 and TopMetal1. A LEF with obstructions on Metal1 to Metal4 only leaves them bare, which signoff's lef check refuses and a router would cross.
     - moderate
     - The LEF writer puts OBS over every shape on every routing layer that the layout uses, Metal1 to TopMetal2, with the layers taken from the kit's layer table.
     - signoff's lef check on the top cell.
     - open, comes with "Hand-over views: the LEF and the datasheet"
   * - DR-27
     - A and B are half an output period apart, so an Adler model fed with them as a quadrature pair locks at no frequency. A window centred on the free-running frequency puts code 7's edges 3.2% from the measured ones, and a 90 deg output step is Adler's unstable point, which the model leaves in about 18 ns against 2 to 3 ns for the transistors.
     - serious
     - The injection enters as A + B less its mean, times the cosine and sine of twice the model's phase, which is held as its cosine and sine on two nodes. Each code carries its measured lower and upper edges, and the step is 90 deg of injection phase at the window's centre.
     - The model against the transistor level at tt: both edges of the middle code within 2% and the settling time within 25%.
     - open, comes with "The Verilog-A phase model, compiled with OpenVAF"
   * - DR-28
     - A soft-switched mixer follows the LO's fundamental, not its zero crossings. A design at exactly 2.0 deg by zero crossings with the 3.3 deg disagreement measured on the schematic gives the mixer about 4.7 deg, or 27.7 dB of image rejection against 30 dB, and a bench at tt, where the two figures agree best, would not see it.
     - serious
     - The binding rows keep the zero crossings as the specification asks, stretch rows hold the fundamentals' quadrature and amplitude balance, and the image rejection bench runs in CI at ff_cold and 45 and 55% input duty, where the two figures differ most.
     - ``lo_chain.irr_db`` at ff_cold in CI, and at tt and ss_hot in ``make lo-chain``.
     - partly: the three stretch rows ``quadrature_fundamental``, ``amplitude_balance`` and ``image_rejection`` meet their goals at every corner on the schematic in the run of ``.ci/run`` on a clean clone of commit cee8a60 (0.893 deg, 2.94% and 36.6 dB at worst) after the mend of DR-30; the image rejection bench comes with "Release 3: the mixer quads drawn, and the LO chain after extraction"
   * - DR-29
     - Sized for 100 ohm of on-resistance, a mixer switch is about 34 um wide and loads each output with about 105 fF, which takes the committed ILRO from 2.5 to about 1.5 GHz, so the image rejection bench would not lock. Sized for the 10 fF bench load, it has about 2.1 kohm, twice the IF load.
     - serious
     - A mixer plan gives its own ILRO, searched with the quads' gate load and signed off with every row of the specification at that load. The switch width comes from the conductance averaged over the conducting half period.
     - The mixer plan's own sign-off configuration, and the refusal of a plan whose load the ILRO cannot drive within its current.
     - open, comes with "Release 3: the mixer switch quad, sized with its own ILRO"
   * - DR-30
     - The true and complement gates do not reach the same level when high. Shift resistors drawn from the swing times a gate share at the on-state gate capacitance, over the sink's nominal current, put the true gates 52 mV above the complement gates at tt, so the complement injected 0.61 to 0.84 of the true side's second harmonic, and the fundamentals read 2.39 deg, 6.9% apart, 27.9 dB (ff_cold, 45%, 4.0 GHz) while the zero crossings met 2 deg.
     - serious
     - The shift resistors are solved with the swing that reaches the gate and each sink's current at its own level, the coupling capacitor is searched, the fixed Mc leg is chosen from the model's tail balance, and the search holds the model's S3 minus S1 tail current within 30 uA at 45% and 55% input duty at every corner.
     - The three fundamental stretch rows with goals, ``benches/symmetry.py``, and a test of the model's tail balance against the tran bench at tt.
     - built: the goals are met in the run of ``.ci/run`` on a clean clone of commit cee8a60; the model's balance lies 9.8 uA from the bench's at tt and 22.8 uA at ss_hot, the second a strict expected failure in the pending list
