Symmetry of I and Q
===================

I is taken at S1 and Q at S3. S1's tail carries MA and MB, driven by A and B, and S3's tail carries MAB and MBB, driven by their complements, so the two tails take complementary current pulses at twice the output frequency. The specification's quadrature rows read the zero crossings of IP - IN and QP - QN. A mixer that switches softly follows the fundamentals instead (DR-28), so three stretch rows hold the fundamentals at the quadrature row's points (4.0 and 5.0 GHz, 45 and 55% input duty): ``quadrature_fundamental`` (the fundamentals' deviation from 90 deg, at most 2 deg), ``amplitude_balance`` (their amplitude difference in percent of their mean, at most 3%) and ``image_rejection`` (the image rejection of a linear mixer driven by the two, at least 30 dB). ``benches/fft.py`` prints all three from each tran run, as described in the benches document.

Cause
-----

``benches/symmetry.py`` runs the tran bench at the quadrature row's points on variants of a record. The record before the mend is ``benches/symmetry_before.toml``: the record of commit c53eb1e, written in the present schema, whose netlist is the one that commit drew. Its tables are at the end of this page.

CAUSE

Mend
----

MEND

Attempts
--------

ATTEMPTS

Runs
----

The design before the mend:

.. symmetry before start

.. symmetry before end

The committed record:

.. symmetry after start

.. symmetry after end
