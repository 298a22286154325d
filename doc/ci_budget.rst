CI budget
=========

CI builds the stage netlist and layout from the sizing record and runs ``signoff run signoff/ilro.toml`` whole. The times below are the wall times that signoff printed for each check in one run of ``.ci/run`` on a clean clone of commit 5216e99, with an empty HOME, on a machine of 8 cores, all of which signoff used (its default). The same checks were run once more on that clone under ``taskset -c 0,1``, which gives the 2-core figures, and the whole command was timed once more on 8 cores.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores (s)
     - 2 cores (s)
     - what ran
   * - lock
     - 0
     - 0
     - the locked limits and pending list against the project's copies
   * - drc
     - 12
     - 17
     - the kit's KLayout decks, main and maximal rules, on ``cml_pair``
   * - lvs
     - 1
     - 1
     - Magic extraction and netgen on ``cml_pair``
   * - pex
     - 2
     - 3
     - Magic's R and C extraction of ``cml_pair``
   * - spec
     - 0
     - 0
     - nothing simulated, because no bench exists yet
   * - faults
     - 14
     - 19
     - ``rppd_spacing_cut`` planted in a copy, then drc on it
   * - whole ``signoff run``
     - 30
     - 38
     - wall time of the command

The whole ``.ci/run``, with the Debian packages, the Python environment, pytest and the build, took 63 s on 8 cores. No transient was simulated in this run, so the plan's estimate of about 20 s for 40 ns of the extracted block (DR-9) is still unmeasured, and comes with the ILRO layout.
