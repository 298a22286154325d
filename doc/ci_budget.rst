CI budget
=========

CI installs its Debian packages and the Python environment, then runs ``make test``: pytest, ``chaqir prove``, the build of every netlist and layout, a fresh ``chaqir size`` into ``build/designs/``, and ``signoff run signoff/ilro.toml``. Every ngspice run is held to one thread through its ``.spiceinit`` (``set num_threads=1``), because ngspice otherwise evaluates the OSDI devices on two OpenMP threads, which doubled the load and stalled runs past ten minutes on two cores. The times below were measured on clean clones with an empty HOME, pinned to a set of cores with ``taskset``.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores (commit ec8c8f6)
     - 6 cores (commit b035559)
   * - pytest, 237 tests and 1 expected miss
     - 460 s
     - 413 s
   * - signoff drc
     - 22 s
     - 15 s
   * - signoff lvs
     - 1 s
     - 1 s
   * - signoff pex
     - 2 s
     - 2 s
   * - signoff faults (``rppd_spacing_cut``, drc on a copy)
     - 25 s
     - 16 s
   * - signoff lock, rebuilt and spec
     - 0 s
     - 0 s
   * - whole ``.ci/run``
     - 21 min 31 s
     - 12 min 53 s

Signoff printed the check times, and pytest its own. The rest of the 2-core run, about 12 minutes, went to ``chaqir prove`` (10 ring transients), the fresh sizing search and the package installs, which were not timed one by one. Most of pytest's time is spent in the few tests that simulate the whole ILRO: the lock-window bisection (seven transients, two at a time), the tail-balance transients at three corners and the trim and saturation operating points.

No bench of the specification runs yet, so the plan's estimate of about 20 s for 40 ns of the extracted block (DR-9) is still unmeasured. A schematic transient of 30 ns of the ILRO, saving only the nodes it measures, took about 25 to 45 s on one thread in these runs. The benches at three corners with the Monte Carlo row will need the budget of the plan's simulation table, and the first benches are to be sized against the 60 minutes on 2 cores.
