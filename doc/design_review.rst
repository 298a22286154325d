Design review findings
======================

The plan was read in two rounds before any design work, and a second reading of the plan and the specification added DR-18. Each finding below is given with its failing case, the fix now in the plan, the test or run that covers it and its state. A finding whose test belongs to a later piece of work names that work by title. No finding is closed until its test runs in CI.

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
     - built in the netlist, and the search holds 50 mV of model margin at ss_hot and ff_cold (62 mV at ss_hot); in the ngspice operating point at ss_hot every unit keeps more than 50 mV at its on level (116 mV at least), while the model's margin reads 44.6 mV below the schematic's at the model's levels against the 2 mV allowed, a strict expected failure listed in the pending list; ``cs_min_v`` and the lock row come with the benches
   * - DR-2
     - TRIM code 4 adds 50 uA to Stage-I only, about 1.4 deg at 50% input duty.
     - serious
     - A fixed four-unit leg on CS3 makes code 4 neutral, and binding rows run at code 4.
     - Trim leg currents at codes 0, 4 and 7 from an operating point, and a tran run at 50% duty.
     - built: the operating point test holds code 4 neutral within 2% of one unit; the tran run comes with the benches
   * - DR-3
     - Choosing the band nearest in frequency leaves 0.3% of margin just above a change-over.
     - serious
     - The code is chosen on the centre of its measured lock window, and the lock bench runs both neighbouring codes at every change-over.
     - The lock row and a test of the code choice with unequal windows in both orders.
     - open, comes with the benches on the schematic
   * - DR-4
     - Three weights can't give equal steps, so a 1.7 span leaves a 9.5% step.
     - serious
     - The span is cut to about 1.45 and the weights minimise the largest step, with L of at least 2 um.
     - The weight search against a brute-force enumeration, and the lock row.
     - built and tested against brute force; with the narrowest contactable capacitor of 0.3 um the largest step is 10.7 to 11.3%, not the plan's 6%, and the search holds it under the model's window less 3%; the lock row comes with the benches
   * - DR-5
     - The current budget belongs to a sizing that can't reach the top band.
     - serious
     - Current is budgeted at the top band with every band bit off, with the stage gain held at ss_hot.
     - The current row and a tran run at the top band at ss_hot.
     - built in the search (1.83 mA by the model at the worst point, 10 fF of wiring a node); the schematic check gives 1.62 mA locked at ss_hot on the top band, within 1.1% of the model; the current row comes with the benches
   * - DR-6
     - An unlocked run voids itself, so the tap-open fault reads as a crash.
     - serious
     - Every run prints ``unlocked``, and the quadrature, duty and FFT measures are in ``may_fail``.
     - The injection-tap fault failing ``spec:lock`` on a figure, and a bench run with the injection off.
     - open, comes with the benches on the schematic
   * - DR-7
     - Three sigma of a magnitude reads about 40% low.
     - serious
     - The Monte Carlo row takes the signed ``tran.quad_dev_deg`` between -5 and 5 deg.
     - The quadrature_mc row, and a test of the sign convention on a waveform shifted both ways.
     - fixed in the specification, the sign test comes with the benches on the schematic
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
     - partly: CI is timed on 2 and 6 cores (21.5 and 12.9 minutes, no bench yet), the extracted transient comes with the ILRO layout
   * - DR-10
     - A 20-cycle window at 5 GHz spans unequal parts of the 10 ns ripple period.
     - moderate
     - Lock is judged by counting output cycles over 20 ns with a bounded phase excursion.
     - The ripple_lock row and a detector test on a phase-modulated and a slipping waveform.
     - open, comes with the benches on the schematic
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
     - open, comes with the benches on the schematic
   * - DR-13
     - The S3 leg cut is a mirror unit while the injection unit follows its gate voltage, so the halves balance only at tt.
     - serious
     - VBINJ and VBINJC come from diode-connected replicas of the injection unit fed by mirror legs.
     - ``tran.tail_diff_ua`` with a goal at every corner, and the quadrature row at ff_cold.
     - built: replica bias with trim-finger shift sinks, and a schematic transient at tt, ss_hot and ff_cold (``test_tail_balance``) puts S3 minus S1 at -12.1, -13.3 and -11.3 uA, within the test's limits of the model's -13.0, -7.8 and -21.3 uA; ``tail_diff_ua`` with its goal comes with the benches
   * - DR-14
     - With the injection tap open the ring can't start at ss_hot, and a voided calibration gives no lock figure.
     - serious
     - Calibration measures are in ``may_fail``, and no measured code prints ``unlocked_points`` equal to ``points``.
     - A bench run with the tap-open patch at ss_hot, and the injection-tap fault entry.
     - open, comes with the benches on the schematic and the ILRO layout
   * - DR-15
     - At 60% input duty the injection draws most at ff_cold, 4.2 to 4.4 mA for a sizing set at ss_hot.
     - moderate
     - The 4 mA constraint is held at ff_cold and 60% at the top band.
     - The current row, which runs ff_cold at 60%.
     - built in the search; the current row comes with the benches
   * - DR-16
     - A 9 ns coupling time constant uses up the 20 ns settling row.
     - moderate
     - The time constant is held near 2 to 2.5 ns at every corner, and ``settle`` starts from static levels.
     - The settling stretch row and a test of the time constant at each corner from the record.
     - still open: 2.25 ns at tt, but the kit's cap_cmim and rppd corners spread it to 2.68 ns at ss_hot and 1.87 ns at ff_cold, which no choice of R and C can hold inside 2 to 2.5 ns; ``test_coupling_constant_corners`` is a strict expected failure, listed in the pending list as ``miss:coupling_constant_corners``
   * - DR-17
     - The mismatch budget ignores the mean and the corners, so one seed set in five reads over 5 deg.
     - moderate
     - abs(mean) + 3.75 sigma at most 5 deg at every corner, and ``make mc`` at ss_hot and ff_cold.
     - The quadrature_mc row and the corner table of ``make mc``.
     - built in the search with the model's sigma (3.01 deg at worst); not yet compared with a Monte Carlo run, which comes with the Monte Carlo view
   * - DR-18
     - Under the 100 MHz ripple a deviation of +4.5 deg on the high level and -3.5 deg on the low one averages to 0.5 deg over two ripple periods, which passes the 3 deg row, and the FFT phase over the same window agrees.
     - serious
     - In ripple runs the tran bench takes the deviation over whole output cycles within each 5 ns supply level, prints the greatest magnitude as ``quad_err_deg``, and computes ``quad_fft_deg`` over the same intervals.
     - The ripple_quadrature row, and a post-script test on a waveform whose deviation changes sign with the supply.
     - not built yet, on the pending list under the ripple_quadrature row
