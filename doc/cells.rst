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

The output inverter is skewed 4:1 in width, so the rising edge of Z, which is the evaluate edge, is the fast one. The keeper is the smallest legal even finger count. The keeper benches below hold it to its rows at every corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Track crossing (x, y in um)
   * - A
     - input
     - 2.53, 2.89
   * - B
     - input
     - 2.07, 2.55
   * - C
     - input
     - 2.99, 2.89
   * - CLK
     - input, clock
     - 1.15, 2.89
   * - Z
     - output
     - 1.15, 3.57

The cell is 7 sites wide (3.22 by 5.44 um, 17.52 um2, as signoff's lvs check reported it). The nfets sit in two strips, with the A and B devices of the x2 branch in a lower strip under the A and B gates of the upper one, which holds the other five nfets. The precharge and output pfets keep one strip of 2.0 um at the left edge, and the keeper's two fingers are split into two one-finger strips, 0.36 um apart on one Z gate column at the right edge. The strips are drawn off the half-site grid, and several poly spacings sit exactly at their limits, so a change to a pad or to the pfet strip's place needs a fresh drc run. The kit's sky130_fd_sc_hd__maj3_4 is 13.76 um2 on a row half as tall. The relaxed-rule report lists 13 places where ``dyn`` keeps less than twice the spacing or a contact is single.

Keeper benches
~~~~~~~~~~~~~~

The keeper must hold ``dyn`` through a glitch on the inputs, and still let the pull-down network discharge ``dyn`` quickly. Two benches measure both sides, and signoff holds their figures to the rows obk_dmaj3_4_hold, obk_dmaj3_4_glitch and obk_dmaj3_4_evaluate of the locked limits. Both simulate the netlist that ``signoff extract`` writes and take the corner's parameters from the limits, so while you change the cell you can run one bench at one corner::

    signoff sim signoff/obkeep.toml hold_obk_dmaj3_4 --corner ss_hot
    signoff sim signoff/obkeep.toml evaluate_obk_dmaj3_4 --corner ss_hot

``hold_obk_dmaj3_4`` first sweeps the output inverter of a second copy of the cell with ``dyn`` forced, and takes the switching point where Z equals ``dyn``. Every later run starts with an evaluate phase in which B alone is high, so that foot, x1 and x2 are discharged, and measures the next evaluate phase, which lasts evaluate_ns. Z carries load_ff.

* ``dyn_margin_mv`` is the lowest ``dyn`` of that phase with every input low and no glitch, less the switching point.
* ``glitch_margin_mv`` is taken in each state in which the function is false: every input low, or A, B or C alone high from precharge on. A glitch with a flat top of glitch_ns and edges of glitch_edge_ps is applied to every low input at once, 1 ns after CLK has risen, and counts as survived under the rule given in "Glitch immunity" below, over the whole phase. For each state the bench tries no glitch and a glitch of the whole supply, then bisects between them in 10 steps (1.8 mV at 1.8 V). The lowest height that a state survives, less glitch_v, is the figure.

Near the highest glitch, ``dyn`` can hang close to the switching point for several hundred ns before Z flips, which is why the whole phase is watched. There the result moves by a few mV with the time step. The bench also prints ``peak_rule_steps``, the number of bisection steps that the glitch_v condition decided alone. It was 0 in every run of this section, because a glitch that lifts Z near glitch_v also takes ``dyn`` below the switching point. The highest peak of Z after a survived glitch was 0.23 V (sf_hot).

``evaluate_obk_dmaj3_4`` compares the cell with sky130_fd_sc_hd__maj3_4. The deck names the kit cell, and signoff extracts it from the kit's layout in the same way as the cell. Every edge is a ramp of slew_ps from rail to rail, every output carries load_ff, and every delay runs from 50 % to 50 % of the supply.

* CLK to Z is measured with each pair of inputs high from precharge on, which enables exactly one series path of the pull-down network, and the slowest pair counts. For the drawn cell it was A with C at every corner. On that path x1 also hangs on ``dyn`` through the other A device and is discharged with it.
* Each input rises 1 ns after CLK with one of the other two inputs high, which gives six arcs. The same input of the kit cell rises with the same side input.
* ``delay_ratio`` is the largest ratio of an arc of the cell over the same arc of the kit cell, or of CLK to Z over the kit cell's slowest arc, if that is larger. Where Z never crosses within the evaluate window, the whole window stands as the delay, so the ratio exists and fails its row.

The drawn cell gives these figures. They were made by ``signoff run signoff/obkeep.toml`` (inside ``make test``) on 2026-12-20, on commit 0efabdf.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switching point (V)
     - dyn_margin_mv
     - glitch_margin_mv
     - Worst glitch state
     - CLK to Z (ps)
     - Slowest kit arc (ps)
     - delay_ratio
     - Worst arc
   * - tt
     - 0.912
     - 887
     - 202
     - C high
     - 174.2
     - 185.9 (C rising, A high)
     - 0.937
     - CLK to Z
   * - ss_hot
     - 0.854
     - 745
     - 179
     - C high
     - 282.6
     - 300.3 (C rising, A high)
     - 0.941
     - CLK to Z
   * - sf_hot
     - 0.902
     - 897
     - 186
     - C high
     - 172.4
     - 189.6 (C rising, A high)
     - 0.909
     - CLK to Z

Keeper sizing
~~~~~~~~~~~~~

The table below gives both keeper figures for other finger counts. Each variant was made in a copy of the project by changing the keeper devices of the schematic, the keeper strip's ``seq``, the poly strap over its gates, the contacts that join its ``dyn`` diffusion to met1 and, for more fingers, ``sites``. The copy was built with ``obkeep build obk_dmaj3_4`` and ``obkeep refresh``, passed signoff's drc and lvs checks, and was run with ``signoff run signoff/obkeep.toml --only spec`` on 2026-12-19, on commit fb3bc14 with the keeper benches added and the variant's edit. The row of two fingers is the drawn cell's run above; since commit fb3bc14 the li1 wire of C has moved, and the cell has been redrawn at 7 sites, on two nfet strips, with the same devices.

.. list-table::
   :header-rows: 1

   * - Keeper fingers
     - Sites
     - glitch_margin_mv at tt, ss_hot, sf_hot
     - delay_ratio at tt, ss_hot, sf_hot
   * - 1
     - 10
     - 88, 76, 77
     - 0.80, 0.80, 0.80
   * - 2 (drawn)
     - 10
     - 204, 179, 186
     - 0.95, 0.95, 0.92
   * - 4
     - 11
     - 409, 362, 378
     - 1.75, 2.04, 1.40
   * - 8
     - 15
     - 1000, 820, 866
     - 5747, 3564, 5626 (Z never rises)

Two fingers keep at least 179 mV of glitch margin and 5 % of delay margin at every corner. One finger also meets every row, with less than half the glitch margin. Four fingers make the cell slower than the kit cell at every corner, by up to a factor of 2.04 on B rising with C high at ss_hot. With eight fingers the pull-down network can no longer discharge ``dyn`` against the keeper, so Z never rises, and at tt and ss_hot the cell survives even a glitch of the whole supply.

obk_dor4_4
----------

obk_dor4_4 is the footless domino OR4, Z = CLK & (A | B | C | D). Its pull-down network is four parallel nfets from ``dyn`` to VGND, with no footer, so an input that is high while CLK is low fights the precharge device. Its inputs must therefore be low whenever CLK is low, which holds when they come from other domino outputs. The sign-off configuration states this rule as ``legal = "CLK | !(A | B | C | D)"`` beside ``precharge = "!CLK"``.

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
   * - pull-down A, B, C, D
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15 each
     - dyn, input, VGND
   * - output pfet, two fingers
     - sky130_fd_pr__pfet_01v8
     - 2 x 2.0/0.15
     - Z, dyn, VPWR
   * - output nfet
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15
     - Z, dyn, VGND

The output inverter is skewed 4:1 as in obk_dmaj3_4. The keeper is two fingers on diffusion of their own, and its sizing is given below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Track crossing (x, y in um)
   * - A
     - input
     - 1.15, 1.87
   * - B
     - input
     - 1.61, 1.87
   * - C
     - input
     - 2.07, 1.87
   * - D
     - input
     - 2.53, 1.87
   * - CLK
     - input, clock
     - 1.61, 2.89
   * - Z
     - output
     - 0.69, 2.55

The cell is 7 sites wide (3.22 by 5.44 um, 17.52 um2, as signoff's lvs check reported it). The nfet strip of five gates sets the width. The precharge and output pfets keep one strip of 2.0 um, and the keeper is split into two one-finger strips, stacked 0.36 um apart beside that strip on one Z gate column. The p side is drawn off the half-site grid, because only there do the pfet strip, the keeper and its hvtp keep-out fit the 3.22 um. The kit's sky130_fd_sc_hd__or4_4 is 11.26 um2 on a row half as tall. ``dyn`` could not keep the double spacing in 6 places on li1, and 12 contacts are single, as the relaxed-rule report lists.

Timing
~~~~~~

The Liberty of obk_dor4_4 has a rising arc from each input to Z, taken while CLK is high with the other inputs low, a falling arc from CLK to Z, and a falling arc from each input to Z with CLK already low. There is no CLK-rising arc. An input may rise before CLK only within its ``hold_rising``, and Z then follows the input's own arc within 5 % of its delay or 2 ps, because the precharge device only delays the discharge that the input starts. The Verilog model gives ``(CLK => Z)`` a rise delay of 0, because its delays come from the Liberty, which has no CLK-rising arc. A simulator takes the delay of the last input to change, so an input that rises within its hold before CLK makes Z rise with CLK in simulation, up to one input delay earlier than in the cell. That is a listed miss (``plan:view:obk_dor4_4:verilog_clock_rise``). STA reads the Liberty and is not affected. The CLK-falling arc is taken with the one high input falling 0.35 ns after CLK, on the same ramp, and each library header says so (see "Input rules of domino cells"). ``obkeep char`` selects this treatment from ``style = "footless domino"`` in ``cell.toml``. The energy of each input is taken with CLK and another input high, so that Z stays high, and the leakage while CLK is low only with every input low.

Signoff's arcs check cannot reach the CLK-falling arc. Its input sequences never let CLK fall from a state with an input high, so the check notes that arc and the input energies as not simulated. The test ``test_precharge_fall_delay_against_a_direct_run`` in ``tests/test_char.py`` simulates that arc at one grid point and holds the tt table to it within 2 % or 2 ps.

In a block, the inputs fall only after their own drivers precharge, later than CLK. Arcs taken that way are planned, as given under "Planned cells" below.

Keeper benches
~~~~~~~~~~~~~~

``hold_obk_dor4_4`` and ``evaluate_obk_dor4_4`` work as the benches of obk_dmaj3_4, with these differences:

* The only legal false state is every input low, so the glitch is applied to all four inputs at once. The inputs stay low through precharge, and there is no internal node to discharge first.
* Each input rises 1 ns after CLK with the other three low, and the same input of sky130_fd_sc_hd__or4_4 rises with the same side inputs. ``delay_ratio`` is the largest ratio of the four. The cell has no CLK-to-Z evaluate arc.

These figures were made by ``signoff run signoff/obkeep.toml`` (inside ``make test``) on 2026-12-20, on commit 0efabdf.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switching point (V)
     - dyn_margin_mv
     - glitch_margin_mv
     - Highest survived glitch (V)
     - Slowest input to Z (ps)
     - Kit arc of the worst ratio (ps)
     - delay_ratio
     - Worst arc
   * - tt
     - 0.912
     - 887
     - 40
     - 0.840
     - 81.4 (A)
     - 108.6 (D)
     - 0.749
     - D to Z
   * - ss_hot
     - 0.854
     - 746
     - 25
     - 0.805
     - 114.8 (A)
     - 162.3 (D)
     - 0.707
     - D to Z
   * - sf_hot
     - 0.902
     - 898
     - 29
     - 0.729
     - 80.6 (A)
     - 109.1 (D)
     - 0.738
     - D to Z

The four input arcs of the cell lie within 0.2 ps of each other, while the kit cell's D input is its fastest, so D gives the worst ratio. The glitch_v condition decided no bisection step (``peak_rule_steps`` was 0 at every corner).

Keeper sizing
~~~~~~~~~~~~~

The variants were made as for obk_dmaj3_4, in copies of the project at commit 52a886c. Each passed signoff's drc and lvs checks, and its figures were made by ``signoff sim signoff/obkeep.toml hold_obk_dor4_4 --corner CORNER`` and the same command for ``evaluate_obk_dor4_4``, at each corner on 2026-12-20. Those copies still carried the first drawing of ``dyn``'s met1, before it moved clear of the pins. The row of two fingers is the drawn cell's run above, on the cell as now drawn.

.. list-table::
   :header-rows: 1

   * - Keeper fingers
     - Sites
     - glitch_margin_mv at tt, ss_hot, sf_hot
     - delay_ratio at tt, ss_hot, sf_hot
   * - 1
     - 9
     - -18, -27, -27
     - 0.69, 0.65, 0.69
   * - 2 (drawn)
     - 9
     - 40, 25, 29
     - 0.76, 0.71, 0.74
   * - 4
     - 11
     - 118, 95, 107
     - 0.92, 0.87, 0.88
   * - 8
     - 15
     - 232, 195, 218
     - 1.62, 1.47, 1.33

Two fingers is the smallest even count that meets glitch_v at every corner, although its margin at ss_hot is only 25 mV. Unlike obk_dmaj3_4, the OR4 has no series branches, and a glitch on all four inputs opens four parallel paths, so one finger fails the glitch row at every corner. Eight fingers make the cell slower than the kit cell at every corner, by up to a factor of 1.62 at tt, although Z still rises.

obk_dao21_4
-----------

obk_dao21_4 is the footed domino AND-OR, Z = CLK & (A1&A2 | B1). Its pull-down network is A1 in series with A2, in parallel with B1, above a footer on CLK. Every device of the pull-down network and the footer is drawn as two fingers of 1.0/0.15 um, because with single fingers the cell was slower than sky130_fd_sc_hd__a21o_4 (see the evaluate bench below). The two A1-A2 stacks have their own middle nodes, x1 and x2.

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
   * - pull-down A1&A2, two stacks
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15 each
     - dyn, A1, x1 and x1, A2, foot; dyn, A1, x2 and x2, A2, foot
   * - pull-down B1, two fingers
     - sky130_fd_pr__nfet_01v8
     - 2 x 1.0/0.15
     - dyn, B1, foot
   * - footer, two fingers
     - sky130_fd_pr__nfet_01v8
     - 2 x 1.0/0.15
     - foot, CLK, VGND
   * - output pfet, two fingers
     - sky130_fd_pr__pfet_01v8
     - 2 x 2.0/0.15
     - Z, dyn, VPWR
   * - output nfet
     - sky130_fd_pr__nfet_01v8
     - 1.0/0.15
     - Z, dyn, VGND

The output inverter and the keeper are those of obk_dmaj3_4. The nfets sit in two strips, and each strip holds one finger of B1, A1, A2 and the footer in the same columns, so one poly contact above the upper strip serves both fingers of an input. The output nfet ends the upper strip.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Track crossing (x, y in um)
   * - A1
     - input
     - 0.69, 2.89
   * - A2
     - input
     - 1.15, 2.55
   * - B1
     - input
     - 0.23, 2.89
   * - CLK
     - input, clock
     - 2.07, 2.89
   * - Z
     - output
     - 2.07, 3.57

The cell is 7 sites wide (3.22 by 5.44 um, 17.52 um2, as signoff reported it). The precharge and output pfets keep one strip of 2.0 um at the right edge, and the keeper's two fingers are split into two strips stacked on one Z gate column at its left. The p side is drawn off the half-site grid, and several poly spacings and the npc of the input pads sit exactly at their limits, so a change to a pad or to the pfet strip's place needs a fresh drc run. The stretch row obk_dao21_4_area, which signoff measures on the bounding box with the n-well overhang, is met at 21.82 um2 against 22.52. The kit's sky130_fd_sc_hd__a21o_4 is 15.01 um2 on a row half as tall. The relaxed-rule report lists 15 places where ``dyn`` keeps less than twice the spacing or a contact is single.

Keeper benches
~~~~~~~~~~~~~~

``hold_obk_dao21_4`` and ``evaluate_obk_dao21_4`` are the benches of obk_dmaj3_4 with the AO21's states and arcs, and signoff holds them to the rows obk_dao21_4_hold, obk_dao21_4_glitch and obk_dao21_4_evaluate. You can run them one corner at a time::

    signoff sim signoff/obkeep.toml hold_obk_dao21_4 --corner ss_hot
    signoff sim signoff/obkeep.toml evaluate_obk_dao21_4 --corner ss_hot

In the hold bench, the first evaluate phase has A2 alone high, so that foot, x1 and x2 are discharged before the measured phase. The legal states in which the function is false are every input low, A1 alone high and A2 alone high. The glitch is applied to every low input of the state, and B1 is never held high.

The evaluate bench compares the cell with sky130_fd_sc_hd__a21o_4 (pins A1, A2, B1 and X) under the rules of obk_dmaj3_4:

* CLK to Z is measured once with A1 and A2 high and once with B1 high, from precharge on. The A1-A2 path is the slower one at every corner.
* A1 rises with A2 high, A2 rises with A1 high, and B1 rises with both low, with A1 high and with A2 high, which gives five arcs. The same input of the kit cell rises with the same side inputs.

The drawn cell gives these figures. They were made by ``signoff run signoff/obkeep.toml`` (inside ``make test``) on 2026-12-20, on commit 0efabdf.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switching point (V)
     - dyn_margin_mv
     - glitch_margin_mv
     - Worst glitch state
     - CLK to Z (ps)
     - Slowest kit arc (ps)
     - delay_ratio
     - Worst arc
   * - tt
     - 0.912
     - 887
     - 89
     - A1 high
     - 105.3
     - 119.0 (A2 rising, A1 high)
     - 0.950
     - B1 rising, A1 high (79.2 ps against 83.3 ps)
   * - ss_hot
     - 0.854
     - 745
     - 72
     - A2 high
     - 165.2
     - 188.5 (A2 rising, A1 high)
     - 0.946
     - B1 rising, A1 high (116.3 ps against 122.9 ps)
   * - sf_hot
     - 0.902
     - 897
     - 75
     - A1 high
     - 105.7
     - 120.6 (A2 rising, A1 high)
     - 0.952
     - B1 rising, A1 high (80.2 ps against 84.2 ps)

The worst arc is B1 rising with A1 high, because ``dyn`` then also discharges x1 and x2 through the A1 devices. The highest peak of Z after a survived glitch was 0.11 V (sf_hot), and ``peak_rule_steps`` was 0 at every corner. With single fingers of 1.0 um in the pull-down network and the footer, on 9 sites, the evaluate bench gave delay_ratio 1.38, 1.44 and 1.36 at tt, ss_hot and sf_hot (``signoff sim signoff/obkeep.toml evaluate_obk_dao21_4`` at each corner, on commit 3ec7098), with B1 rising as the worst arc.

Keeper sizing
~~~~~~~~~~~~~

Two fingers are the smallest even count, and they meet glitch_v at every corner. The table gives both keeper figures for other finger counts. Each variant was made in a copy of the project by changing the keeper devices of the schematic, the keeper strip's ``seq``, the poly strap over its gates and the contacts that join its ``dyn`` diffusion to met1. The copy was built with ``obkeep build --all`` and ``signoff extract``, passed signoff's drc and lvs checks, and was run with ``signoff sim`` on both benches at each corner on 2026-12-20, on commit d43e479 with the variant's edit. Those copies still carried the first drawing of ``dyn``'s met1, before it moved clear of the pins. The row of two fingers is the drawn cell's run above, on the cell as now drawn.

.. list-table::
   :header-rows: 1

   * - Keeper fingers
     - Sites
     - glitch_margin_mv at tt, ss_hot, sf_hot
     - delay_ratio at tt, ss_hot, sf_hot
   * - 1
     - 12
     - 9, -0.3, -0.4
     - 0.91, 0.90, 0.91
   * - 2 (drawn)
     - 12
     - 89, 73, 77
     - 0.97, 0.97, 0.97
   * - 4
     - 12
     - 213, 184, 195
     - 1.13, 1.14, 1.12

Only two fingers meet both rows at every corner. One finger misses obk_dao21_4_glitch at ss_hot and sf_hot by less than one bisection step, and four fingers make the cell 12 to 14 % slower than the kit cell. The delay margin of two fingers is under 3 %, less than that of obk_dmaj3_4, because sky130_fd_sc_hd__a21o_4 is a much faster cell than sky130_fd_sc_hd__maj3_4.

Input rules of domino cells
---------------------------

A domino cell evaluates once per cycle, so its inputs must obey these rules, and the block that uses the cell must check them:

* An input may rise while CLK is high. An input must never fall while CLK is high: once ``dyn`` has discharged it cannot recover, and Z stays at a false 1 until CLK falls.
* A falling input must have settled before CLK rises.
* A rising input must arrive early enough before CLK falls for Z to rise and be captured.
* CLK must stay low long enough to precharge ``dyn``.

The footed cells obk_dmaj3_4 and obk_dao21_4 carry the rules that have an electrical boundary in their Liberty and Verilog. ``obkeep char`` finds each by bisection in 12 steps on the extracted netlist, at every corner, over data and CLK slews of 0.01, 0.15 and 1 ns, with 10 fF on Z, and each entry is the worst side state's:

.. list-table::
   :header-rows: 1

   * - Rule
     - Liberty group
     - Boundary
   * - a falling input settles before CLK rises
     - ``setup_rising``, ``fall_constraint`` on the input
     - the latest fall that keeps Z below 10 % of the supply for the phase; a negative value lets the input fall that long after CLK rises
   * - a rising input arrives before CLK falls
     - ``setup_falling``, ``rise_constraint`` on the input
     - the latest rise for which Z still reaches 90 % of the supply
   * - CLK stays low long enough
     - ``min_pulse_width``, ``fall_constraint`` on CLK
     - the low pulse that precharges a discharged ``dyn`` to 90 % of the supply by the time CLK starts to rise, with the inputs that discharged it still high; at a CLK slew of 1 ns the entry is the narrowest pulse that still reaches the rail

The Verilog models carry the same rules as ``$setuphold`` and ``$width`` checks, each the Liberty entry at data and CLK slews of 0.15 ns.

An input that falls while CLK is high after Z has risen has no such boundary, because ``dyn`` then floats low and Z stays high until CLK falls. That is an interface rule, and no timing check holds it. The block that uses the cells must keep it, which it does when every domino input is driven by a domino output or a constant. The benches ``interface_obk_dmaj3_4`` and ``interface_obk_dao21_4`` show Z unchanged with the fall 200 ps on either side of CLK falling. Z's fall after CLK falls comes 13 to 19 ps sooner when the input has fallen before CLK, because the precharge no longer charges the internal nodes. That shift is a listed miss of the rows ``CELL_interface_fall``, and the Liberty's CLK-falling arc takes the slower case with the inputs high.

These values are in the committed Liberty, from ``obkeep char --corners tt,ss,sf`` at commit e04c266. At ss_hot, with both slews at 0.15 ns (the CLK low pulse also at a CLK slew of 0.01 ns):

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - ``setup_rising`` (ps)
     - ``setup_falling`` (ps)
   * - obk_dmaj3_4
     - A
     - -275.4
     - 315.4
   * - obk_dmaj3_4
     - B
     - -285.3
     - 313.5
   * - obk_dmaj3_4
     - C
     - -308.4
     - 299.8
   * - obk_dao21_4
     - A1
     - -210.6
     - 188.5
   * - obk_dao21_4
     - A2
     - -190.8
     - 199.2
   * - obk_dao21_4
     - B1
     - -175.4
     - 181.6

The CLK low pulse at ss_hot is 327.5 ps for obk_dmaj3_4 and 347.1 ps for obk_dao21_4 at a CLK slew of 0.15 ns, and 152.5 and 174.4 ps at 0.01 ns.

signoff's arcs check does not simulate domino setups or the CLK low pulse; it notes them as not simulated. The benches ``rules_obk_dmaj3_4`` and ``rules_obk_dao21_4`` (``obkeep rules CELL``) stand in at every corner. Each reads the committed Liberty, runs every rule in every side state at its value, where the cell must work, and 30 % short of it (a setup moved by 30 % of its size toward its CLK edge, a pulse 30 % narrower), where at least one side state must be disturbed, and prints the misses for the rows ``CELL_rules``.

The footless obk_dor4_4 has its own set, because its inputs come from domino outputs, which fall one precharge delay after CLK falls, and must not be high while CLK is low:

.. list-table::
   :header-rows: 1

   * - Rule or arc
     - Liberty
     - How it is taken
   * - a rising input must not rise long before CLK rises
     - ``hold_rising``, ``rise_constraint`` on the input
     - bisected with 1 fF on Z, the smallest load of the delay tables: the earliest rise that keeps Z below 10 % of the supply until CLK is half way up and keeps Z's arrival within 5 % of its delay after the later of CLK and the input, or 2 ps, of the input's own arc (the input rising 1 ns after CLK); a negative value lets the input rise that long before CLK rises
   * - a falling input may fall after CLK falls
     - ``setup_falling``, ``fall_constraint`` on the input
     - stated, not searched: minus the cell's latest fall, 0.35 ns (``[rules] latest_fall_ns`` in its ``cell.toml``), which covers the precharge delays of the footed cells up to 40 fF at ss_hot. obk_dor4_4 falls later (528 ps at 40 fF and a 50 ps slew at ss_hot, in its Liberty), so it must not drive another obk_dor4_4.
   * - CLK stays low long enough
     - ``min_pulse_width``, ``fall_constraint`` on CLK
     - bisected as for the footed cells, with the high input falling 0.35 ns after CLK falls
   * - CLK falling to Z
     - ``cell_fall`` from CLK
     - the high input falls 0.35 ns after CLK, so the delay holds that wait
   * - an input falling to Z with CLK low
     - ``cell_fall`` and ``fall_power`` from each input
     - CLK falls first and the input 0.35 ns later; the energy window opens as CLK falls, so it holds the contention between the precharge device and the still-conducting input

At ss_hot, with both slews at 0.15 ns, an input may rise 60.4 ps before CLK rises (with 1 fF on Z), and the CLK low pulse is 497.3 ps (433.0 ps at a CLK slew of 0.01 ns). With 15 fF on Z, CLK falling to Z takes 410.2 ps and an input falling to Z with CLK low 59.5 ps. These are the committed Liberty from ``obkeep char --corners tt,ss,sf`` at commit e04c266. ``tests/test_footless_hold.py`` runs the hold search of A again at a 1 ps step at every corner, and runs A rising at 90 % of its hold before CLK with 15 fF on Z against OpenSTA's arrival from the committed Liberty. The Verilog model carries ``$hold``, ``$setup`` and ``$width`` from the same entries, and the bench ``rules_obk_dor4_4`` checks each rule as the other rules are checked, the falling input through the low pulse with the input falling at its latest fall and 30 % later. signoff does not simulate the CLK-falling arc or the falling input arcs (``plan:tool:footless_precharge``); ``tests/test_char.py`` holds one grid point of each to a direct ngspice run.

Planned cells
-------------

The remaining domino cells of the first release are listed in ``signoff/pending`` until they are drawn. These descriptions already carry these rules, so that each cell is drawn and characterised with them from the start.

obk_dor4_4 in a block
   A block that uses obk_dor4_4 must check that every driver of its inputs falls within the cell's latest fall after CLK falls, and that the CLK low phase covers the cell's low pulse. Neither check exists yet.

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
