Injection and bias cells
========================

``inj_or`` holds the four injection units that the divide-by-3 outputs drive through their coupling networks, and the Mc trim legs. ``bias`` mirrors the 50 uA IBIAS reference into the stage tails and makes the three bias levels of ``inj_or``. Both netlists come from ``templates/inj_or.spice.j2`` and ``templates/bias.spice.j2``, both layouts from ``chaqir/layout/inj_or.py`` and ``chaqir/layout/bias.py``, and ``chaqir build`` writes each into a netlist and a GDS of its own, which signoff checks in drc, lvs and pex as cells of their own. Every device is drawn from the rules of the SG13G2 Layout Rules, and no kit cell is used.

Injection cell
--------------

.. list-table::
   :header-rows: 1

   * - port
     - description
     - layer and edge
   * - CS1, CS3
     - common-source nodes of S1 and S3, where the units inject
     - Metal3, left and right edge at one height
   * - INJ_A, INJ_B, INJ_AB, INJ_BB
     - divide-by-3 outputs and complements, onto the capacitors' bottom plates
     - Metal5, top edge
   * - VBINJ, VBINJC
     - true and complement gate bias from ``bias``
     - Metal2, left and right edge
   * - VBTRIM
     - trim leg gate bias from ``bias``
     - Metal2, bottom edge
   * - TRIM[2:0]
     - Mc code
     - Metal2, left edge
   * - VDDA, VSSA
     - gate of the fixed leg's switch, and the substrate ring
     - Metal2 right edge, Metal1 on the ring

MA, MB, MAB and MBB lie on one Activ strip, each as three units of two fingers around a shared drain, with a dummy at each end. The units run MA MAB MB MBB MBB MB MAB MA, with the odd unit of each device in the middle as MA MAB MBB MB, which gives the true pair and the complement pair the same mean position. The CS1 and CS3 drains are collected on separate Metal2 tracks. The four coupling resistors lie along the row above the gate tracks, and the four cap_cmim capacitors, Metal5 bottom plate and TopMetal1 top plate, stand above them in the order GA GB GBB GAB, so that the true side faces CS1 and the complement side CS3 in mirror image. The gate tracks are two route pitches apart, because each neighbour adds to a gate's load. The three binary Mc legs stand left of the row on CS1 and the fixed leg right of it on CS3, drawn as their mirror image.

Bias cell
---------

.. list-table::
   :header-rows: 1

   * - port
     - description
     - layer and edge
   * - IBIAS
     - 50 uA reference in, the diode that every stage tail mirrors
     - Metal3, bottom edge
   * - VBINJ, VBINJC
     - true and complement gate bias out
     - Metal2, left and right edge
   * - VBTRIM
     - trim leg gate bias out
     - Metal3, bottom edge
   * - VDDA, VSSA
     - supply and the substrate ring
     - Metal2 top edge, Metal1 on the ring

From the bottom up the cell holds the trim row (the XT shift sink, the trim reference and the XC shift sink), the two replicas, the IBIAS diode with the mirror input, and the sg13_lv_pmos mirror row XMP, XMPXT, XMPXC and XMPR in its NWell with an ntap along its top. Every row ends in a dummy at each side. The true and complement branches are drawn as mirror images about the vertical axis, with their shift resistors in columns either side of the middle rows and their lower heads level, so that the two differ only in the shift resistor's length.

Figures
-------

The run of ``.ci/run`` on a clean clone of commit e56919a, on two cores, gave these figures for the committed record. The areas and totals are signoff's, and the per-net figures are those that the ``inj_or_wiring`` and ``bias_wiring`` benches printed, each net's capacitance to the other nets of its cell.

.. list-table::
   :header-rows: 1

   * - figure
     - ``inj_or``
     - ``bias``
   * - area
     - 983.98 um2
     - 394.12 um2
   * - LVS
     - 20 devices and 14 ports match
     - 13 devices and 6 ports match
   * - extracted wiring, all nets
     - 80.87 fF
     - 32.10 fF
   * - CS1, CS3
     - 7.996 fF, 6.794 fF
     - not in the cell
   * - VBINJ, VBINJC
     - 0.996 fF, 0.946 fF
     - 1.355 fF, 1.504 fF
   * - VBTRIM, IBIAS
     - not reported
     - 9.212 fF, 1.962 fF

The LVS device counts are those of the cell runs of ``signoff run signoff/ilro.toml --only drc,lvs,pex`` on commits 62a696a and c65db84, before the cells were joined. CS1 carries 1.2 fF more than CS3 because the three binary Mc legs and their switches sit on CS1 and the one fixed leg on CS3. Each coupling gate (GA, GB, GAB, GBB) carries 11.5 to 12.2 fF in the extraction, summed from signoff's netlist of commit 62a696a, and GAB about 0.7 fF more than the other three. Magic leaves the body of every rppd as a floating net of a few fF, as it does in ``cml_pair``.

Coupling time constant
----------------------

``benches/coupling.sp`` steps INJ_A by 20 mV with the gates on the bias cell's levels and fits the decay of the current into the VBINJ source, which is the gate node's own decay, from its peak to 1/e and from 1/e to 1/e^2. It prints ``coupling_ns`` only when the two agree within 3%. The plan holds the constant near 2 to 2.5 ns at every corner, and a stretch row carries that window.

.. list-table::
   :header-rows: 1

   * - corner
     - hand calculation
     - bench, schematic
     - bench, extracted
   * - tt
     - 2.250 ns
     - 1.879 ns
     - 2.010 ns
   * - ss_hot
     - 2.511 ns
     - 2.290 ns
     - 2.433 ns
   * - ff_cold
     - 2.052 ns
     - 1.577 ns
     - 1.695 ns

The hand calculation is ``chaqir.ilro.coupling_constant``, the schematic figures come from ``tests/test_coupling_bench.py`` on commit 0bc48e8, and the extracted ones from the run of ``.ci/run`` on commit e56919a. The wiring of the gates adds 6 to 8% to the schematic's constant. The hand calculation takes the unit's gate capacitance at a 0.4 V gate, while the true gates sit at VBINJ, 0.28 to 0.31 V in the bench, where the kit gives 14 to 31% less, so it gives 2.250 ns at tt against the bench's 1.879 ns. The search sizes the coupling resistor with the same calculation, which leaves the extracted constant under 2 ns at ff_cold. The test keeps the difference as an expected failure, and the pending list names it.
