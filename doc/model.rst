Ring model
==========

``chaqir.model`` predicts the free-running frequency, the stage gain, the tail current, the common-source headroom, the lock range and the quadrature error of the four-stage CML ring from the gm/ID tables of ``data/gmid/``. Every device quantity is read from a table at its operating point, so a corner is a change of table and of the rppd sheet resistance. The equations are those below, and ``chaqir prove`` holds the frequency to ngspice (see the model validation page).

Device tables
-------------

``chaqir tables`` sweeps one sg13_lv_nmos of W = 1 um in one finger at each corner over L, VGS, VDS and VSB, and writes per um of width the drain current, gm/ID, gds, the total gate capacitance, Cgs, Cgd, Cdb and fT. The PSP outputs are summed as follows.

.. list-table::
   :header-rows: 1

   * - column
     - PSP outputs
   * - ID
     - ``[ids]``
   * - gm_ID
     - ``[gm]`` / ``[ids]``, written as 0 under 1 pA per um
   * - Cgg
     - ``[cgg]`` + ``[cgsol]`` + ``[cgdol]`` (DR-8: ``[cgg]`` alone is the intrinsic part)
   * - Cgs, Cgd
     - ``[cgs]`` + ``[cgsol]``, ``[cgd]`` + ``[cgdol]``
   * - Cdb
     - ``[cdb]`` + ``[cjd]``
   * - fT
     - gm / (2 pi Cgg), held within 0.1% of ``[fug]`` at every point by the generator
   * - Cgs2, Cgd2, Cdb2
     - the same three, per um, of a second device of two 1 um fingers on a shared drain

The two-finger columns exist because the kit's model does not scale overlap and junction capacitance with width alone. At L = 0.27 um the gate-drain overlap of a four-finger device is 0.46 fF per um against 0.61 fF per um for one finger, and a shared drain has about half the junction. A device of n fingers is given, per um, the part that every finger brings plus 1/n of the part at its ends, found from the one- and two-finger columns as C(n) = (2 C2 - C1) + 2 (C1 - C2) / n. The drain junction of an even finger count takes C2, since every drain is then shared. The per-um values at W = 1 um hold the narrow-width effect of a 1 um finger, which raises the drain current of a 3 um finger by about 15% at equal bias. The model does not correct for it, because the bias it solves for is set by the current, and gm/ID and the capacitances per um barely move with it.

Bias
----

Each tail is a mirror of a diode-connected copy of one tail finger that carries the reference current, so the ratio is the finger count and the drain voltage alone sets it apart:

.. math::

   I_T = n_T\,I_{ref}\,\frac{I_D(V_{GS,ref},\,V_{DS} = V_{CS})}{I_D(V_{GS,ref},\,V_{DS} = V_{GS,ref})}

The balanced stage has its input common mode equal to its output's, V_out = VDD - R I_T / 2, and the common-source node follows from V_CS = V_out - V_GS, where V_GS carries I_T / 2 in the pair device at V_DS = V_out - V_CS and V_SB = V_CS. The two are solved together by fixed-point iteration, in up to three passes of 60 steps, each pass damped more than the last. A solve that has not settled to 1 uV after the last pass raises an error, so a sizing whose bias can't be found is refused by the search, never judged on an unsettled figure. R is the rppd load at the corner, R = R_sh L / (W + 0.012 um) + 2 x 35 ohm um / W, from the kit's rppd model. The small-signal stage gain is gm (R || 1 / gds), and the start-up condition of a four-stage ring is a gain of at least 1 / cos(45 deg) = 1.41 ("Design of Analog CMOS Integrated Circuits", B. Razavi, chapter Oscillators, section Ring Oscillators).

The headroom of a device hanging from CS to VSSA is V_CS - 2 / (gm/ID), the strong-inversion saturation voltage, which tends to about 4 kT/q towards weak inversion.

Node capacitance and frequency
------------------------------

Each output node carries, to AC ground, the drain junction of its own pair device, the gate-source capacitance of the pair device of the next stage, the rppd end (the model's area term 90 aF/um2 over half of L + 0.86 um and perimeter term 25 aF/um), the three band capacitors and any allowance (the 10 fF LO buffer load on the I and Q nodes, and wiring). A band capacitor whose line sits at VSSA is in inversion and counts its Cgg at V_GS = V_out, V_SB = 0. One whose line sits at VDDA counts Cgg at V_GS = V_out - VDD and V_SB = VDD, clamped to the table's lowest V_GS of -0.2 V, below which the channel is gone.

The gate-drain capacitances are not lumped to ground. The half circuit of the ring is written as a nodal matrix, one row a stage output, in which each pair device injects gm times its gate voltage into its drain and couples the two through Cgd, with the wrap-around from S4 into S1 inverted. The ring oscillates where this matrix is singular at s = j omega. The two unknowns are omega and the factor on gm at which the loop gain is exactly one, which stands for the large-signal compression at the limit cycle. Without Cgd and with equal nodes this gives omega = 1 / RC and gm R = 1.41, the textbook result. With Cgd it counts each gate-drain capacitance about three times, once on the drain side and about 1 + gain on the gate side (Miller), and adds the right-half-plane zero of the feed-forward path.

Lock range
----------

The ring's Q is (omega_0 / 2) times the slope of its open-loop phase, the sum over the stages of tau / (1 + (omega tau)^2). Four equal stages at 45 deg give Q = 1. The OR injects a pulse train at twice the output frequency at CS1 and, complemented, at CS3. Its component at twice f0 has amplitude (2 / pi) I_unit sin(pi D) for an OR duty D. The switching pair mixes that down to (2 / pi) of itself at f0 ("A Study of Injection Locking and Pulling in Oscillators", B. Razavi, IEEE JSSC 2004, section on injection-locked dividers). Each injected stage can then shift its phase by asin(I_inj / I_T), and the one-sided lock range is

.. math::

   \frac{\Delta\omega}{\omega_0} = \frac{1}{2Q} \sum_{\text{injected stages}} \arcsin\!\left(\frac{2}{\pi}\,\frac{I_2}{I_T}\right)

which for one stage and a small ratio is Adler's equation in the form of the same paper's section on lock range.

Quadrature error
----------------

When the ring is locked away from its free-running frequency the injection must supply a phase phi = Delta omega times the open-loop phase slope. It shares that phase between S1 and S3 in proportion to their second-harmonic currents I2,I and I2,Q. Q is taken at S3 and I at S1, so the I to Q delay is 90 deg plus half the difference of the two shifts:

.. math::

   \theta_{err} = \frac{I_{2,Q} - I_{2,I}}{I_{2,Q} + I_{2,I}}\;\frac{\phi}{2}

with Q late positive. Under AC coupling each injection gate keeps its mean level, so a true input (MA, MB) high for D/2 of the output period swings from V_BINJ - V_sw D/2 to V_BINJ + V_sw (1 - D/2), and a complement input (MAB, MBB) the other way round about V_BINJC. Both sides step by one unit's on current minus its off current, read from the table at V_DS = V_CS, so their ratio moves with the input duty (DR-13 and the paper's Fig. 7). At 50% duty the two sides are equal when V_BINJC - V_BINJ = V_sw / 2, which for the 0.5 V CML swing is the plan's 0.25 V.

Mismatch
--------

The one-sigma quadrature error is built from the kit's mismatch terms, each scaled by the root of the device area ("Matching Properties of MOS Transistors", M. Pelgrom et al., IEEE JSSC 1989). A load's resistance varies by smm_rsh / sqrt(W L) (1.5% for one um2 in the kit's rppd model), and a stage's delay follows the mean of its two loads. At 45 deg a stage's phase moves by half the relative change of its time constant. The pair's threshold offset, sqrt(2) times 3.9 mV um / sqrt(W L) (the kit's sg13_lv_nmos delvto term), moves the crossings of one direction by the offset over the differential peak R I_T. Each of the four stages adds to the I to Q delay or takes from it with weight one half, so sigma = sqrt(4) / 2 times the root sum of squares of one stage's terms. This estimate has not been compared with a Monte Carlo run yet. That comparison comes with the Monte Carlo row.
