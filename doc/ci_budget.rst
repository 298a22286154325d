CI budget
=========

CI installs its Debian packages and the Python environment, then runs ``make test``: pytest, both draws of ``chaqir prove``, the build of every netlist and layout, a fresh ``chaqir size`` into ``build/designs/``, and ``signoff run signoff/ilro.toml``. Every ngspice run is held to one thread through its ``.spiceinit`` (``set num_threads=1``), because ngspice otherwise evaluates the OSDI devices on two OpenMP threads, which doubled the load and stalled runs past ten minutes on two cores. The times below were measured on clean clones with an empty HOME, pinned to a set of cores with ``taskset``.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores (commit c69c423)
     - 6 cores (commit c69c423)
     - 2 cores (commit 627ac2b)
     - 2 cores (commit f5a9c11)
     - 2 cores (commit c91e47b)
   * - pytest
     - 378 s (371 tests, 3 expected misses)
     - 403 s
     - 279 s (425 tests, 3 expected misses)
     - 307 s (438 tests, 2 expected misses)
     - 884 s (480 tests, 3 expected misses)
   * - signoff drc
     - 42 s
     - 22 s
     - 107 s
     - 103 s
     - 168 s
   * - signoff lvs
     - 2 s
     - 1 s
     - 1 s
     - 1 s
     - 2 s
   * - signoff pex
     - 4 s
     - 2 s
     - 2 s
     - 2 s
     - 3 s
   * - signoff spec (the benches on the schematic)
     - no bench
     - no bench
     - 592 s
     - 570 s
     - 1069 s
   * - signoff faults
     - 28 s (``rppd_spacing_cut``)
     - 26 s
     - 146 s (``rppd_spacing_cut`` and ``stage_q_half_tail``)
     - 120 s
     - 215 s
   * - whole ``.ci/run``
     - 23 min 6 s
     - 14 min 47 s
     - 23 min 7 s
     - 24 min 3 s
     - 54 min 26 s

The run of commit c91e47b took more than twice as long on this machine, and the benches' own changes in that commit are not the cause. The same spec check of commit c046733, the commit before, and of c91e47b ran at the same time afterwards, each alone on 2 cores (``signoff run signoff/ilro.toml --only spec`` under ``taskset``), and took 1079 s and 1085 s, against the 529 to 592 s that the spec check of the earlier runs took. pytest ran again alone on 2 cores in 818 s. Its longest parts were the lock bench's edge runs at three corners (328 s, 15 runs of 30 ns a corner since the commit runs both ends of each bracket first, against 12 before), ``tests/test_benches.py`` (204 s), the infeasible search case (68 s), the four lock points (59 s) and the new deck tests on a stand-in ILRO (29 s). During the pytest part of the CI run other jobs held the other six cores.

The run of commit f5a9c11 failed only on a pending row named without the ``/min`` of its goal item, which the commit after it corrects. Outside CI, on the same two cores, the sizing search took 4 min 4 s on 2 workers (25 corner points an evaluation, against 8 before, because the band is held with and without the wiring allowance and each code's window needs its calibrated and its switching point, while the bias levels are solved once a corner), the search's proof 63 s and the wide proof 32 s. The two runs of commit c69c423 went at the same time on separate cores (``taskset -c 0,1`` and ``taskset -c 2-7``), so each shared the machine's memory and caches with the other. The run of commit 627ac2b had cores 0 and 1 to itself while other work ran on the rest. Signoff printed the check times, and pytest its own. The rest of each run went to ``chaqir prove`` (10 ring transients), the fresh sizing search on 2 workers and the package installs, which were not timed one by one. The tail-balance transients left pytest with the benches, which measure the tail balance at every corner, so pytest's largest remaining parts are the lock bench's edge runs at three corners (``tests/test_lock_model.py``, which from the commit after f5a9c11 runs ff_cold as well), the four-point lock case, the start-up pair of ring transients and the bench runs of ``tests/test_benches.py`` (the lock bench at every point with the injection off and with the tap open), all at the benches' 10 ps step.

Benches on the schematic
------------------------

The tran and lock benches now run on the schematic at every corner and point of the rows, the 40 Monte Carlo samples at tt, and the Stage-Q fault runs the quadrature row again on a patched copy. Each run of ``tran.sp`` simulates 54 ns (three calibration steps of 8 ns and 30 ns locked, 64 ns under ripple), and each run of ``lock.sp`` 332 to 460 ns (four or five calibration steps, then 10 to 14 runs of 30 ns for the points and the other code at each change-over, in the run of ``.ci/run`` on a clean clone of commit c91e47b).

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - simulated time
   * - tran, 3 corners
     - 24
     - 1.36 us
   * - tran, Monte Carlo at tt
     - 40
     - 2.16 us
   * - lock, 3 corners
     - 3
     - 1.25 us
   * - Stage-Q fault, quadrature row
     - 12
     - 0.65 us
   * - total
     - 79
     - 5.4 us

At tt one run of ``tran.sp`` took 24.1 s and one of ``lock.sp`` 190.5 s on one thread in the run of ``benches/step_check.py`` on commit c91e47b on an otherwise idle machine, about 0.45 s per simulated ns (the lock bench also runs the other code at each change-over, about 460 ns in all). The same script gave 10.9 s and 59.6 s, about 0.2 s per ns, on the record before the present one, in a run whose commit was not recorded. ``signoff run signoff/ilro.toml --only spec,goals`` on 8 cores took 267 s on commit c046733 and 298 s on the tree committed as c91e47b, with the same figures.

Extracted transients
--------------------

``benches/ring_timing.py`` runs a ring of four ``cml_pair`` stages, each ring locked by ideal current pulses into CS1 and CS3 at twice its own free-running frequency, for 30 ns at a 10 ps step, once with the schematic stage and once with signoff's R and C extraction of the drawn stage (23 MOS, 243 resistors and 184 capacitors against 11 MOS and 2 resistors). Over four runs on a shared machine the extracted ring took 5.1 to 6.5 times the schematic ring's wall time (26.06 s against 4.04 s in the quietest run, medians of three), and CPU time stayed within 0.1 s of wall time. The ILRO adds the injection and bias cells and the top-level routes, so the whole extracted block can only be slower.

At 6.5 times and 0.2 s per simulated ns the benches above would take about 117 CPU-minutes, or 59 minutes on 2 cores on top of about 23 minutes of the rest of CI, against the 60 minutes allowed. The 5.4 us must come down to about 3.7 us before the benches run on the extracted block, and each cut shortens what a run simulates before any point that a row names is dropped:

.. list-table::
   :header-rows: 1

   * - cut
     - saves
   * - calibration steps of 5 ns, read over their last 2.5 ns (five cycles at 2 GHz)
     - 0.68 us
   * - the lock bench's second code at each change-over run only when ``every`` is set
     - 0.36 us
   * - 6 ns of settling before the locked window instead of 10 ns, once the settle bench shows the coupling bias within 0.1 deg by then
     - 0.32 us

Together these leave about 4.0 us, over the budget. They are made with the ILRO layout, where the extracted block is timed whole and its own ratio decides how many are needed.
