Model validation
================

``chaqir prove`` holds the ring model's free-running frequency to ngspice on two draws of 10 ring sizings, each with its own fixed seed, and simulates every ring on the schematic at tt. At least 8 of the 10 must lie within 15% on each draw, and every miss is printed with both figures. The team's own aim is 10 of 10 within 5% on both. Both draws run in ``make test`` and so in CI. The model's lock window is held to the lock bench in ``make checks``, outside CI (see Lock window).

Benches and design spaces
-------------------------

The bench (``templates/ring_free.sp.j2``) holds four ``cml_pair`` stages of the drawn sizing with S4 crossed into S1, the band lines at VSSA or VDDA by the drawn code, and either tails mirrored from a diode-connected tail finger fed by an ideal reference current or ideal tail currents with the stages' own tail devices held off. The ring is started from a small imbalance on S1 and runs for 20 ns with a 1 ps step, or longer for a ring so slow that 12 periods at 0.7 of its predicted frequency would not fit after 8 ns. The frequency is the mean over the rising zero crossings of S1P - S1N after 8 ns, and fewer than 11 crossings count as a ring that did not run, which is a miss.

The search's draw (``chaqir prove``, seed 2012) covers the space that the sizing search explores. Each sizing draws the pair finger count (2 or 4), finger width (1.5 to 4 um), pair L (0.13 to 0.3 um), load (500 to 1100 ohm, 0.8 to 1.5 um wide), tail width (4 to 12 um in 4 fingers of L = 0.5 um), tail current (0.35 to 0.8 mA nominal), band L (2 to 2.5 um), the three band widths (0.4 to 2 um) and the band code, with 10 fF on each I and Q output. A draw whose stage gain the model puts under 1.6 is passed over.

The wide draw (``chaqir prove --space wide``, seed 2024) covers rings far from the specification's, as a designer's other LO plans will be. It draws 2 to 6 pair fingers of 1 to 5 um, pair L of 0.13 to 0.5 um, loads of 300 to 1200 ohm and 0.8 to 2 um wide, ideal tails of 0.3 to 1.2 mA, 10 to 120 fF of wiring on every ring node and no band capacitors. Its stage gains run from the start-up threshold to hard limiting. The range 1.45 to 3.6 is cut into 10 equal bins and each sizing fills one, so that the draw is spread evenly over the gain.

Results
-------

The tables below were written by ``chaqir prove --csv doc/tables/prove_search.csv`` on commit 1860170 and ``chaqir prove --space wide --csv doc/tables/prove_wide.csv`` on commit 93c816b, which differs from it only in a study script. Every figure equals that of the runs in ``.ci/run`` on a clean clone of commit f5a9c11.

.. csv-table:: Search's draw, seed 2012
   :file: tables/prove_search.csv
   :header-rows: 1

All 10 lie within 15% and 8 of 10 within 5%, from -5.6% to -0.6% with a mean of -2.7%. The aim is not met, because sizings 2 and 4 read 5.6% low. Both have the widest pair fingers of the draw, 3.6 and 4.0 um, and the same holds on the wide draws (see Limits).

.. csv-table:: Wide draw, seed 2024
   :file: tables/prove_wide.csv
   :header-rows: 1

All 10 lie within 5%, from -3.8% to +1.0% with a mean of -1.1%. The model as it stood at commit 29a77d7, before the limit cycle, the transcapacitance and the 4 um finger columns, read the limiting rings of this draw 17% to 20% low and the ring nearest the threshold 11% high, and refused two whose common-source node sits below VSSA under an ideal tail. Those figures come from the runs on commit f5a9c11 and were not run again.

Further seeds, as a score
-------------------------

Each draw was run once more with a seed that no one had run before, after the equations were fixed. These runs are a score and gate nothing. In the runs of ``chaqir prove --seed 99`` and ``chaqir prove --space wide --seed 77`` on commit 93c816b, every figure equals that of their runs on commit c91e47b. The search's draw of seed 99 has 10 of 10 within 5%, from -3.8% to -0.9%. The wide draw of seed 77 has 10 of 10 within 15% and 9 of 10 within 5%, from -5.1% to +1.1%, and its sizing 7 reads 5.1% low with fingers 4.5 um wide. The model of commit 29a77d7 put 5 of 10 of seed 99 within 5% and 3 of the 8 of seed 77 that it could judge, in figures that were not run again.

Small-signal ring against an AC analysis
----------------------------------------

``studies/ring_ac.py`` breaks the ring at S1's input, drives S1 differentially about the ring's own common mode, loads S4 with two further stages as S1 and S2 would, and finds in an AC analysis where the loop gain turns through 180 deg (``templates/ring_open.sp.j2``). That frequency and loop gain are what the model's small-signal matrix must reproduce before any large-signal term enters. The script wrote the table below in its run with ``--seeds 101 102`` on commit 93c816b, on the wide draws of those two seeds. Each model column is the model's error against the ngspice figure before it, and S is the limit cycle's speed-up (in ngspice, the transient's frequency over the AC frequency). Every figure equals that of its run on commit c91e47b.

.. csv-table:: Wide draws of seeds 101 and 102
   :file: tables/ring_ac.csv
   :header-rows: 1

The same run put 19 of the 20 free-running frequencies within 5%, from -6.1% to +1.5%. The small-signal frequency lies within 1.2% of the AC analysis on all 20 rings and the loop gain within 7.1%. The speed-up follows ngspice's from 1.00 at the threshold to 1.18, and the two part where the fingers are widest (sizings 101_2, 101_4, 101_8 and 102_9, 4 to 7 points). ``test_small_signal_ring_against_an_ac_analysis`` holds one ring of this kind (L = 0.47 um) to the AC analysis in CI, within 2% of frequency and 10% of loop gain.

How the model was chosen
------------------------

The form was settled on the wide draws of seeds 101 and 102 and on the search's draw of seed 2012, whose simulated frequencies were known from before. The wide draw of seed 2024 and the seeds 99 and 77 were first run after the form was fixed, and no constant was fitted to any ring run.

A first step added the limit cycle to the model as it stood. It brought the limiting rings of seeds 101 and 102 from up to 17.5% low to within 5%, but left the long-L rings 3% to 12% high. The AC analysis showed the small-signal part itself 3% to 14% fast on those rings, which pointed at the transcapacitance that the tables did not hold. With C_dg in the matrix and scaled with gm at the limit cycle, the same 20 rings read 0.3% to 10.4% low, because the lag of C_m and C_gd was then taken against the compressed gm, which the AC analysis at full gm does not show. Taking the small-signal frequency at the full gm, where the AC analysis takes it, and the speed-up from the limit cycle gave the present figures. Averaging the capacitances over the cycle, which drives the devices into triode for part of it, was also tried. It read the rings 0.5% to 13% low, or 9.3% low to 0.3% high with C_m alone, so it was dropped. The 4 um finger columns moved no ring by more than 0.6%. The figures of these trial forms come from runs whose commit was not recorded, and no command in the repository makes them now.

Start-up
--------

``test_start_up_call_on_both_sides_of_the_boundary`` sets the ideal tail of one ring (L = 0.16 um, 20 fF of wiring a node) so that the model's loop gain is 1.1, and again 0.9, and runs each for 30 ns from the usual kick. In the run of ``tests/test_prove.py -k start_up`` on commit c91e47b, at 1.1 the model says the ring starts, and ngspice holds a limit cycle of 59 mV peak from 10 to 30 ns (the model's harmonic balance gives 30 mV). At 0.9 the model says it does not, and the oscillation has died away by 10 ns. Against the AC analysis the model's loop gain reads from 4.1% low to 7.1% high (the table above), so a ring that close to the boundary can be called wrongly.

Limits
------

The model reads wide fingers low. Every ring outside 5% on any draw has fingers of 3.5 um or more, and rings with fingers under 3 um lie within 2.5% on every draw. The current per um is taken from a 1 um finger, and the kit gives a wider finger more current at the same gate voltage (the narrow-width effect, about 15% at 3 um in a run whose commit was not recorded), so the bias and gm of a wide finger are read at the wrong gate voltage. The capacitances take the 4 um finger into account, the current does not. The capacitances are also taken at the balanced bias, and the limit cycle is solved with one travelling wave, so that the two loaded nodes of the ILRO (S1 and S3) are averaged into it.

Lock window
-----------

The model's lock edges (see the Ring model page) are compared with the lock bench's edge run on the schematic. The bench picks the code for the middle of the band, calibrates it with the injection inputs at their mean level, and bisects each edge six times between that frequency and a fifth away from it, judging lock as the lock row does. It reads each edge at its last locked point, which lies up to 0.3% inside the true edge. The model's edges are taken for the same code, relative to its own calibrated frequency. ``test_lock_edges_against_the_lock_bench`` holds the model's window within 15% of the bench's and its centre within 1.5% of the frequency, at tt, ss_hot and ff_cold. It runs in ``make checks`` because it checks only the model, with 45 lock runs of the whole ILRO.

In the run of ``pytest -m outside_ci tests/test_lock_model.py`` on commit 1860170, every case passes. The model's window is 2.1%, 4.8% and 11.0% wider than the bench's at tt, ss_hot and ff_cold, and the centres lie 1.39, 0.98 and 0.39 of a point apart. Before the change below, the same test on commit 73281e4 gave 6.8%, 12.7% and 15.0% with the same centres, and ff_cold was a strict expected failure. On commit ca42254 the test stopped at setup when it ran alone, because its three threads made pytest's base folder at once, and commit 73281e4 makes the folders before the threads start. ``test_lock_points_against_ngspice`` injects the top code at tt at 0.8 of the model's half window from its centre, where the ring must lock, and at twice that, where it must not. In its run on commit 1860170 the model's window lay from -7.25% to +13.77% of the simulated free-running 3.735 GHz, and the two inner points locked and the two outer ones slipped.

``studies/lock_window.py`` makes the same comparison on the committed record at the three corners and on six records perturbed from it at ff_cold, with the pair width changed by 15%, the load by 10% or the injection unit's width by 20% and every other size kept. It writes the tables below. The bench's edges come from its run on commit fd57f1b. The model's edges were taken on those edges (``--bench-from``) on commit 159495f, before the change, and on commit 1860170, after it.

.. csv-table:: Before the change, model of commit 159495f
   :file: tables/lock_window_before.csv
   :header-rows: 1

.. csv-table:: After the change, model of commit 1860170
   :file: tables/lock_window.csv
   :header-rows: 1

Before the change the model's window was wider than the bench's on all nine, by 6.8% to 21.5% and within 15% on five, and its upper edge lay 1.5 to 4.4 points above the bench's. After it the window is 2.1% to 16.9% wider, within 15% on eight of the nine, and the upper edge lies 1.0 to 3.8 points above. The pair width of +15% stays outside on both counts, 16.9% wide with centres 1.55 points apart. The centres do not move with the change.

Where the window runs wide
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold on code 1 the model's upper edge lay 2.35 points above the bench's and its lower edge 1.58 points below. Of the upper edge's 2.35 points, 0.39 come from the centre and the rest from a window 15% too wide. ``studies/lock_edge.py`` compares the terms of the model with ngspice on the ILRO at that code. It adds 0 V sources on the injection units' drains, the pairs' sources and S1's pair drains, and runs the benches' ILRO with its sources. The runs of this section were made on commit 93c816b, and those of the phase response on commit 6cd10fc.

Its probed runs (default options) lock the ring at -10.5%, -10%, +2.5%, +10%, +15% and +15.6% of the calibrated 2.1105 GHz. Near the centre the units' second harmonic is 239 uA on CS1 and 220 uA on CS3, against the model's 241 and 203 uA, and the pairs carry as much of it as the units give. It falls to 219 and 189 uA at the upper edge and to 206 and 195 uA at the lower one, about as much at either edge. S1's output fundamental falls from 443 mV at -10% to 318 mV at +15.6%, and CS1's swing at twice the frequency rises from 24 mV to 72 mV. The injection's phase against the output runs over 136 deg from edge to edge, where a lock of fixed swing would run over 180 deg.

The excess is a first-order one. With the input swing scaled to 0.5 and 0.25 of its own (``--drives 1 0.5 0.25``), ngspice's window, bisected as the bench does, falls from 26.08% to 15.44% and 8.21%, and the model read 15.2%, 15.3% and 18.1% too wide at the three drives before the change (runs while the script was written, on the model of commit 73281e4). With the inputs held at their mean and sine currents of 60 uA and 50 uA put into the tails of S1 and S3 (``--sines 60 50``), ngspice locks from -4.40% to +4.33%, and the model read that window 21.1% too wide before the change, from the same runs. Neither the injection units nor the size of the injection account for the excess.

The phase response locates it. The study kicks a free-running ring with a 20 ps current pulse at 16 points of its period, and reads the phase shift 6 to 10 ns later. On four equal stages of the record's pair on ideal tails of 456.8 uA at ff_cold (``--ring-pulse-ua 100``), the second harmonic of the phase response to a tail pulse is 2177 rad/A in ngspice at -24 deg and 2794 rad/A in the model at -3 deg, before the share that CS's capacitance takes, so the model is 28% high. The response to a differential pulse into S1's output (``--ring-pulse-ua 50 --kick output``) splits the cause. The model's phase response of the limit cycle itself is 11.6% high in its fundamental, 10491 rad/A at -37 deg against 9400 rad/A at -33 deg. Multiplying ngspice's output response, as that run prints it, by half the model's pulled current at the same 16 points (a calculation on the model's cycle of this ring on commit 1860170) gives a tail response of 2457 rad/A at +1 deg, so the path from the tail through CS to the pair loses about a tenth of the current and lags it by 25 deg in ngspice. The model's share, with CS held by both pair devices at balance, put that path at 0.974 and 13 deg on this ring, and with the change below it puts it at 0.955 and 17 deg. On the ILRO (``--pulse-ua 150 --sines 60 50``), the tail responses of S1 and S3 are 2255 and 2444 rad/A in ngspice, at -33 deg and, for S3's inverted injection, -30 deg. The model gives 2792 rad/A at -3 deg for either before the share, so ngspice lags it by about 30 deg. The sine currents of 60 and 50 uA give a window of 8.19% on ngspice's two responses, against the 8.73% over which ngspice locks.

The change
~~~~~~~~~~

In the model's own limit cycle of the committed record, at the three corners and codes of the test, one pair device carries more than 90% of the tail for 53% to 66% of each period (a calculation on the cycle that ``ilro.corner_point`` gives on commit 1860170). CS is then held by that device's gm alone, at the whole tail. The share of the injected current that reaches the pair is now taken against that gm, read from the table, instead of both devices' gm at balance. No constant is fitted. On the ILRO at ff_cold and code 1 the share falls from 0.953 to 0.920 and its lag rises from 18 deg to 23 deg, still less than the 30 deg or so by which ngspice's response lags the model's. The probed run prints the share, 0.920 on commit 93c816b and 0.953 in its runs while the script was written.

The window narrows by 3.1% to 7.0% over the nine records above and the centres stay, so no case moves away from the bench. The model is now 11.5%, 11.0% and 13.5% too wide at the three drives and 16.7% too wide with the sine currents, in the runs of ``--drives 1 0.5 0.25`` and ``--sines 60 50`` on commit 93c816b. The search's figures of the committed record were evaluated again from its sizes on commit 1860170. A fresh search on the changed model (``make sized`` on commit 1860170) ends at 2.553143 mA against the committed record's 2.553791 mA, with other sizes (the Sizing search page lists them). The committed sizing meets every budget of the changed model, so the record is kept, and ``make sized`` fails its comparison, a listed miss.

What is left
~~~~~~~~~~~~

The rest of the width comes from the phase response of the limit cycle, which is about 12% high on the equal ring, and from the path through CS, which lags more in ngspice than the model's share gives. The cause of the first was not traced. The limit cycle is a chain of first-order stages on the ring's time constant, so the gate-drain coupling between neighbouring nodes and the transcapacitance reach a pulse only through that time constant, which is one place to look. The centre lies 0.11 to 1.55 points above the bench's over the nine records. The model takes the switching units' mean currents at 196 uA on CS1 and 481 uA on CS3, against 154 and 447 uA in the probed run at +2.5%, and so puts the switching tails of S1 and S3 at 570 and 563 uA against 536 and 531 uA. It reads the ring's mean tail 18% above the calibration's (``ilro.corner_point`` switching and static on commit 1860170), where the probed runs give 13% from the free-running run to the one at +2.5%.

The model before this one centred its window on the calibrated frequency and read it as Adler's equation from the ring's Q, which put it 33% to 39% wider than the tran bench found at tt on the top band and its low edge 5 points below the bench's. On an earlier candidate of the present search (2.45 mA, with injection units of 12.6 um), the rise of the mean tails put the centre 1.55 points above the bench's at tt (+3.44% against +1.89%), just outside the aim, while an ngspice run showed the switching adding 190 uA to the supply against the model's 233 uA. The figures of this paragraph come from runs whose commit was not recorded and were not run again.

Top code with the wiring allowance
----------------------------------

``studies/wired_lock.py`` adds the search's wiring allowance of 20 fF to every ring node inside the ILRO netlist and runs the tran bench at ss_hot on band code 7, free-running and then locked at rising injection. Its run on commit 93c816b, with its default options and the committed record, gave a calibrated 2.3957 GHz (the model 2.3553 GHz). The ring locks from 5.0 GHz up to 5.25 GHz injection and slips at 5.3 GHz. The band's upper end of 2.5 GHz output therefore lies 5.0% in injection below the last locked point, against the 1.5% that the search holds on the model, and the quadrature deviation there is 0.019 deg. The model puts the upper edge at +11.51% of its calibrated frequency (2.6263 GHz), and ngspice between +9.57% and +10.61% of its own.
