Sizing search
=============

``chaqir size`` writes the sizing record ``designs/ilro.toml``. It searches six sizes with scipy's differential evolution from a fixed seed (2012), 6 members a variable over 30 generations, and keeps the sizing of lowest supply current that meets every budget below at the corners tt, ss_hot and ff_cold, as the model of the ring and the whole ILRO predicts them. The band capacitor widths are chosen inside every evaluation by ``chaqir.bands.best_weights``. The record names the command that made it. CI gives every figure of the committed record again from its sizes (``chaqir size --evaluate``) and holds the result equal to the committed record (``[[rebuilt]]``), so a change of the model or the tables that moves a figure fails CI. The search itself took 4 to 16 minutes on 2 cores, so it runs outside CI in ``make sized``, which fails unless it gives the committed record, and it prints a line a generation with the evaluations so far, the best supply current and whether that sizing meets every budget. The result does not depend on the number of worker processes. With the code of commit a12635f, a search on 2 workers pinned to 2 cores took 14 min 56 s and gave the record of that time byte for byte. With the code of commit cee8a60, a search on 6 workers beside other runs on 8 cores took 10 min 7 s and gave the committed record byte for byte.

Variables
---------

.. list-table::
   :header-rows: 1

   * - variable
     - range
   * - tail fingers of S2 and S4, one IBIAS finger current (50 uA) each
     - 4 to 16
   * - injection unit, in finger currents
     - 2, 4 or 6
   * - load resistance
     - 500 to 2000 ohm
   * - pair finger width, 4 fingers each
     - 1 to 5 um
   * - injection unit width, L = 0.5 um
     - 2 to 24 um
   * - coupling capacitor, cap_cmim
     - 50 to 250 fF

Every other size is held at the plan's first cut: pair L = 0.2 um, rppd loads 1 um wide, tail L = 0.5 um with 1 um fingers, band L = 2 um, a coupling time constant of 2.25 ns at tt, the replica of one injection finger, the shift sinks of the bias cell and the trim legs.

Three sizes follow from the others in every evaluation. The two shift resistors are solved at tt and 50% input duty (``chaqir.ilro.shift_resistances``) so that a true gate, high for a quarter of the output period, and a complement gate, high for three quarters, each reach their replica's gate when high. The solve takes the swing that reaches the gate, cap_cmim against the unit's gate capacitance at the true bias, and the current that each shift sink carries at its own level. The fixed Mc leg on CS3 is the number of quarter fingers, 1 to 7, that leaves the model's S3 minus S1 tail current nearest zero at tt and 50% input duty (``chaqir.ilro.fixed_leg``), with TRIM at 4 on CS1. The Symmetry of I and Q page gives the reason for all three.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - budget
     - where it is held
   * - supply current (VDDA plus IBIAS) at most 4 mA
     - ff_cold, 60% input duty, top band (DR-15)
   * - stage gain at least 1.5
     - ss_hot, at the calibration bias (inputs at their mean level) and the locked one (DR-14)
   * - the top code's upper lock edge at least 2.5 GHz times 1.015, and the bottom code's lower edge at most 2.0 GHz / 1.015
     - every corner, both with 20 fF of wiring on every ring node and with none, and 10 fF on each I and Q output (DR-5, DR-19)
   * - lock window at least the largest band step plus 3%
     - every corner, with and without the wiring (DR-4)
   * - abs(mean) + 3.75 sigma of the quadrature error at most 5 deg
     - every corner (DR-17)
   * - every injection unit saturated at its on level with 50 mV to spare
     - ss_hot and ff_cold (DR-1)
   * - S3 minus S1 DC tail current within 30 uA
     - every corner, 45% and 55% input duty (DR-30)

Each code's frequency is its calibration, with the injection inputs at their mean level, and its lock edges are those of the Ring model page, centred where the switching injection's mean current moves the ring. The wiring allowance of 20 fF is what Magic extracts on one ``cml_pair``'s output and the next stage's input (OUTP 10.7 fF and INP 4.3 fF on the committed record, from signoff's extraction of the stage on commit f5a9c11), and 5 fF for the routes between cells, which the layout of the whole block will measure. The schematic has no wiring, so its steps are larger: the band must be covered in both states, because the schematic benches of CI judge the one and the specification the other.

The band weights minimise the largest step of the eight codes over the span that the corners need, with the frequency taken as 1 / (R C) of a node, over the six cases of corner and wiring. The narrowest band capacitor is 0.3 um, the narrowest Activ that holds a contact (Cnt.a + 2 Cnt.c). With that floor the best weights give a larger span than needed and a largest step near 12%. For the plan's node of about 60 fF, weights down to 0.18 um would give about 6%, the plan's figure, and the floor of 0.3 um gives 9.8% there (the band search's tests hold both).

Result
------

The record committed with this page was written by ``chaqir size --seed 2012 --current-ma 4 --wiring-ff 20``. Its sizes are 11.86 um pair devices in 4 fingers, 997.5 ohm loads, 11 tail fingers (S2 and S4 at 0.55 mA nominal, S1 and S3 legs of 7 and 1 fingers), injection units of 6 finger currents (300 uA) in 23.205 um of 6 fingers, a 71.4 fF cap_cmim coupling onto 13.73 kohm, shift resistors of 4085 and 1289 ohm, a fixed leg of 3 quarter fingers, and band capacitors of 0.3, 0.64 and 1.37 um. The model of commit 1860170, whose lock window takes the CS node's share of the injection against one pair device carrying the whole tail (Model validation, Lock window), gives these figures for it, with the wiring allowance unless the row says otherwise:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - top code, calibrated (GHz)
     - 2.570
     - 2.355
     - 2.819
   * - top code, upper lock edge (GHz)
     - 2.955
     - 2.626
     - 3.287
   * - bottom code, lower lock edge (GHz)
     - 1.356
     - 1.287
     - 1.414
   * - largest band step
     - 10.5%
     - 10.0%
     - 11.0%
   * - largest band step, no wiring
     - 13.4%
     - 12.8%
     - 14.0%
   * - lock window
     - 23.6%
     - 19.4%
     - 27.4%
   * - lock window, no wiring
     - 21.0%
     - 16.8%
     - 24.8%
   * - window centre above the calibration
     - +3.2%
     - +1.8%
     - +2.9%
   * - abs(mean) + 3.75 sigma (deg)
     - 1.76
     - 1.76
     - 2.12
   * - injection saturation margin (mV)
     -
     - 55
     - 188
   * - S3 minus S1 DC tail current at 50% duty (uA)
     - -4.6
     - -0.3
     - -7.4
   * - greater size of S3 minus S1 at 45% and 55% duty (uA)
     - 7.3
     - 3.1
     - 19.3

The supply current at ff_cold and 60% input duty is 2.55 mA, and the least stage gain at ss_hot is 1.643. No budget binds closely: the step budget at ss_hot without wiring keeps 1.0% of window to spare, the top edge at ss_hot 3.5%, the saturation margin at ss_hot 9% and the gain 9.5%.

The record before this one (2.57 mA, 13.28 um pair devices, 10 tail fingers, units of 4 finger currents in 16.905 um, a 200 fF coupling) drew its shift resistors from a closed form: the swing times a gate share taken at the unit's on-state gate capacitance, over the shift sink's nominal current. Its true gates then reached 52 mV above the complement gates when high at tt and 55 mV at ff_cold, so the complement injected 0.61 to 0.84 of the true side's second harmonic, and its fixed leg of four quarters left the tails apart by the whole of the injection's own imbalance. Its ``tail_balance`` row read -36.4 uA on the schematic (ff_cold, 40% input duty) in the run of ``.ci/run`` on a clean clone of commit 08ed681, and three searches with a budget on that model's tail balance at 40% and 60% input duty found no sizing that met every budget. With the shifts solved and the coupling capacitor searched, the search found a sizing that meets the new balance budget at 45% and 55% input duty. The larger unit of 6 finger currents holds the lock window with the gate's smaller swing, 0.25 V against 0.41 V at tt. The Symmetry of I and Q page gives the figures.

These are model figures. The Schematic check page compares the band frequencies, the supply current, the tail balance, the trim legs and the injection units' saturation with ngspice, and the Model validation page compares the lock window and runs the top code with the wiring allowance at ss_hot. The figures after extraction come with the layout of the ILRO.

A fresh search on that model (``make sized`` on commit 1860170, 27 minutes on 2 cores) ends at 2.553 mA, 0.6 uA under the committed record, with other sizes: 12.34 um pair devices, 975.1 ohm loads, units in 23.05 um, a 57.1 fF coupling onto 15.11 kohm, shift resistors of 3366 and 1072 ohm, a fixed leg of 4 quarter fingers and a top band capacitor of 1.365 um. The committed sizing meets every budget of that model, and a new sizing moves every figure of the benches, so the record is kept and ``make sized`` fails its comparison, a listed miss.

A sizing for which the model gives a figure that is not finite, or whose bias solve does not settle, is refused by the search and never counted as meeting a budget.
