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

The n-well edge ``E`` splits the row. nfet diffusion keeps 0.34 um below the n-well. It also starts 0.235 um above the bottom edge, because its gates' 0.13 um end caps must keep the 0.21 um poly spacing to the same cell flipped about VGND (the 0.27 um diffusion spacing alone would allow 0.135 um). pfet diffusion keeps 0.18 um inside the n-well and, for the same reason, ends 0.235 um below the top edge. The keeper's diffusion ends 0.37 um below the top edge (hvtp enclosure and keep-out), and keeps 0.36 um from every other gate.

.. list-table::
   :header-rows: 1

   * - n-well edge
     - nfet diffusion
     - Room for 1.0 um nfet strips
     - pfet diffusion
     - pfet strip with the keeper stacked below it
   * - 2.32 um
     - 0.235 to 1.98 um (1.745)
     - one (two need 2.27)
     - 2.50 to 5.205 um (2.705)
     - up to 1.925 um, so the 2.0 um pfets must be split into fingers
   * - 2.85 um
     - 0.235 to 2.51 um (2.275)
     - two, 0.27 um apart
     - 3.03 to 5.205 um (2.175)
     - up to 1.37 um, with the keeper above a row of poly contacts

Two nfet strips fit only when every gate of the lower strip continues into a gate of the same net in the upper strip, so that one poly contact above the upper strip serves both. A gate of the lower strip alone would need its poly contact between the strips, and the contact keeps 0.19 um from both diffusions, so the gap grows from 0.27 to 0.55 um. The edge would then have to rise to 3.13 um, which leaves a pfet strip of 1.12 um above the keeper, so the output inverter would need four fingers and the cell 8 sites.

The keeper cannot be stacked above the pfets at either edge, because its diffusion must end by 5.07 um.

The p side
----------

The precharge device and the two output pfets, each 2.0 um, form a strip of three gates. Beside it, the keeper's strip needs three half columns of spacing and its 0.37 um to the edge, which takes 9 sites. A narrower cell must stack the keeper below the pfets, and the 2.0 um pfets, the 0.36 um clearance and the 0.42 um keeper need 2.78 um, more than the 2.705 um that even today's edge leaves. Stacking therefore splits the pfets into fingers. The output inverter becomes three fingers of 1.335 um (4.005 um) and the precharge device two fingers of the same height (2.67 um), five gates in all, which fill 7 sites.

The pfet gates' poly must come down beside the keeper to their contacts. The two lines (CLK, and dyn after a strap in the 0.36 um gap above the keeper) come down on the left, and the keeper lies to their right from 1.30 um, so it ends at 2.51 um and needs 7 sites (2.88 um with its edge keep-out). In 6 sites the second line would have to pass left of the strip's first contact, which the 0.075 um spacing from poly to diffusion forbids.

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
     - 7 sites, set by the nfet strip of 5 gates and by the stacked keeper, with the pfets in fingers
     - 7 sites, set by the same strip, since no column can be shared
     - 6 sites
   * - obk_dao21_4
     - 9, two fingers of each device but the output nfet
     - 11 sites, set by the one nfet strip of 9 gates
     - 7 sites: the upper strip holds 5 gates and the lower 4, all in shared columns
     - 7 sites

obk_dor4_4 cannot reach 6 sites at either edge. Its five gates need 2.86 um in one strip against the 2.76 um of 6 sites, and its inputs each drive one device, so a second strip would need contacts between the strips and an edge near 3.03 um.

The raised edge saves four sites on obk_dao21_4 and two on obk_dmaj3_4, and costs obk_dor4_4 nothing, so the template's n-well and implant edges move to 2.75 um for every cell. The tap cell's taps lie at 0.45 to 1.20 um and 4.30 to 5.05 um, well clear of either edge.
