Drawing a cell
==============

``obkeep build CELL`` draws a cell from two files in ``cells/CELL/``: the schematic ``CELL.cdl``, which is written as a schematic and never derived from layout, and the placement list ``cell.toml``. The generator is ordinary gdstk Python (``obkeep/layout/gdsgen.py``). It adds the template's rails, n-well and implants, draws the devices and wires that the placement list names, and writes ``build/gds/CELL.gds``. Magic then reads that GDS and writes ``build/mag/CELL.mag`` and ``build/lef/CELL.lef``.

Before it draws anything, the generator matches every gate of the placement with one transistor of the schematic: the same gate net, the same nets on both sides (a side marked ``-`` is an uncontacted series node), the same model and the same width. A schematic device that the placement does not use is an error too, so the schematic and the layout can only change together.

Placement list
--------------

Columns are counted in half sites, so ``h`` stands for x = 0.23 h um. Contacts sit on even columns and gates on odd ones, or the other way round inside one strip. Heights are given in um from the cell's bottom edge.

.. list-table::
   :header-rows: 1

   * - Table
     - Keys
     - What is drawn
   * - ``[[strip]]``
     - ``type`` (n or p), ``model``, ``y`` (bottom and top of the diffusion), ``h`` (first contact), ``seq``, ``short``
     - One diffusion strip. ``seq`` alternates contact nets and gate nets and starts and ends with a contact. Each contact gets a column of licons with li1 over them. A rail net's li1 runs into its rail. ``short`` limits the licon count of a net and pushes its licons toward the rail, which keeps the li1 out of the channel. A strip whose model ends in ``_hvt`` gets hvtp around it.
   * - ``[[poly]]``
     - ``h`` (one column, or the first and last), ``y``
     - A gate extension or a strap between gate columns.
   * - ``[[pcon]]``
     - ``h``, ``y``, ``net``, ``li`` (``v`` or ``h``)
     - A poly contact with its poly pad, li1 pad and npc. Nearby npc boxes are merged.
   * - ``[[mcon]]``
     - ``h``, ``y``
     - One li1 to met1 contact.
   * - ``[[li1]]``, ``[[met1]]``
     - ``net``, ``path``, ``width``, ``ext``
     - A Manhattan wire through the listed points. met1 wires are 0.23 um wide and run 0.06 um past an mcon at their ends by default.
   * - ``[[pin]]``
     - ``net``, ``column``, ``track``
     - A li1 landing centred on a crossing of a vertical and a horizontal track, with its pin shape and label.
   * - ``[[label]]``
     - ``net``, ``h``, ``y``
     - A li1 label that names an inner net, such as ``dyn``.

Rules beyond the kit's DRC
--------------------------

The generator keeps the contacts of ``dyn`` at twice the li1 spacing from the rails, and the placement lists of the domino cells keep ``dyn`` on met1 at twice the met1 spacing from every other net. Diffusion contacts are stacked as many as fit, which is two or more on every contact of the first cells. Where the kit's pitch leaves no room for the double spacing on li1 (next to the contacts of neighbouring columns, 0.29 um apart), the ordinary spacing stands.
