Floor plan of the tall row
==========================

A domino cell on the tall row is as wide as its widest diffusion strip, and a strip is as wide as its gate columns. This page works out, from the kit's drawing rules and the row template, the least width of obk_dmaj3_4, obk_dor4_4 and obk_dao21_4 with the n-well edge at 2.32 um and with it raised to 2.85 um. Every device keeps at least the total width it had in the first drawing (1.0 um nfets, 2.0 um precharge and output pfets), so area is never bought with evaluate delay. The keeper keeps its two 0.42 um high-Vt fingers on their own diffusion.

The numbers below are the kit's rules as the generator carries them in ``obkeep/layout/rules.py`` and the template's in ``tech/row_template.toml``.

Width of a strip
----------------

The generator puts contacts and gates on a grid of half sites (0.23 um), so neighbouring gates with a contact between them sit 0.46 um apart. A strip of ``g`` gates with a contact at each end is ``0.46 g + 0.29`` um wide (the 0.17 um licon and 0.06 um of diffusion past it at each end). Its diffusion keeps 0.135 um, half the 0.27 um diffusion spacing, from each side edge so that any neighbour abuts cleanly. The cell therefore needs at least ``0.46 g + 0.56`` um, which is ``g + 2`` sites for every ``g``.

.. list-table::
   :header-rows: 1

   * - Gates in the strip
     - Strip width (um)
     - Least cell width
   * - 3
     - 1.67
     - 5 sites (2.30 um)
   * - 5
     - 2.59
     - 7 sites (3.22 um)
   * - 7
     - 3.51
     - 9 sites (4.14 um)
   * - 9
     - 4.43
     - 11 sites (5.06 um)

Note that the kit itself allows a tighter pitch than the grid. A contacted pitch needs 0.43 um (0.15 um gate, 0.055 um from gate to licon on both sides, 0.17 um licon) and an uncontacted one 0.36 um (0.15 um gate and 0.21 um poly spacing). On obk_dao21_4 at today's edge that would save about 0.5 um, one site, but it would take the gates off the vertical tracks, so the generator keeps the grid.

The keeper's strip of two fingers (dyn, Z, VPWR, Z, dyn) is 1.21 um wide, and its hvtp (0.18 um around the diffusion) stays 0.19 um inside the side edges, so the keeper's diffusion keeps 0.37 um from each side.

Height of the strips
--------------------

The n-well edge ``E`` splits the row. Both edges leave room for the 2.0 um precharge and output pfets, so the edge is chosen for the nfets. nfet diffusion keeps 0.34 um below the n-well. It also starts 0.235 um above the bottom edge, because its gates' 0.13 um end caps must keep the 0.21 um poly spacing to the same cell flipped about VGND (the 0.27 um diffusion spacing alone would allow 0.135 um). pfet diffusion keeps 0.18 um inside the n-well and, for the same reason, ends 0.235 um below the top edge. The keeper's diffusion ends 0.37 um below the top edge (hvtp enclosure and keep-out), and keeps 0.36 um from every other gate.

.. list-table::
   :header-rows: 1

   * - n-well edge
     - nfet diffusion
     - Room for 1.0 um nfet strips
     - pfet diffusion
   * - 2.32 um
     - 0.235 to 1.98 um (1.745)
     - one (two need 2.27)
     - 2.50 to 5.205 um (2.705)
   * - 2.85 um
     - 0.235 to 2.51 um (2.275)
     - two, 0.27 um apart
     - 3.03 to 5.205 um (2.175)

Two nfet strips fit only when every gate of the lower strip continues into a gate of the same net in the upper strip, so that one poly contact above the upper strip serves both. A gate of the lower strip alone would need its poly contact between the strips, and the contact keeps 0.19 um from both diffusions, so the gap grows from 0.27 to 0.55 um. The edge would then have to rise to 3.13 um, which leaves too little height for the pfets.

The p side
----------

The precharge device and the two output pfets, each 2.0 um, form a strip of three gates, 1.67 um wide. A keeper strip of two fingers beside it needs 0.27 um of diffusion spacing, its 1.21 um and 0.37 um to the edge, which with the strip's 0.135 um at the other edge makes 3.655 um, 8 sites.

Stacking the keeper below the pfets does not help. Its gates' end caps meet the pfet gates' end caps in neighbouring columns, 0.08 um apart sideways, so the two strips must lie at least 0.454 um apart for the 0.21 um poly spacing, not the 0.36 um of the keeper clearance. At the raised edge that leaves at most 1.30 um for the pfets, short of the 1.335 um that three output fingers of today's total width need, and a fourth finger does not fit 7 sites. Above the pfets the keeper must end by 5.07 um, which is worse.

The keeper fits beside the pfets when its two fingers are split into two one-finger strips stacked 0.36 um apart on one Z gate column. That column is 0.75 um wide, and the p side needs 0.135 + 1.67 + 0.27 + 0.75 + 0.37 = 3.195 um, 7 sites. It fits only off the half-site grid, with the pfet strip's diffusion 0.135 um from the edge instead of the 0.315 um that the first contact column gives. The 2.0 um pfets keep their width, so no device is split.

In 7 sites the pfet strip cannot also share its CLK and dyn columns with the footer and output nfet, so those gates take poly contacts of their own. With five nfet gate columns, the pads of neighbouring columns cannot share one row (0.27 um pads at 0.46 um pitch leave 0.19 < 0.21 um), and a poly contact keeps 0.235 um from p diffusion (licon.9 with psdm.5a). The pads therefore sit at staggered heights in the band between the upper nfet strip and the pfets, with several spacings exactly at their limits.

Least widths
------------

.. list-table::
   :header-rows: 1

   * - Cell
     - nfets
     - Least width at 2.32 um
     - Least width at 2.85 um
     - Aim
   * - obk_dmaj3_4
     - 7, of which A and B drive two each
     - 9 sites, set by the one nfet strip of 7 gates
     - 7 sites: A and B share two columns, the upper strip holds 5 gates and the lower 2
     - 7 sites
   * - obk_dor4_4
     - 5, each on its own gate net
     - 7 sites, set by the nfet strip of 5 gates and by the p side
     - 7 sites, set by the same strip, since no column can be shared
     - 6 sites
   * - obk_dao21_4
     - 9, two fingers of each device but the output nfet
     - 11 sites, set by the one nfet strip of 9 gates
     - 7 sites: the upper strip holds 5 gates and the lower 4, all in shared columns
     - 7 sites

obk_dor4_4 cannot reach 6 sites at either edge. Its five gates need 2.86 um in one strip against the 2.76 um of 6 sites, and its inputs each drive one device, so a second strip would need contacts between the strips and an edge near 3.13 um.

The raised edge saves four sites on obk_dao21_4 and two on obk_dmaj3_4, and costs obk_dor4_4 nothing, so the template's n-well and implant edges moved to 2.85 um for every cell. The tap cell's taps lie at 0.45 to 1.20 um and 4.30 to 5.05 um, clear of either edge, and the first drawings of the three cells stayed clean in drc, abutment and lvs with the raised edge before they were redrawn.

Drawn widths
------------

The cells were redrawn with the gdstk generator at these widths, each at the least width found above. Each was clean in signoff's drc, abutment, lvs, pex, lef, original and routed checks, and the figures are from ``signoff run signoff/obkeep.toml`` inside ``make test`` at commit 0efabdf. The area is signoff's, over the cell's boundary, against the kit cell's. The bounding box that the stretch rows ``CELL_area`` measure adds the half rails and the n-well overhang.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Kit cell (um2)
     - Ratio
     - Bounding box (um2)
     - Stretch row
   * - obk_dmaj3_4
     - 7
     - 17.52
     - 13.76
     - 1.27
     - 21.82
     - missed (at most 20.64)
   * - obk_dor4_4
     - 7
     - 17.52
     - 11.26
     - 1.56
     - 21.82
     - missed (at most 16.89)
   * - obk_dao21_4
     - 7
     - 17.52
     - 15.01
     - 1.17
     - 21.82
     - met (at most 22.52)

obk_dmaj3_4 and obk_dao21_4 reach the aim. obk_dor4_4 stays one site over its aim of 6, held by its nfet strip. The stretch rows of obk_dmaj3_4 and obk_dor4_4 would need 6 and 5 sites, below the least widths.

On the way, the same pull-downs were drawn at today's edge in 9, 7 and 11 sites (commits 0478fef, 13d74c6 and 5f2b59c), and at the raised edge obk_dmaj3_4 and obk_dao21_4 first took 8 sites with a two-finger keeper beside the pfets (commits 9be5f6d and e672e31). No cell's relaxed-rule report grew: obk_dmaj3_4 went from 23 places to 13, obk_dor4_4 from 21 to 18 and obk_dao21_4 from 27 to 15.
