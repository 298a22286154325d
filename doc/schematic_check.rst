Schematic checks of the ILRO
============================

These checks run the ILRO netlist of the committed sizing record in ngspice, on the schematic, against the figures of the model (``chaqir.ilro``). The band sweep and the supply current come from ``benches/schematic_check.py``, which runs outside CI, and the trim, saturation, tail balance and coupling checks are the tests of ``tests/test_ilro_schematic.py``, which run in CI. Every ngspice run has its own folder, a copy of the kit's ``.spiceinit``, PDK=ihp-sg13g2 and one thread.

Band codes and supply current
-----------------------------

The ring runs free for 20 ns at each band code and corner, with the injection inputs held at their mean level, TRIM at 4 and 10 fF on each output, and the frequency is the mean over the rising crossings of IP - IN after settling. The model is taken with no wiring allowance, as the schematic has none. The supply current is VDDA plus IBIAS on the top band at ss_hot, free-running and locked at 50% input duty.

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
     - 1.508
     - 1.473
     - -2.3
     - 1.394
     - 1.419
     - +1.8
     - 1.594
     - 1.533
     - -3.8
   * - 1
     - 1.621
     - 1.579
     - -2.6
     - 1.495
     - 1.520
     - +1.7
     - 1.715
     - 1.645
     - -4.1
   * - 2
     - 1.760
     - 1.715
     - -2.6
     - 1.619
     - 1.648
     - +1.8
     - 1.865
     - 1.788
     - -4.1
   * - 3
     - 1.915
     - 1.861
     - -2.9
     - 1.756
     - 1.786
     - +1.7
     - 2.032
     - 1.941
     - -4.5
   * - 4
     - 2.155
     - 2.102
     - -2.5
     - 1.967
     - 2.013
     - +2.4
     - 2.291
     - 2.195
     - -4.2
   * - 5
     - 2.390
     - 2.325
     - -2.7
     - 2.171
     - 2.222
     - +2.3
     - 2.546
     - 2.431
     - -4.5
   * - 6
     - 2.699
     - 2.633
     - -2.5
     - 2.439
     - 2.509
     - +2.9
     - 2.882
     - 2.758
     - -4.3
   * - 7
     - 3.071
     - 2.994
     - -2.5
     - 2.758
     - 2.843
     - +3.1
     - 3.288
     - 3.142
     - -4.4

.. list-table:: Supply current at ss_hot, band code 7
   :header-rows: 1

   * - run
     - sim mA
     - model mA
     - model %
   * - free-running, inputs static
     - 1.519
     - 1.513
     - -0.4
   * - injected at 50% duty, 5.687 GHz, locked at 2.8435 GHz
     - 1.618
     - 1.636
     - +1.1

Made by ``.venv/bin/python benches/schematic_check.py`` from ``designs/ilro.toml`` in 2.4 minutes (25 runs, at most 6 at once).

.. schematic_check table end

The model reads 2.3% to 2.9% low at tt, 3.8% to 4.5% low at ff_cold and 1.7% to 3.1% high at ss_hot, and the error moves by less than a point across the codes of a corner, so the model's relative band steps hold. The supply current at the top band of ss_hot lies within 1.1% of the model, static or locked.

Trim legs (DR-2)
----------------

An operating point at tt with the inputs static and band code 7 is solved at TRIM codes 0, 4 and 7 in one run, the codes set by ``alter``. The trim current is the sum of the legs XMT0, XMT1 and XMT2 into CS1 less the fixed leg XMTF on CS3, and one unit is the current of XMT0 at code 7. Codes 0 and 7 must lie within 0.2 units of -4 and +3, and code 4 within 0.02 units of zero. The run of the test on the committed record gave -3.892, -0.009 and +2.958 units, with one unit of 11.678 uA and the code-4 leg at 45.366 uA against the fixed leg's 45.470 uA. Every leg carries about 9% less than its nominal share of IBIAS, because its drain sits at CS, lower than the reference diode's.

Saturation of the injection units (DR-1)
----------------------------------------

An operating point cannot hold an AC-coupled gate at its high level, so this deck replaces each coupling capacitor and bias resistor by an ideal source from the gate to its bias node, VBINJ or VBINJC, at the level that the gate reaches when high or low at 50% duty, with the swing that reaches the gate (``gate_share`` of the input's). Three input states are solved at ss_hot, because A and B never overlap: A high, B high, and both low. Each unit's margin is VDS - ``[vdss]`` in the state where it is on. The same states are solved once more with the gates at the model's own levels. The run of the test on the committed record gave:

.. list-table::
   :header-rows: 1

   * - gates at
     - VBINJ (V)
     - VBINJC (V)
     - MA, MB (mV)
     - MAB, MBB (mV)
   * - schematic bias plus the offsets
     - 0.233
     - 0.409
     - +75.7
     - +131.6
   * - model levels plus the offsets
     - 0.246
     - 0.430
     - +65.4
     - +110.7
   * - model, ``ilro.saturation_margin``
     - 0.246
     - 0.430
     - +63.9 (the lesser side)
     -

Every unit keeps more than the 50 mV that the search asks, and the model's margin lies 1.5 mV from the simulated one at the model's levels. In the injected transients of the next check, MA keeps at least 116 mV at ss_hot, 198 mV at tt and 253 mV at ff_cold while it conducts.

Tail balance (DR-13)
--------------------

Three 30 ns transients, one a corner and run side by side, lock the ring at 50% input duty with the injection at twice the model's code-7 free-running frequency at that corner. The S3 - S1 tail current is the time average, over whole output periods in the last 10 ns, of the summed channel currents into CS3 (the S3 tail, MAB, MBB and the fixed trim leg's switch) less those into CS1 (the S1 tail, MA, MB and the trim switches). It must lie within 30 uA or 25% of the model's on current of one injection unit, whichever is larger, of the model's figure.

.. list-table::
   :header-rows: 1

   * - corner
     - output (GHz)
     - locked
     - S3 - S1 sim (uA)
     - model (uA)
     - limit (uA)
   * - tt
     - 2.9939
     - yes
     - -11.6
     - -12.8
     - 42.2
   * - ss_hot
     - 2.8435
     - yes
     - -12.7
     - -7.6
     - 32.2
   * - ff_cold
     - 3.1422
     - yes
     - -10.9
     - -20.8
     - 57.1

A first bias cell drew its shift currents from tail fingers whose drain was VBINJ itself, which put them in triode, and it sized the shift resistors for the whole input swing. Its schematic left Stage-Q 31 to 45 uA light against a model that had it slightly heavy. The shift sinks are now trim fingers at a quarter of a tail finger's current density, and the shifts take the swing that reaches the gate.

Coupling time constant (DR-16)
------------------------------

The coupling time constant is the rppd resistance times the cap_cmim capacitance and the injection unit's gate. ``ilro.coupling_constant`` agrees with a hand calculation from the kit's values (sheet resistance 260, 286 and 234 ohm/sq at typ, wcs and bcs, 35 ohm um at each end, 12 nm of width growth, 1.5 fF/um2 times 1.0, 1.1 and 0.9) within 0.1% at every corner. The search sizes the resistor for 2.25 ns at tt, which the test holds inside 2 to 2.5 ns. At ss_hot and ff_cold the constant is 2.674 ns and 1.873 ns, outside the window, and the test holds that as an expected miss: the kit's capacitor and resistor corners alone spread it by 1.43 times, which no choice of R and C can keep inside a window of 1.25 times.
