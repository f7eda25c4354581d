Drawing a cell
==============

``obkeep build CELL`` draws a cell from the files in ``cells/CELL/``: the schematic ``CELL.cdl``, which is written as a schematic and never derived from layout, the placement list ``cell.toml`` and, for cells that lclayout has placed, ``lclayout_placement.json``. Two layout paths read the same schematic and the same row template. LibreCell's lclayout is tried first, and the project's gdstk generator (``obkeep/layout/gdsgen.py``) draws the cell when lclayout cannot. Either way the cell is written to ``build/gds/CELL.gds``, and Magic then reads that GDS and writes ``build/mag/CELL.mag`` and ``build/lef/CELL.lef``. Tap and fill cells have no transistors, so their own generators draw them and lclayout is not run.

The command prints the path that served each cell and the reason, and writes both into the cell's build report, ``build/relaxed/CELL.txt``, together with the relaxed-rule report described below.

The lclayout path
-----------------

lclayout reads a copy of the schematic in ``build/lclayout/CELL/``. The copy names every nfet ``nmos`` and every pfet ``pmos``, because lclayout takes a device as an NMOS only when its model name starts with "n". It also ties the bulks to the rails, drops VPB and VNB from the ports and writes lengths in microns. ``obkeep.layout.lclayout.restore_models`` reads such a copy back into the kit's models, bulks and ports.

lclayout runs with ``PYTHONHASHSEED=0``, the technology file ``tech/lclayout_tech.py`` and a copy of the cell's committed ``lclayout_placement.json``. Note that lclayout's own placement changes from run to run even with the hash seed fixed. Six runs of lclayout 0.0.18 on obk_dmaj3_4, each with ``PYTHONHASHSEED=0`` and no placement file, gave four orders of the equivalent devices (MKEEP1 and MKEEP2, MPOUT1 and MPOUT2). The committed placement file is therefore what makes a rebuild equal to the committed views. When a cell has none, lclayout places it, the build says so, and you should commit the file that it wrote in ``build/lclayout/CELL/``. Routing uses lclayout's Steiner router with at most 40 iterations and four placement candidates, because its Dijkstra router gave different wires from run to run on one input.

The technology file takes every row number from ``tech/row_template.toml`` and every rule from ``obkeep/layout/rules.py``. lclayout's metal1 is li1, its via1 is mcon and its metal2 is met1, and its gate pitch and routing grid are the site and its tracks. Poly is routed only along the gate columns.

lclayout does not know the row, so its cell is post-processed:

- The cell is moved half a site to the right and widened by one site, so that its outer diffusion keeps clear of a neighbour's and its gates fall on the vertical tracks.
- The template's rails with their mcon rows, n-well, implants, boundary and supply labels are drawn.
- Each diffusion contact gets a second licon where one fits.
- li1, poly and met1 are lengthened over every cut that lacks the kit's end enclosure, notches between wires of one net are filled, and li1 and met1 shapes are grown to the kit's least area.
- Each pin gets a li1 landing on the nearest track crossing that li1 can reach without a spacing fault.
- Every high-Vt device gets hvtp around its diffusion, and every poly contact gets npc.
- ``dyn`` is labelled on li1.

The gdstk generator draws the cell instead when any of these hold:

- lclayout stops with an error, or finds no placement or routing within its counts.
- The post-processing cannot do one of its steps without a spacing fault.
- The finished cell fails the row template check.
- ``signoff extract`` cannot match it to its schematic.
- It is wider than the generator's cell.

A cell that lclayout cannot draw and that has no placement list in ``cell.toml`` fails to build.

The gdstk generator
-------------------

The generator adds the template's rails, n-well and implants, and draws the devices and wires that the placement list names. Before it draws anything, it matches every gate of the placement with one transistor of the schematic: the same gate net, the same nets on both sides (a side marked ``-`` is an uncontacted series node), the same model and the same width. A schematic device that the placement does not use is an error too, so the schematic and the layout can only change together. The placement list is checked on every build, also when lclayout serves.

Placement list
--------------

Columns are counted in half sites, so ``h`` stands for x = 0.23 h um. Contacts sit on even columns and gates on odd ones, or the other way round inside one strip. Heights are given in um from the cell's bottom edge.

``h`` need not be a whole number. A strip, contact or wire placed at a fractional ``h`` is drawn off the half-site grid, with x rounded to 5 nm. The 7-site domino cells use this where a pfet strip, the keeper and its hvtp keep-out fit the width only between grid columns. Pins stay on track crossings whatever ``h`` the wires use.

The generator does not check the spacing from a poly contact to p diffusion (0.235 um, licon.9 with psdm.5a) or of npc to the cell edge. signoff's drc and abutment checks catch both.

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

Stacked strips
--------------

A cell can hold any number of strips of one type, one above the other. Where two strips of the same type have a gate of the same net in the same column, the generator runs that gate's poly across the gap between them, so one poly contact serves both devices. A gate of one strip only ends with its end cap, as usual. The keeper's high-Vt strip can be stacked above or below the precharge and output pfets in the same way.

The generator refuses a placement before drawing it when:

- two strips lie closer than the diffusion spacing (0.27 um) or overlap,
- two strips have gates of different nets whose end caps, in one column or in neighbouring ones, leave less than the poly spacing (0.21 um) between them,
- a high-Vt strip lies closer than ``[hvtp] keeper_gate_clearance`` of the template to a gate of any other strip,
- a shared gate column would come closer than the poly spacing to the poly pad of a contact of another net, wherever its column lies.

Rules beyond the kit's DRC
--------------------------

Two rules are kept wherever the layout allows:

- ``dyn`` keeps twice the kit's spacing to every other net on li1 (0.34 um) and met1 (0.28 um).
- Every licon and mcon is doubled where a second one fits.

The generator keeps the contacts of ``dyn`` at twice the li1 spacing from the rails, and the placement lists of the domino cells keep ``dyn`` on met1 at twice the met1 spacing from every other net. Where a rule cannot be kept, it is relaxed at that one place. The relaxed-rule report lists every such place, with the cell, rule, layer, location, net and reason. It is measured on the finished GDS with KLayout, with the nets traced from the labels, so it reports what was drawn and not what a generator meant to draw.

- A spacing finding is a pair of a ``dyn`` shape and a shape of another net that lie closer than the double spacing, reported once at their least distance. A gap exactly at the limit is kept.
- A contact finding is a place where a single cut joins two conductors. Cuts within twice the cut spacing of each other count as one place. The reason says whether a second cut would fit inside the drawn overlap of the two conductors, with the kit's enclosures and the cut spacing, or gives the size of the overlap.

``obkeep refresh`` copies the reports to ``doc/relaxed/CELL.txt``, where they are committed, and sign-off's rebuilt check compares the committed reports with a fresh build. A GDS with no labels, or a domino cell whose ``dyn`` has no label on a conductor, makes the measurement fail.

Tap pitch of a placed block
---------------------------

The row cells have no taps of their own. A placed block relies on separate tap cells, and you hold it to the template's tap rules on its GDS::

   obkeep check-template --block build/block/6_final.gds

The check reads the file's top cell and takes every instance whose cell has a boundary (235/4) as a row cell, at the place where its boundary lands. Instances without a boundary, such as vias, are ignored. Cells whose boundaries share a bottom edge form one row, so a row flipped about X is found in the same way as an upright one. A row runs from the left edge of its leftmost cell to the right edge of its rightmost cell, and every point of that span counts, including any gap between cells. A tap is an instance of the template's tap cell (``[taps] cell``), and it serves only the row it is placed in, because its n+ and p+ taps reach both wells of that row. The distance from a point to a tap is taken to the nearer edge of the tap's boundary.

The pitch P is ``[taps] pitch_sites`` times the site width, and the limit L is ``[taps] limit``. A value exactly at P or L passes.

.. list-table::
   :header-rows: 1

   * - Rule
     - The block fails when
   * - ``rows``
     - the top cell places no cell with a boundary, a placed boundary is not the site height, or two rows overlap
   * - ``taps``
     - the block holds no tap, or one of its rows holds none
   * - ``tap pitch``
     - the left edges of two neighbouring taps of a row lie more than P apart
   * - ``tap distance``
     - an end of a row lies more than L from the outer tap on its side, or two neighbouring taps leave a gap wider than 2L, whose midpoint is then more than L from both

Every failure names the row by its bottom edge and gives the location, the cell found there and the measured distance. A file that is missing, cannot be read as GDS or holds more than one top cell fails (name the top cell with ``--cell``).

With the template's numbers the pitch is the tighter rule between two taps, so there the distance rule only adds to a pitch failure, and it holds the ends of each row on its own. Note that the pitch has no tolerance. A legaliser that moves a tap away from its neighbour fails the block even where every point is still within L of a tap, so you should insert the taps as fixed cells at the pitch before global placement.
