Schematic checks of the ILRO
============================

These checks run the ILRO netlist of the committed sizing record in ngspice, on the schematic, against the figures of the model (``chaqir.ilro``). The band sweep and the supply current at ss_hot come from ``benches/schematic_check.py``, which runs outside CI. The trim, saturation, tail balance and coupling checks and the locked supply current at ff_cold are tests in ``tests/test_ilro_schematic.py``, which run in CI. Every ngspice run has its own folder, a copy of the kit's ``.spiceinit``, PDK=ihp-sg13g2 and one thread.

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
     - 1.514
     - 1.479
     - -2.3
     - 1.400
     - 1.425
     - +1.8
     - 1.600
     - 1.539
     - -3.8
   * - 1
     - 1.626
     - 1.583
     - -2.6
     - 1.500
     - 1.525
     - +1.7
     - 1.720
     - 1.649
     - -4.1
   * - 2
     - 1.763
     - 1.718
     - -2.6
     - 1.622
     - 1.652
     - +1.8
     - 1.868
     - 1.790
     - -4.2
   * - 3
     - 1.916
     - 1.861
     - -2.9
     - 1.757
     - 1.787
     - +1.7
     - 2.032
     - 1.940
     - -4.5
   * - 4
     - 2.148
     - 2.094
     - -2.5
     - 1.961
     - 2.006
     - +2.3
     - 2.282
     - 2.186
     - -4.2
   * - 5
     - 2.376
     - 2.311
     - -2.8
     - 2.160
     - 2.210
     - +2.3
     - 2.530
     - 2.415
     - -4.5
   * - 6
     - 2.675
     - 2.608
     - -2.5
     - 2.420
     - 2.488
     - +2.8
     - 2.855
     - 2.731
     - -4.3
   * - 7
     - 3.032
     - 2.955
     - -2.6
     - 2.727
     - 2.809
     - +3.0
     - 3.244
     - 3.100
     - -4.5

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
     - 1.619
     - 1.637
     - +1.1

Made by ``.venv/bin/python benches/schematic_check.py`` from ``designs/ilro.toml`` in 1.8 minutes (25 runs, at most 6 at once).

.. schematic_check table end

The model reads 2.3% to 2.9% low at tt, 3.8% to 4.5% low at ff_cold and 1.7% to 3.0% high at ss_hot. The error drifts across the codes by 0.6 of a point at tt, 0.7 at ff_cold and 1.3 at ss_hot, but it changes by at most 0.6 of a point from one code to the next, so the model's relative band steps hold within that. The supply current at the top band of ss_hot lies within 1.1% of the model, static or locked.

Locked supply current at ff_cold
--------------------------------

Because the supply current is the objective of the sizing search, CI also compares it with the model in one short transient. The test ``test_locked_supply_ff_cold`` runs the ring for 20 ns at ff_cold with 60% input duty, band code 7 and TRIM at 4, and injects at twice the model's code-7 free-running frequency at ff_cold, with no wiring allowance. The current is the mean of VDDA plus IBIAS over whole output periods in the last 10 ns, and the model's ``supply_a``, which includes IBIAS, must lie within 10% of it. The transient uses the 10 ps print step of the specification's benches, where the band sweep above uses 2 ps. The run of ``tests/test_ilro_schematic.py::test_locked_supply_ff_cold`` on the committed record gave:

.. list-table::
   :header-rows: 1

   * - injection (GHz)
     - output (GHz)
     - locked
     - sim (mA)
     - model (mA)
     - model %
   * - 6.1990
     - 3.0997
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

Every unit keeps more than the 50 mV that the search asks. The model's lesser margin must lie within 2 mV of the least simulated margin at the model's levels, but it lies 44.6 mV below it, so ``test_saturation_margin_against_model`` is a strict expected failure, listed in the pending list. The model takes the saturation voltage as 2 / (gm/ID), 0.36 V at the unit's on level, which lies about 55 mV above PSP's ``[vdss]`` there, so the 50 mV that the search holds on the model is about 95 mV on the schematic. A first version of the deck applied the whole 0.5 V input swing to the gates, which put the margin at the model's levels 10.4 mV above the model on this record and 1.5 mV above it on the record before. In the injected transients of the next check (``test_tail_balance``), MA keeps at least 120 mV at ss_hot, 203 mV at tt and 258 mV at ff_cold while it conducts.

Tail balance (DR-13)
--------------------

Three 30 ns transients, one a corner and run side by side, lock the ring at 50% input duty with the injection at twice the model's code-7 free-running frequency at that corner. The S3 - S1 tail current is the time average, over whole output periods in the last 10 ns, of the summed channel currents into CS3 (the S3 tail, MAB, MBB and the fixed trim leg's switch) less those into CS1 (the S1 tail, MA, MB and the trim switches). It must lie within 30 uA or 25% of the model's on current of one injection unit, whichever is larger, of the model's figure. The run of ``tests/test_ilro_schematic.py::test_tail_balance`` on the committed record gave:

.. list-table::
   :header-rows: 1

   * - corner
     - output (GHz)
     - locked
     - S3 - S1 sim (uA)
     - model (uA)
     - limit (uA)
   * - tt
     - 2.9546
     - yes
     - -12.1
     - -13.0
     - 40.9
   * - ss_hot
     - 2.8090
     - yes
     - -13.3
     - -7.8
     - 31.1
   * - ff_cold
     - 3.0995
     - yes
     - -11.3
     - -21.3
     - 55.2

A first bias cell drew its shift currents from tail fingers whose drain was VBINJ itself, which put them in triode, and it sized the shift resistors for the whole input swing. Its schematic left Stage-Q 31 to 45 uA light against a model that had it slightly heavy. The shift sinks are now trim fingers at a quarter of a tail finger's current density, and the shifts take the swing that reaches the gate.

Coupling time constant (DR-16)
------------------------------

The coupling time constant is the rppd resistance times the cap_cmim capacitance and the injection unit's gate. ``ilro.coupling_constant`` agrees with a hand calculation from the kit's values (sheet resistance 260, 286 and 234 ohm/sq at typ, wcs and bcs, 35 ohm um at each end, 12 nm of width growth, 1.5 fF/um2 times 1.0, 1.1 and 0.9) within 0.1% at every corner. The search sizes the resistor for 2.25 ns at tt, which the test holds inside 2 to 2.5 ns. On the committed record ``ilro.coupling_constant`` gives 2.677 ns at ss_hot and 1.870 ns at ff_cold, outside the window, and ``test_coupling_constant_corners`` holds that as a strict expected miss: the kit's capacitor and resistor corners alone spread it by 1.43 times, which no choice of R and C can keep inside a window of 1.25 times.
