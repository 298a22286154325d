Model validation
================

``chaqir prove`` holds the ring model's free-running frequency to ngspice on two draws of 10 ring sizings, each with its own fixed seed, and simulates every ring on the schematic at tt. At least 8 of the 10 must lie within 15% on each draw, and every miss is printed with both figures. The team's own aim is 10 of 10 within 5% on both. Both draws run in ``make test`` and so in CI.

Benches and design spaces
-------------------------

The bench (``templates/ring_free.sp.j2``) holds four ``cml_pair`` stages of the drawn sizing with S4 crossed into S1, the band lines at VSSA or VDDA by the drawn code, and either tails mirrored from a diode-connected tail finger fed by an ideal reference current or ideal tail currents with the stages' own tail devices held off. The ring is started from a small imbalance on S1 and runs for 20 ns with a 1 ps step, or longer for a ring so slow that 12 periods at 0.7 of its predicted frequency would not fit after 8 ns. The frequency is the mean over the rising zero crossings of S1P - S1N after 8 ns, and fewer than 11 crossings count as a ring that did not run, which is a miss.

The search's draw (``chaqir prove``, seed 2012) covers the space that the sizing search explores. Each sizing draws the pair finger count (2 or 4), finger width (1.5 to 4 um), pair L (0.13 to 0.3 um), load (500 to 1100 ohm, 0.8 to 1.5 um wide), tail width (4 to 12 um in 4 fingers of L = 0.5 um), tail current (0.35 to 0.8 mA nominal), band L (2 to 2.5 um), the three band widths (0.4 to 2 um) and the band code, with 10 fF on each I and Q output. A draw whose stage gain the model puts under 1.6 is passed over.

The wide draw (``chaqir prove --space wide``, seed 2024) covers rings far from the specification's, as a designer's other LO plans will be: 2 to 6 pair fingers of 1 to 5 um, pair L of 0.13 to 0.5 um, loads of 300 to 1200 ohm and 0.8 to 2 um wide, ideal tails of 0.3 to 1.2 mA, 10 to 120 fF of wiring on every ring node and no band capacitors. Its stage gains run from the start-up threshold to hard limiting: the range 1.45 to 3.6 is cut into 10 equal bins and each sizing fills one, so that the draw is spread evenly over the gain.

Results
-------

The runs of ``chaqir prove`` and ``chaqir prove --space wide`` in ``.ci/run`` on a clean clone of commit f5a9c11 printed the tables below. The last column is the error of the model as it stood at commit 29a77d7, before the limit cycle, the transcapacitance and the 4 um finger columns, taken on the same sizings against the same simulations. That model refused a ring whose common-source node sits below VSSA under an ideal tail.

Search's draw, seed 2012:

.. list-table::
   :header-rows: 1

   * - sizing
     - pair W/L (um)
     - fingers
     - load (ohm)
     - tail (mA, model)
     - band code
     - stage gain
     - predicted (GHz)
     - simulated (GHz)
     - error
     - error before
   * - 0
     - 12.07/0.230
     - 4
     - 1014
     - 0.513
     - 4
     - 2.10
     - 2.284
     - 2.379
     - -4.0%
     - -6.1%
   * - 1
     - 8.96/0.270
     - 4
     - 946
     - 0.573
     - 2
     - 1.82
     - 1.310
     - 1.325
     - -1.1%
     - -0.8%
   * - 2
     - 14.41/0.250
     - 4
     - 922
     - 0.492
     - 7
     - 1.97
     - 2.717
     - 2.880
     - -5.6%
     - -5.2%
   * - 3
     - 8.76/0.205
     - 4
     - 1022
     - 0.575
     - 2
     - 2.05
     - 1.763
     - 1.791
     - -1.5%
     - -4.3%
   * - 4
     - 15.85/0.270
     - 4
     - 1037
     - 0.394
     - 5
     - 1.96
     - 1.867
     - 1.979
     - -5.6%
     - -3.8%
   * - 5
     - 11.77/0.270
     - 4
     - 990
     - 0.567
     - 0
     - 2.08
     - 1.057
     - 1.077
     - -1.9%
     - -4.8%
   * - 6
     - 12.13/0.280
     - 4
     - 798
     - 0.592
     - 1
     - 1.75
     - 1.410
     - 1.443
     - -2.3%
     - -0.3%
   * - 7
     - 9.93/0.150
     - 4
     - 709
     - 0.596
     - 0
     - 1.65
     - 1.466
     - 1.475
     - -0.6%
     - -0.9%
   * - 8
     - 11.68/0.200
     - 4
     - 723
     - 0.671
     - 0
     - 1.82
     - 1.377
     - 1.397
     - -1.4%
     - -2.1%
   * - 9
     - 7.67/0.210
     - 2
     - 909
     - 0.593
     - 5
     - 1.77
     - 2.164
     - 2.222
     - -2.6%
     - -2.6%

All 10 lie within 15% and 8 of 10 within 5%, from -5.6% to -0.6% with a mean of -2.7%. The aim is not met: sizings 2 and 4 read 5.6% low. Both have the widest pair fingers of the draw, 3.6 and 4.0 um, and the same holds on the wide draws (see Limits).

Wide draw, seed 2024:

.. list-table::
   :header-rows: 1

   * - sizing
     - pair W/L (um)
     - fingers
     - load (ohm)
     - tail (mA, model)
     - wiring (fF)
     - stage gain
     - predicted (GHz)
     - simulated (GHz)
     - error
     - error before
   * - 0
     - 11.23/0.475
     - 6
     - 806
     - 0.681
     - 53.0
     - 1.60
     - 1.665
     - 1.673
     - -0.4%
     - +11.0%
   * - 1
     - 4.08/0.300
     - 4
     - 1178
     - 0.837
     - 45.8
     - 1.78
     - 2.271
     - 2.263
     - +0.3%
     - refused
   * - 2
     - 10.52/0.225
     - 5
     - 813
     - 0.683
     - 32.2
     - 1.93
     - 3.168
     - 3.227
     - -1.8%
     - -1.4%
   * - 3
     - 12.87/0.415
     - 6
     - 738
     - 1.168
     - 108.8
     - 2.13
     - 1.399
     - 1.385
     - +1.0%
     - -1.2%
   * - 4
     - 6.39/0.205
     - 2
     - 976
     - 1.171
     - 72.2
     - 2.42
     - 2.140
     - 2.149
     - -0.4%
     - refused
   * - 5
     - 14.55/0.435
     - 5
     - 906
     - 1.102
     - 115.3
     - 2.59
     - 1.109
     - 1.110
     - -0.1%
     - -6.9%
   * - 6
     - 10.78/0.175
     - 3
     - 851
     - 1.166
     - 82.9
     - 2.82
     - 2.108
     - 2.109
     - -0.0%
     - -12.2%
   * - 7
     - 12.09/0.135
     - 4
     - 1125
     - 0.737
     - 24.1
     - 3.02
     - 3.595
     - 3.669
     - -2.0%
     - -18.6%
   * - 8
     - 18.23/0.180
     - 6
     - 876
     - 1.020
     - 23.9
     - 3.23
     - 3.365
     - 3.482
     - -3.4%
     - -20.0%
   * - 9
     - 22.96/0.415
     - 5
     - 1032
     - 1.065
     - 46.0
     - 3.47
     - 1.336
     - 1.389
     - -3.8%
     - -17.0%

All 10 lie within 5%, from -3.8% to +1.0% with a mean of -1.1%. The model before read the limiting rings 17% to 20% low and the ring nearest the threshold 11% high, and refused two.

Further seeds, as a score
-------------------------

Each draw was run once more with a seed that no one had run before, after the equations were fixed. These runs are a score and gate nothing. The runs of ``chaqir prove --seed 99`` and ``chaqir prove --space wide --seed 77`` on commit c91e47b printed the tables below, and every figure equals that of the first runs, whose commit was not recorded. The last column does not come from these runs. It is the error of the model at commit 29a77d7 on the same sizings, as in Results, and was not run again.

Search's draw, ``chaqir prove --seed 99``:

.. list-table::
   :header-rows: 1

   * - sizing
     - pair W/L (um)
     - fingers
     - load (ohm)
     - tail (mA, model)
     - band code
     - stage gain
     - predicted (GHz)
     - simulated (GHz)
     - error
     - error before
   * - 0
     - 11.65/0.215
     - 4
     - 1083
     - 0.591
     - 4
     - 2.40
     - 1.600
     - 1.614
     - -0.9%
     - -8.9%
   * - 1
     - 14.96/0.155
     - 4
     - 969
     - 0.473
     - 3
     - 2.14
     - 2.259
     - 2.336
     - -3.3%
     - -9.3%
   * - 2
     - 15.07/0.225
     - 4
     - 992
     - 0.540
     - 1
     - 2.29
     - 1.328
     - 1.352
     - -1.8%
     - -7.8%
   * - 3
     - 5.83/0.190
     - 2
     - 963
     - 0.531
     - 7
     - 1.62
     - 5.043
     - 5.149
     - -2.1%
     - +2.3%
   * - 4
     - 9.49/0.185
     - 4
     - 708
     - 0.624
     - 3
     - 1.61
     - 2.616
     - 2.660
     - -1.7%
     - +0.3%
   * - 5
     - 11.95/0.175
     - 4
     - 865
     - 0.441
     - 5
     - 1.72
     - 2.492
     - 2.554
     - -2.4%
     - -2.0%
   * - 6
     - 14.50/0.200
     - 4
     - 1014
     - 0.610
     - 5
     - 2.50
     - 1.901
     - 1.976
     - -3.8%
     - -11.8%
   * - 7
     - 8.32/0.200
     - 4
     - 841
     - 0.600
     - 7
     - 1.72
     - 4.483
     - 4.539
     - -1.2%
     - +1.7%
   * - 8
     - 10.50/0.220
     - 4
     - 1097
     - 0.530
     - 5
     - 2.20
     - 2.119
     - 2.159
     - -1.8%
     - -7.3%
   * - 9
     - 8.41/0.160
     - 4
     - 1067
     - 0.349
     - 6
     - 1.65
     - 2.616
     - 2.670
     - -2.0%
     - -0.7%

All 10 lie within 5%, from -3.8% to -0.9% (the model before: 5 of 10 within 5%, from -11.8% to +2.3%).

Wide draw, ``chaqir prove --space wide --seed 77``:

.. list-table::
   :header-rows: 1

   * - sizing
     - pair W/L (um)
     - fingers
     - load (ohm)
     - tail (mA, model)
     - wiring (fF)
     - stage gain
     - predicted (GHz)
     - simulated (GHz)
     - error
     - error before
   * - 0
     - 5.83/0.350
     - 3
     - 847
     - 0.960
     - 101.7
     - 1.60
     - 1.511
     - 1.506
     - +0.3%
     - +3.8%
   * - 1
     - 8.59/0.135
     - 6
     - 1100
     - 0.357
     - 65.0
     - 1.73
     - 1.860
     - 1.855
     - +0.3%
     - -0.5%
   * - 2
     - 6.82/0.270
     - 5
     - 1012
     - 0.844
     - 24.4
     - 2.08
     - 3.437
     - 3.433
     - +0.1%
     - -1.6%
   * - 3
     - 9.70/0.390
     - 2
     - 876
     - 1.200
     - 24.0
     - 2.25
     - 2.751
     - 2.789
     - -1.3%
     - refused
   * - 4
     - 13.14/0.365
     - 5
     - 983
     - 0.845
     - 74.7
     - 2.48
     - 1.450
     - 1.451
     - -0.1%
     - -6.9%
   * - 5
     - 8.41/0.330
     - 3
     - 1078
     - 1.144
     - 97.8
     - 2.60
     - 1.356
     - 1.353
     - +0.2%
     - refused
   * - 6
     - 17.03/0.175
     - 5
     - 776
     - 1.061
     - 100.0
     - 2.92
     - 1.827
     - 1.835
     - -0.4%
     - -13.0%
   * - 7
     - 22.41/0.490
     - 5
     - 936
     - 1.091
     - 27.8
     - 3.05
     - 1.400
     - 1.476
     - -5.1%
     - -13.0%
   * - 8
     - 18.77/0.400
     - 4
     - 1105
     - 0.930
     - 70.9
     - 3.23
     - 1.192
     - 1.224
     - -2.6%
     - -14.5%
   * - 9
     - 14.35/0.200
     - 3
     - 1076
     - 1.032
     - 103.3
     - 3.48
     - 1.423
     - 1.409
     - +1.1%
     - -15.8%

All 10 lie within 15% and 9 of 10 within 5%, from -5.1% to +1.1% (the model before: 3 of the 8 it could judge within 5%, from -15.8% to +3.8%). Sizing 7 reads 5.1% low, with fingers 4.5 um wide.

Small-signal ring against an AC analysis
----------------------------------------

``benches/ring_ac.py`` breaks the ring at S1's input, drives S1 differentially about the ring's own common mode, loads S4 with two further stages as S1 and S2 would, and finds in an AC analysis where the loop gain turns through 180 deg (``templates/ring_open.sp.j2``). That frequency and loop gain are what the model's small-signal matrix must reproduce before any large-signal term enters. The run of ``benches/ring_ac.py --seeds 101 102`` on commit c91e47b gave, on the wide draws of those two seeds:

.. list-table::
   :header-rows: 1

   * - sizing
     - finger (um)
     - L (um)
     - stage gain
     - AC (GHz)
     - model
     - AC loop gain
     - model
     - transient (GHz)
     - model
     - S, model
     - S, ngspice
   * - 101_0
     - 2.85
     - 0.165
     - 1.46
     - 3.745
     - -0.9%
     - 1.19
     - +6.7%
     - 3.759
     - -1.2%
     - 1.001
     - 1.004
   * - 101_1
     - 2.44
     - 0.420
     - 1.78
     - 1.350
     - +0.5%
     - 2.80
     - -1.9%
     - 1.390
     - +0.3%
     - 1.028
     - 1.030
   * - 101_2
     - 4.58
     - 0.340
     - 2.03
     - 1.998
     - -0.4%
     - 4.61
     - +1.6%
     - 2.184
     - -4.2%
     - 1.051
     - 1.093
   * - 101_3
     - 2.88
     - 0.490
     - 2.23
     - 0.873
     - +0.0%
     - 6.73
     - -0.6%
     - 0.948
     - -0.6%
     - 1.079
     - 1.086
   * - 101_4
     - 3.57
     - 0.295
     - 2.44
     - 2.613
     - -0.4%
     - 8.28
     - +7.1%
     - 3.033
     - -6.1%
     - 1.094
     - 1.161
   * - 101_5
     - 1.69
     - 0.380
     - 2.53
     - 1.973
     - +0.8%
     - 10.18
     - +4.3%
     - 2.205
     - +1.1%
     - 1.121
     - 1.117
   * - 101_6
     - 4.14
     - 0.265
     - 2.76
     - 1.539
     - -0.7%
     - 13.51
     - +1.7%
     - 1.762
     - -2.5%
     - 1.124
     - 1.145
   * - 101_7
     - 3.75
     - 0.205
     - 3.06
     - 1.834
     - -0.0%
     - 20.21
     - -2.5%
     - 2.121
     - -0.1%
     - 1.156
     - 1.157
   * - 101_8
     - 4.91
     - 0.305
     - 3.32
     - 1.224
     - -1.1%
     - 24.94
     - +5.9%
     - 1.474
     - -4.5%
     - 1.162
     - 1.204
   * - 101_9
     - 3.25
     - 0.160
     - 3.48
     - 1.788
     - +0.5%
     - 32.38
     - -3.0%
     - 2.085
     - +1.5%
     - 1.178
     - 1.166
   * - 102_0
     - 1.46
     - 0.325
     - 1.58
     - 1.539
     - +0.3%
     - 1.69
     - -1.8%
     - 1.554
     - +0.1%
     - 1.007
     - 1.009
   * - 102_1
     - 3.25
     - 0.470
     - 1.68
     - 1.889
     - +0.1%
     - 2.51
     - +1.6%
     - 1.959
     - -1.1%
     - 1.025
     - 1.037
   * - 102_2
     - 1.60
     - 0.200
     - 1.95
     - 2.901
     - +0.6%
     - 3.73
     - -0.6%
     - 3.035
     - +0.6%
     - 1.046
     - 1.046
   * - 102_3
     - 4.48
     - 0.455
     - 2.11
     - 1.193
     - +0.1%
     - 5.60
     - -4.1%
     - 1.283
     - -0.5%
     - 1.069
     - 1.076
   * - 102_4
     - 4.32
     - 0.465
     - 2.41
     - 1.299
     - -0.0%
     - 9.11
     - -1.0%
     - 1.446
     - -0.7%
     - 1.106
     - 1.114
   * - 102_5
     - 2.84
     - 0.480
     - 2.59
     - 1.149
     - +0.1%
     - 11.77
     - +0.1%
     - 1.294
     - -0.1%
     - 1.123
     - 1.126
   * - 102_6
     - 1.39
     - 0.280
     - 2.79
     - 1.087
     - +0.4%
     - 14.81
     - +0.2%
     - 1.223
     - +1.3%
     - 1.135
     - 1.125
   * - 102_7
     - 4.68
     - 0.185
     - 3.06
     - 1.761
     - -1.0%
     - 18.03
     - +4.6%
     - 2.040
     - -1.4%
     - 1.154
     - 1.159
   * - 102_8
     - 4.52
     - 0.215
     - 3.29
     - 1.139
     - -1.2%
     - 23.63
     - +6.4%
     - 1.320
     - -0.1%
     - 1.171
     - 1.158
   * - 102_9
     - 4.70
     - 0.500
     - 3.39
     - 0.664
     - -0.6%
     - 29.52
     - +7.1%
     - 0.811
     - -4.4%
     - 1.174
     - 1.221

The same run put 19 of the 20 free-running frequencies within 5%, from -6.1% to +1.5%. The small-signal frequency lies within 1.2% of the AC analysis on all 20 rings and the loop gain within 7.1%. The speed-up S of the limit cycle, taken in ngspice as the transient's frequency over the AC frequency, follows the model's from 1.00 at the threshold to 1.18, and the two part where the fingers are widest (sizings 101_2, 101_4, 101_8 and 102_9, 4 to 7 points). ``test_small_signal_ring_against_an_ac_analysis`` holds one ring of this kind (L = 0.47 um) to the AC analysis in CI, within 2% of frequency and 10% of loop gain.

How the model was chosen
------------------------

The form was settled on the wide draws of seeds 101 and 102 and on the search's draw of seed 2012, whose simulated frequencies were known from before. The wide draw of seed 2024 and the seeds 99 and 77 were first run after the form was fixed, and no constant was fitted to any ring run.

A first step added the limit cycle to the model as it stood. It brought the limiting rings of seeds 101 and 102 from up to 17.5% low to within 5%, but left the long-L rings 3% to 12% high. The AC analysis showed the small-signal part itself 3% to 14% fast on those rings, which pointed at the transcapacitance that the tables did not hold. With C_dg in the matrix and scaled with gm at the limit cycle, the same 20 rings read 0.3% to 10.4% low, because the lag of C_m and C_gd was then taken against the compressed gm, which the AC analysis at full gm does not show. Taking the small-signal frequency at the full gm, where the AC analysis takes it, and the speed-up from the limit cycle gave the present figures. Averaging the capacitances over the cycle, which drives the devices into triode for part of it, was also tried. It read the rings 0.5% to 13% low, or 9.3% low to 0.3% high with C_m alone, so it was dropped. The 4 um finger columns moved no ring by more than 0.6%. The figures of these trial forms come from runs whose commit was not recorded, and no command in the repository makes them now.

Start-up
--------

``test_start_up_call_on_both_sides_of_the_boundary`` sets the ideal tail of one ring (L = 0.16 um, 20 fF of wiring a node) so that the model's loop gain is 1.1, and again 0.9, and runs each for 30 ns from the usual kick. In the run of ``tests/test_prove.py -k start_up`` on commit c91e47b, at 1.1 the model says the ring starts, and ngspice holds a limit cycle of 59 mV peak from 10 to 30 ns (the model's harmonic balance gives 30 mV). At 0.9 the model says it does not, and the oscillation has died away by 10 ns. Against the AC analysis the model's loop gain reads from 4.1% low to 7.1% high in the run of ``benches/ring_ac.py --seeds 101 102`` on commit c91e47b, so a ring that close to the boundary can be called wrongly.

Limits
------

The model reads wide fingers low. Every ring outside 5% on any draw has fingers of 3.5 um or more, and rings with fingers under 3 um lie within 2.5% on every draw. The current per um is taken from a 1 um finger, and the kit gives a wider finger more current at the same gate voltage (the narrow-width effect, about 15% at 3 um in a run whose commit was not recorded), so the bias and gm of a wide finger are read at the wrong gate voltage. The capacitances take the 4 um finger into account, the current does not. The capacitances are also taken at the balanced bias, and the limit cycle is solved with one travelling wave, so that the two loaded nodes of the ILRO (S1 and S3) are averaged into it.

Lock window
-----------

The model's lock edges (see the Ring model page) are compared with the lock bench's edge run on the schematic of the committed sizing record. The bench picks the code for the middle of the band, calibrates it with the injection inputs at their mean level, and bisects each edge six times between that frequency and a fifth away from it, judging lock as the lock row does. The model's edges are taken for the same code, relative to its calibrated frequency. ``test_lock_edges_against_the_lock_bench`` holds the model's window within 15% of the bench's and its centre within 1.5% of the frequency, at tt, ss_hot and ff_cold. It runs in ``make checks``, outside CI, because it checks only the model with 45 lock runs of the whole ILRO. The run of ``make checks`` on commit 37eedd3, on the committed record, printed the edges of tt and ss_hot below, and ff_cold's come from the same test run alone with its output shown, since an expected failure prints nothing under ``make checks``. The widths and centres follow from them:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - model edges
     - bench edges (last locked)
     - model width
     - bench width
     - model centre
     - bench centre
   * - tt
     - 2
     - -9.67% / +16.22%
     - -10.24% / +14.00%
     - 25.89%
     - 24.24%
     - +3.27%
     - +1.88%
   * - ss_hot
     - 3
     - -8.90% / +12.68%
     - -8.67% / +10.48%
     - 21.58%
     - 19.15%
     - +1.89%
     - +0.91%
   * - ff_cold
     - 1
     - -12.14% / +17.99%
     - -10.56% / +15.64%
     - 30.13%
     - 26.20%
     - +2.92%
     - +2.54%

tt and ss_hot meet the aim: the widths lie 6.8% and 12.7% apart and the centres 1.39 and 0.98 of a point. At ff_cold the same test chose code 1, where the model's window is 15.0% wider than the bench's, just past the 15% aim, while the centres lie 0.38 of a point apart. The case is a strict expected failure listed in the pending list, and the search, which takes each corner's window from the model, reads the window at ff_cold wider than it is. On the record before the mend of the injection (the run on commit 08ed681) the same case chose code 2 and found the model 22% too wide and 2.3 points too high. The bench reads each edge at its last locked point, which lies up to 0.3% inside the true edge. ``test_lock_points_against_ngspice`` injects the top code at tt at 0.8 of the model's half window from its centre, where the ring must lock, and at twice that, where it must not. In the run on commit 37eedd3 the model's window lay from -8.38% to +14.90% of the simulated free-running 3.735 GHz, and the two inner points locked and the two outer ones slipped.

The model before this one centred its window on the calibrated frequency and read it as Adler's equation from the ring's Q, which put it 33% to 39% wider than the tran bench found at tt on the top band and its low edge 5 points below the bench's. The window is now the phase response of the limit cycle, with a share of the current at 2 f0 lost into the CS node's capacitance, and its centre is the rise of the mean tails of S1 and S3 from calibration to switching. On an earlier candidate of the present search (2.45 mA, with injection units of 12.6 um), that rise put the centre 1.55 points above the bench's at tt (+3.44% against +1.89%), just outside the aim, while an ngspice run showed the switching adding 190 uA to the supply against the model's 233 uA. The figures of this paragraph come from runs whose commit was not recorded and were not run again.

Top code with the wiring allowance
----------------------------------

``benches/wired_lock.py`` adds the search's wiring allowance of 20 fF to every ring node inside the ILRO netlist and runs the tran bench at ss_hot on band code 7, free-running and then locked at rising injection. Its run on commit c91e47b, with its default options and the committed record, gave a calibrated 2.3256 GHz (the model 2.2721 GHz), lock from 5.0 GHz up to 5.15 GHz, and slipping from 5.2 GHz. The band's upper end of 2.5 GHz output therefore lies 3.0% in injection below the last locked point, against the 1.5% that the search holds on the model, and the quadrature deviation there is 0.47 deg. The model puts the upper edge at +12.3% of its calibrated frequency (2.552 GHz), and ngspice between +10.7% and +11.8% of its own.
