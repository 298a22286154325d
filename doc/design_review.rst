Design review findings
======================

The findings come from the reviews of the plan in its rounds, which "Design review of the ILRO plan" gives with their worked cases, and they keep that document's numbers. DR-24 came from a bench test that failed when the ring and lock equations changed the sizing, and DR-30 from the runs of the Symmetry of I and Q page. The four minor findings of the turn 4 review have no rows of their own. Three of them change the fixes of DR-17 and DR-25 and are carried there: the Monte Carlo codes by corner, the codes on the extracted netlist, and CI's comparison of the reduced extraction with signoff's. The fourth corrected only the plan's text of the A to B spacing, which now agrees with the locked spacing row.

Every figure below names the run that gave it, and a page named in parentheses gives more of the finding's runs and their history. An issue still to come is named by its title in quotes. No finding is closed until its test runs in CI.

.. csv-table::
   :header-rows: 1
   :delim: |
   :widths: 6 24 8 24 22 16

   id | failing case | severity | fix | covered by | state
   DR-1 | A current-steering OR stacked under CS runs in triode (CS at 0.23 to 0.39 V) and steers only 0.40 of its current at ss_hot. | serious | The OR is embedded in the tails, so every injection device hangs from CS to VSSA alone with its gate AC coupled onto a bias. The search holds 50 mV of saturation margin at ss_hot and ff_cold. | The saturation cases of ``tests/test_ilro_schematic.py`` in its run on commit cee8a60, and the lock row and the ``cs_headroom`` stretch row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. Every unit keeps more than 50 mV at ss_hot and ``cs_headroom`` reads 0.322 V at worst against 0.31 V, while the model's margin lies 25.3 mV above the schematic's at the model's levels, a listed miss (Schematic checks of the ILRO).
   DR-2 | TRIM code 4 adds 50 uA to Stage-I only, about 1.4 deg at 50% input duty. | serious | A fixed leg on CS3 takes up code 4's current, and the binding rows run at code 4. Since DR-30 the fixed leg holds the quarter fingers that leave the model's tail balance nearest zero (3 on the committed record), so code 4 adds one quarter finger net. | The trim cases of ``tests/test_ilro_schematic.py`` in its run on commit cee8a60, and the quadrature row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. Codes 0 and 7 meet their 0.2 units and code 4 reads +0.942 against +1 within 0.02, a listed miss (Schematic checks of the ILRO), and the quadrature row reads 1.248 deg at worst with TRIM at 4.
   DR-3 | Choosing the band nearest in frequency leaves 0.3% of margin just above a change-over. | serious | The code is chosen on the centre of its measured lock window, and the lock bench runs the chosen code 0.2% either side of every change-over. | The code choice cases of ``tests/test_bench_measures.py`` in the pytest run on commit ca42254, and the lock row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built, with no chosen point unlocked at any corner. The bench's centre of +2.5% lies within the range of centres that the edge runs measured on the committed record, +0.91 to +2.54% (Model validation, the run of ``make checks`` on commit 37eedd3).
   DR-4 | Three weights can't give equal steps, so a 1.7 span leaves a 9.5% step. | serious | The span is cut to about 1.45, the weights minimise the largest step with L of at least 2 um, and the lock window is held above the largest step plus 3%. | ``test_search_no_worse_than_brute_force`` in the pytest run on commit ca42254, the record's figures given again by ``make evaluated`` on commit ca42254, and the lock row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. The narrowest contactable band capacitor of 0.3 um leaves the committed record's largest step at 10.0 to 11.0% with the wiring allowance, not the plan's 6% (Sizing search).
   DR-5 | The current budget belongs to a sizing that can't reach the top band. | serious | Current is budgeted at the top band with every band bit off, with the stage gain held at ss_hot. | The current row in the run of ``.ci/run`` on a clean clone of commit cee8a60, and the top band at ss_hot in the run of ``studies/schematic_check.py`` on commit 37eedd3. | Built. The current row reads 2.492 mA at worst (ff_cold, 60% input duty), and the model lies 1.1% under the bench locked on the top band at ss_hot (Schematic checks of the ILRO).
   DR-6 | An unlocked run voids itself, so the tap-open fault reads as a crash. | serious | Every run prints ``unlocked`` or ``unlocked_points``, and the quadrature, duty and FFT measures are in ``may_fail``. | ``tests/test_benches.py`` with the injection off at tt, in the pytest run on commit ca42254, and the injection-tap fault of DR-31. | Partly built. With the injection off the tran bench reads unlocked with no quadrature figure and the lock bench stops unlocked at its first point, and the tap fault comes with "The ILRO drawn whole, and the rows after extraction".
   DR-7 | Three sigma of a magnitude reads about 40% low. | serious | The quadrature_mc row takes the signed ``tran.quad_dev_deg`` between -5 and 5 deg. | ``test_quadrature_by_both_methods`` in the pytest run on commit ca42254, and the quadrature_mc row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. Shifts of +1.5 and -2.5 deg read within 0.05 deg by both methods, and the row reads -0.458 to +0.618 deg at tt with every sample on the code that tt calibrates (Benches).
   DR-8 | The intrinsic ``[cgg]`` is a quarter of the gate capacitance, so the model reads 40% fast. | serious | The tables carry ``[cgg]`` plus the overlaps ``[cgsol]`` and ``[cgdol]``. | ``test_table_ft_matches_fug`` in the pytest run on commit ca42254, and ``chaqir prove`` in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Fixed. The table generator holds fT within 0.1% of ``[fug]`` at every point (Ring model), and ``chaqir prove`` puts 10 of 10 sizings within 15%.
   DR-9 | An extracted transient of the block takes about 23 s for 40 ns, not 10 s. | serious | The budget is kept in simulated time, and the first layout work times an extracted transient. | ``studies/ring_timing.py`` in the run of ``make checks`` on commit 08ed681, and CI's own duration on 2 cores (CI budget). | Partly built. With KLU a ring of four extracted stage cells ran 3.9 times as long as the schematic ring on signoff's extraction and 1.57 times on the reduced one, and the extracted block is timed with "The ILRO drawn whole, and the rows after extraction".
   DR-10 | A 20-cycle window at 5 GHz spans unequal parts of the 10 ns ripple period. | moderate | Lock is judged by counting output crossings over two ripple periods, with their spread about the injection's grid bounded to 0.025 of a period (DR-24). | The lock detector cases of ``tests/test_bench_measures.py`` in the pytest run on commit ca42254, and the ripple_lock row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. The cases read a phase-modulated output locked, a slipped cycle unlocked and spreads of 0.024 and 0.026 of a period on both sides of the bound, and every ripple run locks at every corner.
   DR-11 | A 40-sample sigma has an 11% standard error, so a correct design fails often. | moderate | Replaced by the tighter budget of DR-17. | ``make mc`` with 200 samples beside the 40-sample CI figure. | Open, comes with "Monte Carlo beyond CI: make mc and the mismatch budget".
   DR-12 | The injection holds quadrature, so a Stage-Q tail at half width may stay inside 2 deg: S3's mirror leg alone at half, one of Stage-Q's twelve tail fingers, reads 1.324 deg at worst on the quadrature row (ff_cold, 55% input duty, 4.0 GHz). | moderate | None in the design, which is never weakened to catch a fault. The planted fault halves the tail mirror legs of both of Stage-Q's pairs, S3 and S4, as the specification names it. | The ``stage_q_half_tail`` fault entry, and both patches on the quadrature row in ``tests/test_stage_q_fault.py`` (``make checks``), each in its run on commit 3192404. | Built and caught on the schematic: both legs at half read 2.662 deg at tt (45%, 5.0 GHz), 2.529 deg at ff_cold and 1.497 deg at ss_hot, and signoff's faults check catches it on the quadrature row. S3's leg alone stays a listed miss at 1.324 deg.
   DR-13 | The S3 leg cut is a mirror unit while the injection unit follows its gate voltage, so the halves balance only at tt. | serious | VBINJ and VBINJC come from diode-connected replicas of the injection unit fed by mirror legs, with the shift sinks on trim fingers. | The ``tail_balance`` stretch row and the quadrature row in the run of ``.ci/run`` on a clean clone of commit cee8a60, and ``test_tail_difference_against_device_currents`` in its run on commit a12635f. | Built. ``tail_balance`` reads -21.0 uA at worst (ss_hot, 40% input duty) within its 30 uA goal, and the bench's figure lies within 0.04 uA of the device currents (Schematic checks of the ILRO).
   DR-14 | With the injection tap open the ring can't start at ss_hot, and a voided calibration gives no lock figure. | serious | Calibration measures are in ``may_fail``, and when no code is measured the bench prints ``unlocked_points`` equal to ``points``. | ``tests/test_benches.py`` with the injection cell cut off CS1 and CS3 at ss_hot, in the pytest run on commit ca42254, and the injection-tap fault of DR-31. | Partly built. The ring still starts there and calibrates to code 5, all 6 points of the lock bench read unlocked and no quadrature figure is printed, and the tap fault comes with "The ILRO drawn whole, and the rows after extraction".
   DR-15 | At 60% input duty the injection draws most at ff_cold, 4.2 to 4.4 mA for a sizing set at ss_hot. | moderate | The 4 mA constraint is held at ff_cold and 60% input duty at the top band. | The current row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. The row reads 2.492 mA at ff_cold and 60% input duty, its worst point.
   DR-16 | A 9 ns coupling time constant uses up the 20 ns settling row. | moderate | The time constant is held near 2 to 2.5 ns at every corner, and ``settle`` starts from static input levels. | ``test_coupling_constant_corners`` in the run of ``tests/test_ilro_schematic.py`` on commit cee8a60, and the settling stretch row. | Open. The constant is 2.25 ns at tt but 2.511 ns at ss_hot and 2.052 ns at ff_cold, a listed miss (Schematic checks of the ILRO), and the settle bench is not built.
   DR-17 | The mismatch budget ignores the mean and the corners, so one seed set in five reads over 5 deg. | moderate | abs(mean) + 3.75 sigma is held at most 5 deg at every corner, and ``make mc`` runs every corner's samples on that corner's code and on their own calibrated code. | The record's figures given again by ``make evaluated`` on commit ca42254, the quadrature_mc row and the corner table of ``make mc``. | Built in the search, where the model gives 2.12 deg at worst on the committed record (Sizing search), and the build writes each corner's band code for its samples: two samples at ss_hot ran on ss_hot's code in the run of ``signoff sim`` on commit 354e5c5, where tt's code had left them unlocked. The model's sigma is compared with a Monte Carlo run once ``make mc`` is built.
   DR-18 | Under the 100 MHz ripple a deviation of +4.5 deg on the high level and -3.5 deg on the low one averages to 0.5 deg, which passes the 3 deg row, and the FFT phase over the same window agrees. | serious | In ripple runs the deviation is taken over whole output cycles within each 5 ns supply level, the greatest magnitude is printed, and ``quad_fft_deg`` is taken over the same intervals. | ``test_quadrature_under_ripple_reads_the_greater_level`` in the pytest run on commit ca42254, and the ripple_quadrature row in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built. The case reads +4.5 deg from levels of +4.5 and -3.5 deg and -4.5 deg from the reverse, and the row reads 0.179 deg at worst (ss_hot, 4.0 GHz).
   DR-19 | The search's 10 fF a node takes code 7 at ss_hot from 2.84 to 2.34 GHz, so 2.5 GHz may lie beyond the top code's upper lock edge once the block is extracted. | serious | The search holds 2.5 GHz times 1.015 under the top code's upper edge at ss_hot with the extracted stage's wiring and the routes (20 fF a node), and is run again before the top cell is drawn. | ``studies/wired_lock.py``, which adds that wiring on the schematic, in its run on commit ca42254 at 5.0 to 5.5 GHz injection, and the lock row after extraction with "The ILRO drawn whole, and the rows after extraction". | Partly built. The model of commit 1860170 puts the upper edge at 2.626 GHz, and on the schematic with the wiring added code 7 locks from 5.0 up to 5.2 GHz and slips at 5.3 GHz, 4.0% of margin against the 1.5% held, and up to 5.25 GHz in the finer steps of the run on commit 93c816b (Model validation).
   DR-20 | With 21.5 minutes of a 2-core CI gone before any bench (the run of ``.ci/run`` on a clean clone of commit ec8c8f6), the extracted benches fit only if extraction slows a run by no more than 2.6 times. | serious | An extracted ring is timed before the benches are sized, pytest leaves the whole-ILRO transients to the benches, the lock bench stops at its first unlocked point in CI, and every transient prints at 10 ps or finer. | ``studies/ring_timing.py`` in the run of ``make checks`` on commit 08ed681 (CI budget), and ``studies/step_check.py`` in its run on commit a12635f (Benches). | Partly built. signoff's extraction ran the ring 3.9 times as long as the schematic with KLU, so the cuts of DR-25 followed, and at 10 ps every figure at tt lies within 0.06 deg, 0.9 mV, 0.24 uA of tail difference and 2.3 uA of supply of its value at 1 ps.
   DR-21 | A goal sees only a row's worst value, a cell's area and its wiring, so goals on ``cs_min_v``, ``tail_diff_ua`` and the quadrature agreement would never be judged. | serious | Each such figure gets a stretch row of the project's own configuration that carries the bound, and the goal is put on that row's worst value. | The goals check in the run of ``.ci/run`` on a clean clone of commit cee8a60. | Built on the schematic, where ``cs_headroom`` and ``tail_balance`` meet their goals and ``quad_agreement`` reads 1.934 deg against 0.2 deg, listed in the pending list (Benches). The goals move to the extracted rows with the ILRO layout.
   DR-22 | ``make mc`` would compute again the mean and sigma that ``signoff sim`` already prints. | moderate | ``make mc`` reads the command's own statistics and computes only abs(mean) + 3.75 sigma, the model comparison and the histogram. | ``make mc`` and its tests. | Open, comes with "Monte Carlo beyond CI: make mc and the mismatch budget".
   DR-23 | The per-net wiring reader and the injection-tap fault were to land one piece of work after the parts that they measure. | moderate | The reader and its tests come with the cell layouts, and the tap patch and its fault entry with the top cell. | ``tests/test_wiring.py`` and the ``inj_or_wiring`` and ``bias_wiring`` benches in the run of ``.ci/run`` on commit e56919a; the top cell of "The ILRO drawn whole, and the rows after extraction". | Partly built. The reader reports CS1, CS3, VBINJ and VBINJC of the drawn ``inj_or`` and ``bias``, and the tap patch comes with the top cell.
   DR-24 | A free-running ring within about 0.1% of the injection's half frequency drifts too little over the 20 ns window to pass a spread of 0.05 of a period, so it reads locked. With the injection cut off at ss_hot, code 3 ran free at 2.00225 GHz against the 2.0 GHz end point and drifted 0.044 of a period. | serious | The spread bound is 0.025 of a period, 2.5 times the greatest spread of a locked run on the schematic (0.0098, under the supply ripple at ss_hot, in the run of ``.ci/run`` on a clean clone of commit c91e47b). | ``test_free_running_ring_near_the_target_is_unlocked`` and ``tests/test_benches.py`` with the tap open at ss_hot, in the pytest run on commit ca42254. | Built on the schematic. A locked run after extraction whose spread under ripple comes near 0.025 would read unlocked, which the extracted ripple rows will show.
   DR-25 | The benches and faults come to 5.2 us of simulated time on the schematic, and an extracted ring ran 7.5 to 11 times slower than the schematic ring with the sparse solver, so the benches after extraction would take two to three hours of a 2-core CI. | serious | Every bench runs with KLU, with 5 ns calibration steps, 6 ns of settling and Monte Carlo samples over a 10 ns window on the code that the build computes for their own corner on the netlist that they run on, and the lock bench runs the other code at a change-over only when asked. The search and the model's ngspice checks leave CI, and CI compares the reduced extraction with signoff's at the quadrature row's worst point at tt. | ``studies/solver_check.py`` and the reduced extraction test of ``make checks`` in their runs on commit 08ed681, ``studies/settling_check.py`` on commit 37eedd3, and CI's own duration on 2 cores (CI budget). | Partly built. The run of ``.ci/run`` on a clean clone of commit 2609481 took 22 min 55 s on 2 cores, with each corner's samples on that corner's code, and the extracted block's cost comes with "The ILRO drawn whole, and the rows after extraction".
   DR-26 | The coupling capacitors of ``inj_or`` have plates on Metal5 and TopMetal1, which a LEF with obstructions on Metal1 to Metal4 only leaves bare, so signoff's lef check refuses it and a router would cross them. | moderate | The LEF writer puts OBS over every shape on every routing layer that the layout uses, Metal1 to TopMetal2, with the layers taken from the kit's layer table. | signoff's lef check on the top cell, with "Hand-over views: the LEF and the datasheet". | Open.
   DR-27 | A and B are half an output period apart, so an Adler model fed with them as a quadrature pair locks at no frequency. A window centred on the free-running frequency puts code 7's edges 3.2% from the measured ones, and a 90 deg output step sits at Adler's unstable point. | serious | The injection enters as A + B less its mean, times the cosine and sine of twice the model's phase, held on two nodes. Each code carries its measured edges, and the step is 90 deg of injection phase at the window's centre. | The model against the transistor level at tt, both edges of the middle code within 2% and the settling time within 25%, with "The Verilog-A phase model, compiled with OpenVAF". | Open.
   DR-28 | A soft-switched mixer follows the LO's fundamental, not its zero crossings, so a design at exactly 2.0 deg by zero crossings can give the mixer about 4.7 deg, or 27.7 dB of image rejection against 30 dB. | serious | The binding rows keep the zero crossings, stretch rows hold the fundamentals' quadrature and amplitude balance, and the image rejection bench runs in CI at ff_cold and 45 and 55% input duty, where the two figures differ most. | The three fundamental stretch rows in the run of ``.ci/run`` on a clean clone of commit cee8a60, and ``lo_chain.irr_db`` with "Release 3: the mixer quads drawn, and the LO chain after extraction". | Partly built. The stretch rows meet their goals at every corner (0.893 deg, 2.94% and 36.6 dB at worst), and the image rejection bench is not built.
   DR-29 | A mixer switch sized for 100 ohm is about 34 um wide and takes the committed ILRO from 2.5 to about 1.5 GHz, while one sized for the 10 fF bench load has about 2.1 kohm, twice the IF load. | serious | A mixer plan gives its own ILRO, searched with the quads' gate load and signed off at that load, and the switch width comes from the conductance averaged over the conducting half period. | The mixer plan's own sign-off configuration and the refusal of a plan whose load the ILRO can't drive, with "Release 3: the mixer switch quad, sized with its own ILRO". | Open.
   DR-30 | Shift resistors drawn from a closed form put the true gates 52 mV above the complement gates when high at tt. The fundamentals then read 2.39 deg and 6.9% apart, 27.9 dB of image rejection (ff_cold, 45%, 4.0 GHz), while the zero crossings met 2 deg. | serious | The shift resistors are solved with the swing that reaches the gate and each sink's own current, the coupling capacitor is searched, and the fixed Mc leg is chosen from the model's tail balance. The search holds that balance within 30 uA at 45% and 55% input duty at every corner. | The three fundamental stretch rows in the run of ``.ci/run`` on a clean clone of commit cee8a60, ``studies/symmetry.py`` on commit cee8a60, and the model's tail balance cases of ``tests/test_ilro_schematic.py`` in its run on commit cee8a60. | Built. The goals are met, and the model's balance lies 9.8 uA from the bench's at tt and 22.8 uA at ss_hot, the second a listed miss (Symmetry of I and Q).
   DR-31 | With the top cell signed off on the reduced extraction through ``extracted = "path"``, the copy with the injection tap opened rebuilds the reduced netlist of the broken layout. signoff raises an error on a given netlist that differs from the schematic, and an error is no catch, so the tap fault would never be caught. | serious | As the plan's Simulation budget now has it, the tap fault's patch also removes ``extracted`` from the ``ilro`` cell in its copy and says so in its first lines. signoff then simulates its own extraction of the broken layout, on which the lock bench finds every point unlocked. | The tap fault's [[fault]] entry, with a test that it fails spec:lock on a figure and not on an error, in "The ILRO drawn whole, and the rows after extraction". | Not built.
   DR-32 | B taken from the first flip-flop's master latch follows the data, because that latch's input settles about 100 ps after the clock edge at ss_hot against 67 ps of half period at 7.5 GHz. B then sits 33 ps late, a spacing of 58% at 7.5 GHz and 53% at 6.0 GHz against 49 to 51%. | serious | A is Q1 and B comes from a fifth latch, transparent while the clock is low and fed by Q2, with equal loads on both output latches. The loop settles within a clock period less the setup at 7.875 GHz and ss_hot. | The spacing and output_duty rows (``div3.spacing_pct``, ``div3.duty_pct``) at 6.0 and 7.5 GHz at every corner, in "The divide-by-3 that drives the ILRO, on the schematic". | Not built.
   DR-33 | From a 340 uA CML buffer with 10 fF of wire one injection unit carried 31.8 uA at twice the output frequency at ss_hot, against 50.2 uA from ideal pulses at 50% input duty. Windows of 15 to 23% at ss_hot shrink to about 10 to 14%, so neighbouring codes can stop overlapping and the chain's lock row fails. | serious | The chain is a plan of its own whose drive (67% duty, the buffer's swing and edges) is a term of the search, with its own ILRO record (``ilro_div3``) where the committed window is too narrow. The buffers are sized first, within the divider's current row. | The chain_lock row (``divider_chain.unlocked_points``) over the band, which runs every change-over, in "The divide-by-3 that drives the ILRO, on the schematic". | Not built.
   DR-34 | A source follower, the usual shifter, drops about 0.61 V at ss_hot, and with that shift on its lower input the series-gated AND keeps about 0.05 V of swing, so the master can't resolve it and the divider stops. | serious | Both gate inputs are driven at CML levels, as the clock pairs are, so the lower pair steers fully even in triode. Any shift is resistive and at most 0.2 V at every corner. | The divide row (``div3.missed_points``) at 7.875 GHz at ss_hot and a saturation check of the gate in the divider's operating point, in "The divide-by-3 that drives the ILRO, on the schematic". | Not built.
   DR-35 | The chain's rows at three corners, with a trim search inside each run, add about 2.6 us of simulated time, 13 to 21 minutes on 2 cores on top of the ILRO's 27 to 38, so CI would pass 60 minutes at the slower rate. | serious | The budget carries the divider's rows at three corners (0.15 us) and the chain at tt only (0.41 us), with the other corners in ``make chain`` and that reason in the locked chain rows. The build picks the chain's trim code at tt once, and one extracted chain run is timed before the chain rows are sized. | The CI budget page and CI's own duration on 2 cores once the divider lands, in "The divide-by-3 that drives the ILRO, on the schematic". | Not built.
