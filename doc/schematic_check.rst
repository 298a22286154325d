Schematic checks of the ILRO
============================

These checks run the ILRO netlist of the committed sizing record in ngspice, on the schematic, against the figures of the model (``chaqir.ilro``). The band sweep, the supply current at ss_hot and the tail balance come from ``benches/schematic_check.py``, which runs the specification's tran bench (``benches/tran.sp``, described in the benches document) outside CI. The trim, saturation and coupling checks, the bench's tail measure against the device currents and the locked supply current at ff_cold are tests in ``tests/test_ilro_schematic.py``, which run in CI. Every ngspice run has its own folder, a copy of the kit's ``.spiceinit``, PDK=ihp-sg13g2 and one thread.

Band codes and supply current
-----------------------------

Each band code runs in one run of ``tran.sp`` with the code set and the injection inputs held at their mean level throughout (``inject`` = 0), TRIM at 4 and 10 fF on each output, and the frequency is read from the rising crossings of IP - IN from 10 to 30 ns. The model is taken with no wiring allowance, as the schematic has none. The supply current is the bench's ``idd_ma``, VDDA plus IBIAS, on the top band at ss_hot, free-running and locked at 50% input duty. The tail balance is the bench's ``tail_diff_ua`` at each corner, locked on the top band at twice the model's free-running frequency, against the model's S3 minus S1 tail current. The model must lie within 30 uA or a quarter of the model's on current of one injection unit, whichever is larger, of the bench's figure.

.. schematic_check table start

.. list-table:: Free-running frequency by band code
   :header-rows: 1

   * - code
     - tt sim GHz
     - tt model GHz
     - tt model %
     - ss_hot sim GHz
     - ss_hot model GHz
     - ss_hot model %
     - ff_cold sim GHz
     - ff_cold model GHz
     - ff_cold model %
   * - 0
     - 1.513
     - 1.479
     - -2.3
     - 1.400
     - 1.425
     - +1.8
     - 1.599
     - 1.539
     - -3.8
   * - 1
     - 1.625
     - 1.583
     - -2.5
     - 1.499
     - 1.525
     - +1.7
     - 1.719
     - 1.649
     - -4.1
   * - 2
     - 1.762
     - 1.718
     - -2.5
     - 1.621
     - 1.652
     - +1.9
     - 1.866
     - 1.790
     - -4.1
   * - 3
     - 1.914
     - 1.861
     - -2.8
     - 1.756
     - 1.787
     - +1.8
     - 2.030
     - 1.940
     - -4.4
   * - 4
     - 2.145
     - 2.094
     - -2.4
     - 1.959
     - 2.006
     - +2.4
     - 2.279
     - 2.186
     - -4.1
   * - 5
     - 2.373
     - 2.311
     - -2.6
     - 2.158
     - 2.210
     - +2.4
     - 2.526
     - 2.415
     - -4.4
   * - 6
     - 2.671
     - 2.608
     - -2.3
     - 2.416
     - 2.488
     - +2.9
     - 2.849
     - 2.731
     - -4.1
   * - 7
     - 3.026
     - 2.955
     - -2.4
     - 2.722
     - 2.809
     - +3.2
     - 3.236
     - 3.100
     - -4.2

.. list-table:: Supply current at ss_hot, band code 7
   :header-rows: 1

   * - run
     - sim mA
     - model mA
     - model %
   * - free-running, inputs static
     - 1.523
     - 1.519
     - -0.3
   * - injected at 50% duty, 5.618 GHz, locked at 2.8090 GHz
     - 1.618
     - 1.637
     - +1.2

.. list-table:: Tail balance S3 - S1 at band code 7, injected at 50% duty
   :header-rows: 1

   * - corner
     - injection GHz
     - output GHz
     - locked
     - sim uA
     - model uA
     - tolerance uA
     - model within
   * - tt
     - 5.909
     - 2.9546
     - yes
     - -15.6
     - -13.0
     - 40.9
     - yes
   * - ss_hot
     - 5.618
     - 2.8090
     - yes
     - -17.4
     - -7.8
     - 31.1
     - yes
   * - ff_cold
     - 6.199
     - 3.0996
     - yes
     - -14.1
     - -21.3
     - 55.2
     - yes

Made by ``.venv/bin/python benches/schematic_check.py`` from ``designs/ilro.toml`` with ``benches/tran.sp`` in 0.5 minutes (27 runs, at most 6 at once).

.. schematic_check table end

The model reads 2.3% to 2.8% low at tt, 3.8% to 4.4% low at ff_cold and 1.7% to 3.2% high at ss_hot. The error drifts across the codes by half a point at tt, 0.6 of a point at ff_cold and 1.5 points at ss_hot, but it changes by at most 0.6 of a point from one code to the next, so the model's relative band steps hold within that. The supply current at the top band of ss_hot lies within 1.2% of the model, static or locked, and the model's tail balance lies within 10 uA of the bench's at every corner.

Locked supply current at ff_cold
--------------------------------

Because the supply current is the objective of the sizing search, CI also compares it with the model in one run. The test ``test_locked_supply_ff_cold`` runs ``tran.sp`` at ff_cold with 60% input duty, band code 7 and TRIM at 4, injected at twice the model's code-7 free-running frequency at ff_cold, with no wiring allowance. The model's ``supply_a``, which includes IBIAS, must lie within 10% of the bench's ``idd_ma`` over 10 to 30 ns. The run of ``tests/test_ilro_schematic.py::test_locked_supply_ff_cold`` on the committed record gave:

.. list-table::
   :header-rows: 1

   * - injection (GHz)
     - output (GHz)
     - locked
     - sim (mA)
     - model (mA)
     - model %
   * - 6.1990
     - 3.0996
     - yes
     - 1.797
     - 1.830
     - +1.8

Trim legs (DR-2)
----------------

An operating point at tt with the inputs static and band code 7 is solved at TRIM codes 0, 4 and 7 in one run, the codes set by ``alter``. The trim current is the sum of the legs XMT0, XMT1 and XMT2 into CS1 less the fixed leg XMTF on CS3, and one unit is the current of XMT0 at code 7. Codes 0 and 7 must lie within 0.2 units of -4 and +3, and code 4 within 0.02 units of zero. The run of ``tests/test_ilro_schematic.py::test_trim_span`` on the committed record gave -3.889, -0.008 and +2.959 units, with one unit of 11.708 uA and the code-4 leg at 45.445 uA against the fixed leg's 45.542 uA. The four-finger legs carry about 9% less than their nominal 50 uA and XMT0 about 6% less than its 12.5 uA, because their drains sit at CS, lower than the reference diode's.

Saturation of the injection units (DR-1)
----------------------------------------

An operating point cannot hold an AC-coupled gate at its high level, so this deck replaces each coupling capacitor and bias resistor by an ideal source from the gate to its bias node, VBINJ or VBINJC, at the level that the gate reaches when high or low at 50% duty. The offsets take the swing that reaches the gate past the unit's own gate capacitance, ``gate_share`` of the 0.5 V input swing (0.8879 on this record), as the model does. Three input states are solved at ss_hot, because A and B never overlap: A high, B high, and both low. Each unit's margin is VDS - ``[vdss]`` in the state where it is on. ``test_injection_units_saturated`` and ``test_injection_units_have_margin`` solve the states at the schematic's own bias, and ``test_saturation_margin_against_model`` solves them once more with the gates at the model's levels. Their runs on the committed record gave:

.. list-table::
   :header-rows: 1

   * - gates at
     - VBINJ (V)
     - VBINJC (V)
     - MA, MB (mV)
     - MAB, MBB (mV)
   * - schematic bias plus the offsets
     - 0.240
     - 0.419
     - +116.1
     - +149.0
   * - model levels plus the offsets
     - 0.252
     - 0.440
     - +107.0
     - +129.9
   * - model, ``ilro.saturation_margin``
     - 0.252
     - 0.440
     - +62.4 (the lesser side)
     -

Every unit keeps more than the 50 mV that the search asks. The model's lesser margin must lie within 2 mV of the least simulated margin at the model's levels, but it lies 44.6 mV below it, so ``test_saturation_margin_against_model`` is a strict expected failure, listed in the pending list. The model takes the saturation voltage as 2 / (gm/ID), 0.36 V at the unit's on level, which lies about 55 mV above PSP's ``[vdss]`` there, so the 50 mV that the search holds on the model is about 95 mV on the schematic. A first version of the deck applied the whole 0.5 V input swing to the gates, which put the margin at the model's levels 10.4 mV above the model on this record and 1.5 mV above it on the record before. In a probe run of ``tran.sp`` at 4.5 GHz and 60% input duty, which saved PSP's ``[vds]`` and ``[vdss]`` of MA and MAB, MA kept at least 113 mV at ss_hot, 181 mV at tt and 251 mV at ff_cold over the locked window.

Tail balance (DR-13)
--------------------

The tran bench reads the S3 - S1 tail current from the output common mode: the mean drop across each pair's two loads over 10 to 30 ns, divided by the resistance of one load held at 0.3 V beside the block at the same corner. ``test_tail_difference_against_device_currents`` checks that measure against the channel currents in one run at tt, band code 4 and 4.5 GHz: the summed currents into CS3 (the S3 tail, MAB, MBB and the fixed trim leg's switch) less those into CS1 (the S1 tail, MA, MB and the trim switches) must lie within 2 uA of the bench's figure. Its run on the committed record gave -16.64 uA from the devices and -16.72 uA from the bench. The model comparison at three corners is the last table above, and the ``tail_balance`` row of the benches holds the figure within 30 uA at every point of the current row.

A first bias cell drew its shift currents from tail fingers whose drain was VBINJ itself, which put them in triode, and it sized the shift resistors for the whole input swing. Its schematic left Stage-Q 31 to 45 uA light against a model that had it slightly heavy. The shift sinks are now trim fingers at a quarter of a tail finger's current density, and the shifts take the swing that reaches the gate.

Coupling time constant (DR-16)
------------------------------

The coupling time constant is the rppd resistance times the cap_cmim capacitance and the injection unit's gate. ``ilro.coupling_constant`` agrees with a hand calculation from the kit's values (sheet resistance 260, 286 and 234 ohm/sq at typ, wcs and bcs, 35 ohm um at each end, 12 nm of width growth, 1.5 fF/um2 times 1.0, 1.1 and 0.9) within 0.1% at every corner. The search sizes the resistor for 2.25 ns at tt, which the test holds inside 2 to 2.5 ns. On the committed record ``ilro.coupling_constant`` gives 2.677 ns at ss_hot and 1.870 ns at ff_cold, outside the window, and ``test_coupling_constant_corners`` holds that as a strict expected miss: the kit's capacitor and resistor corners alone spread it by 1.43 times, which no choice of R and C can keep inside a window of 1.25 times.
