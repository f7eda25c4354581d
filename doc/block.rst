Domino carry block
==================

obk_carry4 is a small domino block that places and routes every row cell of the library. It computes the carries of a four-bit addition, a + b + cin, in one evaluate phase. Four obk_dmaj3_4 cells form the ripple chain, and each carry drives the C input of the next majority cell. Four obk_dao21_4 cells form the term of each bit, the generate a[i] & b[i] or the carry that enters the bit. The footless obk_dor4_4 takes the four terms and detects whether any carry of the addition is set. Its inputs are domino outputs only, so they are low while CLK is low, as the footless cell requires (see "Input rules" in the Cells page).

Every output is low during precharge (CLK low). When CLK rises, the outputs that are true rise once and stay high until CLK falls.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - a[3:0], b[3:0]
     - input
     - addends, stable before CLK rises or rising only during evaluate
   * - cin
     - input
     - carry into bit 0, with the same rule as a and b
   * - carry[4:1]
     - output
     - carry[i+1] = maj(a[i], b[i], carry[i]), with carry[0] = cin
   * - any_carry
     - output
     - high when cin or any carry[4:1] is high, so the addition is carry-free exactly when it stays low

The tap cell obk_tap and the fill cells obk_fill_1, obk_fill_2 and obk_fill_4 are inserted by the flow, so they are not in the netlist.

Constraints
-----------

The block has one clock, CLK, with a period of 5.0 ns. The inputs arrive 0.2 ns after CLK rises, and the outputs must settle 0.5 ns before CLK falls, because precharge then pulls them low again. Each output drives 5 fF.

Building the block
------------------

You need the built GDS of the cells, so run ``make build`` first. Then run::

    make block

The flow is OpenROAD-flow-scripts from ``$FLOW_HOME``. ``block/flow.py`` writes a platform under ``build/block/platform`` at run time from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), the routing set-up of sky130hd, the site obk_tall, the committed LEF and tt Liberty of the cells, and the GDS under ``build/gds``. It reads the tap pitch (pitch_sites times the site width) and the rail width from the row template, places one obk_tap every 60 sites from the start of each row, and draws the 0.62 um met1 rails on the row edges with met4 straps that carry the VPWR and VGND pins. The results go to ``build/block/6_final.odb`` and ``build/block/6_final.gds``, and the flow's log to ``build/block/flow.log``.

The library has no buffer, inverter or tie cell, so every step that would insert one is left out: port buffering, the resizer, the clock tree and timing repair. CLK is routed as a plain net. The netlist is read as written, with no synthesis. The flow uses a fixed OR_SEED and one job per core that the process may run on. It took 20 s when held to two cores with ``taskset -c 0,1`` (``make block`` on 2026-12-20, with the flow and cells of commit 0efabdf), and CI's block step took 26 s on eight cores at commit 4df307e.

The block is 50.6 by 32.64 um, with four rows of 90 sites in the core. It holds four obk_dmaj3_4, four obk_dao21_4 and one obk_dor4_4, each 7 sites wide, eight obk_tap and 80 fill cells (9 obk_fill_1, 2 obk_fill_2 and 69 obk_fill_4), 97 instances in all. The detailed router ends with no violation, and the routed wires are 303 um long: 75 um on met1 and 227 um on met2 (``build/block/flow.log`` of the two-core run). The router's split between layers can change with the number of threads.

Timing
------

Run ``make block-timing`` to write ``block/timing.txt``, the OpenSTA report at tt and ss_hot with the committed Liberty. It uses the routed netlist and its OpenRCX extraction where ``make block`` has written them, and the netlist with ideal wires otherwise, and its header names the netlist used.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst path
     - Arrival (ns)
     - Slack (ns)
     - CLK rising to the worst output (ns)
   * - tt
     - a[0] through maj0 to maj2 and term3, to any_carry
     - 0.851
     - 1.149
     - 0.665 (to any_carry)
   * - ss_hot
     - b[0] through maj0 to maj3, to carry[4]
     - 1.240
     - 0.760
     - 1.065 (to carry[4])

These figures were made by ``block/timing.sh`` on commit 0efabdf on 2026-12-20, with the Liberty of the redrawn cells, on the routed netlist with the OpenRCX extraction of the two-core ``make block`` run at the same commit. OpenSTA follows the CLK to Z arcs, and the carries behind them, as part of the clock network, so the path from CLK rising to an output is reported as clock network delay. At both corners it is shorter than the worst input path.

Routing
-------

Signals are routed on met1 to met4, as in the kit's sky130hd platform. Every pin of a domino cell is li1, and the router reached each one in the block through an mcon: the flow's log gives 0 um of routed wire on li1. Each pin has a place for an mcon whose met1 landing keeps 0.14 um from the cell's own met1. In the first drawing, C of obk_dmaj3_4, B1 and A1 of obk_dao21_4 and the inputs and CLK of obk_dor4_4 lay beside or under a met1 wire of ``dyn``, so no mcon could land on them, and a block routed with planar li1 access ended with an li1 short. The cells were redrawn: the pull-down drains of obk_dor4_4 and obk_dao21_4 join on a met1 bus over the n strip and rise in a column that no pin needs, obk_dor4_4 carries ``dyn`` across its p strip above CLK, and C of obk_dmaj3_4 runs on li1 to a pin column clear of ``dyn``. ``dyn`` still keeps 0.28 um from every other net on met1 inside each cell (``doc/relaxed/``), but a routed wire may pass 0.14 um from it. How much such wires couple onto ``dyn`` is measured by ``obkeep coupling``, on the Crosstalk page.

The routed GDS passes signoff's routed check, which runs the kit's DRC and LVS on the block. ``make block`` ends with ``obkeep check-template --block build/block/6_final.gds``, which holds the block's rows to the template's tap pitch. CI runs ``make block`` before ``signoff run``.
