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

The library has no buffer, inverter or tie cell, so every step that would insert one is skipped: port buffering, the resizer, the clock tree and timing repair. CLK is routed as a plain net. The netlist is read as written, with no synthesis. The flow uses a fixed OR_SEED and one job per core. It took 203 s on eight cores (make block at commit 4de21e6, 2026-12-20), and it has not been timed on two.

The block is 50.6 by 32.64 um, with four rows of 90 sites in the core. It holds four obk_dmaj3_4, four obk_dao21_4, one obk_dor4_4, eight obk_tap and the fill cells, 89 instances in all. Every cell is padded by 4 sites on each side during placement to leave room for the li1 wires to its pins.

Timing
------

Run ``make block-timing`` to write ``block/timing.txt``, the OpenSTA report at tt and ss_hot with the committed Liberty. It uses the routed netlist and its extraction where ``make block`` has written them, and the netlist with ideal wires otherwise, and its header names the netlist used.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst path
     - Arrival (ns)
     - Slack (ns)
     - CLK rising to carry[4] (ns)
   * - tt
     - a[0] through maj0 to maj3, to carry[4]
     - 0.821
     - 1.179
     - 0.635
   * - ss_hot
     - b[0] through maj0 to maj3, to carry[4]
     - 1.209
     - 0.791
     - 1.033

These figures were made by ``block/timing.sh`` on commit 801ec0d on 2026-12-20, on the netlist with ideal wires. OpenSTA follows the CLK to Z arcs, and the carries behind them, as part of the clock network, so the path from CLK rising to an output is reported as clock network delay. At both corners it is shorter than the worst input path.

Routing
-------

C of obk_dmaj3_4, B1 of obk_dao21_4 and A of obk_dor4_4 lie under a met1 wire of ``dyn`` or within 0.03 um of it, so no mcon can land on them. The router reaches them on li1, so li1 is a routing layer of the block and pin access allows planar li1 access (``pin_access -via_access_layer licon``). The fill cells are placed before routing, because their li1 rails would otherwise short the li1 wires that cross an empty row edge.

The routed GDS passes Magic's and KLayout's DRC, and it holds every row cell as now drawn. The detailed router still ends with one li1 short between term[0] and term[1] beside the pins of obk_dor4_4, so signoff's lvs of the block fails, and the block is an open item of the sign-off.
