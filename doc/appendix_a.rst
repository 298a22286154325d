Pulse harmonics and output duty cycle
=====================================

The ILRO locks at half the injection frequency. Its injection current is the logic OR of two divide-by-3 outputs, each of 33% duty, and Section III-C of "A Compact and Low Power 5-10 GHz Quadrature Local Oscillator for Cognitive Radio Applications" (IEEE JSSC, 2012) notes that the OR doubles the frequency without changing the duty. Seen from the ring output at the oscillation frequency, the injection therefore sits at the second harmonic. Appendix A of the paper shows that a pulse train at 50% duty has no even harmonics, and that the second harmonic relative to the fundamental is a measure of how far the duty lies from 50%. Any injection fundamental that reaches the ring output is such a second harmonic, and it pulls the output duty off 50%. The paper relies on the injection pair, which acts as a mixer switched by the oscillation, to turn the injection into odd harmonics of the output (Section II, item 1). The ratio below tells how much second-harmonic suppression a given output duty needs.

Formula
-------

For a pulse train of unit height and duty D, the amplitude of the n-th harmonic and the ratio of the second harmonic to the fundamental are

.. math::

   a_n = \frac{2\,|\sin(n \pi D)|}{n \pi}, \qquad
   R = \frac{a_2}{a_1} = |\cos(\pi D)|, \qquad
   R_{dB} = 20 \log_{10} R

``chaqir.harmonics`` gives ``harmonic(n, duty)``, ``second_to_fundamental(duty)`` and ``second_to_fundamental_db(duty)``. D and 1 - D give the same magnitudes, and R falls to zero at 50%, where the dB figure is minus infinity. A duty outside 0 < D < 1, an order under 1 and an input that is not a number raise ValueError. ``tests/test_harmonics.py`` holds the closed form within 0.01 dB of the FFT of a sampled pulse of 10000 samples per period, for a1, a2 and R at 40% and 49%.

Figures
-------

The figures below were printed by ``chaqir appendix`` (``python -m chaqir appendix`` in the project's environment). The command only reports, and gates nothing.

.. list-table::
   :header-rows: 1

   * - duty
     - R (dB)
     - case
   * - 40%
     - -10.20
     - the paper's example of an input duty
   * - 49%
     - -30.06
     - the paper's target for the output duty
   * - 33.3%
     - -6.02
     - one divide-by-3 output, and the OR-ed injection

.. list-table::
   :header-rows: 1

   * - step
     - suppression (dB)
   * - 40% to 49%
     - 19.86
   * - 33.3% to 49%
     - 24.04

Comparison with the paper
-------------------------

The paper states that going from a 40% input to better than 49% needs the second harmonic suppressed by another 25 dB. The closed form gives 19.86 dB for that step, so the paper's figure is 5.14 dB higher. This is a discrepancy, and its cause cannot be settled from the paper's text. The following reasons are supported by it:

- The paper takes the 40% value from its plot of R against duty (Fig. 21) and gives the 49% value beside it without a derivation. R is steep close to 50%, where a small error in reading the plot moves the dB value a lot.
- The target is stated as better than 49%, so 25 dB may include a margin. It is enough for 49% but not needed for it.

A constant factor in the definition of R cancels in the difference of two dB values, and a power ratio (10 log) would halve the step, so neither explains 25 dB. The paper's own dB values at 40% and 49% were not available in the copy of the paper used here, so only the 25 dB step was compared.

For this ILRO the 33.3% row is the relevant one, because the injection keeps the divide-by-3 duty. By the reasoning of the paper's example, reaching 49% from there needs 24.04 dB of second-harmonic suppression.
