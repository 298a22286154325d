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
   * - Cdg
     - ``[cdg]`` + ``[cgdol]``, the drain charge's response to the gate
   * - Cgs2, Cgd2, Cdb2, Cdg2
     - the same four, per um, of a second device of two 1 um fingers on a shared drain
   * - Cgs4, Cgd4, Cdb4, Cdg4
     - the same four, per um, of a third device of one 4 um finger

The two-finger and 4 um columns exist because the kit's model does not scale overlap and junction capacitance with width alone. At L = 0.27 um the gate-drain overlap of a four-finger device is 0.46 fF per um against 0.61 fF per um for one finger, and a shared drain has about half the junction. The two overlap figures are a plain calculation from the tt table of ``data/gmid/`` at VGS = 0.5 V, VDS = 0.6 V and VSB = 0, with the finger rule that follows. A device of n fingers is given, per um, the part that every finger brings plus 1/n of the part at its ends, found from the one- and two-finger columns as C(n) = (2 C2 - C1) + 2 (C1 - C2) / n. The drain junction of an even finger count takes C2, since every drain is then shared. The sides of each finger add a fixed fringe and perimeter, so the value per um of a finger of width W_f is taken between the 1 um and the 4 um finger as C4 + (C1 - C4) (1/W_f - 1/4) / (3/4), and scaled onto the fingered value in that proportion. The current per um at W = 1 um holds the narrow-width effect of a 1 um finger, which raises the drain current of a 3 um finger by about 15% at equal bias in a run whose commit was not recorded. The model does not correct for it, because the bias it solves for is set by the current, and gm/ID and the capacitances per um barely move with it.

Bias
----

Each tail is a mirror of a diode-connected copy of one tail finger that carries the reference current, so the ratio is the finger count and the drain voltage alone sets it apart:

.. math::

   I_T = n_T\,I_{ref}\,\frac{I_D(V_{GS,ref},\,V_{DS} = V_{CS})}{I_D(V_{GS,ref},\,V_{DS} = V_{GS,ref})}

The balanced stage has its input common mode equal to its output's, V_out = VDD - R I_T / 2, and the common-source node follows from V_CS = V_out - V_GS, where V_GS carries I_T / 2 in the pair device at V_DS = V_out - V_CS and V_SB = V_CS. The two are solved together by fixed-point iteration, in up to three passes of 60 steps, each pass damped more than the last. A solve that has not settled to 1 uV after the last pass raises an error, so a sizing whose bias can't be found is refused by the search, never judged on an unsettled figure. A mirrored tail needs V_CS above VSSA. An ideal tail (``tail_a``, used by the wide proof) holds its current with CS below VSSA, and the table's V_SB = 0 stands in there. R is the rppd load at the corner, R = R_sh L / (W + 0.012 um) + 2 x 35 ohm um / W, from the kit's rppd model. The small-signal stage gain is gm (R || 1 / gds).

The headroom of a device hanging from CS to VSSA is V_CS - 2 / (gm/ID), the strong-inversion saturation voltage, which tends to about 4 kT/q towards weak inversion.

Node capacitance and frequency
------------------------------

Each output node carries, to AC ground, the drain junction of its own pair device, the gate-source capacitance of the pair device of the next stage, the rppd end (the model's area term 90 aF/um2 over half of L + 0.86 um and perimeter term 25 aF/um), the three band capacitors and any allowance (the 10 fF LO buffer load on the I and Q nodes, and wiring). A band capacitor whose line sits at VSSA is in inversion and counts its Cgg at V_GS = V_out, V_SB = 0. One whose line sits at VDDA counts Cgg at V_GS = V_out - VDD and V_SB = VDD, clamped to the table's lowest V_GS of -0.2 V, below which the channel is gone.

Small-signal ring
-----------------

The gate-drain capacitances are not lumped to ground. The half circuit of the ring is written as a nodal matrix, one row a stage output, with the wrap-around from S4 into S1 inverted. Each pair device drives its drain with (gm - s C_m) times its gate voltage, where C_m = C_dg - C_gd is the channel's transcapacitance, and couples gate and drain through C_gd. In saturation the channel gives C_dg about 4/15 of W L C_ox and C_gd almost nothing, so at L = 0.5 um C_m is twice the overlap (1.95 times C_gd in the tt table at VGS = VDS = 0.6 V). The term delays each stage's current by about C_m / gm, and leaving it out read rings with a 0.47 um pair 14% to 16% fast against ngspice's AC analysis of the same rings, in runs whose commit was not recorded. The run of ``test_small_signal_ring_against_an_ac_analysis`` on commit c91e47b found one such ring (L = 0.47 um) more than 8% fast without the term, the bound that the test holds.

The small-signal frequency f_lin is where the loop gain, found with the loop broken at S1's input, is real and positive. The ring starts when that loop gain exceeds one. Without the capacitive couplings and with equal nodes this is omega = 1 / RC and gm R = 1 / cos(45 deg) = 1.41 ("Design of Analog CMOS Integrated Circuits", B. Razavi, chapter Oscillators, section Ring Oscillators). With them the threshold moves, and the start-up call is taken from the loop gain itself, not from the stage gain. The same matrix, with gm and C_m both scaled by a factor k and solved for the omega and k at which it is singular, gives the factor by which the stages' gain must fall at the limit cycle.

Limit cycle
-----------

A ring of linear stages gives 45 deg a stage at any amplitude, while a stage that switches hard settles in a fixed share of its time constant, so the ring runs faster as it limits. The limit cycle is solved from the stage's large-signal transfer. The pair's differential current as a share of the tail, s(v_d), comes from the table: a share s needs V_GS at (1 + s) I_T / 2 and (1 - s) I_T / 2 on the two sides, read at the pair's bias with the current interpolated in its logarithm. Each stage then obeys

.. math::

   \tau \frac{du_k}{dt} = -u_k + s(V u_{k-1})

with u the output in units of R I_T and V set so that the slope at balance is sqrt(2) / k, the small-signal ring's margin over its threshold. The four stages carry one travelling wave, each 1/8 of a period behind the last, so a single waveform u(theta) with u(theta + pi) = -u(theta) describes the ring. It is solved by harmonic balance on 64 samples of a period, with omega tau as the further unknown and the crossing held at theta = 0, starting from the describing function's amplitude. The result is a speed-up S = omega tau, which is 1 at the threshold and rises towards 1.29 for a hard switch, whose output starts at -x R I_T, crosses zero after tau ln(1 + x) and reaches x R I_T four such delays later, x = 1 - (1 + x)^-3. The free-running frequency is

.. math::

   f_0 = S \, f_{lin}

Lock window
-----------

The lock window comes from the phase response of the same limit cycle. The adjoint of the linearised cycle, the null vector of the transposed harmonic-balance matrix, gives z(theta), how far a current added to one stage's output, as a share of its tail, advances the ring's phase. It is scaled so that the four stages together advance the phase one radian per radian of the cycle. A tail current raised by a share m moves the stage's output current by m (s - (1 - e) u s'), with e = d ln gm / d ln I_D of the pair at its bias. This is s itself for a pair in weak inversion or switched fully, and e times the small-signal current otherwise.

The OR injects a pulse train at twice the output frequency at CS1 and, complemented, at CS3. Its component at twice f0 has amplitude (2 / pi) I_unit sin(pi D) for an OR duty D, and the share m_1 of S1's tail and m_3 of S3's tail reach the pair through CS. CS also carries both pair devices' gate-source capacitance and junctions and the tail's and injection units' drain junctions, which take a share of the current at 2 f0, against the gm of one pair device carrying the whole tail, because the limit cycle keeps one device above 90% of the tail for more than half of each period (gmb is left out, so the share is a lower bound). S3 lies a quarter period behind S1 and its injection is the complement, so both pull the phase alike. Averaging the phase response against the injection gives the whole window

.. math::

   \frac{\Delta\omega}{\omega_0} = (m_1 + m_3)\,\frac{2\,|C|}{\omega\tau}, \qquad
   C = \frac{1}{2\pi}\oint z(\theta)\,\bigl(s - (1 - e)\,u\,s'\bigr)_{\text{input}}\,e^{2j\theta}\,d\theta

Near the threshold, with e = 1 and m on each stage, this is a window of m, which is Adler's equation for two injected stages of a ring of Q = 1 ("A Study of Injection Locking and Pulling in Oscillators", B. Razavi, IEEE JSSC 2004, section on lock range).

The window is not centred on the calibrated frequency. Calibration holds each injection input at its mean level, so each AC-coupled gate sits at its bias. Switching, the units' current follows their convex I_D(V_GS), and the mean tails of S1 and S3 rise by 31% to 76% on the committed record, and the mean of all four tails by 15% to 30% (``ilro.stage_tails`` switching against static at tt, ss_hot and ff_cold, computed on commit c91e47b). The ring is solved again at the mean of its four tails in each state, and the window is centred on the switching one:

.. math::

   \text{edges} = f_{cal} \left(\frac{f_{sw}}{f_{cal}} \pm \frac{\Delta\omega}{2\,\omega_0}\right)

Quadrature error
----------------

When the ring is locked away from its free-running frequency the injection must supply a phase phi = Delta omega times the open-loop phase slope. It shares that phase between S1 and S3 in proportion to their second-harmonic currents I2,I and I2,Q. Q is taken at S3 and I at S1, so the I to Q delay is 90 deg plus half the difference of the two shifts:

.. math::

   \theta_{err} = \frac{I_{2,Q} - I_{2,I}}{I_{2,Q} + I_{2,I}}\;\frac{\phi}{2}

with Q late positive. Under AC coupling each injection gate keeps its mean level, so a true input (MA, MB) high for D/2 of the output period swings from V_BINJ - V_sw D/2 to V_BINJ + V_sw (1 - D/2), and a complement input (MAB, MBB) the other way round about V_BINJC. Both sides step by one unit's on current minus its off current, read from the table at V_DS = V_CS, so their ratio moves with the input duty (DR-13 and the paper's Fig. 7). At 50% duty the two sides are equal when V_BINJC - V_BINJ = V_sw / 2, which for the 0.5 V CML swing is the plan's 0.25 V.

Mismatch
--------

The one-sigma quadrature error is built from the kit's mismatch terms, each scaled by the root of the device area ("Matching Properties of MOS Transistors", M. Pelgrom et al., IEEE JSSC 1989). A load's resistance varies by smm_rsh / sqrt(W L) (1.5% for one um2 in the kit's rppd model), and a stage's delay follows the mean of its two loads. At 45 deg a stage's phase moves by half the relative change of its time constant. The pair's threshold offset, sqrt(2) times 3.9 mV um / sqrt(W L) (the kit's sg13_lv_nmos delvto term), moves the crossings of one direction by the offset over the differential peak R I_T. Each of the four stages adds to the I to Q delay or takes from it with weight one half, so sigma = sqrt(4) / 2 times the root sum of squares of one stage's terms. This estimate has not been compared with a Monte Carlo run yet. That comparison comes with the Monte Carlo row.
