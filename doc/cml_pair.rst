CML stage cell
==============

``cml_pair`` is one stage of the four-stage ring: an sg13_lv_nmos differential pair with two rppd loads to VDDA, an sg13_lv_nmos tail from the common-source node CS to VSSA, and three band MOS capacitors on each output. Stage-I (S1) and Stage-Q (S3) receive the injection current at CS, so CS is a port. Its netlist is ``templates/cml_pair.spice.j2`` and its layout ``chaqir/layout/cml_pair.py``, and both are built by ``chaqir build`` from the ``[cml_pair]`` table of the sizing record.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDDA
     - supply
     - load supply, Metal3 rail across the top
   * - VSSA
     - ground
     - substrate guard ring and tail source, Metal1
   * - INP, INN
     - input
     - pair gates, Metal3 at the bottom edge
   * - OUTP, OUTN
     - output
     - pair drains and load ends, Metal3 at the left and right edges
   * - CS
     - inout
     - common source, where the injection enters, Metal2 at the bottom edge
   * - VBTAIL
     - input
     - tail gate, from the bias cell's mirror, Metal3 at the bottom edge
   * - BAND[2], BAND[1], BAND[0]
     - input
     - band lines, at VSSA for a capacitor in inversion and at VDDA for it off, Metal2 at the left edge

Devices
-------

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size in the committed record
   * - XMA, XMB
     - sg13_lv_nmos pair, XMA drives OUTN from INP
     - W = 13.28 um in 4 fingers, L = 0.2 um
   * - XMD1, XMD2
     - end dummies, gate on VSSA, both diffusions on CS
     - one finger of the pair's width and length
   * - XRP, XRN
     - rppd loads
     - 962.3 ohm, W = 1 um, body L = 3.475 um
   * - XMT
     - tail
     - 10 fingers of 1 um, L = 0.5 um, each mirroring the 50 uA IBIAS diode finger
   * - XCP0 to XCP2, XCN0 to XCN2
     - band capacitors, gate on the output, source and drain on BAND[k]
     - W = 0.3, 0.635 and 1.35 um, L = 2 um

The load length is found from the kit's rppd model, R = Rsh L / (W + 0.012 um) + 2 x 35 ohm um / W with Rsh = 260 ohm/sq at the typical corner, and is rounded to the 5 nm grid. For the plan's first cut of 700 ohm at W = 1 um that is 2.45 um, and an ngspice operating point of that size gives 699.4 ohm (a test holds both). In the ILRO netlist the S1 and S3 stages are the same cell with 7 and 3 tail fingers (``cml_pair_i`` and ``cml_pair_q``), since their tails share the injection current and the trim. Their layouts come with the layout of the ILRO.

Layout
------

The cell is drawn from the bottom up as the tail, the pair, three rows of band capacitors and the two loads, mirrored about the vertical axis and surrounded by a closed ptap ring 1 um wide, contacted along its whole length and labelled VSSA. The pair lies on one Activ strip with shared sources, in the finger order A A B B B B A A, which gives both devices the same centroid when the finger count of each is a multiple of 4, with a dummy at each end. Other even counts put an A B unit in the middle and leave the centroids one unit apart. The loads stand 0.82 um apart, poly to poly, so that their SalBlock, pSD and EXTBlock stay separate (Sal.b, pSD.b, EXTB.b).

The run of ``.ci/run`` on a clean clone of commit f5a9c11 gave these figures for the committed record:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bounding box
     - 11.96 um x 19.43 um, 232.3 um2
   * - LVS
     - 13 devices and 11 ports match
   * - extracted wiring
     - 25.96 fF and 262 resistors

Summed by net from the netlist that signoff's pex extracted on commit f5a9c11, OUTP carries 10.67 fF and OUTN 10.81 fF of wiring, and INP 4.29 fF against INN 3.91 fF, because the A fingers sit at both ends of the row. The sizing search takes its wiring allowance from OUTP and INP. CI does not report the per-net values yet (DR-23).
