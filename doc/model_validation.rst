Model validation
================

``chaqir prove`` draws 10 ring sizings with a fixed seed (2012) across the design space, predicts the free-running frequency of each with the ring model, and simulates the ring in ngspice on the schematic at tt. At least 8 of the 10 must lie within 15%, and every miss is printed with both figures. The command runs in ``make test`` and so in CI.

Bench and design space
----------------------

The bench (``templates/ring_free.sp.j2``) holds four ``cml_pair`` stages of the drawn sizing with S4 crossed into S1, a 10 fF load on each I and Q output, the band lines at VSSA or VDDA by the drawn code, and tails mirrored from a diode-connected tail finger fed by an ideal reference current. The ring is started from a small imbalance on S1 and runs for 20 ns with a 1 ps step. The frequency is the mean over the rising zero crossings of S1P - S1N after 8 ns, and fewer than 11 crossings count as a ring that did not run, which is a miss.

Each sizing draws the pair finger count (2 or 4), finger width (1.5 to 4 um), pair L (0.13 to 0.3 um), load (500 to 1100 ohm, 0.8 to 1.5 um wide), tail width (4 to 12 um in 4 fingers of L = 0.5 um), tail current (0.35 to 0.8 mA nominal), band L (2 to 2.5 um), the three band widths (0.4 to 2 um) and the band code. A draw whose stage gain the model puts under 1.6 is passed over, because such a ring may not start.

Results
-------

The runs of ``chaqir prove`` in ``.ci/run`` on clean clones of commits a4ed5f6 and c69c423 printed the same table:

.. list-table::
   :header-rows: 1

   * - sizing
     - pair W/L (um)
     - load (ohm)
     - tail (mA, model)
     - band code
     - predicted (GHz)
     - simulated (GHz)
     - error
   * - 0
     - 12.07/0.230
     - 1014
     - 0.513
     - 4
     - 2.235
     - 2.379
     - -6.1%
   * - 1
     - 8.96/0.270
     - 946
     - 0.573
     - 2
     - 1.315
     - 1.325
     - -0.8%
   * - 2
     - 14.41/0.250
     - 922
     - 0.492
     - 7
     - 2.731
     - 2.880
     - -5.2%
   * - 3
     - 8.76/0.205
     - 1022
     - 0.575
     - 2
     - 1.714
     - 1.791
     - -4.3%
   * - 4
     - 15.85/0.270
     - 1037
     - 0.394
     - 5
     - 1.903
     - 1.979
     - -3.8%
   * - 5
     - 11.77/0.270
     - 990
     - 0.567
     - 0
     - 1.025
     - 1.077
     - -4.9%
   * - 6
     - 12.13/0.280
     - 798
     - 0.592
     - 1
     - 1.438
     - 1.443
     - -0.3%
   * - 7
     - 9.93/0.150
     - 709
     - 0.596
     - 0
     - 1.462
     - 1.475
     - -0.9%
   * - 8
     - 11.68/0.200
     - 723
     - 0.671
     - 0
     - 1.367
     - 1.397
     - -2.1%
   * - 9
     - 7.67/0.210
     - 909
     - 0.593
     - 5
     - 2.164
     - 2.222
     - -2.6%

All 10 lie within 15%, and 8 of 10 within the team's own aim of 5%, which is therefore not met. The errors run from -6.1% to -0.3% with a mean of -3.1%, so the model reads low, and the two sizings outside 5% (0 and 2) miss it by 1.1 and 0.2 points. The band code is the BAND[2:0] word, whose set bits turn their capacitors off. An earlier run on commit f59d3d9, which read a set bit as a capacitor in inversion and so drew the same sizings at complementary band codes, gave 10 of 10 within 15% and 8 of 10 within 5%, from -6.2% to +0.3%, and ``chaqir prove --seed 7`` on that commit gave 10 of 10 and 9 of 10, from -5.7% to -0.7%.

How the model was chosen
------------------------

The model's form was settled while comparing with an earlier draw of seed 2012 and with one AC analysis of the ring. A first form that took the capacitances of a one-finger device at the balanced bias, lumped every gate-drain capacitance to ground with a Miller factor of 1.85 and took the tail current as drawn put 6 of 10 within 15% with a mean of -12%. The three changes that followed are each a physical term, and no constant was fitted to the ring runs. The tail current is solved from its mirror, because the tail sits at a lower drain voltage than its reference, which in the first bench lowered the tail current by up to 14% from the drawn value. The capacitances of a multi-finger device are taken from the one- and two-finger columns of the tables, because the kit's model gives a four-finger device about 25% less gate-drain overlap and half the drain junction per um. The gate-drain capacitances enter the nodal matrix of the ring in place of a Miller factor. Seed 7 was first run after the form was fixed.

Limits
------

The remaining error of about -3% has these known causes, none of which is modelled:

- The capacitances are taken at the balanced bias, while each output swings 0.12 to 0.26 V about its common mode at the limit cycle (read from the first draw's waveforms), and the large-signal compression is carried only as a factor on gm.
- The tables hold no gate-to-drain transcapacitance (Cdg), which in PSP differs from Cgd in saturation and adds feed-forward current into each drain.
- The per-um values are those of 1 um fingers, while the drawn fingers are 1.5 to 4 um wide.

The proof runs on the schematic at tt only. The other corners, the extracted netlist and the band codes of a full sizing are checked against the model by the schematic check of the sizing search and by the benches after extraction.

Lock window
-----------

The lock window of the ring model (see the Ring model page) is compared with ngspice on the schematic of the committed sizing record, at tt on the top band (code 7), with 10 fF on each output and the injection at 50% duty. Every run is one run of the specification's tran bench (``benches/tran.sp``) with the band code set, so the tests judge lock exactly as the lock and ripple rows do: the rising crossings of IP - IN from 10 to 30 ns must number half the injection frequency times 20 ns and keep within 0.05 of a period of the injection's grid (the benches document). The free-running frequency is the same bench's ``out_ghz`` with the injection inputs held at their mean level. Every offset below is a fraction of the simulated free-running frequency, and the model's window is placed symmetrically about that frequency.

``test_lock_window_against_ngspice`` first simulates the outer end of each side, one whole model window away from the free-running frequency, where the ring must not lock. It then bisects each edge in 6 steps between the free-running frequency and that end. A locked point must be found strictly below and strictly above the free-running frequency, and both the least and the greatest width that the two brackets allow must lie within a factor of 1.5 of the model's window. ``test_lock_points_against_ngspice`` injects at 0.8 of the model's half window on each side, where the ring must lock, and at twice that distance, where it must not. It is a strict expected failure, and its reason gives the measured figures.

The figures below are from the run of ``tests/test_lock_model.py`` on the committed record, at the benches' 10 ps print step. The model's window is 22.54% wide, so the four points lie at -9.02%, +9.02%, -22.54% and +22.54%.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - free-running frequency (GHz)
     - 3.0258
   * - low edge, last locked
     - -5.99%
   * - low edge, first slipping
     - -6.34%
   * - high edge, last locked
     - +10.21%
   * - high edge, first slipping
     - +10.57%
   * - simulated width
     - 16.20% to 16.91%
   * - centre of the simulated window
     - +2.1%
   * - inside_low (-9.02%)
     - slips
   * - inside_high (+9.02%)
     - locks
   * - outside_low (-22.54%)
     - slips
   * - outside_high (+22.54%)
     - slips

The simulated window is centred about 2.1% above the free-running frequency and is 16.2% to 16.9% wide. The model reads it 33% to 39% wider, which is inside the factor of 1.5, and ``test_lock_window_against_ngspice`` passes. The model does not predict the offset of the window, so its low edge lies well beyond the simulated one. The ring slips at inside_low, and ``test_lock_points_against_ngspice`` remains an expected failure.

Before the tests ran the tran bench, they judged lock from 15 to 30 ns by the output frequency alone (within 2e-4 of the injected one). That judgement put both edges one bisection step (0.35%) higher at 10 ps, and at 1 ps it found the same edges as the bench now finds at 10 ps. The 1 ps runs were not repeated with the bench's judgement, whose own figures at 1 ps and 10 ps are compared in the benches document.

A first form of the lock model took the mixing of the second-harmonic tail current into the differential output as 2/pi of it, the factor for a pair that switches fully. The ring's stages are not switched hard at a stage gain near 1.5, and the mixing then follows how gm moves with the tail current, which gives exponent / 2 with exponent = d ln gm / d ln ID between 1/2 and 1. The first form read the window about twice as wide as that.
