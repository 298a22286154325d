Symmetry of I and Q
===================

I is taken at S1 and Q at S3. S1's tail carries MA and MB, driven by A and B, and S3's tail carries MAB and MBB, driven by their complements, so the two tails take complementary current pulses at twice the output frequency. The specification's quadrature rows read the zero crossings of IP - IN and QP - QN. A mixer that switches softly follows the fundamentals instead (DR-28), so three stretch rows hold the fundamentals at the quadrature row's points (4.0 and 5.0 GHz, 45 and 55% input duty): ``quadrature_fundamental`` (the fundamentals' deviation from 90 deg, at most 2 deg), ``amplitude_balance`` (their amplitude difference in percent of their mean, at most 3%) and ``image_rejection`` (the image rejection of a linear mixer driven by the two, at least 30 dB). ``benches/fft.py`` prints all three from each tran run, as described in the benches document.

Cause
-----

``studies/symmetry.py`` runs the tran bench at the quadrature row's points on variants of a record. The record before the mend is ``studies/symmetry_before.toml``: the record of commit c53eb1e, written in the present schema, whose netlist is the one that commit drew. The tables of its runs are at the end of this page.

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

A variant edits the netlist rendered from a record, or the bench's ``testbench.inc``, in a copy. Every variant of a record runs on the band code that the tran bench's calibration chose for the record as drawn at the same point. Two zero-volt sources in series with the injection units' drains sense the current that each side puts into CS1 and CS3. The injected DC is the mean of each over the bench's intervals, cut to whole output periods, and the second harmonic is the complement side's over the true side's, its phase taken from the opposite of the true side's.

The three tables below are those that ``studies/symmetry.py`` wrote in its run on commit 9c70a22, 360 runs in 41 minutes with two at once. Every figure in them equals that of its run on commit cee8a60.

.. csv-table:: Variants
   :file: tables/symmetry_variants.csv
   :header-rows: 1

.. csv-table:: The design before the mend, the record of commit c53eb1e
   :file: tables/symmetry_before.csv
   :header-rows: 1

.. csv-table:: The committed record
   :file: tables/symmetry_after.csv
   :header-rows: 1
