Cells
=====

Every domino cell of obkeep has the same frame, and only the pull-down network changes from cell to cell. A pfet precharges the dynamic node ``dyn`` to VPWR while CLK is low. When CLK rises, the pull-down network discharges ``dyn`` if its function is true, and a high-skewed inverter drives Z high. A high-Vt keeper with its gate on Z holds ``dyn`` high against leakage and noise while the function is false. Z is therefore CLK & f.

obk_dmaj3_4
-----------

obk_dmaj3_4 is the footed domino majority of the crosstalk paper, section 4. Its pull-down network is A&B in parallel with C&(A|B), above a footer on CLK.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - W/L (um)
     - Nets (drain, gate, source)
   * - precharge
     - sky130_fd_pr__pfet_01v8
     - 2.0/0.15
     - dyn, CLK, VPWR
   * - keeper, two fingers
     - sky130_fd_pr__pfet_01v8_hvt
     - 2 x 0.42/0.15
     - dyn, Z, VPWR
   * - pull-down A&B
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15 each
     - dyn, A, x1 and x1, B, foot
   * - pull-down C&(A|B)
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15 each
     - dyn, C, x2, then x2, A, foot and x2, B, foot
   * - footer
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15
     - foot, CLK, VGND
   * - output pfet, two fingers
     - sky130_fd_pr__pfet_01v8
     - 2 x 2.0/0.15
     - Z, dyn, VPWR
   * - output nfet
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15
     - Z, dyn, VGND

The output inverter is skewed 4:1 in width, so the rising edge of Z, which is the evaluate edge, is the fast one. The keeper is the smallest legal even finger count. Its final count is set by the glitch bench at every corner, which is not written yet.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Track crossing (x, y in um)
   * - A
     - input
     - 2.07, 2.21
   * - B
     - input
     - 2.53, 1.87
   * - C
     - input
     - 3.91, 1.87
   * - CLK
     - input, clock
     - 1.61, 1.87
   * - Z
     - output
     - 1.15, 2.55

The cell is 10 sites wide (4.60 by 5.44 um, 25.02 um2, as signoff's lvs check reported it). The kit's sky130_fd_sc_hd__maj3_4 is 13.76 um2 on a row half as tall.

Input rules of domino cells
---------------------------

A domino cell evaluates once per cycle, so its inputs must obey these rules, and the block that uses the cell must check them:

* An input may rise while CLK is high. An input must never fall while CLK is high: once ``dyn`` has discharged it cannot recover, and Z stays at a false 1 until CLK falls.
* A falling input must have settled before CLK rises.
* A rising input must arrive early enough before CLK falls for Z to rise and be captured.
* CLK must stay low long enough to precharge ``dyn``.

These rules will be given to the timing tools as Liberty checks (a non-change check against the CLK-high level for falling inputs, a setup check of rising inputs to CLK falling and a minimum low pulse width on CLK) and as the matching Verilog timing checks, once ``obkeep char`` writes Liberty.

Planned cells
-------------

The remaining domino cells of the first release are listed in ``signoff/pending`` until they are drawn. Their descriptions already carry these rules, so that each cell is drawn and characterised with them from the start.

obk_dor4_4 (footless OR4)
   Its inputs must be low whenever CLK is low, so in a block they come from other domino outputs. Those outputs fall only after their own precharge, later than CLK. The cell is therefore characterised with its inputs falling after CLK has fallen: falling input-to-Z arcs with CLK already low, the energy of the contention between the precharge device and the still-conducting pull-down, and a block check that the low phase of CLK covers the driver's precharge delay plus its own.

obk_dor8n_4 (OR8 with the dynamic-node footer)
   Once the transparency window closes, a discharged ``dyn`` is driven by nothing: the precharge device and the keeper are both off. Two series nfets from ``dyn`` to VGND, gated by Z and CLK, hold it low for the rest of the evaluate phase. Its crosstalk bench fires the aggressor of the conducting mode after the window has closed. The cell specifies the latest input arrival after CLK rises that the window still accepts. Its input-to-Z delay is measured at that arrival in the evaluate bench, Liberty and Verilog.

Crosstalk survival
   Besides the locked rows that score the crosstalk model, every domino cell has a row of the project's own configuration (``CELL_xtalk_survive``): Z must not flip in any of the three modes with C12 = 5 fF onto ``dyn`` and a 20 ps aggressor edge. C12 is raised to the worst coupling onto a dynamic node extracted from the routed block once the block exists.

Glitch immunity
   A glitch counts as survived only if Z stays below half the supply, ``dyn`` stays above the output inverter's switching point, and the peak of Z stays below that corner's stated glitch height. The last condition keeps a bump on Z inside what the next domino cell is itself required to survive.

Tap and fill cells
------------------

obk_tap is one site wide. It holds a p+ tap to VGND near the bottom rail and an n+ tap to VPWR near the top rail, each with its own implant island. The cells of the row are tapless, so obk_tap is placed at the template's tap pitch of 60 sites (27.60 um). With that pitch, no point of a row is more than 13.57 um from a tap of the same well, inside the kit's 15 um.

obk_fill_1, obk_fill_2 and obk_fill_4 carry the rails, the n-well and the implants, and nothing else.
