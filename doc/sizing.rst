Sizing search
=============

``chaqir size`` writes the sizing record ``designs/ilro.toml``. It searches five sizes with scipy's differential evolution from a fixed seed (2012), 6 members a variable over 30 generations, and keeps the sizing of lowest supply current that meets every budget below at the corners tt, ss_hot and ff_cold, as the model of the ring and the whole ILRO predicts them. The band capacitor widths are chosen inside every evaluation by ``chaqir.bands.best_weights``. The record names the command that made it, and CI runs the search again and holds the result equal to the committed record (``[[rebuilt]]``). The result does not depend on the number of worker processes.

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
   * - top band reaches 2.5 GHz and bottom band 2.0 GHz within half the lock window
     - every corner, 10 fF wiring on every ring node and 10 fF on each I and Q output (DR-5)
   * - lock window at least the largest band step plus 3%
     - every corner (DR-4)
   * - abs(mean) + 3.75 sigma of the quadrature error at most 5 deg
     - every corner (DR-17)
   * - every injection unit saturated at its on level with 50 mV to spare
     - ss_hot and ff_cold (DR-1)

The band weights minimise the largest step of the eight codes over the span that the corners need, with the frequency taken as 1 / (R C) of a node. The narrowest band capacitor is 0.3 um, the narrowest Activ that holds a contact (Cnt.a + 2 Cnt.c). With that floor the best weights give a larger span than needed and a largest step near 12%. For the plan's node of about 60 fF, weights down to 0.18 um would give about 6%, the plan's figure, and the floor of 0.3 um gives 9.8% there (the band search's tests hold both).

Result
------

The record committed with this page was written by ``chaqir size --seed 2012 --current-ma 4 --wiring-ff 10``. Its sizes are 12.4 um pair devices in 4 fingers, 1209 ohm loads, 7 tail fingers (S2 and S4 at 0.35 mA nominal, S1 and S3 legs of 5 and 3 fingers), injection units of 2 finger currents (100 uA) in 6.335 um of 2 fingers, and band capacitors of 0.3, 0.63 and 1.33 um. The unit's gate takes 11% of the coupled swing from the 200 fF cap_cmim (``gate_share`` = 0.8879), and the shift resistors are sized for the swing that reaches the gate. The model gives these figures for it:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - top band (GHz)
     - 2.461
     - 2.326
     - 2.599
   * - bottom band (GHz)
     - 1.345
     - 1.291
     - 1.406
   * - largest band step
     - 11.0%
     - 10.7%
     - 11.3%
   * - lock window
     - 22.5%
     - 17.0%
     - 22.9%
   * - abs(mean) + 3.75 sigma (deg)
     - 2.60
     - 2.27
     - 3.01
   * - injection saturation margin (mV)
     -
     - 62
     - 184
   * - S3 minus S1 DC tail current at 50% duty (uA)
     - -13.0
     - -7.8
     - -21.3

The supply current at ff_cold and 60% input duty is 1.83 mA, and the least stage gain at ss_hot is 1.515. The gain budget binds.

These are model figures. The Schematic check page compares the band frequencies, the supply current, the tail balance, the trim legs and the injection units' saturation with ngspice, and the lock window is compared on the Model validation page, where ngspice finds a window 16.2% to 16.9% wide at tt against the model's 22.5%. The search holds the window to the largest step plus 3% at 17.0% at ss_hot, so a window that is 25% to 28% narrower than the model's, as at tt, would leave less than the 3% of margin there. That is measured by the lock bench. The figures after extraction come with the layout of the ILRO.

A sizing for which the model gives a figure that is not finite, or whose bias solve does not settle, is refused by the search and never counted as meeting a budget. The record was searched again when this rule came in, because the earlier search had judged some candidates on its path on bias levels that had not settled. It then ended on 11.84 um pair devices, 1231 ohm loads, a 6.845 um injection unit and 1.836 mA.
