CI budget
=========

CI installs its Debian packages and the Python environment, then runs ``make test``: pytest, ``chaqir prove``, the build of every netlist and layout, a fresh ``chaqir size`` into ``build/designs/``, and ``signoff run signoff/ilro.toml``. Every ngspice run is held to one thread through its ``.spiceinit`` (``set num_threads=1``), because ngspice otherwise evaluates the OSDI devices on two OpenMP threads, which doubled the load and stalled runs past ten minutes on two cores. The times below were measured on clean clones with an empty HOME, pinned to a set of cores with ``taskset``.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores (commit c69c423)
     - 6 cores (commit c69c423)
   * - pytest, 371 tests and 3 expected misses
     - 378 s
     - 403 s
   * - signoff drc
     - 42 s
     - 22 s
   * - signoff lvs
     - 2 s
     - 1 s
   * - signoff pex
     - 4 s
     - 2 s
   * - signoff faults (``rppd_spacing_cut``, drc on a copy)
     - 28 s
     - 26 s
   * - signoff lock, rebuilt and spec
     - 0 s
     - 0 s
   * - whole ``.ci/run``
     - 23 min 6 s
     - 14 min 47 s

The two runs went at the same time on separate cores (``taskset -c 0,1`` and ``taskset -c 2-7``), so each shared the machine's memory and caches with the other. Signoff printed the check times, and pytest its own. The rest of the 2-core run, about 15 minutes, went to ``chaqir prove`` (10 ring transients), the fresh sizing search on 2 workers and the package installs, which were not timed one by one. Most of pytest's time is spent in the tests that simulate the whole ILRO: the lock-window bisection (one free-running run and 14 locked ones, two at a time), the restored four-point lock case (five runs), the tail-balance transients at three corners, the locked supply at ff_cold, and the trim and saturation operating points. The lock tests run at a 10 ps print step, where one 30 ns run of the ILRO takes about 5 to 6 s on one thread against 35 s at 1 ps.

No bench of the specification runs yet, so the plan's estimate of about 20 s for 40 ns of the extracted block (DR-9) is still unmeasured. A schematic transient of 30 ns of the ILRO, saving only the nodes it measures, took about 25 to 45 s on one thread in these runs. The benches at three corners with the Monte Carlo row will need the budget of the plan's simulation table, and the first benches are to be sized against the 60 minutes on 2 cores.
