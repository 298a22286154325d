Schematic checks of the ILRO
============================

These checks run the ILRO netlist of the committed sizing record in ngspice, on the schematic, against the figures of the model (``chaqir.ilro``). The band sweep, the supply current at ss_hot and the tail balance come from ``studies/schematic_check.py``, which runs the specification's tran bench (``benches/tran.sp``, described in the benches document) outside CI. The trim, saturation and coupling checks, the bench's tail measure against the device currents and the locked supply current at ff_cold are tests in ``tests/test_ilro_schematic.py``, which run in CI. Every ngspice run has its own folder, a copy of the kit's ``.spiceinit``, PDK=ihp-sg13g2 and one thread.

Band codes and supply current
-----------------------------

Each band code runs in one run of ``tran.sp`` with the code set and the injection inputs held at their mean level throughout (``inject`` = 0), TRIM at 4 and 10 fF on each output, and the frequency is read from the rising crossings of IP - IN from 10 to 30 ns. The model is taken with no wiring allowance, as the schematic has none. The supply current is the bench's ``idd_ma``, VDDA plus IBIAS, on the top band at ss_hot, free-running and locked at 50% input duty. The tail balance is the bench's ``tail_diff_ua`` at each corner, locked on the top band at twice the model's free-running frequency, against the model's S3 minus S1 tail current. The model must lie within 30 uA or a quarter of the model's on current of one injection unit, whichever is larger, of the bench's figure. The run of ``studies/schematic_check.py`` on commit 30f1c64, the committed record, wrote the tables below, 27 runs in 2.7 minutes with two at once. Its figures equal those of the run on commit 37eedd3.

.. csv-table:: Free-running frequency by band code
   :file: tables/schematic_check_bands.csv
   :header-rows: 1

.. csv-table:: Supply current at ss_hot, band code 7
   :file: tables/schematic_check_supply.csv
   :header-rows: 1

.. csv-table:: Tail balance S3 - S1 at band code 7, injected at 50% duty
   :file: tables/schematic_check_tails.csv
   :header-rows: 1

In that run the model's calibrated frequency reads 3.7% to 4.4% low at tt, 1.3% to 1.8% low at ss_hot and 2.2% to 3.0% low at ff_cold. The error drifts across the codes by at most 0.8 of a point, so the model's relative band steps hold within that. The pair's fingers are 2.97 um wide, where the ring model alone reads about 2% to 4% low on the Model validation page. That figure was not run again here. The model's supply current at the top band of ss_hot lies 2.3% under the bench's free-running and 1.1% under it locked. The model's tail balance lies within 21 uA of the bench's at every corner, inside the tolerance, and within 0.3 uA at ff_cold. At tt and ss_hot the bench's S1 is the larger by 10 and 21 uA more than the model gives, which is the error that the ss_hot tail balance case of the CI tests lists.

Locked supply current at ff_cold
--------------------------------

Because the supply current is the objective of the sizing search, ``make checks`` also compares it with the model in one run, outside CI, since the current row already measures the supply at ff_cold. The test ``test_locked_supply_ff_cold`` runs ``tran.sp`` at ff_cold with 60% input duty, band code 7 and TRIM at 4, injected at twice the model's code-7 free-running frequency at ff_cold, with no wiring allowance. The model's ``supply_a``, which includes IBIAS, must lie within 10% of the bench's ``idd_ma`` over 6 to 26 ns. The run of ``make checks`` on commit 08ed681 printed:

.. list-table::
   :header-rows: 1

   * - injection (GHz)
     - output (GHz)
     - locked
     - sim (mA)
     - model (mA)
     - model %
   * - 7.8013
     - 3.9007
     - yes
     - 2.450
     - 2.574
     - +5.1

Trim legs (DR-2)
----------------

An operating point at tt with the inputs static and band code 7 is solved at TRIM codes 0, 4 and 7 in one run, the codes set by ``alter``. The trim current is the sum of the legs XMT0, XMT1 and XMT2 into CS1 less the fixed leg XMTF on CS3, and one unit is the current of XMT0 at code 7. Each code must lie within its own value less the fixed leg's quarter fingers, codes 0 and 7 within 0.2 units and code 4, which the benches run, within 0.02 units. On the committed record, whose fixed leg holds 3 quarters, these are -3, +1 and +4. The run of ``tests/test_ilro_schematic.py`` on commit cee8a60 printed -2.962, +0.942 and +3.912 units, so code 4 misses its bound, a strict expected failure in the pending list, because the legs of four and three quarters sit at different drains. The figures below are those of the record before, whose fixed leg held 4 quarters, so that code 4 was neutral. For ``test_trim_span`` the run of ``tests/test_ilro_schematic.py`` on commit c91e47b printed -3.905, -0.013 and +2.957 units, with one unit of 11.552 uA and the code-4 leg at 44.974 uA against the fixed leg's 45.122 uA. The four-finger legs carry about 10% less than their nominal 50 uA and XMT0 about 8% less than its 12.5 uA, because their drains sit at CS, lower than the reference diode's.

Saturation of the injection units (DR-1)
----------------------------------------

An operating point cannot hold an AC-coupled gate at its high level, so this deck replaces each coupling capacitor and bias resistor by an ideal source from the gate to its bias node, VBINJ or VBINJC, at the level that the gate reaches when high or low at 50% duty. The offsets take the swing that reaches the gate past the unit's own gate capacitance at the true bias, as the model takes it at ss_hot (``chaqir.ilro.gate_swing``; the record before used its ``gate_share`` of 0.7481). Three input states are solved at ss_hot, because A and B never overlap: A high, B high, and both low. Each unit's margin is VDS - ``[vdss]`` in the state where it is on. ``test_injection_units_saturated`` and ``test_injection_units_have_margin`` solve the states at the schematic's own bias, and ``test_saturation_margin_against_model`` solves them once more with the gates at the model's levels. The run of ``tests/test_ilro_schematic.py`` on commit c91e47b printed:

.. list-table::
   :header-rows: 1

   * - gates at
     - VBINJ (V)
     - VBINJC (V)
     - MA, MB (mV)
     - MAB, MBB (mV)
   * - schematic bias plus the offsets
     - 0.241
     - 0.394
     - +86.2
     - +113.3
   * - model levels plus the offsets
     - 0.257
     - 0.418
     - +72.8
     - +85.2
   * - model, ``ilro.saturation_margin``
     - 0.257
     - 0.418
     - +51.6 (the lesser side)
     -

Every unit keeps more than the 50 mV that the search asks. The model's lesser margin must lie within 2 mV of the least simulated margin at the model's levels, but it lies 21.3 mV below it, so ``test_saturation_margin_against_model`` is a strict expected failure, listed in the pending list. The model takes the saturation voltage as 2 / (gm/ID), which on the record before this one lay about 55 mV above PSP's ``[vdss]`` at the unit's on level, so the model's margin is the pessimistic one. That comparison was not run again on the present record. A first version of the deck applied the whole 0.5 V input swing to the gates, which put the margin at the model's levels 10.4 mV above the model on an earlier record, and that deck was not run again. In a probe run of ``tran.sp`` at 4.5 GHz and 60% input duty on the record before this one, which saved PSP's ``[vds]`` and ``[vdss]`` of MA and MAB, MA kept at least 113 mV at ss_hot, 181 mV at tt and 251 mV at ff_cold over the locked window. That probe was not run again on the present record. The table is that of the record before the mend of the injection. On the committed record the run of ``tests/test_ilro_schematic.py`` on commit cee8a60 printed a model margin of 54.5 mV at ss_hot and 45.2 mV (true units) and 29.2 mV (complement units) at the model's levels, so the model now lies 25.3 mV above the schematic there, and the case is still a strict expected failure. The cause of the change has not been traced.

Tail balance (DR-13)
--------------------

The tran bench reads the S3 - S1 tail current from the output common mode: the mean drop across each pair's two loads over the bench's window, 6 to 26 ns, divided by the resistance of one load held at 0.3 V beside the block at the same corner. ``test_tail_difference_against_device_currents`` checks that measure against the channel currents in one run at tt on band code 4, injected at twice the model's calibrated frequency of that code: the summed currents into CS3 (the S3 tail, MAB, MBB and the fixed trim leg's switch) less those into CS1 (the S1 tail, MA, MB and the trim switches) must lie within 2 uA of the bench's figure. Its run on commit a12635f printed -13.33 uA from the devices and -13.29 uA from the bench (4.969 GHz, locked), against -20.65 and -21.79 uA in the run on commit c91e47b, whose bench started the injection inputs away from their mean and read 10 to 30 ns. The model comparison at three corners is the last table above, and the ``tail_balance`` stretch row of the benches bounds the figure to 30 uA at every point of the current row, which it misses at ff_cold and 40% input duty (-36.43 uA in the run of ``.ci/run`` on a clean clone of commit 08ed681).

A first bias cell drew its shift currents from tail fingers whose drain was VBINJ itself, which put them in triode, and it sized the shift resistors for the whole input swing. Its schematic left Stage-Q 31 to 45 uA light against a model that had it slightly heavy. That schematic was not run again. The shift sinks are now trim fingers at a quarter of a tail finger's current density, and the shifts take the swing that reaches the gate.

Coupling time constant (DR-16)
------------------------------

The coupling time constant is the rppd resistance times the cap_cmim capacitance and the injection unit's gate. In the run of ``tests/test_ilro_schematic.py`` on commit c91e47b, ``ilro.coupling_constant`` agreed with a hand calculation from the kit's values (sheet resistance 260, 286 and 234 ohm/sq at typ, wcs and bcs, 35 ohm um at each end, 12 nm of width growth, 1.5 fF/um2 times 1.0, 1.1 and 0.9) within 0.1% at every corner. The search sizes the resistor for 2.25 ns at tt, which the test holds inside 2 to 2.5 ns. On the committed record ``ilro.coupling_constant`` gives 2.511 ns at ss_hot and 2.052 ns at ff_cold (on commit cee8a60; 2.624 and 1.927 ns on the record before), ss_hot outside the window, and ``test_coupling_constant_corners`` holds that as a strict expected miss: the kit's capacitor and resistor corners spread it by 1.36 times, which no choice of R and C can keep inside a window of 1.25 times. The run on commit c91e47b held that miss but printed no constant, so these three figures were not run again.
