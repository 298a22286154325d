Sizing search
=============

``chaqir size`` writes the sizing record ``designs/ilro.toml``. It searches five sizes with scipy's differential evolution from a fixed seed (2012), 6 members a variable over 30 generations, and keeps the sizing of lowest supply current that meets every budget below at the corners tt, ss_hot and ff_cold, as the model of the ring and the whole ILRO predicts them. The band capacitor widths are chosen inside every evaluation by ``chaqir.bands.best_weights``. The record names the command that made it. CI gives every figure of the committed record again from its sizes (``chaqir size --evaluate``) and holds the result equal to the committed record (``[[rebuilt]]``), so a change of the model or the tables that moves a figure fails CI. The search itself took 4 to 16 minutes on 2 cores, so it runs outside CI in ``make sized``, which fails unless it gives the committed record, and it prints a line a generation with the evaluations so far, the best supply current and whether that sizing meets every budget. The result does not depend on the number of worker processes. With the code of commit a12635f, a search on 2 workers pinned to 2 cores took 14 min 56 s and gave the committed record byte for byte.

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

Every other size is held at the plan's first cut: pair L = 0.2 um, rppd loads 1 um wide, tail L = 0.5 um with 1 um fingers, band L = 2 um, a 200 fF cap_cmim coupling with a time constant of 2.25 ns at tt, the replica of one injection finger and the shift resistors of the bias cell, and the trim legs.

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

Each code's frequency is its calibration, with the injection inputs at their mean level, and its lock edges are those of the Ring model page, centred where the switching injection's mean current moves the ring. The wiring allowance of 20 fF is what Magic extracts on one ``cml_pair``'s output and the next stage's input (OUTP 10.7 fF and INP 4.3 fF on the committed record, from signoff's extraction of the stage on commit f5a9c11), and 5 fF for the routes between cells, which the layout of the whole block will measure. The schematic has no wiring, so its steps are larger: the band must be covered in both states, because the schematic benches of CI judge the one and the specification the other.

The band weights minimise the largest step of the eight codes over the span that the corners need, with the frequency taken as 1 / (R C) of a node, over the six cases of corner and wiring. The narrowest band capacitor is 0.3 um, the narrowest Activ that holds a contact (Cnt.a + 2 Cnt.c). With that floor the best weights give a larger span than needed and a largest step near 12%. For the plan's node of about 60 fF, weights down to 0.18 um would give about 6%, the plan's figure, and the floor of 0.3 um gives 9.8% there (the band search's tests hold both).

Result
------

The record committed with this page was written by ``chaqir size --seed 2012 --current-ma 4 --wiring-ff 20``. Its sizes are 13.28 um pair devices in 4 fingers, 962 ohm loads, 10 tail fingers (S2 and S4 at 0.5 mA nominal, S1 and S3 legs of 7 and 3 fingers), injection units of 4 finger currents (200 uA) in 16.905 um of 4 fingers, and band capacitors of 0.3, 0.635 and 1.35 um. The unit's gate takes 25% of the coupled swing from the 200 fF cap_cmim (``gate_share`` = 0.7481), and the shift resistors are sized for the swing that reaches the gate. The model gives these figures for it, with the wiring allowance unless the row says otherwise:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - top code, calibrated (GHz)
     - 2.505
     - 2.272
     - 2.695
   * - top code, upper lock edge (GHz)
     - 2.880
     - 2.552
     - 3.281
   * - bottom code, lower lock edge (GHz)
     - 1.354
     - 1.283
     - 1.428
   * - largest band step
     - 9.7%
     - 9.2%
     - 10.0%
   * - largest band step, no wiring
     - 12.3%
     - 11.6%
     - 12.7%
   * - lock window
     - 23.8%
     - 20.0%
     - 30.9%
   * - lock window, no wiring
     - 22.5%
     - 18.6%
     - 29.4%
   * - window centre above the calibration
     - +3.1%
     - +2.3%
     - +6.3%
   * - abs(mean) + 3.75 sigma (deg)
     - 2.58
     - 2.17
     - 3.02
   * - injection saturation margin (mV)
     -
     - 52
     - 165
   * - S3 minus S1 DC tail current at 50% duty (uA)
     - -24.3
     - -6.0
     - -36.6

The supply current at ff_cold and 60% input duty is 2.57 mA, and the least stage gain at ss_hot is 1.510. The gain and the saturation margin bind.

The record before this one (1.83 mA, 12.4 um pair devices, 7 tail fingers, units of 2 finger currents in 6.335 um) was searched with 10 fF of wiring, with the earlier equations and with the band held only with the wiring. Three things moved it. The allowance is now taken from the extracted stage (20 fF), which lowers every code further at the same sizes, so the search raised the tail from 7 to 10 fingers and lowered the loads from 1209 to 962 ohm. The new window equation reads a sizing's window narrower than the old one did, as ngspice does (18.1% against 22.5% at tt for the record before), and the band must now also be covered without wiring, where the steps reach 12.7%. The search met both by doubling the injection unit to 4 finger currents, which widens the window to 18.6% at ss_hot without wiring. The larger units move the tails further apart at 40% input duty, and the ``tail_balance`` row reads -40.2 uA on the schematic at ff_cold in the run of ``.ci/run`` on a clean clone of commit f5a9c11, against its 30 uA goal (the Benches page). Three searches with a further budget on the model's tail balance at 40% and 60% input duty (30 and 35 uA over 30 generations, 40 uA over 50) found no sizing that met every budget, the nearest missing the window at ss_hot by 0.3% to 0.8%.

These are model figures. The Schematic check page compares the band frequencies, the supply current, the tail balance, the trim legs and the injection units' saturation with ngspice, and the Model validation page compares the lock window and runs the top code with the wiring allowance at ss_hot. The figures after extraction come with the layout of the ILRO.

A sizing for which the model gives a figure that is not finite, or whose bias solve does not settle, is refused by the search and never counted as meeting a budget.
