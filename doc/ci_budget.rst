CI budget
=========

CI installs its Debian packages and the Python environment, then runs ``make test``: pytest, both draws of ``chaqir prove``, the build of every netlist and layout, ``chaqir size --evaluate`` of the committed record, and ``signoff run signoff/ilro.toml``. The build also runs the free-running calibration of the nominal netlist at each corner of the limits file, two at once, to find each corner's band code for its Monte Carlo samples. Every ngspice run is held to one thread (``set num_threads=1``), because ngspice otherwise evaluates the OSDI devices on two OpenMP threads, and every bench run solves with KLU. CI must end within 60 minutes on 2 cores, and after extraction each transient costs several times what it costs on the schematic, so the benches are sized now, on the schematic, to leave room for the extracted block.

Whole runs
----------

Each run below is ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores with ``taskset -c 0,1``. The three runs of commit c046733 were made on another machine of the same kind, the others on this one. signoff printed the time of each check, and pytest its own. The rest comes from the times at which each step wrote its first file.

.. list-table::
   :header-rows: 1

   * - step
     - c046733
     - c91e47b
     - 08ed681
     - 2609481
     - e56919a
   * - install and Python environment
     - not timed
     - not timed
     - 39 s
     - 37 s
     - not timed
   * - pytest
     - 754 s in the longest run
     - 884 s (480 tests, 3 expected misses)
     - 242 s (570 tests, 2 expected misses, 7 in ``make checks``)
     - 286 s (648 tests, 4 expected misses, 9 in ``make checks``)
     - 270 s (742 tests, 7 expected misses, 9 in ``make checks``)
   * - ``chaqir prove``, both draws
     - not timed
     - not timed
     - 208 s
     - 235 s
     - not timed
   * - fresh sizing search
     - 16 min 19 s in the longest run
     - not timed
     - not in CI (``make sized``)
     - not in CI (``make sized``)
     - not in CI (``make sized``)
   * - build and evaluation of the record
     - not timed
     - not timed
     - 10 s and 3 s
     - 16 s and 3 s
     - not timed
   * - signoff drc, lvs, pex
     - 217 s, lvs and pex not given
     - 168 s, 2 s, 3 s
     - 85 s, 1 s, 3 s
     - 104 s, 1 s, 2 s
     - 92 s, 3 s, 4 s (three cells)
   * - signoff spec (the benches on the schematic)
     - 1556 s in the longest run
     - 1069 s
     - 516 s
     - 592 s
     - 498 s
   * - signoff faults
     - 345 s in the longest run
     - 215 s
     - 244 s
     - 203 s
     - 296 s
   * - whole ``.ci/run``
     - 28, 55.6 and 66.4 min
     - 54 min 26 s
     - 21 min 7 s
     - 22 min 55 s
     - 22 min 3 s

signoff runs drc beside the benches, so the drc time overlaps the spec time. The run of commit e56919a signs off ``inj_or`` and ``bias`` as cells of their own and adds the coupling bench at three corners and the two wiring readers, whose run folders span 26 s of one core in all; its faults ran 93 s longer than the run before, with the same two faults. The run of commit 2609481 ran while other runs held the machine's other cores, and its bench figures equal those of commit cee8a60 one for one. Its build took 6 s more than before for the calibration at ss_hot and ff_cold. In the run of commit 08ed681 the fixed part, everything but the benches and faults, took about 8.4 minutes: 39 s of installs, 242 s of pytest, 208 s of proofs and 13 s of build and evaluation, with drc running beside the benches. Its benches and faults took 12.7 minutes. The run of commit a093565 before it took 25 min 21 s with the same figures but for the Monte Carlo samples, which still ran 20 ns windows there.

The budget after extraction
---------------------------

The plan keeps 3.9 us of simulated time for the benches and faults after extraction. The rows built so far run as below. Simulated time counts every transient of a run, calibration included, and core-seconds run from the writing of each run's deck to the end of its log, both taken from the run folders of the CI run of commit 08ed681 on 2 cores (08ed681) and of the CI run of commit 8095b9d on 8 cores (8095b9d), whose benches are those of commit c91e47b.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - simulated time each (plan)
     - 08ed681
     - 8095b9d
   * - ``tran``, quadrature row
     - 12
     - 41 ns
     - 0.31 us, 197 core-s (15.3%)
     - 0.68 us, 366 core-s (15.1%)
   * - ``tran``, duty and current rows
     - 6
     - 41 ns
     - 0.16 us, 91 core-s (7.1%)
     - 0.32 us, 145 core-s (6.0%)
   * - ``tran``, ripple rows
     - 6
     - 51 ns
     - 0.22 us, 139 core-s (10.8%)
     - 0.40 us, 173 core-s (7.1%)
   * - ``lock``, calibration and points
     - 3
     - 245 ns
     - 0.64 us, 266 core-s (20.6%)
     - 1.25 us, 533 core-s (21.9%)
   * - Monte Carlo at tt
     - 40
     - 16 ns
     - 0.64 us, 306 core-s (23.8%)
     - 2.16 us, 916 core-s (37.7%)
   * - Stage-Q fault, the quadrature row again
     - 12
     - 41 ns
     - 0.31 us, 289 core-s (22.5%)
     - 0.66 us, 298 core-s (12.3%)
   * - total
     -
     -
     - 2.28 us, 1287 core-s
     - 5.48 us, 2431 core-s

A ``tran`` run is now three calibration steps of 5 ns and 26 ns locked (36 ns under ripple), 41 ns in all, a Monte Carlo sample 16 ns, and the lock bench four or five calibration steps and 6 or 8 points of 26 ns, 179 to 233 ns. The plan's 245 ns for the lock bench held ten points. The plan holds another 0.95 us for the rows still to come: the injection-tap fault, ``settle``, ``jitter``, ``trim`` and the mixer.

On the schematic the benches cost 0.41 core-seconds per simulated ns in the lock bench and 0.48 to 0.93 in the ``tran`` runs, 0.56 over all, against 0.42 to 0.54 in the run of commit 8095b9d on 8 cores. A transient's cost per ns is not fixed, since the calibration steps start from rest and a locked run holds more edges a ns than a free one.

The order of the ``[[bench]]`` entries does not set the order of the runs. With the ``tran`` entry first and with the ``lock`` entry first, ``signoff sim`` on 2 cores started the lock bench's tt and ss_hot runs first, and in the CI run of commit 08ed681 the three lock runs, the longest, ran first and the last two ``tran`` runs ended 11 s apart, so no core waited at the end.

Extracted transients
--------------------

``studies/ring_timing.py`` runs a ring of four ``cml_pair`` stages, locked by ideal current pulses into CS1 and CS3 at twice its own free-running frequency, for 30 ns at a 10 ps step, once with each netlist and each solver, and takes the median of three runs:

.. list-table::
   :header-rows: 1

   * - netlist
     - MOS, resistors, capacitors
     - free-running
     - sparse solver
     - KLU
   * - schematic stage
     - 11, 2, 0
     - 3.62851 GHz
     - 0.268 s/ns
     - 0.269 s/ns
   * - signoff's extraction
     - 26, 266, 188
     - 3.03100 GHz
     - 1.993 s/ns
     - 1.055 s/ns
   * - reduced extraction
     - 16, 37, 133
     - 3.03773 GHz
     - 0.434 s/ns
     - 0.422 s/ns

These come from the run of ``make checks`` on commit 08ed681, with its two cores to itself and other work on the rest of the machine. With KLU signoff's extraction ran 3.9 times as long as the schematic and 1.89 times faster than with the sparse solver, the reduced one 1.57 times as long as the schematic and 2.50 times faster than signoff's. KLU moved no crossing by more than 0.00015 fs on any netlist. In three earlier runs of the same script, on a more loaded machine, the reduced ring ran 2.24 to 3.41 times faster than signoff's extraction.

signoff's extraction keeps every wire resistor (Magic's ``extresist`` with ``simplify off``, threshold 0 and tolerance 1e-6). ``chaqir/extraction.py`` makes a reduced netlist with Magic (``chaqir/extraction.tcl``): ``extresist`` with ``simplify on`` and a threshold of 1 ohm, VSSA, VBTAIL, CS and the three band nets lumped, and ``ext2spice merge aggressive``. VSSA must be lumped because its port node reaches the rest of its net through resistors of 0.04 and 0.06 ohm, and any threshold of 0.1 ohm or more merges that node away and leaves the port open. That open port is why the first try with ``simplify on`` gave a ring that did not start. The reduced netlist keeps the capacitors of Magic's plain capacitance extraction, all 25.96 fF of the stage's wiring, while the resistance run writes each node's coupling to ground again (50.04 fF).

signoff takes the reduced netlist through ``extracted = "path"``: in a run with a copy of ``signoff/ilro.toml`` pointing at it, pex and lvs passed (25.96 fF, 35 resistors, 13 devices, 11 ports). ``tests/test_reduced_extraction.py`` holds that run and the ring comparison in ``make checks``: the reduced ring must run at least twice as fast as signoff's extraction with KLU, its free-running frequency must lie within 0.3% of it, and its locked quadrature within 0.1 deg. The quadrature comparison cannot fail on this ring, because the injection into CS1 and CS3 is symmetric and every ring gives 90.0000 deg, so the quadrature of the reduced netlist can only be judged on the whole ILRO. Lumping CS also changes the diffusion areas that Magic gives the tail devices (12.4 um2 of source and drain on CS against 8.7 um2 in signoff's extraction).

The top cell should run its benches on the reduced netlist with KLU. The benches and faults now in CI took 1287 core-seconds on the schematic. At 3.9 times that, signoff's own extraction would take them to about 5000 core-seconds, 42 minutes on 2 cores on top of the fixed part's 8.4, before the rows still to come. At 1.57 times, the reduced netlist would take them to about 2000 core-seconds, 17 minutes on 2 cores. The whole ILRO adds the injection and bias cells and the top-level routes, which the ring does not hold, so the ratio has to be measured again on the extracted block.

Outside CI
----------

``make checks`` runs the ngspice tests that are too long for CI's budget (``pytest -m outside_ci``), and ``make sized`` the fresh sizing search. Each check and its reason:

.. list-table::
   :header-rows: 1

   * - check
     - reason
     - time
   * - ``test_lock_edges_against_the_lock_bench``, tt, ss_hot and ff_cold
     - checks only the model, with 45 lock runs of the whole ILRO
     - 284 s, the three corners at once
   * - ``test_lock_points_against_ngspice``
     - checks only the model, with 5 ``tran`` runs
     - 44 s
   * - ``test_locked_supply_ff_cold``
     - checks only the model, and the current row already measures the supply at ff_cold
     - 20 s
   * - ``test_klu_agrees_with_sparse``
     - the ``tran`` and lock benches and one Monte Carlo sample at tt, each with both solvers; it must run again whenever a cell changes, and a CI test holds ``studies/solver_check.txt`` to the netlists of the record
     - 113 s
   * - ``test_reduced_extraction_against_signoff``
     - signoff's pex and lvs twice, Magic and 18 ring transients
     - 456 s
   * - ``test_stage_q_fault_caught_on_the_schematic``, both patches
     - the planted Stage-Q fault is judged in CI by signoff's faults check, and its narrower reading (S3's leg alone) is a listed miss; two builds and 24 ``tran`` runs
     - 8 min 45 s on 2 cores, in its run on commit 3192404
   * - ``make sized``
     - the search took 4 to 16 minutes on 2 cores, and CI evaluates the committed record instead
     - 14 min 56 s on 2 workers pinned to 2 cores, on the tree committed as a12635f

The times are pytest's for the run of ``make checks`` on commit 08ed681 on 2 cores, 920 s in all, while other work ran on the rest of the machine.

KLU
---

``studies/solver_check.py`` runs the ``tran`` bench at tt, 45% input duty and 5.0 GHz, the lock bench at tt, and Monte Carlo sample 1 at the quadrature_mc row's point, each with KLU and with ngspice's sparse solver, and compares every figure: quadrature within 0.05 deg, frequency and current within 0.1%, band codes and point counts equal. In its run on commit 08ed681 every figure agreed to the six digits that the benches print (for example ``quad_dev_deg`` -1.62432 deg, ``idd_ma`` 2.28707 mA, the lock bench's ``quad_err_deg`` 0.634108 deg and the sample's ``quad_dev_deg`` 0.577919 deg with both), and it rewrote ``solver_check.txt``. On the schematic KLU is no faster: the lock bench took 103.8 s with KLU and 99.3 s without, with the six runs sharing four cores. Its gain is on the extracted netlist, where the ring above ran about twice as fast.
