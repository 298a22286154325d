Symmetry of I and Q
===================

I is taken at S1 and Q at S3. S1's tail carries MA and MB, driven by A and B, and S3's tail carries MAB and MBB, driven by their complements, so the two tails take complementary current pulses at twice the output frequency. The specification's quadrature rows read the zero crossings of IP - IN and QP - QN. A mixer that switches softly follows the fundamentals instead (DR-28), so three stretch rows hold the fundamentals at the quadrature row's points (4.0 and 5.0 GHz, 45 and 55% input duty): ``quadrature_fundamental`` (the fundamentals' deviation from 90 deg, at most 2 deg), ``amplitude_balance`` (their amplitude difference in percent of their mean, at most 3%) and ``image_rejection`` (the image rejection of a linear mixer driven by the two, at least 30 dB). ``benches/fft.py`` prints all three from each tran run, as described in the benches document.

Cause
-----

``benches/symmetry.py`` runs the tran bench at the quadrature row's points on variants of a record. The record before the mend is ``benches/symmetry_before.toml``: the record of commit c53eb1e, written in the present schema, whose netlist is the one that commit drew. Its tables are at the end of this page.

Before the mend the zero crossings met the quadrature row at every point, 1.62 deg at worst, while the fundamentals read up to +2.39 deg and the two amplitudes 6.89% apart, for an image rejection of 27.9 dB (ff_cold, 4.0 GHz, 45% input duty). The fundamentals put Q late at every point, from +0.32 to +2.39 deg, and IP - IN carried 16 to 20 mV of third harmonic at 45% input duty against 2.4 to 4.3 mV on QP - QN. Each variant below changes one thing and keeps the band code:

.. list-table::
   :header-rows: 1

   * - variant
     - fundamentals, worst (deg)
     - I less Q, worst (%)
     - image rejection, least (dB)
     - S3 less S1 tail (uA)
     - second harmonic, complement / true
   * - as drawn
     - +2.39
     - +6.89
     - 27.9
     - -26.3 to +2.7
     - 0.611 to 0.836
   * - S3 fed by S1's pulses a quarter period later
     - -0.05
     - +0.12
     - 62.5
     - 0.0 to +0.1
     - 1.001 to 1.003
   * - Mc legs removed
     - +2.64
     - +7.54
     - 27.1
     - -26.0 to +3.0
     - 0.610 to 0.834
   * - VBINJ 20 mV lower
     - +1.98
     - +3.07
     - 32.8
     - -6.0 to +28.6
     - 0.685 to 0.901
   * - VBINJC 20 mV higher
     - +2.06
     - -5.96
     - 30.3
     - +20.2 to +74.2
     - 0.697 to 0.903
   * - TRIM at 0 to 7
     - +2.10 to +2.74
     - -2.88 to +10.97
     - 24.8 to 32.2
     - -61.6 to +48.7
     - 0.607 to 0.839
   * - coupling capacitors at half their area
     - +1.25
     - +4.09
     - 33.2
     - -16.7 to +2.8
     - 0.773 to 0.952

With S3 fed by pulses of S1's own width, a quarter of an output period later, through the true bias and on S1's tail leg, both readings fall within 0.06 deg and the amplitudes within 0.12% at every point. The ring itself is therefore balanced, and the whole of the error comes from the complement side's injection. That side put only 0.61 to 0.84 of the true side's second harmonic into its tail, 5.4 to 11.2 deg away from its place. The Mc legs are not the cause, and no trim code mends it. Each code moves the tail balance by about 11.5 uA and the amplitude balance by about 1.3%, but the fundamentals by less than 0.1 deg.

The two sides were unequal because their gates did not reach the same level when high. The shift resistors were drawn from a closed form, the swing times a gate share taken at the unit's on-state gate capacitance, over the shift sink's nominal current. The gate sees more of the swing than that share, because it spends most of the period below threshold where its capacitance is small (0.41 V of the 0.5 V swing at tt, not 0.37 V), and the sink under VBINJ carries less than its nominal current at its 0.23 V of drain. A probe of the gate voltages in two tran runs of the design before the mend at 4.5 GHz and 50% input duty, outside this script and not kept, put the true gates 52 mV above the complement gates when high at tt and 55 mV at ff_cold. The true units then conducted about 1.5 times their unit current, and the complement units about their own. Moving either bias by 20 mV moves the second harmonics toward each other and the fundamentals by 0.3 to 0.4 deg, but it moves the DC balance of the tails by 20 to 70 uA as well, and the amplitude balance with it. A smaller coupling capacitor shrinks the swing that reaches the gate, which lowers the true side's excess and the spread of the mean currents with the input duty, and it weakens both sides' injection.

The zero crossings and the fundamentals still disagree in every variant but the one with equal pulses, because a complement pulse of 1 - D/2 of the period is no delayed copy of a true pulse of D/2. Its harmonics at four times the output frequency have the opposite sign, and no bias can give the complement's pulse the true side's width.

Mend
----

The shift resistors are now solved at tt and 50% input duty so that each side's gate reaches its own replica's gate when high (``chaqir.ilro.shift_resistances``). The solve takes the gate swing that the model's injection currents take, cap_cmim against the unit's gate capacitance at the true bias, and each shift sink's current at its own level. The record holds the two resistances. The coupling capacitor became a search variable, and the search holds a new budget, the model's S3 minus S1 tail current within 30 uA at 45% and 55% input duty at every corner (DR-30). The fixed Mc leg on CS3 is the number of quarter fingers that leaves the model's balance nearest zero at tt and 50% input duty, with TRIM at 4. The search, run again, chose a 71.4 fF coupling, units of 6 finger currents and a fixed leg of 3 quarters (the Sizing search page). A test holds the model's tail balance at tt, 4.5 GHz and 55% input duty within a quarter finger of the tran bench's (-2.89 against -12.73 uA in its run on commit cee8a60). At ss_hot the two lie 22.8 uA apart, a listed miss, because the model takes the tail fingers' drains at the balanced stage's common-source level, about 35 mV under the switching ring's mean.

On the committed record the fundamentals read +0.89 deg at worst (ff_cold, 4.0 GHz, 45% input duty), the amplitudes lie 2.94% apart at worst (ss_hot, 5.0 GHz, 55%), and the image rejection is at least 36.6 dB, so all three goals are met at every point and corner. The complement's second harmonic is 0.887 to 0.996 of the true side's and 1.4 to 4.4 deg from its place. The amplitude balance no longer follows the input duty; it is 1.2 to 2.9% at every point, with I the larger, because the tails stay 3 to 21 uA apart. The Mc variants show that the fixed leg falls one quarter short of the bench's best. TRIM at 3, which equals a fourth quarter on the fixed leg, gives 2.03% at worst and 39.8 dB. The zero crossings read 1.25 deg at worst, against 1.62 deg before. Every binding row's figure before and after is on the Benches page, from the CI runs.

In CI
-----

Each point of the quadrature row in CI, before and after the mend. The figures before are those of ``benches/fft.py`` of commit cee8a60 on the waveforms and logs that the run of ``.ci/run`` on a clean clone of commit c53eb1e left, whose configuration had no fundamental rows. The figures after are those of the run on a clean clone of commit cee8a60. The zero crossings are signed, Q late positive.

.. list-table::
   :header-rows: 1

   * - point
     - before: zero crossings, deg
     - before: fundamentals, deg
     - before: I less Q, %
     - before: image rejection, dB
     - after: zero crossings, deg
     - after: fundamentals, deg
     - after: I less Q, %
     - after: image rejection, dB
   * - tt, 4 GHz, 45%
     - -1.06
     - +1.71
     - +5.99
     - 29.5
     - -1.04
     - +0.65
     - +2.65
     - 36.8
   * - tt, 4 GHz, 55%
     - +1.20
     - +0.70
     - +3.01
     - 35.8
     - +1.16
     - -0.16
     - +2.29
     - 38.7
   * - tt, 5 GHz, 45%
     - -1.62
     - +1.27
     - +6.32
     - 29.5
     - -0.55
     - +0.35
     - +2.44
     - 38.0
   * - tt, 5 GHz, 55%
     - +0.56
     - +0.32
     - +3.32
     - 35.5
     - +0.64
     - +0.11
     - +2.55
     - 37.9
   * - ss_hot, 4 GHz, 45%
     - -0.70
     - +1.06
     - +3.44
     - 34.2
     - -0.77
     - +0.31
     - +2.58
     - 37.6
   * - ss_hot, 4 GHz, 55%
     - +0.98
     - +0.48
     - +2.48
     - 37.7
     - +0.96
     - -0.16
     - +2.71
     - 37.3
   * - ss_hot, 5 GHz, 45%
     - -0.00
     - +0.90
     - +2.14
     - 37.6
     - -0.52
     - +0.04
     - +2.47
     - 38.2
   * - ss_hot, 5 GHz, 55%
     - +0.71
     - +0.79
     - +1.69
     - 39.2
     - +0.59
     - -0.11
     - +2.94
     - 36.6
   * - ff_cold, 4 GHz, 45%
     - -0.89
     - +2.39
     - +6.89
     - 27.9
     - -1.04
     - +0.89
     - +1.66
     - 38.9
   * - ff_cold, 4 GHz, 55%
     - +1.46
     - +1.20
     - +2.77
     - 35.2
     - +1.25
     - +0.00
     - +1.16
     - 44.7
   * - ff_cold, 5 GHz, 45%
     - -0.78
     - +2.27
     - +6.21
     - 28.7
     - -1.03
     - +0.80
     - +1.79
     - 38.9
   * - ff_cold, 5 GHz, 55%
     - +1.27
     - +1.17
     - +2.69
     - 35.5
     - +1.11
     - -0.08
     - +1.44
     - 42.8

Runs
----

The design before the mend:

.. symmetry before start

Made by ``benches/symmetry.py`` on commit cee8a60 from the design before the mend, the record of commit c53eb1e, each run on the band code that the tran bench's calibration of the record as drawn chose at that point.

.. list-table:: ``design``: the design as built, TRIM at 4
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.06
     - +1.71
     - 426.9
     - 402.1
     - +5.99
     - 16.1
     - 3.3
     - 29.5
     - -23.4
     - 143.9 / 308.3
     - 0.675
     - -8.9
   * - tt, 4 GHz, 55%
     - 1
     - +1.20
     - +0.70
     - 437.0
     - 424.1
     - +3.01
     - 4.6
     - 3.6
     - 35.8
     - -4.5
     - 157.8 / 341.1
     - 0.770
     - -7.2
   * - tt, 5 GHz, 45%
     - 4
     - -1.62
     - +1.27
     - 446.3
     - 419.0
     - +6.32
     - 17.3
     - 7.0
     - 29.5
     - -22.3
     - 137.5 / 303.4
     - 0.705
     - -8.2
   * - tt, 5 GHz, 55%
     - 4
     - +0.56
     - +0.32
     - 456.0
     - 441.1
     - +3.32
     - 9.6
     - 10.9
     - 35.5
     - -3.9
     - 151.9 / 336.0
     - 0.778
     - -6.4
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.70
     - +1.06
     - 400.1
     - 386.5
     - +3.44
     - 14.0
     - 2.4
     - 34.2
     - -18.4
     - 119.5 / 280.9
     - 0.748
     - -6.9
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.98
     - +0.48
     - 409.9
     - 399.9
     - +2.48
     - 5.3
     - 7.7
     - 37.7
     - -9.9
     - 131.4 / 301.2
     - 0.831
     - -5.4
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.00
     - +0.90
     - 372.5
     - 364.6
     - +2.14
     - 17.0
     - 8.2
     - 37.6
     - -17.6
     - 113.7 / 275.7
     - 0.769
     - -7.8
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.71
     - +0.79
     - 383.3
     - 376.9
     - +1.69
     - 10.2
     - 14.3
     - 39.2
     - -9.5
     - 125.8 / 296.0
     - 0.836
     - -6.0
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.89
     - +2.39
     - 421.9
     - 393.9
     - +6.89
     - 19.7
     - 4.3
     - 27.9
     - -26.3
     - 175.0 / 341.5
     - 0.611
     - -10.8
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.46
     - +1.20
     - 432.6
     - 420.8
     - +2.77
     - 7.1
     - 2.9
     - 35.2
     - +1.5
     - 191.4 / 385.7
     - 0.713
     - -9.1
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.78
     - +2.27
     - 423.3
     - 397.8
     - +6.21
     - 20.1
     - 4.1
     - 28.7
     - -24.2
     - 166.4 / 335.2
     - 0.642
     - -11.2
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.27
     - +1.17
     - 435.4
     - 423.9
     - +2.69
     - 8.2
     - 4.2
     - 35.5
     - +2.7
     - 183.4 / 379.0
     - 0.721
     - -9.2

.. list-table:: ``same_width``: both tails fed by pulses of the same width, S3's a quarter output period after S1's
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.03
     - -0.03
     - 429.0
     - 428.7
     - +0.07
     - 16.0
     - 16.2
     - 66.7
     - +0.0
     - 141.7 / 141.9
     - 1.001
     - -0.0
   * - tt, 4 GHz, 55%
     - 1
     - -0.04
     - -0.03
     - 438.2
     - 438.0
     - +0.05
     - 5.1
     - 5.0
     - 69.7
     - +0.1
     - 155.6 / 155.8
     - 1.001
     - +0.0
   * - tt, 5 GHz, 45%
     - 4
     - -0.01
     - -0.04
     - 447.3
     - 447.1
     - +0.04
     - 16.3
     - 16.5
     - 67.2
     - +0.0
     - 135.1 / 135.3
     - 1.001
     - -0.0
   * - tt, 5 GHz, 55%
     - 4
     - -0.03
     - -0.03
     - 456.5
     - 456.5
     - +0.01
     - 10.1
     - 9.9
     - 70.9
     - +0.1
     - 149.4 / 149.6
     - 1.001
     - -0.0
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.04
     - -0.03
     - 404.2
     - 404.0
     - +0.06
     - 14.0
     - 14.2
     - 67.7
     - +0.0
     - 117.4 / 117.6
     - 1.002
     - -0.0
   * - ss_hot, 4 GHz, 55%
     - 2
     - -0.04
     - -0.03
     - 411.8
     - 411.6
     - +0.04
     - 5.3
     - 5.4
     - 69.8
     - +0.1
     - 129.2 / 129.4
     - 1.002
     - -0.0
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.06
     - -0.05
     - 380.1
     - 379.6
     - +0.12
     - 16.9
     - 17.3
     - 62.5
     - +0.0
     - 111.8 / 112.0
     - 1.003
     - -0.1
   * - ss_hot, 5 GHz, 55%
     - 4
     - -0.05
     - -0.05
     - 387.0
     - 386.6
     - +0.11
     - 10.4
     - 10.6
     - 63.2
     - +0.0
     - 123.7 / 123.8
     - 1.003
     - -0.1
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.04
     - -0.03
     - 424.2
     - 423.8
     - +0.09
     - 19.6
     - 19.8
     - 65.7
     - +0.0
     - 172.9 / 173.1
     - 1.001
     - -0.0
   * - ff_cold, 4 GHz, 55%
     - 0
     - -0.04
     - -0.03
     - 434.7
     - 434.4
     - +0.06
     - 7.1
     - 7.1
     - 68.3
     - +0.0
     - 189.4 / 189.5
     - 1.001
     - -0.0
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.05
     - -0.05
     - 425.5
     - 425.1
     - +0.11
     - 20.3
     - 20.6
     - 63.3
     - -0.0
     - 164.0 / 164.2
     - 1.001
     - -0.0
   * - ff_cold, 5 GHz, 55%
     - 3
     - -0.05
     - -0.04
     - 437.1
     - 436.7
     - +0.08
     - 8.3
     - 8.4
     - 65.4
     - -0.0
     - 181.0 / 181.2
     - 1.001
     - -0.0

.. list-table:: ``no_mc``: the Mc legs removed on both sides
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.10
     - +1.90
     - 396.5
     - 371.6
     - +6.48
     - 19.9
     - 2.2
     - 28.8
     - -23.3
     - 144.3 / 309.6
     - 0.673
     - -8.9
   * - tt, 4 GHz, 55%
     - 1
     - +1.37
     - +0.83
     - 407.7
     - 394.8
     - +3.23
     - 7.9
     - 6.9
     - 35.0
     - -4.4
     - 158.3 / 342.5
     - 0.770
     - -7.1
   * - tt, 5 GHz, 45%
     - 4
     - -1.64
     - +1.52
     - 415.3
     - 387.7
     - +6.89
     - 20.1
     - 3.2
     - 28.7
     - -22.1
     - 137.9 / 304.8
     - 0.703
     - -8.1
   * - tt, 5 GHz, 55%
     - 4
     - +0.87
     - +0.43
     - 426.6
     - 411.2
     - +3.67
     - 9.4
     - 9.3
     - 34.5
     - -3.7
     - 152.4 / 337.4
     - 0.778
     - -6.4
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.76
     - +1.16
     - 369.6
     - 356.3
     - +3.67
     - 16.8
     - 4.2
     - 33.6
     - -18.8
     - 119.9 / 282.0
     - 0.745
     - -6.8
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.13
     - +0.56
     - 380.8
     - 370.8
     - +2.66
     - 7.8
     - 10.4
     - 37.0
     - -10.2
     - 131.9 / 302.4
     - 0.830
     - -5.3
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.05
     - +1.02
     - 342.2
     - 334.5
     - +2.27
     - 18.4
     - 8.8
     - 36.8
     - -18.0
     - 114.1 / 276.9
     - 0.766
     - -7.6
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.85
     - +0.86
     - 354.5
     - 348.1
     - +1.82
     - 11.5
     - 15.0
     - 38.5
     - -9.8
     - 126.3 / 297.2
     - 0.834
     - -5.7
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.93
     - +2.64
     - 393.4
     - 364.8
     - +7.54
     - 23.6
     - 3.1
     - 27.1
     - -26.0
     - 175.5 / 342.8
     - 0.610
     - -10.7
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.67
     - +1.40
     - 405.0
     - 393.2
     - +2.96
     - 10.5
     - 6.1
     - 34.3
     - +1.8
     - 191.9 / 387.1
     - 0.713
     - -9.0
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.81
     - +2.54
     - 394.0
     - 368.0
     - +6.81
     - 24.4
     - 3.7
     - 27.8
     - -23.9
     - 166.8 / 336.6
     - 0.640
     - -11.1
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.46
     - +1.38
     - 407.1
     - 395.6
     - +2.87
     - 11.8
     - 7.5
     - 34.6
     - +3.0
     - 183.9 / 380.5
     - 0.721
     - -9.0

.. list-table:: ``half_coupling``: the coupling capacitors at half their area and their resistors at twice their length
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.96
     - +0.89
     - 383.2
     - 369.2
     - +3.72
     - 8.8
     - 3.7
     - 33.9
     - -16.6
     - 98.7 / 270.4
     - 0.820
     - -5.7
   * - tt, 4 GHz, 55%
     - 1
     - +1.00
     - +0.10
     - 391.4
     - 384.8
     - +1.70
     - 1.8
     - 4.0
     - 41.4
     - -4.6
     - 108.9 / 292.6
     - 0.917
     - -3.8
   * - tt, 5 GHz, 45%
     - 4
     - -1.14
     - +0.70
     - 401.0
     - 384.9
     - +4.09
     - 10.3
     - 6.1
     - 33.4
     - -16.7
     - 94.7 / 266.5
     - 0.845
     - -4.7
   * - tt, 5 GHz, 55%
     - 4
     - +0.72
     - -0.06
     - 408.6
     - 401.0
     - +1.89
     - 6.9
     - 9.0
     - 40.5
     - -4.9
     - 105.2 / 288.7
     - 0.919
     - -3.0
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.68
     - +0.47
     - 369.1
     - 360.5
     - +2.37
     - 9.5
     - 3.2
     - 38.1
     - -15.7
     - 89.3 / 254.1
     - 0.871
     - -3.9
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.78
     - +0.03
     - 377.2
     - 370.1
     - +1.90
     - 3.1
     - 7.9
     - 40.5
     - -10.7
     - 98.3 / 267.9
     - 0.952
     - -2.4
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.13
     - +0.21
     - 341.3
     - 335.0
     - +1.88
     - 13.8
     - 8.6
     - 40.4
     - -15.5
     - 85.3 / 249.8
     - 0.875
     - -4.4
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.32
     - +0.22
     - 350.2
     - 344.2
     - +1.74
     - 8.5
     - 13.8
     - 41.0
     - -10.9
     - 94.3 / 263.7
     - 0.940
     - -2.6
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.88
     - +1.25
     - 368.2
     - 354.5
     - +3.79
     - 10.9
     - 5.2
     - 33.2
     - -14.9
     - 112.0 / 290.5
     - 0.773
     - -7.2
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.13
     - +0.37
     - 376.5
     - 373.2
     - +0.89
     - 3.5
     - 4.7
     - 45.2
     - +2.8
     - 123.5 / 319.6
     - 0.877
     - -5.3
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.83
     - +1.16
     - 371.0
     - 357.8
     - +3.63
     - 11.6
     - 5.1
     - 33.6
     - -14.7
     - 106.3 / 285.0
     - 0.796
     - -7.2
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.98
     - +0.35
     - 380.2
     - 376.0
     - +1.13
     - 4.0
     - 6.0
     - 43.8
     - +2.5
     - 118.2 / 313.9
     - 0.875
     - -5.1

.. list-table:: ``true_bias_down``: VBINJ 20 mV lower at the coupling resistors
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.08
     - +1.37
     - 412.0
     - 400.6
     - +2.80
     - 13.6
     - 3.0
     - 34.7
     - -6.0
     - 125.7 / 308.2
     - 0.745
     - -7.3
   * - tt, 4 GHz, 55%
     - 1
     - +1.12
     - +0.39
     - 420.5
     - 422.4
     - -0.46
     - 2.7
     - 4.2
     - 47.7
     - +15.5
     - 137.0 / 341.0
     - 0.854
     - -5.4
   * - tt, 5 GHz, 45%
     - 4
     - -1.55
     - +0.99
     - 430.6
     - 417.6
     - +3.07
     - 15.0
     - 6.5
     - 35.1
     - -5.1
     - 119.8 / 303.3
     - 0.774
     - -6.5
   * - tt, 5 GHz, 55%
     - 4
     - +0.62
     - +0.06
     - 438.7
     - 439.6
     - -0.20
     - 8.5
     - 10.5
     - 59.0
     - +15.8
     - 131.6 / 335.9
     - 0.855
     - -4.6
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.77
     - +0.77
     - 389.9
     - 384.2
     - +1.46
     - 12.6
     - 2.8
     - 40.0
     - -5.7
     - 105.7 / 280.7
     - 0.809
     - -5.4
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.87
     - +0.21
     - 398.9
     - 397.5
     - +0.36
     - 4.3
     - 8.3
     - 51.8
     - +4.2
     - 116.1 / 301.1
     - 0.901
     - -3.8
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.13
     - +0.59
     - 363.2
     - 361.0
     - +0.60
     - 16.1
     - 8.5
     - 44.5
     - -5.1
     - 100.1 / 275.6
     - 0.826
     - -6.0
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.52
     - +0.50
     - 373.3
     - 373.3
     - +0.01
     - 9.6
     - 14.5
     - 47.1
     - +4.5
     - 110.8 / 295.9
     - 0.899
     - -4.0
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.96
     - +1.98
     - 404.4
     - 392.5
     - +2.98
     - 16.7
     - 4.2
     - 32.8
     - -3.4
     - 151.5 / 341.3
     - 0.685
     - -9.1
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.35
     - +0.84
     - 413.0
     - 419.2
     - -1.50
     - 5.1
     - 3.7
     - 39.6
     - +27.9
     - 164.4 / 385.6
     - 0.803
     - -7.3
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.88
     - +1.85
     - 406.3
     - 396.4
     - +2.47
     - 17.3
     - 4.1
     - 33.8
     - -1.8
     - 143.6 / 335.0
     - 0.714
     - -9.3
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.13
     - +0.81
     - 416.3
     - 422.1
     - -1.39
     - 6.2
     - 5.3
     - 40.1
     - +28.6
     - 157.0 / 378.8
     - 0.804
     - -7.0

.. list-table:: ``true_bias_up``: VBINJ 20 mV higher
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.00
     - +2.06
     - 442.3
     - 403.4
     - +9.20
     - 18.6
     - 3.7
     - 26.1
     - -42.4
     - 163.6 / 308.4
     - 0.613
     - -10.4
   * - tt, 4 GHz, 55%
     - 1
     - +1.30
     - +1.01
     - 454.0
     - 425.6
     - +6.47
     - 6.5
     - 3.3
     - 29.5
     - -26.2
     - 180.4 / 341.3
     - 0.698
     - -8.8
   * - tt, 5 GHz, 45%
     - 4
     - -1.65
     - +1.56
     - 462.4
     - 420.3
     - +9.55
     - 19.5
     - 7.6
     - 26.1
     - -41.0
     - 156.9 / 303.5
     - 0.644
     - -9.7
   * - tt, 5 GHz, 55%
     - 4
     - +0.54
     - +0.60
     - 473.5
     - 442.4
     - +6.80
     - 10.8
     - 11.5
     - 29.3
     - -25.3
     - 174.0 / 336.2
     - 0.709
     - -8.0
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.61
     - +1.35
     - 410.7
     - 388.7
     - +5.51
     - 15.4
     - 2.0
     - 30.5
     - -32.4
     - 134.6 / 281.0
     - 0.694
     - -8.3
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.11
     - +0.76
     - 421.3
     - 402.1
     - +4.67
     - 6.4
     - 7.1
     - 32.3
     - -25.3
     - 148.1 / 301.3
     - 0.769
     - -6.8
   * - ss_hot, 5 GHz, 45%
     - 4
     - +0.14
     - +1.21
     - 382.1
     - 367.9
     - +3.80
     - 18.0
     - 8.0
     - 33.3
     - -31.4
     - 128.6 / 275.9
     - 0.717
     - -9.5
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.90
     - +1.08
     - 393.6
     - 380.1
     - +3.48
     - 10.9
     - 14.1
     - 34.1
     - -24.7
     - 142.3 / 296.2
     - 0.779
     - -7.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.78
     - +2.79
     - 439.8
     - 395.0
     - +10.74
     - 22.7
     - 4.5
     - 24.6
     - -51.2
     - 200.7 / 341.6
     - 0.548
     - -12.2
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.61
     - +1.56
     - 452.6
     - 422.1
     - +6.96
     - 9.3
     - 2.2
     - 28.5
     - -27.3
     - 221.0 / 385.8
     - 0.637
     - -10.7
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.64
     - +2.67
     - 440.7
     - 399.1
     - +9.91
     - 22.9
     - 4.1
     - 25.2
     - -48.6
     - 191.3 / 335.3
     - 0.579
     - -13.0
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.44
     - +1.53
     - 454.8
     - 425.4
     - +6.69
     - 10.3
     - 3.3
     - 28.9
     - -25.6
     - 212.3 / 379.1
     - 0.649
     - -11.1

.. list-table:: ``complement_bias_down``: VBINJC 20 mV lower
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.87
     - +2.03
     - 420.8
     - 365.3
     - +14.11
     - 17.4
     - 4.0
     - 22.8
     - -72.6
     - 143.7 / 257.8
     - 0.603
     - -11.9
   * - tt, 4 GHz, 55%
     - 1
     - +1.34
     - +1.03
     - 432.1
     - 387.7
     - +10.83
     - 5.9
     - 3.1
     - 25.2
     - -55.2
     - 157.7 / 289.3
     - 0.692
     - -9.9
   * - tt, 5 GHz, 45%
     - 4
     - -1.43
     - +1.67
     - 441.2
     - 380.7
     - +14.71
     - 17.7
     - 5.9
     - 22.5
     - -71.0
     - 137.3 / 253.4
     - 0.637
     - -10.8
   * - tt, 5 GHz, 55%
     - 4
     - +0.77
     - +0.69
     - 451.8
     - 403.3
     - +11.35
     - 8.9
     - 9.3
     - 24.9
     - -54.1
     - 151.8 / 284.7
     - 0.705
     - -8.9
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.50
     - +1.36
     - 392.1
     - 360.6
     - +8.36
     - 14.7
     - 2.9
     - 27.2
     - -54.0
     - 119.3 / 243.6
     - 0.686
     - -9.3
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.16
     - +0.81
     - 403.1
     - 374.6
     - +7.31
     - 6.2
     - 7.6
     - 28.6
     - -45.9
     - 131.3 / 263.6
     - 0.764
     - -7.6
   * - ss_hot, 5 GHz, 45%
     - 4
     - +0.23
     - +1.12
     - 362.5
     - 340.1
     - +6.39
     - 16.9
     - 8.1
     - 29.5
     - -53.0
     - 113.5 / 238.9
     - 0.711
     - -10.7
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.89
     - +1.03
     - 374.4
     - 353.1
     - +5.87
     - 10.5
     - 13.9
     - 30.3
     - -45.2
     - 125.7 / 258.8
     - 0.773
     - -8.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.68
     - +2.71
     - 416.1
     - 351.2
     - +16.92
     - 21.2
     - 5.1
     - 21.1
     - -88.9
     - 174.9 / 277.6
     - 0.534
     - -14.3
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.65
     - +1.54
     - 428.0
     - 378.5
     - +12.27
     - 8.6
     - 2.7
     - 24.0
     - -63.6
     - 191.3 / 319.3
     - 0.627
     - -12.3
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.54
     - +2.62
     - 417.0
     - 355.3
     - +15.99
     - 21.7
     - 4.7
     - 21.6
     - -86.1
     - 166.2 / 271.9
     - 0.570
     - -15.1
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.49
     - +1.53
     - 430.3
     - 381.9
     - +11.94
     - 9.7
     - 4.2
     - 24.3
     - -61.7
     - 183.3 / 313.4
     - 0.643
     - -12.7

.. list-table:: ``complement_bias_up``: VBINJC 20 mV higher
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.31
     - +1.38
     - 431.3
     - 439.8
     - -1.94
     - 14.9
     - 2.9
     - 36.2
     - +31.0
     - 144.0 / 364.1
     - 0.753
     - -6.2
   * - tt, 4 GHz, 55%
     - 1
     - +0.98
     - +0.36
     - 440.6
     - 460.5
     - -4.41
     - 3.6
     - 4.1
     - 33.0
     - +50.9
     - 157.9 / 397.8
     - 0.856
     - -4.7
   * - tt, 5 GHz, 45%
     - 4
     - -1.80
     - +0.84
     - 449.9
     - 457.8
     - -1.74
     - 17.6
     - 7.8
     - 38.9
     - +31.7
     - 137.6 / 358.6
     - 0.778
     - -5.6
   * - tt, 5 GHz, 55%
     - 4
     - +0.30
     - -0.06
     - 458.8
     - 478.2
     - -4.14
     - 11.0
     - 11.9
     - 33.7
     - +51.1
     - 152.1 / 392.1
     - 0.856
     - -4.0
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.94
     - +0.74
     - 406.2
     - 412.5
     - -1.54
     - 13.1
     - 2.1
     - 39.9
     - +20.2
     - 119.6 / 321.1
     - 0.815
     - -4.7
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.77
     - +0.14
     - 415.0
     - 424.9
     - -2.35
     - 4.3
     - 8.0
     - 38.6
     - +28.8
     - 131.5 / 341.6
     - 0.903
     - -3.3
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.24
     - +0.66
     - 380.3
     - 389.0
     - -2.27
     - 17.0
     - 8.5
     - 37.9
     - +20.8
     - 113.8 / 315.7
     - 0.831
     - -5.1
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.50
     - +0.54
     - 390.2
     - 400.4
     - -2.58
     - 9.8
     - 14.8
     - 37.2
     - +29.0
     - 126.0 / 336.1
     - 0.902
     - -3.4
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.15
     - +2.06
     - 426.2
     - 437.8
     - -2.69
     - 18.4
     - 3.9
     - 33.0
     - +43.9
     - 175.2 / 413.1
     - 0.697
     - -7.6
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.19
     - +0.85
     - 436.0
     - 462.8
     - -5.96
     - 5.9
     - 3.2
     - 30.3
     - +73.6
     - 191.6 / 459.1
     - 0.808
     - -6.2
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.08
     - +1.92
     - 428.0
     - 441.4
     - -3.08
     - 18.7
     - 4.0
     - 32.8
     - +45.4
     - 166.5 / 406.0
     - 0.721
     - -7.7
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.99
     - +0.82
     - 439.2
     - 465.3
     - -5.76
     - 6.8
     - 4.7
     - 30.5
     - +74.2
     - 183.6 / 451.6
     - 0.807
     - -5.8

.. list-table:: ``trim_0``: TRIM at 0
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.26
     - +1.93
     - 400.6
     - 399.6
     - +0.24
     - 19.1
     - 3.0
     - 35.5
     - +19.6
     - 144.3 / 308.1
     - 0.669
     - -8.6
   * - tt, 4 GHz, 55%
     - 1
     - +1.10
     - +0.86
     - 411.0
     - 421.7
     - -2.56
     - 7.1
     - 4.3
     - 36.6
     - +38.4
     - 158.3 / 341.0
     - 0.765
     - -6.9
   * - tt, 5 GHz, 45%
     - 4
     - -2.02
     - +1.32
     - 419.0
     - 416.7
     - +0.54
     - 19.6
     - 5.1
     - 38.5
     - +20.7
     - 138.0 / 303.2
     - 0.699
     - -7.9
   * - tt, 5 GHz, 55%
     - 4
     - +0.33
     - +0.29
     - 429.5
     - 439.1
     - -2.20
     - 10.0
     - 8.9
     - 38.9
     - +39.0
     - 152.5 / 335.8
     - 0.772
     - -6.2
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.93
     - +1.12
     - 376.6
     - 381.5
     - -1.28
     - 16.2
     - 2.9
     - 38.7
     - +20.8
     - 120.0 / 280.6
     - 0.743
     - -6.6
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.85
     - +0.52
     - 386.8
     - 395.2
     - -2.14
     - 7.2
     - 8.4
     - 38.7
     - +29.3
     - 132.0 / 300.9
     - 0.826
     - -5.0
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.10
     - +1.15
     - 350.0
     - 358.7
     - -2.46
     - 18.4
     - 8.0
     - 36.0
     - +21.6
     - 114.3 / 275.4
     - 0.767
     - -7.0
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.72
     - +1.01
     - 361.2
     - 371.5
     - -2.81
     - 11.5
     - 14.0
     - 35.6
     - +29.6
     - 126.5 / 295.7
     - 0.834
     - -5.2
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.04
     - +2.74
     - 396.6
     - 392.3
     - +1.10
     - 22.8
     - 4.1
     - 32.2
     - +19.7
     - 175.5 / 341.3
     - 0.607
     - -10.4
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.43
     - +1.49
     - 407.5
     - 419.2
     - -2.82
     - 9.8
     - 3.5
     - 34.3
     - +47.4
     - 192.0 / 385.5
     - 0.709
     - -8.8
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.95
     - +2.61
     - 397.5
     - 395.9
     - +0.41
     - 23.4
     - 4.1
     - 32.8
     - +21.9
     - 166.9 / 335.0
     - 0.638
     - -10.7
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.20
     - +1.46
     - 409.9
     - 421.9
     - -2.88
     - 11.0
     - 5.1
     - 34.3
     - +48.7
     - 184.0 / 378.8
     - 0.717
     - -8.7

.. list-table:: ``trim_1``: TRIM at 1
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.22
     - +1.84
     - 407.8
     - 400.3
     - +1.84
     - 18.2
     - 3.0
     - 34.7
     - +8.4
     - 144.2 / 308.2
     - 0.671
     - -8.7
   * - tt, 4 GHz, 55%
     - 1
     - +1.09
     - +0.79
     - 418.1
     - 422.3
     - -1.01
     - 6.4
     - 4.1
     - 41.3
     - +27.3
     - 158.2 / 341.0
     - 0.767
     - -7.0
   * - tt, 5 GHz, 45%
     - 4
     - -1.90
     - +1.27
     - 426.4
     - 417.4
     - +2.12
     - 18.8
     - 5.5
     - 36.3
     - +9.6
     - 137.9 / 303.3
     - 0.701
     - -8.0
   * - tt, 5 GHz, 55%
     - 4
     - +0.39
     - +0.27
     - 436.7
     - 439.7
     - -0.69
     - 9.8
     - 9.3
     - 47.6
     - +27.9
     - 152.3 / 335.9
     - 0.774
     - -6.3
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.89
     - +1.07
     - 383.0
     - 382.9
     - +0.02
     - 15.5
     - 2.8
     - 40.6
     - +10.6
     - 119.9 / 280.6
     - 0.745
     - -6.7
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.85
     - +0.48
     - 393.1
     - 396.5
     - -0.87
     - 6.6
     - 8.3
     - 44.4
     - +19.1
     - 131.8 / 301.0
     - 0.828
     - -5.2
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.11
     - +1.03
     - 356.1
     - 360.2
     - -1.16
     - 17.7
     - 8.1
     - 39.4
     - +11.4
     - 114.1 / 275.5
     - 0.769
     - -7.4
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.66
     - +0.90
     - 367.2
     - 372.9
     - -1.54
     - 11.0
     - 14.2
     - 39.2
     - +19.4
     - 126.3 / 295.8
     - 0.836
     - -5.5
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.02
     - +2.61
     - 403.5
     - 392.7
     - +2.72
     - 21.9
     - 4.2
     - 31.5
     - +7.8
     - 175.4 / 341.4
     - 0.609
     - -10.5
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.40
     - +1.39
     - 414.4
     - 419.6
     - -1.26
     - 9.0
     - 3.4
     - 37.3
     - +35.5
     - 191.8 / 385.6
     - 0.711
     - -8.9
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.93
     - +2.47
     - 404.6
     - 396.4
     - +2.04
     - 22.3
     - 4.1
     - 32.4
     - +9.9
     - 166.8 / 335.0
     - 0.639
     - -10.9
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.17
     - +1.35
     - 416.9
     - 422.4
     - -1.31
     - 10.1
     - 5.0
     - 37.4
     - +36.7
     - 183.8 / 378.9
     - 0.719
     - -8.8

.. list-table:: ``trim_2``: TRIM at 2
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.16
     - +1.79
     - 414.4
     - 401.0
     - +3.29
     - 17.5
     - 3.1
     - 32.9
     - -2.4
     - 144.1 / 308.2
     - 0.672
     - -8.8
   * - tt, 4 GHz, 55%
     - 1
     - +1.13
     - +0.76
     - 424.6
     - 423.0
     - +0.39
     - 5.8
     - 3.9
     - 43.2
     - +16.5
     - 158.1 / 341.1
     - 0.768
     - -7.0
   * - tt, 5 GHz, 45%
     - 4
     - -1.81
     - +1.27
     - 433.3
     - 418.0
     - +3.59
     - 18.3
     - 6.0
     - 33.5
     - -1.3
     - 137.7 / 303.3
     - 0.702
     - -8.1
   * - tt, 5 GHz, 55%
     - 4
     - +0.45
     - +0.29
     - 443.4
     - 440.2
     - +0.72
     - 9.7
     - 9.8
     - 47.2
     - +17.1
     - 152.2 / 335.9
     - 0.775
     - -6.3
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.82
     - +1.07
     - 389.0
     - 384.3
     - +1.21
     - 15.0
     - 2.7
     - 39.1
     - +0.7
     - 119.8 / 280.7
     - 0.746
     - -6.8
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.90
     - +0.48
     - 399.0
     - 397.8
     - +0.29
     - 6.1
     - 8.1
     - 47.1
     - +9.2
     - 131.7 / 301.1
     - 0.829
     - -5.2
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.07
     - +0.99
     - 361.8
     - 361.9
     - -0.02
     - 17.5
     - 8.2
     - 41.3
     - +1.5
     - 114.0 / 275.6
     - 0.769
     - -7.5
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.68
     - +0.86
     - 372.8
     - 374.4
     - -0.42
     - 10.7
     - 14.2
     - 42.1
     - +9.6
     - 126.1 / 295.9
     - 0.836
     - -5.7
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.97
     - +2.54
     - 409.9
     - 393.1
     - +4.17
     - 21.1
     - 4.2
     - 30.3
     - -3.8
     - 175.3 / 341.4
     - 0.609
     - -10.6
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.43
     - +1.32
     - 420.7
     - 420.0
     - +0.15
     - 8.3
     - 3.2
     - 38.7
     - +23.9
     - 191.7 / 385.6
     - 0.711
     - -9.0
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.87
     - +2.40
     - 411.1
     - 396.9
     - +3.50
     - 21.6
     - 4.1
     - 31.3
     - -1.7
     - 166.6 / 335.1
     - 0.640
     - -11.0
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.21
     - +1.29
     - 423.3
     - 422.9
     - +0.09
     - 9.5
     - 4.7
     - 39.0
     - +25.2
     - 183.7 / 378.9
     - 0.720
     - -9.0

.. list-table:: ``trim_3``: TRIM at 3
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.12
     - +1.71
     - 421.3
     - 401.5
     - +4.80
     - 16.6
     - 3.2
     - 31.0
     - -13.5
     - 144.0 / 308.3
     - 0.674
     - -8.9
   * - tt, 4 GHz, 55%
     - 1
     - +1.12
     - +0.70
     - 431.4
     - 423.5
     - +1.84
     - 5.1
     - 3.8
     - 39.1
     - +5.4
     - 157.9 / 341.1
     - 0.770
     - -7.2
   * - tt, 5 GHz, 45%
     - 4
     - -1.70
     - +1.22
     - 440.4
     - 418.6
     - +5.07
     - 17.6
     - 6.5
     - 31.2
     - -12.4
     - 137.6 / 303.4
     - 0.704
     - -8.2
   * - tt, 5 GHz, 55%
     - 4
     - +0.50
     - +0.27
     - 450.2
     - 440.7
     - +2.12
     - 9.6
     - 10.3
     - 39.3
     - +6.0
     - 152.0 / 336.0
     - 0.777
     - -6.4
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.79
     - +1.02
     - 395.1
     - 385.5
     - +2.46
     - 14.3
     - 2.6
     - 36.4
     - -9.5
     - 119.6 / 280.8
     - 0.748
     - -6.9
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.89
     - +0.45
     - 405.0
     - 398.9
     - +1.51
     - 5.6
     - 8.0
     - 41.4
     - -1.0
     - 131.5 / 301.1
     - 0.831
     - -5.4
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.08
     - +0.88
     - 367.7
     - 363.1
     - +1.25
     - 16.9
     - 8.3
     - 40.1
     - -8.7
     - 113.8 / 275.7
     - 0.771
     - -7.8
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.63
     - +0.77
     - 378.5
     - 375.5
     - +0.81
     - 10.2
     - 14.4
     - 42.1
     - -0.6
     - 126.0 / 295.9
     - 0.838
     - -6.0
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.95
     - +2.42
     - 416.6
     - 393.5
     - +5.70
     - 20.2
     - 4.3
     - 29.0
     - -15.7
     - 175.2 / 341.4
     - 0.611
     - -10.7
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.40
     - +1.23
     - 427.3
     - 420.4
     - +1.62
     - 7.6
     - 3.1
     - 37.5
     - +12.1
     - 191.6 / 385.7
     - 0.713
     - -9.1
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.85
     - +2.27
     - 417.9
     - 397.4
     - +5.04
     - 20.5
     - 4.1
     - 29.9
     - -13.6
     - 166.5 / 335.1
     - 0.642
     - -11.2
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.19
     - +1.18
     - 430.0
     - 423.4
     - +1.55
     - 8.6
     - 4.6
     - 37.8
     - +13.3
     - 183.6 / 378.9
     - 0.721
     - -9.1

.. list-table:: ``trim_5``: TRIM at 5
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.02
     - +1.64
     - 433.6
     - 402.6
     - +7.41
     - 15.2
     - 3.4
     - 28.0
     - -34.5
     - 143.8 / 308.4
     - 0.676
     - -9.1
   * - tt, 4 GHz, 55%
     - 1
     - +1.20
     - +0.64
     - 443.6
     - 424.6
     - +4.38
     - 3.9
     - 3.5
     - 32.9
     - -15.6
     - 157.7 / 341.2
     - 0.772
     - -7.3
   * - tt, 5 GHz, 45%
     - 4
     - -1.50
     - +1.22
     - 453.0
     - 419.4
     - +7.70
     - 16.7
     - 7.5
     - 28.0
     - -33.4
     - 137.4 / 303.5
     - 0.707
     - -8.3
   * - tt, 5 GHz, 55%
     - 4
     - +0.61
     - +0.31
     - 462.4
     - 441.5
     - +4.63
     - 9.6
     - 11.4
     - 32.7
     - -14.9
     - 151.8 / 336.1
     - 0.780
     - -6.5
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.67
     - +1.02
     - 406.0
     - 387.5
     - +4.64
     - 13.3
     - 2.3
     - 32.1
     - -28.5
     - 119.4 / 280.9
     - 0.750
     - -7.1
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.98
     - +0.45
     - 415.7
     - 400.8
     - +3.64
     - 4.8
     - 7.6
     - 34.6
     - -20.0
     - 131.3 / 301.3
     - 0.833
     - -5.5
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.01
     - +0.79
     - 378.1
     - 365.6
     - +3.37
     - 16.5
     - 8.4
     - 34.8
     - -27.7
     - 113.5 / 275.8
     - 0.771
     - -8.1
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.66
     - +0.70
     - 388.8
     - 377.8
     - +2.88
     - 9.8
     - 14.5
     - 36.1
     - -19.6
     - 125.7 / 296.1
     - 0.837
     - -6.3
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.88
     - +2.28
     - 428.4
     - 394.2
     - +8.33
     - 18.8
     - 4.4
     - 26.7
     - -38.2
     - 174.9 / 341.5
     - 0.613
     - -10.9
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.44
     - +1.11
     - 439.0
     - 421.1
     - +4.15
     - 6.4
     - 2.8
     - 32.8
     - -10.4
     - 191.3 / 385.7
     - 0.715
     - -9.2
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.76
     - +2.14
     - 429.9
     - 398.2
     - +7.66
     - 19.1
     - 4.1
     - 27.4
     - -36.1
     - 166.3 / 335.2
     - 0.643
     - -11.4
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.25
     - +1.07
     - 441.8
     - 424.3
     - +4.06
     - 7.4
     - 4.2
     - 33.0
     - -9.2
     - 183.3 / 379.0
     - 0.723
     - -9.3

.. list-table:: ``trim_6``: TRIM at 6
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.97
     - +1.60
     - 439.7
     - 403.0
     - +8.70
     - 14.5
     - 3.5
     - 26.8
     - -45.3
     - 143.6 / 308.4
     - 0.677
     - -9.1
   * - tt, 4 GHz, 55%
     - 1
     - +1.24
     - +0.62
     - 449.6
     - 425.0
     - +5.62
     - 3.3
     - 3.4
     - 30.9
     - -26.3
     - 157.5 / 341.2
     - 0.774
     - -7.4
   * - tt, 5 GHz, 45%
     - 4
     - -1.39
     - +1.23
     - 459.3
     - 419.8
     - +8.98
     - 16.2
     - 8.0
     - 26.7
     - -44.1
     - 137.2 / 303.5
     - 0.708
     - -8.3
   * - tt, 5 GHz, 55%
     - 4
     - +0.67
     - +0.34
     - 468.4
     - 441.8
     - +5.85
     - 9.7
     - 12.1
     - 30.6
     - -25.7
     - 151.6 / 336.2
     - 0.781
     - -6.5
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.60
     - +1.02
     - 411.4
     - 388.5
     - +5.73
     - 12.9
     - 2.2
     - 30.5
     - -38.4
     - 119.2 / 281.0
     - 0.751
     - -7.1
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.03
     - +0.46
     - 421.0
     - 401.7
     - +4.70
     - 4.4
     - 7.4
     - 32.5
     - -29.8
     - 131.1 / 301.3
     - 0.834
     - -5.6
   * - ss_hot, 5 GHz, 45%
     - 4
     - +0.02
     - +0.76
     - 383.4
     - 366.8
     - +4.43
     - 16.3
     - 8.4
     - 32.7
     - -37.5
     - 113.4 / 275.9
     - 0.771
     - -8.3
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.68
     - +0.67
     - 394.0
     - 378.8
     - +3.92
     - 9.7
     - 14.5
     - 33.8
     - -29.4
     - 125.5 / 296.2
     - 0.837
     - -6.5
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.84
     - +2.21
     - 434.4
     - 394.5
     - +9.62
     - 18.0
     - 4.4
     - 25.7
     - -49.8
     - 174.8 / 341.5
     - 0.613
     - -11.0
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.46
     - +1.06
     - 444.8
     - 421.5
     - +5.39
     - 5.8
     - 2.6
     - 30.9
     - -21.9
     - 191.2 / 385.8
     - 0.716
     - -9.3
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.72
     - +2.07
     - 435.9
     - 398.6
     - +8.94
     - 18.4
     - 4.1
     - 26.3
     - -47.6
     - 166.2 / 335.2
     - 0.644
     - -11.5
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.28
     - +1.02
     - 447.7
     - 424.7
     - +5.28
     - 6.8
     - 3.9
     - 31.1
     - -20.7
     - 183.2 / 379.1
     - 0.724
     - -9.4

.. list-table:: ``trim_7``: TRIM at 7
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.94
     - +1.53
     - 446.1
     - 403.5
     - +10.04
     - 13.7
     - 3.6
     - 25.7
     - -56.3
     - 143.5 / 308.4
     - 0.679
     - -9.2
   * - tt, 4 GHz, 55%
     - 1
     - +1.24
     - +0.57
     - 455.8
     - 425.4
     - +6.89
     - 2.7
     - 3.3
     - 29.2
     - -37.3
     - 157.4 / 341.3
     - 0.775
     - -7.5
   * - tt, 5 GHz, 45%
     - 4
     - -1.27
     - +1.20
     - 465.6
     - 420.2
     - +10.26
     - 15.7
     - 8.4
     - 25.6
     - -55.2
     - 137.1 / 303.6
     - 0.710
     - -8.4
   * - tt, 5 GHz, 55%
     - 4
     - +0.72
     - +0.34
     - 474.4
     - 442.0
     - +7.06
     - 9.8
     - 12.6
     - 29.0
     - -36.7
     - 151.5 / 336.2
     - 0.783
     - -6.6
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.57
     - +0.99
     - 417.0
     - 389.3
     - +6.87
     - 12.2
     - 2.1
     - 29.0
     - -48.4
     - 119.1 / 281.1
     - 0.753
     - -7.3
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.03
     - +0.44
     - 426.5
     - 402.4
     - +5.80
     - 3.9
     - 7.3
     - 30.7
     - -39.9
     - 131.0 / 301.4
     - 0.836
     - -5.7
   * - ss_hot, 5 GHz, 45%
     - 4
     - +0.00
     - +0.66
     - 388.8
     - 367.6
     - +5.62
     - 15.8
     - 8.5
     - 30.9
     - -47.6
     - 113.2 / 276.0
     - 0.772
     - -8.6
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.63
     - +0.59
     - 399.3
     - 379.6
     - +5.07
     - 9.4
     - 14.6
     - 31.7
     - -39.5
     - 125.4 / 296.2
     - 0.839
     - -6.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.83
     - +2.10
     - 440.6
     - 394.8
     - +10.97
     - 17.1
     - 4.4
     - 24.8
     - -61.6
     - 174.7 / 341.6
     - 0.615
     - -11.1
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.44
     - +0.98
     - 450.9
     - 421.7
     - +6.68
     - 5.1
     - 2.5
     - 29.3
     - -33.7
     - 191.1 / 385.8
     - 0.717
     - -9.4
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.70
     - +1.96
     - 442.3
     - 399.0
     - +10.28
     - 17.4
     - 4.1
     - 25.3
     - -59.5
     - 166.0 / 335.2
     - 0.646
     - -11.7
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.26
     - +0.93
     - 453.8
     - 425.0
     - +6.55
     - 6.1
     - 3.8
     - 29.4
     - -32.5
     - 183.0 / 379.1
     - 0.726
     - -9.6

.. symmetry before end

The committed record:

.. symmetry after start

Made by ``benches/symmetry.py`` on commit cee8a60 from the committed record, each run on the band code that the tran bench's calibration of the record as drawn chose at that point.

.. list-table:: ``design``: the design as built, TRIM at 4
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.04
     - +0.65
     - 446.3
     - 434.6
     - +2.65
     - 9.8
     - 0.5
     - 36.8
     - -14.5
     - 142.4 / 417.2
     - 0.911
     - -3.4
   * - tt, 4 GHz, 55%
     - 1
     - +1.16
     - -0.16
     - 457.1
     - 446.7
     - +2.29
     - 0.6
     - 7.4
     - 38.7
     - -12.4
     - 156.9 / 433.5
     - 0.981
     - -2.4
   * - tt, 5 GHz, 45%
     - 3
     - -0.55
     - +0.35
     - 414.1
     - 404.1
     - +2.44
     - 18.7
     - 10.7
     - 38.0
     - -14.8
     - 136.7 / 411.0
     - 0.899
     - -4.0
   * - tt, 5 GHz, 55%
     - 3
     - +0.64
     - +0.11
     - 425.2
     - 414.4
     - +2.55
     - 10.4
     - 18.1
     - 37.9
     - -13.0
     - 150.9 / 426.9
     - 0.955
     - -2.7
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.77
     - +0.31
     - 445.1
     - 433.7
     - +2.58
     - 9.2
     - 2.3
     - 37.6
     - -20.8
     - 147.6 / 400.0
     - 0.940
     - -2.3
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.96
     - -0.16
     - 452.8
     - 440.6
     - +2.71
     - 1.2
     - 9.3
     - 37.3
     - -20.3
     - 157.7 / 410.2
     - 0.996
     - -1.4
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.52
     - +0.04
     - 430.0
     - 419.5
     - +2.47
     - 13.6
     - 7.6
     - 38.2
     - -20.6
     - 144.5 / 396.9
     - 0.934
     - -2.7
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.59
     - -0.11
     - 438.3
     - 425.6
     - +2.94
     - 6.5
     - 14.5
     - 36.6
     - -20.4
     - 154.5 / 407.1
     - 0.980
     - -1.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.04
     - +0.89
     - 419.0
     - 412.1
     - +1.66
     - 11.4
     - 2.2
     - 38.9
     - -6.1
     - 145.9 / 438.0
     - 0.887
     - -4.4
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.25
     - +0.00
     - 430.6
     - 425.6
     - +1.16
     - 2.0
     - 7.3
     - 44.7
     - -3.1
     - 162.9 / 457.7
     - 0.963
     - -3.3
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.03
     - +0.80
     - 425.9
     - 418.3
     - +1.79
     - 11.1
     - 1.1
     - 38.9
     - -6.9
     - 141.5 / 433.0
     - 0.898
     - -4.0
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.11
     - -0.08
     - 437.8
     - 431.6
     - +1.44
     - 1.1
     - 7.2
     - 42.8
     - -3.3
     - 158.0 / 452.9
     - 0.958
     - -2.9

.. list-table:: ``same_width``: both tails fed by pulses of the same width, S3's a quarter output period after S1's
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - +0.03
     - -0.05
     - 446.4
     - 439.8
     - +1.49
     - 10.7
     - 11.3
     - 42.5
     - -10.2
     - 141.4 / 141.8
     - 1.003
     - -0.1
   * - tt, 4 GHz, 55%
     - 1
     - +0.01
     - -0.02
     - 457.5
     - 451.1
     - +1.42
     - 2.1
     - 2.1
     - 43.0
     - -10.2
     - 156.1 / 156.4
     - 1.003
     - -0.1
   * - tt, 5 GHz, 45%
     - 3
     - -0.05
     - -0.11
     - 415.9
     - 409.5
     - +1.53
     - 19.6
     - 20.1
     - 42.3
     - -10.2
     - 136.0 / 136.4
     - 1.004
     - -0.2
   * - tt, 5 GHz, 55%
     - 3
     - -0.07
     - -0.10
     - 426.1
     - 419.8
     - +1.48
     - 11.1
     - 11.5
     - 42.6
     - -10.2
     - 150.1 / 150.4
     - 1.003
     - -0.2
   * - ss_hot, 4 GHz, 45%
     - 2
     - +0.03
     - -0.02
     - 446.5
     - 441.6
     - +1.11
     - 10.0
     - 10.5
     - 45.1
     - -8.9
     - 146.9 / 147.4
     - 1.003
     - -0.1
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.01
     - +0.00
     - 453.9
     - 449.1
     - +1.07
     - 2.1
     - 2.3
     - 45.4
     - -8.9
     - 156.9 / 157.4
     - 1.003
     - -0.1
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.00
     - -0.05
     - 431.9
     - 427.1
     - +1.14
     - 14.6
     - 15.1
     - 44.9
     - -8.9
     - 143.9 / 144.4
     - 1.003
     - -0.3
   * - ss_hot, 5 GHz, 55%
     - 4
     - -0.02
     - -0.05
     - 439.0
     - 434.2
     - +1.09
     - 7.5
     - 7.8
     - 45.2
     - -8.9
     - 153.7 / 154.1
     - 1.003
     - -0.3
   * - ff_cold, 4 GHz, 45%
     - 0
     - +0.01
     - -0.07
     - 418.8
     - 412.0
     - +1.64
     - 12.5
     - 13.0
     - 41.7
     - -11.0
     - 144.9 / 145.1
     - 1.003
     - -0.1
   * - ff_cold, 4 GHz, 55%
     - 0
     - -0.01
     - -0.05
     - 431.1
     - 424.4
     - +1.56
     - 1.8
     - 2.2
     - 42.1
     - -11.0
     - 162.2 / 162.5
     - 1.003
     - -0.1
   * - ff_cold, 5 GHz, 45%
     - 3
     - +0.03
     - -0.07
     - 425.8
     - 418.8
     - +1.64
     - 12.4
     - 13.0
     - 41.7
     - -11.0
     - 141.1 / 141.4
     - 1.004
     - -0.1
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.00
     - -0.04
     - 438.0
     - 431.2
     - +1.56
     - 2.3
     - 2.8
     - 42.1
     - -11.0
     - 157.7 / 157.9
     - 1.004
     - -0.1

.. list-table:: ``no_mc``: the Mc legs removed on both sides
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.19
     - +0.73
     - 414.4
     - 409.3
     - +1.24
     - 13.3
     - 2.3
     - 41.0
     - -4.2
     - 143.0 / 418.5
     - 0.906
     - -3.3
   * - tt, 4 GHz, 55%
     - 1
     - +1.27
     - -0.12
     - 425.8
     - 421.8
     - +0.95
     - 2.8
     - 10.2
     - 46.3
     - -2.1
     - 157.6 / 434.8
     - 0.977
     - -2.3
   * - tt, 5 GHz, 45%
     - 3
     - -0.60
     - +0.49
     - 383.9
     - 380.1
     - +1.00
     - 20.6
     - 11.4
     - 43.7
     - -4.5
     - 137.4 / 412.4
     - 0.896
     - -3.7
   * - tt, 5 GHz, 55%
     - 3
     - +0.77
     - +0.21
     - 395.4
     - 390.8
     - +1.17
     - 11.7
     - 19.2
     - 44.2
     - -2.8
     - 151.6 / 428.2
     - 0.953
     - -2.4
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.90
     - +0.32
     - 416.3
     - 409.6
     - +1.64
     - 12.1
     - 4.4
     - 41.3
     - -12.5
     - 148.4 / 401.2
     - 0.936
     - -2.2
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.03
     - -0.18
     - 424.8
     - 417.0
     - +1.84
     - 3.6
     - 11.9
     - 40.6
     - -12.0
     - 158.5 / 411.3
     - 0.993
     - -1.3
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.62
     - +0.09
     - 401.5
     - 395.6
     - +1.49
     - 15.4
     - 8.8
     - 42.5
     - -12.2
     - 145.3 / 398.2
     - 0.931
     - -2.5
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.68
     - -0.10
     - 410.6
     - 402.4
     - +2.04
     - 7.8
     - 15.9
     - 39.8
     - -12.1
     - 155.5 / 408.4
     - 0.978
     - -1.5
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.17
     - +1.02
     - 387.6
     - 387.6
     - +0.00
     - 14.8
     - 3.5
     - 41.0
     - +5.2
     - 146.4 / 439.3
     - 0.882
     - -4.3
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.38
     - +0.10
     - 399.7
     - 401.5
     - -0.47
     - 4.6
     - 10.2
     - 52.0
     - +8.2
     - 163.6 / 459.0
     - 0.959
     - -3.2
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.15
     - +0.91
     - 393.4
     - 392.8
     - +0.15
     - 14.9
     - 3.4
     - 42.0
     - +4.5
     - 142.1 / 434.3
     - 0.893
     - -3.9
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.19
     - +0.00
     - 405.9
     - 406.6
     - -0.17
     - 4.5
     - 10.3
     - 61.2
     - +7.9
     - 158.7 / 454.2
     - 0.954
     - -2.7

.. list-table:: ``half_coupling``: the coupling capacitors at half their area and their resistors at twice their length
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.69
     - -0.08
     - 385.5
     - 375.2
     - +2.72
     - 2.3
     - 3.4
     - 37.3
     - -24.8
     - 92.3 / 357.9
     - 1.155
     - -0.2
   * - tt, 4 GHz, 55%
     - 1
     - +0.94
     - -0.61
     - 391.1
     - 379.8
     - +2.94
     - 7.1
     - 4.2
     - 36.1
     - -24.8
     - 98.9 / 364.3
     - 1.208
     - +0.8
   * - tt, 5 GHz, 45%
     - 3
     - -0.66
     - -0.77
     - 356.8
     - 342.6
     - +4.07
     - 15.5
     - 12.7
     - 33.4
     - -24.7
     - 89.0 / 354.5
     - 1.066
     - +0.8
   * - tt, 5 GHz, 55%
     - 3
     - -0.05
     - -0.67
     - 362.7
     - 346.9
     - +4.43
     - 10.9
     - 18.2
     - 32.8
     - -25.1
     - 95.7 / 360.8
     - 1.105
     - +1.9
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.61
     - -0.16
     - 400.8
     - 389.9
     - +2.77
     - 3.2
     - 2.6
     - 37.1
     - -26.2
     - 113.6 / 362.1
     - 1.113
     - +0.8
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.68
     - -0.46
     - 405.0
     - 392.8
     - +3.07
     - 4.3
     - 6.1
     - 36.0
     - -26.3
     - 118.2 / 366.4
     - 1.153
     - +1.6
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.51
     - -0.52
     - 386.2
     - 373.7
     - +3.29
     - 10.6
     - 8.4
     - 35.4
     - -26.0
     - 111.9 / 360.5
     - 1.063
     - +1.0
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.16
     - -0.51
     - 390.7
     - 376.4
     - +3.73
     - 7.0
     - 13.3
     - 34.4
     - -26.2
     - 116.5 / 364.8
     - 1.097
     - +1.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.77
     - -0.21
     - 351.8
     - 344.2
     - +2.18
     - 5.7
     - 5.2
     - 39.1
     - -22.2
     - 83.6 / 360.5
     - 1.172
     - -1.0
   * - ff_cold, 4 GHz, 55%
     - 0
     - +0.87
     - -0.73
     - 357.5
     - 348.9
     - +2.43
     - 8.0
     - 7.2
     - 37.3
     - -22.2
     - 91.0 / 367.8
     - 1.231
     - +0.2
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.65
     - -0.10
     - 358.5
     - 350.2
     - +2.35
     - 3.8
     - 3.8
     - 38.6
     - -22.6
     - 81.7 / 358.6
     - 1.154
     - -0.3
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.89
     - -0.65
     - 364.5
     - 355.0
     - +2.64
     - 6.9
     - 5.4
     - 36.9
     - -22.3
     - 89.0 / 366.2
     - 1.199
     - +0.8

.. list-table:: ``true_bias_down``: VBINJ 20 mV lower at the coupling resistors
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.07
     - +0.38
     - 427.3
     - 432.8
     - -1.29
     - 8.0
     - 0.5
     - 42.8
     - +6.6
     - 120.1 / 416.9
     - 0.994
     - -1.8
   * - tt, 4 GHz, 55%
     - 1
     - +1.11
     - -0.41
     - 436.9
     - 444.5
     - -1.71
     - 1.6
     - 8.1
     - 40.7
     - +9.8
     - 133.0 / 432.7
     - 1.072
     - -0.7
   * - tt, 5 GHz, 45%
     - 3
     - -0.68
     - +0.01
     - 397.7
     - 401.0
     - -0.81
     - 17.8
     - 11.3
     - 47.9
     - +6.2
     - 114.4 / 410.7
     - 0.968
     - -1.6
   * - tt, 5 GHz, 55%
     - 3
     - +0.47
     - -0.19
     - 408.0
     - 411.2
     - -0.79
     - 10.1
     - 18.8
     - 47.3
     - +9.2
     - 127.3 / 426.6
     - 1.030
     - -0.2
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.89
     - +0.05
     - 429.5
     - 430.9
     - -0.32
     - 8.4
     - 3.0
     - 55.5
     - -0.9
     - 125.5 / 399.6
     - 1.002
     - -0.8
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.83
     - -0.42
     - 437.1
     - 437.9
     - -0.19
     - 0.9
     - 10.0
     - 48.5
     - +0.0
     - 135.1 / 409.8
     - 1.064
     - +0.2
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.68
     - -0.22
     - 415.4
     - 415.9
     - -0.13
     - 13.0
     - 8.1
     - 53.9
     - -0.6
     - 122.2 / 396.6
     - 0.988
     - -0.7
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.41
     - -0.36
     - 423.7
     - 422.2
     - +0.34
     - 6.3
     - 14.9
     - 49.0
     - -0.1
     - 131.9 / 406.7
     - 1.037
     - +0.2
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.07
     - +0.56
     - 399.1
     - 410.3
     - -2.76
     - 9.1
     - 2.6
     - 36.7
     - +16.5
     - 122.0 / 437.5
     - 0.985
     - -2.7
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.18
     - -0.29
     - 409.2
     - 423.8
     - -3.50
     - 2.7
     - 8.2
     - 35.1
     - +21.9
     - 136.6 / 457.3
     - 1.073
     - -1.5
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.06
     - +0.47
     - 405.8
     - 416.4
     - -2.58
     - 8.9
     - 1.7
     - 37.4
     - +15.7
     - 117.6 / 432.5
     - 0.988
     - -2.0
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.02
     - -0.36
     - 416.7
     - 429.8
     - -3.10
     - 1.2
     - 8.0
     - 36.0
     - +21.3
     - 132.3 / 452.6
     - 1.054
     - -0.8

.. list-table:: ``true_bias_up``: VBINJ 20 mV higher
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.96
     - +0.92
     - 467.8
     - 436.3
     - +6.97
     - 11.4
     - 1.3
     - 28.9
     - -40.3
     - 169.6 / 417.4
     - 0.839
     - -5.0
   * - tt, 4 GHz, 55%
     - 1
     - +1.26
     - +0.09
     - 478.8
     - 448.5
     - +6.55
     - 1.2
     - 6.9
     - 29.7
     - -38.5
     - 184.7 / 433.9
     - 0.903
     - -3.9
   * - tt, 5 GHz, 45%
     - 3
     - -0.37
     - +0.67
     - 432.7
     - 407.0
     - +6.14
     - 19.6
     - 10.1
     - 30.1
     - -40.5
     - 164.0 / 411.3
     - 0.836
     - -6.3
   * - tt, 5 GHz, 55%
     - 3
     - +0.80
     - +0.39
     - 444.3
     - 417.4
     - +6.25
     - 10.9
     - 17.4
     - 30.0
     - -39.6
     - 179.1 / 427.2
     - 0.887
     - -5.1
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.60
     - +0.59
     - 461.8
     - 436.1
     - +5.73
     - 9.9
     - 1.5
     - 30.7
     - -44.3
     - 173.5 / 400.2
     - 0.885
     - -3.9
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.14
     - +0.11
     - 469.6
     - 443.0
     - +5.82
     - 1.7
     - 8.6
     - 30.7
     - -43.9
     - 184.0 / 410.5
     - 0.935
     - -2.9
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.34
     - +0.31
     - 445.6
     - 422.3
     - +5.36
     - 14.1
     - 7.1
     - 31.4
     - -44.3
     - 170.4 / 396.9
     - 0.885
     - -4.7
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.79
     - +0.15
     - 454.1
     - 428.6
     - +5.76
     - 6.9
     - 13.9
     - 30.8
     - -44.0
     - 180.9 / 407.5
     - 0.927
     - -3.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.97
     - +1.20
     - 441.3
     - 413.6
     - +6.50
     - 13.4
     - 1.9
     - 29.3
     - -34.0
     - 174.8 / 438.1
     - 0.804
     - -6.1
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.34
     - +0.27
     - 453.7
     - 427.1
     - +6.05
     - 2.6
     - 6.5
     - 30.4
     - -32.4
     - 193.3 / 457.8
     - 0.872
     - -5.0
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.96
     - +1.11
     - 448.3
     - 419.8
     - +6.57
     - 13.0
     - 1.0
     - 29.3
     - -34.6
     - 170.5 / 433.0
     - 0.821
     - -6.0
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.24
     - +0.20
     - 461.4
     - 433.2
     - +6.30
     - 2.3
     - 6.4
     - 30.0
     - -32.8
     - 188.9 / 453.1
     - 0.874
     - -4.8

.. list-table:: ``complement_bias_down``: VBINJC 20 mV lower
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.85
     - +0.93
     - 439.3
     - 382.6
     - +13.80
     - 11.7
     - 1.6
     - 23.2
     - -78.8
     - 142.0 / 351.5
     - 0.825
     - -6.2
   * - tt, 4 GHz, 55%
     - 1
     - +1.40
     - +0.14
     - 450.5
     - 395.5
     - +13.01
     - 1.8
     - 7.5
     - 23.7
     - -76.3
     - 156.2 / 367.9
     - 0.893
     - -5.0
   * - tt, 5 GHz, 45%
     - 3
     - -0.39
     - +0.49
     - 404.2
     - 356.9
     - +12.44
     - 19.5
     - 11.1
     - 24.1
     - -79.0
     - 136.5 / 345.4
     - 0.821
     - -8.0
   * - tt, 5 GHz, 55%
     - 3
     - +0.79
     - +0.30
     - 416.3
     - 368.5
     - +12.20
     - 11.4
     - 18.0
     - 24.3
     - -76.9
     - 150.7 / 361.6
     - 0.876
     - -6.6
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.51
     - +0.63
     - 435.5
     - 395.3
     - +9.67
     - 10.6
     - 3.1
     - 26.3
     - -70.4
     - 147.2 / 348.2
     - 0.877
     - -4.5
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.26
     - +0.18
     - 444.0
     - 403.1
     - +9.66
     - 2.8
     - 9.9
     - 26.3
     - -69.8
     - 157.4 / 358.5
     - 0.932
     - -3.6
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.25
     - +0.28
     - 418.9
     - 382.5
     - +9.08
     - 14.1
     - 8.2
     - 26.8
     - -70.4
     - 144.1 / 344.7
     - 0.877
     - -5.6
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.87
     - +0.15
     - 428.1
     - 390.0
     - +9.32
     - 7.2
     - 14.7
     - 26.6
     - -69.5
     - 154.2 / 355.6
     - 0.923
     - -4.5
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.89
     - +1.12
     - 412.2
     - 353.8
     - +15.23
     - 13.7
     - 3.6
     - 22.3
     - -84.0
     - 145.2 / 358.6
     - 0.784
     - -7.8
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.43
     - +0.27
     - 424.5
     - 368.9
     - +14.02
     - 4.2
     - 7.6
     - 23.1
     - -80.0
     - 162.2 / 379.2
     - 0.856
     - -6.5
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.73
     - +1.14
     - 418.7
     - 358.9
     - +15.36
     - 13.6
     - 2.8
     - 22.2
     - -84.5
     - 140.8 / 353.7
     - 0.804
     - -7.7
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.36
     - +0.30
     - 431.7
     - 373.8
     - +14.37
     - 3.8
     - 7.6
     - 22.9
     - -80.4
     - 157.8 / 374.6
     - 0.861
     - -6.3

.. list-table:: ``complement_bias_up``: VBINJC 20 mV higher
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.30
     - +0.34
     - 451.0
     - 487.9
     - -7.87
     - 8.6
     - 1.6
     - 28.1
     - +57.4
     - 142.8 / 490.7
     - 0.999
     - -0.7
   * - tt, 4 GHz, 55%
     - 1
     - +0.85
     - -0.47
     - 461.0
     - 498.2
     - -7.75
     - 2.8
     - 6.9
     - 28.2
     - +59.3
     - 156.9 / 506.2
     - 1.072
     - +0.3
   * - tt, 5 GHz, 45%
     - 3
     - -0.68
     - +0.24
     - 420.7
     - 452.5
     - -7.29
     - 17.5
     - 10.9
     - 28.7
     - +57.4
     - 136.9 / 484.6
     - 0.980
     - -0.1
   * - tt, 5 GHz, 55%
     - 3
     - +0.42
     - -0.05
     - 431.2
     - 461.9
     - -6.89
     - 9.5
     - 18.5
     - 29.3
     - +59.6
     - 151.1 / 501.0
     - 1.038
     - +1.1
   * - ss_hot, 4 GHz, 45%
     - 2
     - -1.08
     - -0.06
     - 451.2
     - 470.9
     - -4.28
     - 7.8
     - 1.6
     - 33.4
     - +33.2
     - 147.9 / 456.2
     - 1.003
     - -0.1
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.61
     - -0.53
     - 458.3
     - 476.8
     - -3.96
     - 0.6
     - 8.7
     - 33.8
     - +33.4
     - 158.0 / 466.0
     - 1.058
     - +0.7
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.81
     - -0.22
     - 437.2
     - 455.0
     - -3.98
     - 12.7
     - 7.5
     - 34.0
     - +33.3
     - 144.8 / 453.2
     - 0.991
     - +0.1
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.27
     - -0.38
     - 444.9
     - 460.0
     - -3.35
     - 5.8
     - 14.5
     - 35.3
     - +33.2
     - 154.8 / 463.0
     - 1.035
     - +0.9
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.28
     - +0.66
     - 423.2
     - 472.4
     - -10.99
     - 9.6
     - 1.8
     - 25.2
     - +82.4
     - 146.1 / 527.7
     - 0.997
     - -1.1
   * - ff_cold, 4 GHz, 55%
     - 0
     - +0.96
     - -0.26
     - 434.2
     - 484.2
     - -10.89
     - 0.7
     - 6.8
     - 25.3
     - +85.6
     - 162.8 / 547.2
     - 1.078
     - -0.2
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.40
     - +0.48
     - 430.3
     - 479.3
     - -10.78
     - 9.4
     - 1.4
     - 25.3
     - +81.5
     - 141.8 / 522.7
     - 0.997
     - -0.5
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.75
     - -0.39
     - 442.0
     - 490.9
     - -10.47
     - 1.7
     - 6.2
     - 25.6
     - +84.8
     - 158.4 / 542.6
     - 1.058
     - +0.6

.. list-table:: ``trim_0``: TRIM at 0
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.26
     - +0.77
     - 417.0
     - 431.9
     - -3.52
     - 12.6
     - 0.8
     - 34.5
     - +27.6
     - 143.1 / 416.8
     - 0.902
     - -2.9
   * - tt, 4 GHz, 55%
     - 1
     - +1.06
     - -0.07
     - 428.2
     - 444.1
     - -3.66
     - 2.2
     - 8.2
     - 34.7
     - +29.6
     - 157.6 / 433.1
     - 0.971
     - -1.9
   * - tt, 5 GHz, 45%
     - 3
     - -0.52
     - +0.70
     - 386.9
     - 401.2
     - -3.63
     - 20.3
     - 10.7
     - 34.4
     - +27.3
     - 137.4 / 410.7
     - 0.894
     - -3.0
   * - tt, 5 GHz, 55%
     - 3
     - +0.77
     - +0.43
     - 398.1
     - 411.7
     - -3.34
     - 11.5
     - 18.1
     - 35.3
     - +29.0
     - 151.7 / 426.6
     - 0.951
     - -1.7
   * - ss_hot, 4 GHz, 45%
     - 2
     - -1.01
     - +0.29
     - 420.5
     - 429.5
     - -2.10
     - 11.5
     - 3.1
     - 39.3
     - +16.7
     - 148.5 / 399.5
     - 0.932
     - -1.8
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.81
     - -0.21
     - 428.7
     - 436.7
     - -1.85
     - 3.0
     - 10.1
     - 40.5
     - +17.1
     - 158.7 / 409.7
     - 0.988
     - -0.9
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.66
     - +0.15
     - 406.1
     - 414.9
     - -2.14
     - 15.1
     - 7.8
     - 39.3
     - +16.9
     - 145.5 / 396.4
     - 0.930
     - -1.8
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.53
     - -0.02
     - 414.8
     - 421.3
     - -1.57
     - 7.6
     - 14.6
     - 42.1
     - +17.0
     - 155.5 / 406.5
     - 0.976
     - -0.9
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.18
     - +1.13
     - 389.7
     - 410.0
     - -5.08
     - 14.2
     - 2.6
     - 31.3
     - +39.4
     - 146.4 / 437.7
     - 0.879
     - -3.9
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.23
     - +0.22
     - 401.6
     - 423.6
     - -5.34
     - 4.0
     - 8.2
     - 31.4
     - +42.3
     - 163.6 / 457.4
     - 0.955
     - -2.8
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.24
     - +0.96
     - 395.4
     - 415.6
     - -4.99
     - 14.1
     - 2.1
     - 31.6
     - +38.7
     - 141.7 / 432.4
     - 0.890
     - -3.4
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.98
     - +0.07
     - 408.1
     - 429.2
     - -5.06
     - 3.9
     - 8.2
     - 31.9
     - +42.0
     - 158.7 / 452.6
     - 0.949
     - -2.3

.. list-table:: ``trim_1``: TRIM at 1
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.22
     - +0.71
     - 424.9
     - 432.7
     - -1.81
     - 11.8
     - 0.6
     - 39.2
     - +16.7
     - 142.9 / 416.9
     - 0.905
     - -3.1
   * - tt, 4 GHz, 55%
     - 1
     - +1.05
     - -0.12
     - 436.0
     - 444.8
     - -2.02
     - 1.6
     - 8.0
     - 39.9
     - +18.8
     - 157.4 / 433.2
     - 0.975
     - -2.1
   * - tt, 5 GHz, 45%
     - 3
     - -0.57
     - +0.56
     - 394.4
     - 401.9
     - -1.89
     - 19.6
     - 10.8
     - 39.5
     - +16.4
     - 137.3 / 410.8
     - 0.897
     - -3.3
   * - tt, 5 GHz, 55%
     - 3
     - +0.68
     - +0.31
     - 405.5
     - 412.3
     - -1.65
     - 11.0
     - 18.2
     - 41.2
     - +18.1
     - 151.5 / 426.6
     - 0.954
     - -2.1
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.96
     - +0.26
     - 427.2
     - 430.7
     - -0.82
     - 10.7
     - 2.9
     - 46.6
     - +6.9
     - 148.3 / 399.6
     - 0.935
     - -2.0
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.81
     - -0.22
     - 435.2
     - 437.8
     - -0.60
     - 2.5
     - 10.0
     - 49.0
     - +7.4
     - 158.4 / 409.8
     - 0.991
     - -1.1
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.66
     - +0.08
     - 412.6
     - 416.1
     - -0.84
     - 14.4
     - 7.9
     - 47.4
     - +7.1
     - 145.2 / 396.5
     - 0.933
     - -2.2
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.50
     - -0.09
     - 421.2
     - 422.4
     - -0.30
     - 7.1
     - 14.7
     - 55.4
     - +7.3
     - 155.3 / 406.7
     - 0.979
     - -1.3
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.17
     - +1.04
     - 397.6
     - 410.5
     - -3.20
     - 13.4
     - 2.5
     - 34.7
     - +27.6
     - 146.3 / 437.8
     - 0.882
     - -4.0
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.19
     - +0.14
     - 409.4
     - 424.2
     - -3.53
     - 3.4
     - 8.0
     - 35.0
     - +30.6
     - 163.4 / 457.5
     - 0.958
     - -3.0
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.21
     - +0.88
     - 403.6
     - 416.3
     - -3.09
     - 13.2
     - 1.9
     - 35.3
     - +26.9
     - 141.6 / 432.5
     - 0.893
     - -3.6
   * - ff_cold, 5 GHz, 55%
     - 3
     - +0.97
     - +0.00
     - 416.1
     - 429.9
     - -3.25
     - 3.1
     - 8.0
     - 35.8
     - +30.3
     - 158.5 / 452.6
     - 0.952
     - -2.5

.. list-table:: ``trim_2``: TRIM at 2
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.16
     - +0.69
     - 432.3
     - 433.4
     - -0.26
     - 11.1
     - 0.4
     - 44.2
     - +6.1
     - 142.7 / 417.0
     - 0.907
     - -3.2
   * - tt, 4 GHz, 55%
     - 1
     - +1.09
     - -0.13
     - 443.2
     - 445.5
     - -0.52
     - 0.9
     - 7.8
     - 50.9
     - +8.2
     - 157.2 / 433.3
     - 0.977
     - -2.2
   * - tt, 5 GHz, 45%
     - 3
     - -0.56
     - +0.49
     - 401.1
     - 402.7
     - -0.39
     - 19.3
     - 10.8
     - 46.5
     - +5.8
     - 137.1 / 410.8
     - 0.898
     - -3.6
   * - tt, 5 GHz, 55%
     - 3
     - +0.67
     - +0.24
     - 412.3
     - 413.1
     - -0.20
     - 10.8
     - 18.2
     - 52.8
     - +7.5
     - 151.3 / 426.7
     - 0.954
     - -2.3
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.89
     - +0.28
     - 433.4
     - 431.8
     - +0.37
     - 10.2
     - 2.7
     - 50.3
     - -2.6
     - 148.1 / 399.7
     - 0.937
     - -2.1
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.87
     - -0.20
     - 441.3
     - 438.9
     - +0.56
     - 2.0
     - 9.8
     - 49.6
     - -2.1
     - 158.2 / 409.9
     - 0.993
     - -1.2
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.61
     - +0.07
     - 418.6
     - 417.4
     - +0.31
     - 14.1
     - 7.8
     - 55.7
     - -2.4
     - 145.0 / 396.7
     - 0.933
     - -2.4
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.53
     - -0.09
     - 427.1
     - 423.6
     - +0.83
     - 6.9
     - 14.6
     - 47.5
     - -2.2
     - 155.0 / 406.8
     - 0.979
     - -1.4
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.12
     - +0.99
     - 405.0
     - 411.1
     - -1.51
     - 12.7
     - 2.4
     - 38.8
     - +16.1
     - 146.1 / 437.9
     - 0.883
     - -4.2
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.21
     - +0.09
     - 416.7
     - 424.7
     - -1.90
     - 2.8
     - 7.8
     - 40.4
     - +19.1
     - 163.2 / 457.6
     - 0.959
     - -3.1
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.14
     - +0.85
     - 411.4
     - 417.1
     - -1.37
     - 12.5
     - 1.6
     - 39.9
     - +15.4
     - 141.8 / 432.8
     - 0.894
     - -3.8
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.02
     - -0.02
     - 423.6
     - 430.5
     - -1.61
     - 2.4
     - 7.7
     - 41.9
     - +18.8
     - 158.3 / 452.7
     - 0.954
     - -2.6

.. list-table:: ``trim_3``: TRIM at 3
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.11
     - +0.63
     - 440.0
     - 434.0
     - +1.36
     - 10.3
     - 0.4
     - 41.1
     - -4.8
     - 142.5 / 417.1
     - 0.910
     - -3.3
   * - tt, 4 GHz, 55%
     - 1
     - +1.09
     - -0.17
     - 450.8
     - 446.1
     - +1.04
     - 0.5
     - 7.6
     - 45.3
     - -2.6
     - 157.0 / 433.4
     - 0.980
     - -2.3
   * - tt, 5 GHz, 45%
     - 3
     - -0.61
     - +0.36
     - 408.4
     - 403.2
     - +1.27
     - 18.7
     - 10.9
     - 43.0
     - -5.1
     - 136.9 / 410.9
     - 0.900
     - -3.9
   * - tt, 5 GHz, 55%
     - 3
     - +0.58
     - +0.12
     - 419.5
     - 413.6
     - +1.41
     - 10.4
     - 18.3
     - 42.9
     - -3.3
     - 151.1 / 426.8
     - 0.957
     - -2.6
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.85
     - +0.26
     - 439.8
     - 432.8
     - +1.59
     - 9.5
     - 2.5
     - 41.6
     - -12.3
     - 147.8 / 399.9
     - 0.940
     - -2.3
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.88
     - -0.21
     - 447.6
     - 439.8
     - +1.75
     - 1.5
     - 9.6
     - 41.0
     - -11.7
     - 157.9 / 410.0
     - 0.996
     - -1.4
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.61
     - -0.00
     - 424.9
     - 418.4
     - +1.55
     - 13.5
     - 7.8
     - 42.2
     - -12.1
     - 144.7 / 396.8
     - 0.936
     - -2.7
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.50
     - -0.15
     - 433.3
     - 424.5
     - +2.03
     - 6.5
     - 14.7
     - 39.8
     - -11.8
     - 154.8 / 406.9
     - 0.982
     - -1.8
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.10
     - +0.91
     - 412.7
     - 411.6
     - +0.27
     - 11.9
     - 2.3
     - 41.9
     - +4.4
     - 146.0 / 437.9
     - 0.886
     - -4.3
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.19
     - +0.02
     - 424.4
     - 425.2
     - -0.19
     - 2.3
     - 7.6
     - 60.4
     - +7.4
     - 163.1 / 457.6
     - 0.962
     - -3.3
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.11
     - +0.77
     - 419.4
     - 417.7
     - +0.40
     - 11.6
     - 1.4
     - 43.0
     - +3.7
     - 141.7 / 432.9
     - 0.898
     - -3.9
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.01
     - -0.09
     - 431.4
     - 431.0
     - +0.09
     - 1.6
     - 7.5
     - 60.9
     - +7.2
     - 158.2 / 452.8
     - 0.957
     - -2.8

.. list-table:: ``trim_5``: TRIM at 5
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -1.00
     - +0.60
     - 453.8
     - 435.2
     - +4.18
     - 9.0
     - 0.7
     - 33.3
     - -25.3
     - 142.2 / 417.3
     - 0.914
     - -3.5
   * - tt, 4 GHz, 55%
     - 1
     - +1.17
     - -0.20
     - 464.4
     - 447.2
     - +3.76
     - 1.1
     - 7.3
     - 34.5
     - -23.1
     - 156.7 / 433.5
     - 0.984
     - -2.5
   * - tt, 5 GHz, 45%
     - 3
     - -0.60
     - +0.23
     - 421.2
     - 404.5
     - +4.04
     - 18.1
     - 10.8
     - 33.9
     - -25.6
     - 136.5 / 411.0
     - 0.901
     - -4.3
   * - tt, 5 GHz, 55%
     - 3
     - +0.56
     - -0.01
     - 432.2
     - 414.9
     - +4.09
     - 10.1
     - 18.2
     - 33.8
     - -23.9
     - 150.7 / 426.9
     - 0.958
     - -3.1
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.72
     - +0.30
     - 451.2
     - 434.6
     - +3.75
     - 8.5
     - 2.1
     - 34.5
     - -30.5
     - 147.4 / 400.1
     - 0.943
     - -2.5
   * - ss_hot, 4 GHz, 55%
     - 2
     - +0.98
     - -0.17
     - 458.7
     - 441.4
     - +3.85
     - 0.7
     - 9.2
     - 34.3
     - -29.9
     - 157.5 / 410.3
     - 0.999
     - -1.6
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.52
     - -0.02
     - 436.0
     - 420.3
     - +3.66
     - 13.0
     - 7.7
     - 34.7
     - -30.3
     - 144.3 / 397.0
     - 0.937
     - -3.1
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.56
     - -0.16
     - 444.2
     - 426.3
     - +4.09
     - 6.3
     - 14.5
     - 33.8
     - -30.0
     - 154.3 / 407.2
     - 0.982
     - -2.1
   * - ff_cold, 4 GHz, 45%
     - 0
     - -1.02
     - +0.81
     - 426.6
     - 412.5
     - +3.35
     - 10.5
     - 2.1
     - 34.8
     - -17.8
     - 145.7 / 438.0
     - 0.890
     - -4.5
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.22
     - -0.07
     - 438.1
     - 426.0
     - +2.78
     - 1.7
     - 7.2
     - 37.1
     - -14.8
     - 162.8 / 457.7
     - 0.966
     - -3.5
   * - ff_cold, 5 GHz, 45%
     - 3
     - -1.00
     - +0.72
     - 433.6
     - 418.8
     - +3.48
     - 10.2
     - 1.0
     - 34.7
     - -18.5
     - 141.4 / 433.0
     - 0.901
     - -4.2
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.10
     - -0.14
     - 445.4
     - 432.0
     - +3.05
     - 0.4
     - 7.0
     - 36.3
     - -15.0
     - 157.9 / 452.9
     - 0.961
     - -3.0

.. list-table:: ``trim_6``: TRIM at 6
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.94
     - +0.58
     - 460.7
     - 435.7
     - +5.57
     - 8.4
     - 0.9
     - 31.0
     - -35.8
     - 142.0 / 417.4
     - 0.916
     - -3.6
   * - tt, 4 GHz, 55%
     - 1
     - +1.21
     - -0.20
     - 471.2
     - 447.7
     - +5.10
     - 1.7
     - 7.1
     - 31.8
     - -33.6
     - 156.5 / 433.6
     - 0.986
     - -2.6
   * - tt, 5 GHz, 45%
     - 3
     - -0.59
     - +0.16
     - 427.6
     - 405.1
     - +5.40
     - 17.9
     - 10.8
     - 31.4
     - -36.2
     - 136.4 / 411.1
     - 0.902
     - -4.5
   * - tt, 5 GHz, 55%
     - 3
     - +0.55
     - -0.07
     - 438.6
     - 415.5
     - +5.41
     - 10.1
     - 18.2
     - 31.4
     - -34.4
     - 150.5 / 427.0
     - 0.958
     - -3.3
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.66
     - +0.32
     - 456.9
     - 435.3
     - +4.82
     - 8.1
     - 1.9
     - 32.3
     - -39.8
     - 147.1 / 400.2
     - 0.945
     - -2.6
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.03
     - -0.14
     - 464.3
     - 442.1
     - +4.89
     - 0.4
     - 9.0
     - 32.2
     - -39.2
     - 157.2 / 410.4
     - 1.000
     - -1.7
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.47
     - -0.02
     - 441.5
     - 421.2
     - +4.72
     - 12.8
     - 7.6
     - 32.5
     - -39.6
     - 144.0 / 397.2
     - 0.937
     - -3.2
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.59
     - -0.16
     - 449.6
     - 427.2
     - +5.12
     - 6.3
     - 14.4
     - 31.8
     - -39.3
     - 154.0 / 407.3
     - 0.983
     - -2.3
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.99
     - +0.76
     - 433.6
     - 413.0
     - +4.87
     - 9.9
     - 2.0
     - 32.0
     - -29.2
     - 145.6 / 438.1
     - 0.892
     - -4.7
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.24
     - -0.11
     - 445.0
     - 426.5
     - +4.25
     - 1.7
     - 7.0
     - 33.5
     - -26.1
     - 162.6 / 457.8
     - 0.968
     - -3.6
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.95
     - +0.69
     - 440.7
     - 419.3
     - +4.98
     - 9.4
     - 0.9
     - 31.8
     - -29.9
     - 141.3 / 433.1
     - 0.903
     - -4.3
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.14
     - -0.16
     - 452.4
     - 432.5
     - +4.50
     - 0.5
     - 6.8
     - 32.9
     - -26.4
     - 157.7 / 453.0
     - 0.963
     - -3.1

.. list-table:: ``trim_7``: TRIM at 7
   :header-rows: 1

   * - run
     - code
     - zero crossings, deg
     - fundamentals, deg
     - I, mV
     - Q, mV
     - I less Q, %
     - I3, mV
     - Q3, mV
     - image rejection, dB
     - S3 less S1 tail, uA
     - injected DC, true / complement, uA
     - second harmonic, complement / true
     - its phase, deg
   * - tt, 4 GHz, 45%
     - 1
     - -0.90
     - +0.54
     - 468.0
     - 436.3
     - +7.01
     - 7.6
     - 1.2
     - 29.0
     - -46.6
     - 142.0 / 417.6
     - 0.919
     - -3.8
   * - tt, 4 GHz, 55%
     - 1
     - +1.21
     - -0.23
     - 478.2
     - 448.2
     - +6.48
     - 2.3
     - 7.0
     - 29.8
     - -44.3
     - 156.4 / 433.7
     - 0.990
     - -2.7
   * - tt, 5 GHz, 45%
     - 3
     - -0.64
     - +0.04
     - 434.5
     - 405.4
     - +6.91
     - 17.3
     - 10.9
     - 29.2
     - -47.0
     - 136.2 / 411.2
     - 0.904
     - -4.9
   * - tt, 5 GHz, 55%
     - 3
     - +0.47
     - -0.18
     - 445.3
     - 415.8
     - +6.86
     - 9.9
     - 18.3
     - 29.3
     - -45.1
     - 150.3 / 427.1
     - 0.961
     - -3.6
   * - ss_hot, 4 GHz, 45%
     - 2
     - -0.61
     - +0.32
     - 462.7
     - 436.0
     - +5.93
     - 7.4
     - 1.7
     - 30.5
     - -49.4
     - 146.9 / 400.3
     - 0.948
     - -2.7
   * - ss_hot, 4 GHz, 55%
     - 2
     - +1.05
     - -0.13
     - 470.0
     - 442.8
     - +5.95
     - 0.4
     - 8.8
     - 30.5
     - -48.7
     - 157.0 / 410.6
     - 1.003
     - -1.8
   * - ss_hot, 5 GHz, 45%
     - 4
     - -0.47
     - -0.07
     - 447.2
     - 421.8
     - +5.85
     - 12.3
     - 7.6
     - 30.7
     - -49.2
     - 143.8 / 397.3
     - 0.940
     - -3.5
   * - ss_hot, 5 GHz, 55%
     - 4
     - +0.58
     - -0.20
     - 455.3
     - 427.8
     - +6.23
     - 6.2
     - 14.4
     - 30.1
     - -48.9
     - 153.9 / 407.5
     - 0.985
     - -2.6
   * - ff_cold, 4 GHz, 45%
     - 0
     - -0.97
     - +0.69
     - 440.9
     - 413.3
     - +6.45
     - 9.0
     - 2.0
     - 29.7
     - -40.9
     - 145.5 / 438.2
     - 0.894
     - -4.8
   * - ff_cold, 4 GHz, 55%
     - 0
     - +1.22
     - -0.17
     - 452.2
     - 426.8
     - +5.77
     - 1.9
     - 6.8
     - 30.8
     - -37.8
     - 162.5 / 457.9
     - 0.971
     - -3.7
   * - ff_cold, 5 GHz, 45%
     - 3
     - -0.92
     - +0.62
     - 448.2
     - 419.7
     - +6.56
     - 8.5
     - 0.9
     - 29.6
     - -41.6
     - 141.1 / 433.1
     - 0.907
     - -4.5
   * - ff_cold, 5 GHz, 55%
     - 3
     - +1.14
     - -0.21
     - 460.1
     - 433.1
     - +6.05
     - 1.1
     - 6.6
     - 30.4
     - -38.3
     - 158.1 / 453.2
     - 0.966
     - -3.3

.. symmetry after end
