Sizing of the domino cells
==========================

Every domino cell of obkeep is built from the same roles around the dynamic node ``dyn``: a precharge pfet on CLK, a high-Vt keeper with its gate on Z, an n pull-down network on the data inputs, a footer on CLK in the footed cells, and a high-skewed output inverter. ``obkeep sizing`` sweeps the width of each role on the extracted netlists of obk_dmaj3_4, obk_dor4_4 and obk_dao21_4, so that you can choose the sizes that make a cell fast enough beside its kit cell while it keeps its noise margin. The cells are drawn with these widths in um (L is 0.15 um everywhere):

.. list-table::
   :header-rows: 1

   * - Role
     - Transistors
     - obk_dmaj3_4
     - obk_dor4_4
     - obk_dao21_4
   * - footer
     - nfet with its gate on CLK
     - 1.0
     - none
     - 2 x 1.0
   * - pull-down
     - nfets with their gates on the data inputs
     - 5 x 1.0
     - 4 x 1.0
     - 6 x 1.0
   * - precharge
     - standard-Vt pfet with its gate on CLK
     - 2.0
     - 2.0
     - 2.0
   * - output p
     - standard-Vt pfets with their gates on ``dyn``
     - 2 x 2.0
     - 2 x 2.0
     - 2 x 2.0
   * - output n
     - nfet with its gate on ``dyn``
     - 1.0
     - 1.0
     - 1.0
   * - keeper
     - high-Vt pfets with their gates on Z
     - 2 x 0.42
     - 2 x 0.42
     - 2 x 0.42

Targets
-------

A sizing point meets the targets when, at tt, ss_hot and sf_hot:

- the delay ratio of the evaluate bench is 0.8 or less,
- the glitch margin in the worst false state of the hold bench is at least 40 mV,
- the hold margin of the hold bench is not negative,
- the keeper keeps its rule, which is the smallest even count of 0.42 um fingers that meets the stated glitch height (a glitch margin that is not negative) at every corner.

Of the points that meet the targets, the one of least area is chosen, and among equal areas the one that draws the least energy per cycle with the CLK charge at its worst corner.

Chosen sizes
------------

Each cell has a point that meets the targets. Widths are in um, as totals of each role except the pull-down, which is given for each transistor. The figures are from the runs named under Results.

.. list-table::
   :header-rows: 1

   * - Cell
     - Footer
     - Pull-down
     - Precharge
     - Output p
     - Output n
     - Keeper fingers
     - Delay ratio, worst
     - Glitch margin (mV), least
     - Area (um2) by the floor-plan rule
     - Energy with CLK (fJ), most
   * - obk_dmaj3_4
     - 2.0
     - 1.0
     - 2.0
     - 3.0
     - 0.5
     - 2
     - 0.778
     - 127.8
     - 25.02
     - 131.99
   * - obk_dor4_4
     - none
     - 1.5
     - 1.0
     - 4.0
     - 1.0
     - 4
     - 0.691
     - 41.9
     - 27.53
     - 224.38
   * - obk_dao21_4
     - 4.0
     - 1.0
     - 1.0
     - 6.0
     - 0.5
     - 2
     - 0.770
     - 41.9
     - 32.53
     - 149.95

For obk_dmaj3_4 the footer is the strongest single change. At 2.0 um, drawn as two fingers of 1.0 um for one more site, it alone brings the worst delay ratio from 0.949 to 0.791. The output inverter at 3.0 um and 0.5 um then takes it to 0.778 and saves energy, and the glitch margin stays above 127 mV. No point of the drawn 9 sites reaches 0.8, because the fastest of them (precharge=1,output_n=0.5) stops at 0.879.

obk_dor4_4 as drawn is fast enough (0.756 at tt), but it keeps only 24.7 mV of glitch margin at ss_hot. Its two-finger keeper meets the stated glitch height, so the keeper rule does not let it grow. Within the drawn 7 sites the margin can only come from a narrower pull-down, and there the glitch margin stops the delay ratio: at 0.875 um the cell reaches 0.818 with 34.1 mV, and at 0.75 um it keeps 47.1 mV, but no point of 7 sites that keeps 40 mV is faster than 0.883. From 1.25 um up, the two-finger keeper no longer meets the stated glitch height at ss_hot, so the rule grows it to four fingers, which gives the margin back. Each pull-down transistor then needs two fingers, and the cell grows from 7 to 11 sites. The chosen point takes 1.5 um with the precharge at 1.0 um. It draws 224.38 fJ per cycle with CLK at its worst corner against 300.19 fJ as drawn, because the narrower precharge fights the late input less (see Energy per cycle).

For obk_dao21_4 the slowest arc is B1 rising with A1 high (``b1_a1``) at every point, and no single change reaches 0.8. The footer at 4.0 um (four fingers, 13 sites) reaches 0.856. With the output inverter at 6.0 um and 0.5 um and the precharge at 1.0 um the cell reaches 0.770. The weaker output nfet raises the switching point of the output inverter, so the glitch margin falls to 41.9 mV at ss_hot, just above the target. Within the drawn 11 sites the fastest point (precharge=1,output_p=6,output_n=0.5) stops at 0.882, so the delay ratio alone asks for the wider footer. A wider pull-down helps this arc little and costs 5 or more sites.

Note that no point of the study meets the area stretch rows of the specification (one and a half times the kit cell, 20.64, 16.89 and 22.52 um2), and neither do the drawn sizes by the same rule (22.52, 17.52 and 27.53 um2). Area is therefore what each chosen point costs, not what stops it.

How the sweep works
-------------------

``obkeep sizing CELL`` reads ``build/extracted/CELL.spice`` and finds the role of every transistor from its gate net and model, as in the first table. A transistor that fits no role stops the run. For each sizing point it writes a copy of the netlist in which the W of each changed role is multiplied by a factor. AD and AS take the same factor, and PD and PS keep the diffusion length (AD / W) and grow along W. The wiring capacitances stay as extracted.

At each point and corner, three decks run in ngspice, each in its own process with one thread, two processes at a time unless you give ``--jobs``:

.. list-table::
   :header-rows: 1

   * - Deck
     - Source
     - Figures
   * - evaluate
     - ``benches/evaluate_CELL.sp``, with the kit cell's netlist from ``signoff extract``
     - delay ratio and its worst arc
   * - hold
     - ``benches/hold_CELL.sp``
     - glitch margin of the worst false state and that state, hold margin (``dyn_margin_mv``)
   * - energy
     - written by ``obkeep sizing``
     - energy per cycle, without and with the CLK charge

Each bench deck is put together the way signoff puts it together: the title, the process section of the kit's model library, the temperature, seed 1, vdd and the corner's parameters from ``signoff/obkeep.limits.toml``, the netlists, then the bench as written. The glitch margin of each false state is read from the bench's own trial lines, the least is kept, and it must equal the bench's ``glitch_margin_mv``. A run that reports an error, stops early, misses a figure or prints one that is not a number stops the study. At the drawn sizes the figures equal signoff's, and ``tests/test_sizing.py`` holds the delay ratio of obk_dor4_4 at tt to signoff's evaluate bench within 1 %.

The hold runs of all points go first, with a two-finger keeper. A point whose glitch margin is negative at any corner runs again with four, then six, then eight fingers, with the keeper's width scaled like the other roles. The evaluate and energy runs then use the keeper that the rule gave.

The points come in three stages. Every factor is taken of the drawn width, so the same sweep serves a redrawn cell.

.. list-table::
   :header-rows: 1

   * - Stage
     - Points
   * - one role at a time
     - the drawn sizes, the footer at 1.5 and 2 times, the pull-down at 0.75, 0.875, 1.25, 1.5 and 2 times, the precharge at 0.5 and 0.75 times, and the output pfets at 0.75, 1, 1.25 and 1.5 times with the output nfet at 0.5 and 1 times
   * - pairs
     - each base with every single change of another role that made the cell faster than drawn. The bases are the fastest point that meets the glitch and hold targets, and the fastest such point of least area, which takes only the changes that keep its sites
   * - unions
     - each base with the fastest change of every role that helped it in the pairs and kept the glitch and hold targets, where two roles or more did

Energy per cycle
~~~~~~~~~~~~~~~~

The energy deck places the cell with ``load_ff`` on Z and drives CLK with a period of 6 ns and edges of ``slew_ps``. A footed cell holds its data inputs in the first state with which CLK raises Z (B and C high for obk_dmaj3_4, B1 high for obk_dao21_4). The footless obk_dor4_4 raises A 0.5 ns after CLK rises and lowers it 0.35 ns after CLK falls, which is its latest fall and the way ``obkeep char`` takes its precharge arc. After a first cycle, the charge drawn from VPWR and VPB is integrated from just before CLK falls to just before it falls again, which holds one fall of Z in precharge and one rise in evaluate. The energy per cycle is that charge times vdd. The energy with CLK adds vdd times the charge that the CLK source delivers while CLK is high. The run fails unless Z is high, low and high at the three ends of the two phases, and unless the energy is at least the load's C V^2.

In obk_dor4_4 most of the energy is the current through the precharge pfet and the pull-down while A stays high after CLK falls, so it follows the precharge width. At tt the cell draws 300.19 fJ per cycle with CLK as drawn, and 204.69 fJ with the precharge at 1.0 um.

Floor-plan rule
~~~~~~~~~~~~~~~

The area of each point is from a floor-plan rule, not from a drawn layout. With the n-well edge at 2.32 um, every n transistor is drawn as fingers of at most 1.0 um and every standard-Vt p transistor as fingers of at most 2.0 um, after parallel transistors (the same gate, drain and source) are merged. The nfets share one strip, so the cell needs (n fingers) + 2 sites, or (p fingers) + 2 sites where the p side needs more. Three p fingers and a two-finger keeper stacked with them fit in that. A keeper of more fingers is counted as a stacked row of one site for each finger and one more, which the p side must also hold. That part is this study's own assumption, and it decides no chosen point. The area is sites x 0.46 x 5.44 um2.

What the sweep leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

- The wiring of the layout stays as extracted for the drawn sizes. A wider transistor carries its larger diffusion, but not the longer wires of a wider cell.
- The delay ratio covers the evaluate edge of Z only. The fall of Z in precharge, the precharge of ``dyn`` within the CLK low pulse, the input rules and crosstalk are not simulated here. A 0.5 um output nfet and a 1.0 um precharge slow those edges, so the redrawn cells must go through ``make char``, ``make xtalk`` and ``make signoff`` again.
- The hold bench bisects each glitch height to 1/1024 of the supply (1.6 mV at ss_hot, 1.8 mV at tt and sf_hot), which is the resolution of every glitch margin on this page.
- The energy is that of one input state and one cycle. It is a figure for comparing points, not a Liberty power table.

Running the study
-----------------

``make sizing`` extracts the three kit cells that the evaluate benches compare against and then runs each cell in turn. To run one cell, extract its kit cell once and give the cell:

.. code-block:: console

   $ signoff extract signoff/obkeep.toml sky130_fd_sc_hd__maj3_4
   $ obkeep sizing obk_dmaj3_4

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--jobs N``
     - ngspice processes at a time (default 2)
   * - ``--corners tt,ss_hot``
     - corners of the specification (default all three)
   * - ``--no-combinations``
     - run only the points of one role at a time

The run prints each result as it comes, then the tables below and its choice. It writes the same tables to ``build/sizing/CELL.txt``, every point and corner to ``build/sizing/CELL.csv``, and each deck, sized netlist and ngspice log under ``build/sizing/run/CELL/``. On two jobs obk_dmaj3_4 took 274 s, obk_dor4_4 119 s and obk_dao21_4 273 s.

.. list-table::
   :header-rows: 1

   * - CSV column
     - Content
   * - ``cell``, ``point``
     - the cell, and the point named by the widths that differ from the drawn ones (``extracted`` for none)
   * - ``footer_um`` to ``output_n_um``
     - the widths of the roles in um, as in the tables (empty where the cell has no such role)
   * - ``keeper_fingers``, ``keeper_met``
     - the keeper that the rule gave, and 1 where it meets the stated glitch height at every corner
   * - ``corner``
     - tt, ss_hot or sf_hot
   * - ``delay_ratio``, ``worst_arc``
     - the evaluate bench's figure and its slowest arc
   * - ``glitch_margin_mv``, ``worst_state``, ``hold_margin_mv``
     - the hold bench's figures
   * - ``energy_fj``, ``energy_with_clk_fj``
     - energy per cycle without and with the CLK charge
   * - ``sites``, ``area_um2``
     - the floor-plan rule
   * - ``commit``
     - the commit when the run started, marked where the tree held uncommitted changes

Results
-------

Each cell's tables were printed by the run named above them, at commit 8e8807c with a clean tree, on the netlist that ``make cells`` extracted from the layout of that commit (the cells are drawn as on the main branch at 0fd65ab). The sha256 prefix identifies the netlist. A point is named by the widths that differ from the drawn ones. Widths are in um, the pull-down's for each transistor and the other roles' in total. The keeper column counts its 0.42 um fingers, and a point whose keeper still misses the stated glitch height with eight fingers would be marked (unmet). The glitch and hold margins are in mV and the energies in fJ per cycle.

obk_dmaj3_4
~~~~~~~~~~~

Run ``obkeep sizing obk_dmaj3_4`` at commit 8e8807c, on ``build/extracted/obk_dmaj3_4.spice`` (sha256 eb9d851c04de) beside sky130_fd_sc_hd__maj3_4.

Sizes, keeper and area from the floor-plan rule:

=========================================================  ======  =========  =========  ========  ========  ======  =====  ========
Point                                                      Footer  Pull-down  Precharge  Output p  Output n  Keeper  Sites  Area um2
=========================================================  ======  =========  =========  ========  ========  ======  =====  ========
extracted                                                  1       1          2          4         1         2       9      22.52
footer=1.5                                                 1.5     1          2          4         1         2       10     25.02
footer=2                                                   2       1          2          4         1         2       10     25.02
pulldown=0.75                                              1       0.75       2          4         1         2       9      22.52
pulldown=0.875                                             1       0.875      2          4         1         2       9      22.52
pulldown=1.25                                              1       1.25       2          4         1         2       14     35.03
pulldown=1.5                                               1       1.5        2          4         1         2       14     35.03
pulldown=2                                                 1       2          2          4         1         2       14     35.03
precharge=1                                                1       1          1          4         1         2       9      22.52
precharge=1.5                                              1       1          1.5        4         1         2       9      22.52
output_p=3,output_n=0.5                                    1       1          2          3         0.5       2       9      22.52
output_p=3                                                 1       1          2          3         1         2       9      22.52
output_n=0.5                                               1       1          2          4         0.5       2       9      22.52
output_p=5,output_n=0.5                                    1       1          2          5         0.5       2       9      22.52
output_p=5                                                 1       1          2          5         1         2       9      22.52
output_p=6,output_n=0.5                                    1       1          2          6         0.5       2       9      22.52
output_p=6                                                 1       1          2          6         1         2       9      22.52
footer=2,pulldown=1.25                                     2       1.25       2          4         1         2       15     37.54
footer=2,pulldown=1.5                                      2       1.5        2          4         1         2       15     37.54
footer=2,pulldown=2                                        2       2          2          4         1         2       15     37.54
footer=2,precharge=1                                       2       1          1          4         1         2       10     25.02
footer=2,precharge=1.5                                     2       1          1.5        4         1         2       10     25.02
footer=2,output_p=3,output_n=0.5                           2       1          2          3         0.5       2       10     25.02
footer=2,output_n=0.5                                      2       1          2          4         0.5       2       10     25.02
footer=2,output_p=5,output_n=0.5                           2       1          2          5         0.5       2       10     25.02
footer=2,output_p=6,output_n=0.5                           2       1          2          6         0.5       2       10     25.02
precharge=1,output_n=0.5                                   1       1          1          4         0.5       2       9      22.52
precharge=1.5,output_n=0.5                                 1       1          1.5        4         0.5       2       9      22.52
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  2       1.5        1          5         0.5       2       15     37.54
=========================================================  ======  =========  =========  ========  ========  ======  =====  ========

Delay ratio, margins and energy at tt:

=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                                      Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                                  0.947        clk_ac     203.7      c_high       886.8    122.60     136.58
footer=1.5                                                 0.840        clk_ac     172.1      c_high       886.8    122.03     138.31
footer=2                                                   0.791        clk_ac     156.2      c_high       886.8    122.32     140.90
pulldown=0.75                                              1.157        clk_ac     245.9      c_high       886.9    122.55     136.52
pulldown=0.875                                             1.025        clk_ac     221.3      c_high       886.9    121.95     135.92
pulldown=1.25                                              0.863        clk_ac     165.0      c_high       886.6    125.67     139.64
pulldown=1.5                                               0.823        clk_ab     135.2      c_high       886.4    129.66     143.64
pulldown=2                                                 0.812        clk_ab     100.0      c_high       886.0    138.68     152.67
precharge=1                                                0.918        clk_ac     201.9      c_high       887.0    119.48     129.83
precharge=1.5                                              0.932        clk_ac     203.7      c_high       886.9    121.05     133.21
output_p=3,output_n=0.5                                    0.926        clk_ac     194.9      c_high       855.3    113.51     127.48
output_p=3                                                 0.968        clk_ac     205.5      c_high       901.0    117.89     131.87
output_n=0.5                                               0.908        clk_ac     193.2      c_high       841.9    118.25     132.21
output_p=5,output_n=0.5                                    0.907        clk_ac     193.2      c_high       831.6    123.26     137.22
output_p=5                                                 0.944        clk_ac     201.9      c_high       875.8    127.62     141.58
output_p=6,output_n=0.5                                    0.915        clk_ac     191.4      c_high       823.1    128.41     142.37
output_p=6                                                 0.951        clk_ac     200.2      c_high       866.7    132.79     146.75
footer=2,pulldown=1.25                                     0.706        clk_ac     115.8      c_high       886.7    125.67     144.26
footer=2,pulldown=1.5                                      0.660        clk_ac     89.5       c_high       886.5    129.77     148.36
footer=2,pulldown=2                                        0.618        clk_ac     54.3       c_high       886.1    138.79     157.39
footer=2,precharge=1                                       0.766        clk_ac     156.2      c_high       887.1    119.22     134.20
footer=2,precharge=1.5                                     0.778        clk_ac     156.2      c_high       887.0    120.81     137.60
footer=2,output_p=3,output_n=0.5                           0.778        clk_ac     151.0      c_high       855.4    113.42     131.99
footer=2,output_n=0.5                                      0.759        clk_ac     149.2      c_high       842.0    118.16     136.74
footer=2,output_p=5,output_n=0.5                           0.756        clk_ac     147.5      c_high       831.6    123.13     141.71
footer=2,output_p=6,output_n=0.5                           0.761        clk_ac     147.5      c_high       823.2    128.24     146.81
precharge=1,output_n=0.5                                   0.879        clk_ac     193.2      c_high       842.2    115.09     125.44
precharge=1.5,output_n=0.5                                 0.893        clk_ac     193.2      c_high       842.1    116.70     128.86
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  0.611        clk_ac     82.4       c_high       831.5    127.64     142.63
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at ss_hot:

=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                                      Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                                  0.949        clk_ac     179.4      c_high       745.4    98.27      109.13
footer=1.5                                                 0.827        clk_ac     148.1      c_high       745.4    97.64      110.24
footer=2                                                   0.774        clk_ac     134.1      c_high       745.4    97.85      112.20
pulldown=0.75                                              1.172        clk_ac     215.3      c_high       745.6    98.38      109.24
pulldown=0.875                                             1.030        clk_ac     191.9      c_high       745.5    97.78      108.63
pulldown=1.25                                              0.851        clk_ac     140.3      c_high       745.0    100.55     111.41
pulldown=1.5                                               0.806        clk_ab     112.2      c_high       744.7    103.69     114.55
pulldown=2                                                 0.788        clk_ab     77.8       c_high       744.0    110.89     121.75
precharge=1                                                0.916        clk_ac     177.8      c_high       745.6    95.50      103.52
precharge=1.5                                              0.933        clk_ac     177.8      c_high       745.5    96.91      106.35
output_p=3,output_n=0.5                                    0.923        clk_ac     171.6      c_high       711.4    90.87      101.73
output_p=3                                                 0.965        clk_ac     179.4      c_high       757.1    94.37      105.21
output_n=0.5                                               0.910        clk_ac     170.0      c_high       700.5    94.82      105.67
output_p=5,output_n=0.5                                    0.913        clk_ac     170.0      c_high       691.6    98.92      109.78
output_p=5                                                 0.950        clk_ac     177.8      c_high       736.0    102.35     113.20
output_p=6,output_n=0.5                                    0.923        clk_ab     168.4      c_high       683.8    103.09     113.94
output_p=6                                                 0.958        clk_ac     177.8      c_high       727.9    106.52     117.37
footer=2,pulldown=1.25                                     0.677        clk_ac     93.4       c_high       745.1    100.46     114.83
footer=2,pulldown=1.5                                      0.627        clk_ac     68.4       c_high       744.8    103.73     118.10
footer=2,pulldown=2                                        0.581        clk_ac     32.5       c_high       744.1    111.04     125.41
footer=2,precharge=1                                       0.746        clk_ac     132.5      c_high       745.6    95.12      106.65
footer=2,precharge=1.5                                     0.760        clk_ac     132.5      c_high       745.5    96.51      109.45
footer=2,output_p=3,output_n=0.5                           0.756        clk_ac     127.8      c_high       711.4    90.62      104.98
footer=2,output_n=0.5                                      0.743        clk_ac     126.2      c_high       700.6    94.55      108.91
footer=2,output_p=5,output_n=0.5                           0.743        clk_ac     126.2      c_high       691.7    98.61      112.96
footer=2,output_p=6,output_n=0.5                           0.749        clk_ac     127.8      c_high       683.9    102.72     117.06
precharge=1,output_n=0.5                                   0.877        clk_ac     168.4      c_high       700.6    92.02      100.04
precharge=1.5,output_n=0.5                                 0.894        clk_ac     170.0      c_high       700.6    93.46      102.90
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  0.580        clk_ac     60.6       c_high       691.2    101.83     113.37
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at sf_hot:

=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                                      Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                                  0.920        clk_ac     185.9      c_high       896.7    121.45     135.74
footer=1.5                                                 0.820        clk_ac     156.1      c_high       896.8    121.10     137.74
footer=2                                                   0.773        clk_ac     142.0      c_high       896.8    121.46     140.47
pulldown=0.75                                              1.080        clk_ac     212.3      c_high       896.8    120.26     134.54
pulldown=0.875                                             0.981        clk_ac     196.5      c_high       896.8    120.46     134.73
pulldown=1.25                                              0.849        clk_ac     152.5      c_high       896.6    124.78     139.07
pulldown=1.5                                               0.815        clk_ac     129.7      c_high       896.4    128.81     143.08
pulldown=2                                                 0.801        clk_ab     98.0       c_high       896.1    137.73     152.01
precharge=1                                                0.888        clk_ac     184.2      c_high       896.7    118.56     129.13
precharge=1.5                                              0.904        clk_ac     185.9      c_high       896.7    119.93     132.36
output_p=3,output_n=0.5                                    0.902        clk_ac     177.1      c_high       874.1    111.83     126.09
output_p=3                                                 0.945        clk_ac     189.5      c_high       919.2    116.31     130.58
output_n=0.5                                               0.879        clk_ac     173.6      c_high       850.4    116.89     131.15
output_p=5,output_n=0.5                                    0.875        clk_ac     171.9      c_high       832.6    122.20     136.48
output_p=5                                                 0.914        clk_ac     182.4      c_high       879.5    126.88     141.14
output_p=6,output_n=0.5                                    0.879        clk_ac     170.1      c_high       818.5    127.64     141.92
output_p=6                                                 0.918        clk_ac     180.7      c_high       865.4    132.47     146.74
footer=2,pulldown=1.25                                     0.698        clk_ac     108.6      c_high       896.6    125.05     144.08
footer=2,pulldown=1.5                                      0.657        clk_ac     85.7       c_high       896.5    129.17     148.21
footer=2,pulldown=2                                        0.618        clk_ac     55.9       c_high       896.2    138.12     157.15
footer=2,precharge=1                                       0.745        clk_ac     142.0      c_high       896.8    118.66     133.96
footer=2,precharge=1.5                                     0.759        clk_ac     142.0      c_high       896.7    119.96     137.15
footer=2,output_p=3,output_n=0.5                           0.762        clk_ac     135.0      c_high       874.1    112.14     131.17
footer=2,output_n=0.5                                      0.740        clk_ac     133.2      c_high       850.4    117.17     136.19
footer=2,output_p=5,output_n=0.5                           0.734        clk_ac     131.4      c_high       832.7    122.43     141.44
footer=2,output_p=6,output_n=0.5                           0.737        clk_ac     129.7      c_high       818.6    127.81     146.83
precharge=1,output_n=0.5                                   0.847        clk_ac     173.6      c_high       850.6    113.87     124.43
precharge=1.5,output_n=0.5                                 0.863        clk_ac     173.6      c_high       850.4    115.34     127.76
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  0.604        clk_ac     77.0       c_high       832.2    127.64     142.95
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========

The run printed its choice:

.. code-block:: text

   chosen: footer=2,output_p=3,output_n=0.5, keeper 2 fingers, delay ratio at most 0.778, glitch margin at least 127.8 mV, 25.02 um2, at most 131.99 fJ per cycle with CLK (10 of 29 points meet both targets; the least area, then the least energy)

obk_dor4_4
~~~~~~~~~~

Run ``obkeep sizing obk_dor4_4`` at commit 8e8807c, on ``build/extracted/obk_dor4_4.spice`` (sha256 9005f4b6fbb6) beside sky130_fd_sc_hd__or4_4.

Sizes, keeper and area from the floor-plan rule:

=====================================  ======  =========  =========  ========  ========  ======  =====  ========
Point                                  Footer  Pull-down  Precharge  Output p  Output n  Keeper  Sites  Area um2
=====================================  ======  =========  =========  ========  ========  ======  =====  ========
extracted                              none    1          2          4         1         2       7      17.52
pulldown=0.75                          none    0.75       2          4         1         2       7      17.52
pulldown=0.875                         none    0.875      2          4         1         2       7      17.52
pulldown=1.25                          none    1.25       2          4         1         4       11     27.53
pulldown=1.5                           none    1.5        2          4         1         4       11     27.53
pulldown=2                             none    2          2          4         1         4       11     27.53
precharge=1                            none    1          1          4         1         2       7      17.52
precharge=1.5                          none    1          1.5        4         1         2       7      17.52
output_p=3,output_n=0.5                none    1          2          3         0.5       2       7      17.52
output_p=3                             none    1          2          3         1         2       7      17.52
output_n=0.5                           none    1          2          4         0.5       2       7      17.52
output_p=5,output_n=0.5                none    1          2          5         0.5       2       7      17.52
output_p=5                             none    1          2          5         1         2       7      17.52
output_p=6,output_n=0.5                none    1          2          6         0.5       2       7      17.52
output_p=6                             none    1          2          6         1         2       7      17.52
pulldown=1.5,precharge=1               none    1.5        1          4         1         4       11     27.53
pulldown=1.5,precharge=1.5             none    1.5        1.5        4         1         4       11     27.53
pulldown=1.5,output_n=0.5              none    1.5        2          4         0.5       4       11     27.53
pulldown=1.5,output_p=5,output_n=0.5   none    1.5        2          5         0.5       4       11     27.53
pulldown=1.5,output_p=5                none    1.5        2          5         1         4       11     27.53
pulldown=1.5,output_p=6,output_n=0.5   none    1.5        2          6         0.5       4       11     27.53
pulldown=1.5,output_p=6                none    1.5        2          6         1         4       11     27.53
pulldown=0.75,precharge=1              none    0.75       1          4         1         2       7      17.52
pulldown=0.75,precharge=1.5            none    0.75       1.5        4         1         2       7      17.52
pulldown=0.75,output_n=0.5             none    0.75       2          4         0.5       2       7      17.52
pulldown=0.75,output_p=5,output_n=0.5  none    0.75       2          5         0.5       2       7      17.52
pulldown=0.75,output_p=5               none    0.75       2          5         1         2       7      17.52
pulldown=0.75,output_p=6,output_n=0.5  none    0.75       2          6         0.5       2       7      17.52
pulldown=0.75,output_p=6               none    0.75       2          6         1         2       7      17.52
pulldown=1.5,precharge=1,output_p=6    none    1.5        1          6         1         4       11     27.53
pulldown=0.75,precharge=1,output_p=5   none    0.75       1          5         1         2       7      17.52
=====================================  ======  =========  =========  ========  ========  ======  =====  ========

Delay ratio, margins and energy at tt:

=====================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                  Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=====================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                              0.756        d          40.2       all_low      887.5    291.93     300.19
pulldown=0.75                          0.910        d          68.4       all_low      887.4    268.57     276.83
pulldown=0.875                         0.818        d          50.8       all_low      887.5    283.29     291.55
pulldown=1.25                          0.776        d          77.1       all_low      887.9    316.00     324.26
pulldown=1.5                           0.700        d          49.0       all_low      887.9    320.82     329.08
pulldown=2                             0.616        d          13.9       all_low      888.0    328.10     336.36
precharge=1                            0.740        d          38.5       all_low      887.7    200.04     204.69
precharge=1.5                          0.748        d          40.2       all_low      887.6    248.50     254.95
output_p=3,output_n=0.5                0.761        d          35.0       all_low      855.8    284.38     292.64
output_p=3                             0.793        d          40.2       all_low      901.6    288.20     296.46
output_n=0.5                           0.727        d          33.2       all_low      842.5    288.27     296.53
output_p=5,output_n=0.5                0.716        d          33.2       all_low      832.3    292.40     300.66
output_p=5                             0.743        d          38.5       all_low      876.6    295.98     304.24
output_p=6,output_n=0.5                0.716        d          31.4       all_low      823.9    296.51     304.77
output_p=6                             0.741        d          36.7       all_low      867.7    300.06     308.32
pulldown=1.5,precharge=1               0.689        d          49.0       all_low      887.9    219.73     224.38
pulldown=1.5,precharge=1.5             0.695        d          49.0       all_low      887.9    271.56     278.02
pulldown=1.5,output_n=0.5              0.679        d          43.7       all_low      842.9    316.94     325.20
pulldown=1.5,output_p=5,output_n=0.5   0.657        d          42.0       all_low      832.7    320.94     329.20
pulldown=1.5,output_p=5                0.677        d          47.3       all_low      876.9    324.65     332.91
pulldown=1.5,output_p=6,output_n=0.5   0.648        d          40.2       all_low      824.2    325.10     333.36
pulldown=1.5,output_p=6                0.666        d          47.3       all_low      867.7    328.75     337.01
pulldown=0.75,precharge=1              0.888        d          68.4       all_low      887.6    195.96     200.61
pulldown=0.75,precharge=1.5            0.899        d          68.4       all_low      887.5    239.35     245.81
pulldown=0.75,output_n=0.5             0.872        d          61.3       all_low      842.5    263.87     272.13
pulldown=0.75,output_p=5,output_n=0.5  0.868        d          59.6       all_low      832.2    267.55     275.81
pulldown=0.75,output_p=5               0.904        d          66.6       all_low      876.5    272.16     280.42
pulldown=0.75,output_p=6,output_n=0.5  0.875        d          59.6       all_low      823.8    271.35     279.61
pulldown=0.75,output_p=6               0.909        d          66.6       all_low      867.5    275.83     284.09
pulldown=1.5,precharge=1,output_p=6    0.656        d          47.3       all_low      867.8    228.15     232.80
pulldown=0.75,precharge=1,output_p=5   0.883        d          66.6       all_low      876.6    200.18     204.82
=====================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at ss_hot:

=====================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                  Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=====================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                              0.714        d          24.7       all_low      745.8    188.24     194.73
pulldown=0.75                          0.868        d          51.3       all_low      745.9    168.84     175.34
pulldown=0.875                         0.775        d          34.1       all_low      745.8    179.77     186.26
pulldown=1.25                          0.740        d          70.0       all_low      746.0    210.31     216.80
pulldown=1.5                           0.656        d          41.9       all_low      745.9    214.23     220.73
pulldown=2                             0.566        d          5.9        all_low      745.9    220.04     226.53
precharge=1                            0.696        d          24.7       all_low      746.0    137.85     141.51
precharge=1.5                          0.705        d          24.7       all_low      745.9    165.59     170.67
output_p=3,output_n=0.5                0.712        d          18.4       all_low      711.8    182.22     188.71
output_p=3                             0.744        d          26.2       all_low      757.5    185.27     191.77
output_n=0.5                           0.685        d          18.4       all_low      700.9    185.30     191.79
output_p=5,output_n=0.5                0.677        d          18.4       all_low      692.0    188.48     194.98
output_p=5                             0.704        d          24.7       all_low      736.5    191.40     197.89
output_p=6,output_n=0.5                0.678        d          16.9       all_low      684.3    191.72     198.21
output_p=6                             0.704        d          23.1       all_low      728.4    194.54     201.04
pulldown=1.5,precharge=1               0.644        d          41.9       all_low      746.1    154.87     158.53
pulldown=1.5,precharge=1.5             0.650        d          41.9       all_low      746.0    185.61     190.69
pulldown=1.5,output_n=0.5              0.634        d          35.6       all_low      701.0    210.96     217.45
pulldown=1.5,output_p=5,output_n=0.5   0.617        d          35.6       all_low      692.2    214.21     220.70
pulldown=1.5,output_p=5                0.637        d          40.3       all_low      736.6    217.35     223.84
pulldown=1.5,output_p=6,output_n=0.5   0.609        d          34.1       all_low      684.5    217.56     224.06
pulldown=1.5,output_p=6                0.628        d          40.3       all_low      728.6    220.67     227.16
pulldown=0.75,precharge=1              0.844        d          51.3       all_low      746.1    134.12     137.79
pulldown=0.75,precharge=1.5            0.856        d          49.7       all_low      746.0    156.56     161.64
pulldown=0.75,output_n=0.5             0.830        d          46.6       all_low      701.0    165.17     171.66
pulldown=0.75,output_p=5,output_n=0.5  0.829        d          43.4       all_low      692.1    168.24     174.74
pulldown=0.75,output_p=5               0.864        d          49.7       all_low      736.5    171.97     178.46
pulldown=0.75,output_p=6,output_n=0.5  0.836        d          41.9       all_low      684.4    171.35     177.85
pulldown=0.75,output_p=6               0.870        d          48.1       all_low      728.5    175.14     181.64
pulldown=1.5,precharge=1,output_p=6    0.616        d          40.3       all_low      728.8    161.68     165.34
pulldown=0.75,precharge=1,output_p=5   0.841        d          51.3       all_low      736.7    137.47     141.13
=====================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at sf_hot:

=====================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                  Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=====================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                              0.745        d          29.5       all_low      897.9    279.73     288.13
pulldown=0.75                          0.879        d          47.1       all_low      897.8    264.77     273.17
pulldown=0.875                         0.800        d          38.3       all_low      897.9    273.16     281.56
pulldown=1.25                          0.774        d          85.7       all_low      897.9    303.62     312.02
pulldown=1.5                           0.703        d          61.1       all_low      897.8    308.39     316.79
pulldown=2                             0.621        d          29.5       all_low      897.7    315.62     324.02
precharge=1                            0.728        d          29.5       all_low      897.8    194.02     198.72
precharge=1.5                          0.736        d          29.5       all_low      897.9    239.12     245.68
output_p=3,output_n=0.5                0.754        d          26.0       all_low      875.1    272.03     280.43
output_p=3                             0.785        d          33.0       all_low      920.4    275.63     284.03
output_n=0.5                           0.716        d          22.5       all_low      851.5    276.17     284.58
output_p=5,output_n=0.5                0.702        d          20.7       all_low      833.7    280.44     288.84
output_p=5                             0.729        d          27.7       all_low      880.2    284.04     292.45
output_p=6,output_n=0.5                0.699        d          18.9       all_low      819.2    284.80     293.20
output_p=6                             0.725        d          27.7       all_low      865.8    288.35     296.75
pulldown=1.5,precharge=1               0.691        d          61.1       all_low      897.9    214.33     219.03
pulldown=1.5,precharge=1.5             0.697        d          61.1       all_low      897.9    262.61     269.17
pulldown=1.5,output_n=0.5              0.681        d          54.1       all_low      851.8    304.54     312.94
pulldown=1.5,output_p=5,output_n=0.5   0.657        d          52.3       all_low      833.7    308.66     317.06
pulldown=1.5,output_p=5                0.677        d          59.4       all_low      880.2    312.37     320.77
pulldown=1.5,output_p=6,output_n=0.5   0.646        d          48.8       all_low      819.2    312.98     321.39
pulldown=1.5,output_p=6                0.664        d          57.6       all_low      865.8    316.73     325.14
pulldown=0.75,precharge=1              0.856        d          45.3       all_low      897.7    189.89     194.58
pulldown=0.75,precharge=1.5            0.868        d          45.3       all_low      897.7    230.67     237.23
pulldown=0.75,output_n=0.5             0.841        d          36.5       all_low      851.4    260.43     268.83
pulldown=0.75,output_p=5,output_n=0.5  0.833        d          34.8       all_low      833.7    264.35     272.75
pulldown=0.75,output_p=5               0.869        d          43.6       all_low      880.3    268.66     277.06
pulldown=0.75,output_p=6,output_n=0.5  0.836        d          33.0       all_low      819.2    268.29     276.70
pulldown=0.75,output_p=6               0.870        d          41.8       all_low      865.9    272.62     281.02
pulldown=1.5,precharge=1,output_p=6    0.653        d          57.6       all_low      866.0    223.33     228.03
pulldown=0.75,precharge=1,output_p=5   0.846        d          43.6       all_low      880.3    194.47     199.17
=====================================  ===========  =========  =========  ===========  =======  =========  ===========

The run printed its choice:

.. code-block:: text

   chosen: pulldown=1.5,precharge=1, keeper 4 fingers, delay ratio at most 0.691, glitch margin at least 41.9 mV, 27.53 um2, at most 224.38 fJ per cycle with CLK (7 of 31 points meet both targets; the least area, then the least energy)

obk_dao21_4
~~~~~~~~~~~

Run ``obkeep sizing obk_dao21_4`` at commit 8e8807c, on ``build/extracted/obk_dao21_4.spice`` (sha256 bbcada1a9123) beside sky130_fd_sc_hd__a21o_4.

Sizes, keeper and area from the floor-plan rule:

============================================  ======  =========  =========  ========  ========  ======  =====  ========
Point                                         Footer  Pull-down  Precharge  Output p  Output n  Keeper  Sites  Area um2
============================================  ======  =========  =========  ========  ========  ======  =====  ========
extracted                                     2       1          2          4         1         2       11     27.53
footer=3                                      3       1          2          4         1         2       12     30.03
footer=4                                      4       1          2          4         1         2       13     32.53
pulldown=0.75                                 2       0.75       2          4         1         2       11     27.53
pulldown=0.875                                2       0.875      2          4         1         2       11     27.53
pulldown=1.25                                 2       1.25       2          4         1         2       16     40.04
pulldown=1.5                                  2       1.5        2          4         1         2       16     40.04
pulldown=2                                    2       2          2          4         1         4       17     42.54
precharge=1                                   2       1          1          4         1         2       11     27.53
precharge=1.5                                 2       1          1.5        4         1         2       11     27.53
output_p=3,output_n=0.5                       2       1          2          3         0.5       2       11     27.53
output_p=3                                    2       1          2          3         1         2       11     27.53
output_n=0.5                                  2       1          2          4         0.5       2       11     27.53
output_p=5,output_n=0.5                       2       1          2          5         0.5       2       11     27.53
output_p=5                                    2       1          2          5         1         2       11     27.53
output_p=6,output_n=0.5                       2       1          2          6         0.5       2       11     27.53
output_p=6                                    2       1          2          6         1         2       11     27.53
footer=4,pulldown=1.25                        4       1.25       2          4         1         2       18     45.04
footer=4,pulldown=1.5                         4       1.5        2          4         1         4       18     45.04
footer=4,precharge=1                          4       1          1          4         1         2       13     32.53
footer=4,precharge=1.5                        4       1          1.5        4         1         2       13     32.53
footer=4,output_n=0.5                         4       1          2          4         0.5       2       13     32.53
footer=4,output_p=5,output_n=0.5              4       1          2          5         0.5       2       13     32.53
footer=4,output_p=5                           4       1          2          5         1         2       13     32.53
footer=4,output_p=6,output_n=0.5              4       1          2          6         0.5       2       13     32.53
footer=4,output_p=6                           4       1          2          6         1         2       13     32.53
precharge=1,output_p=6,output_n=0.5           2       1          1          6         0.5       2       11     27.53
precharge=1.5,output_p=6,output_n=0.5         2       1          1.5        6         0.5       2       11     27.53
footer=4,precharge=1,output_p=6,output_n=0.5  4       1          1          6         0.5       2       13     32.53
============================================  ======  =========  =========  ========  ========  ======  =====  ========

Delay ratio, margins and energy at tt:

============================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                         Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
============================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                     0.973        b1_a1      89.5       a1_high      887.1    116.55     137.57
footer=3                                      0.892        b1_a1      73.6       a1_high      887.1    117.92     143.59
footer=4                                      0.855        b1_a1      66.6       a1_high      887.1    119.50     149.81
pulldown=0.75                                 1.045        b1_a1      119.3      a1_high      887.1    113.00     134.03
pulldown=0.875                                1.001        b1_a1      101.8      a1_high      887.1    114.73     135.77
pulldown=1.25                                 0.942        b1_a1      56.1       a1_high      887.1    120.53     141.58
pulldown=1.5                                  0.932        b1_a1      35.0       a1_high      887.2    124.59     145.62
pulldown=2                                    1.045        b1_a1      105.3      a1_high      887.6    146.73     167.79
precharge=1                                   0.957        b1_a1      89.5       a1_high      887.2    113.57     130.97
precharge=1.5                                 0.965        b1_a1      89.5       a1_high      887.1    115.11     134.34
output_p=3,output_n=0.5                       1.002        b1_a1      84.2       a1_high      855.3    107.78     128.81
output_p=3                                    1.039        b1_a1      91.2       a1_high      901.2    112.05     133.09
output_n=0.5                                  0.941        b1_a1      82.4       a1_high      842.1    112.40     133.44
output_p=5,output_n=0.5                       0.911        b1_a1      80.7       a1_high      831.9    117.24     138.28
output_p=5                                    0.941        b1_a1      87.7       a1_high      876.2    121.28     142.30
output_p=6,output_n=0.5                       0.897        b1_a1      78.9       a1_high      823.5    122.17     143.21
output_p=6                                    0.925        b1_a1      85.9       a1_high      867.3    126.14     147.17
footer=4,pulldown=1.25                        0.813        b1_a1      35.0       a1_high      887.1    123.48     153.80
footer=4,pulldown=1.5                         0.865        b1_a1      96.5       a1_high      887.7    139.84     170.20
footer=4,precharge=1                          0.843        b1_a1      66.6       a1_high      887.2    116.54     143.26
footer=4,precharge=1.5                        0.849        b1_a1      66.6       a1_high      887.1    118.03     146.55
footer=4,output_n=0.5                         0.827        b1_a1      61.3       a1_high      842.1    115.27     145.57
footer=4,output_p=5,output_n=0.5              0.797        b1_a1      59.6       a1_high      831.8    120.14     150.44
footer=4,output_p=5                           0.822        b1_a1      64.8       a1_high      876.2    124.25     154.56
footer=4,output_p=6,output_n=0.5              0.782        b1_a1      59.6       a1_high      823.5    125.08     155.41
footer=4,output_p=6                           0.806        b1_a1      64.8       a1_high      867.3    129.12     159.44
precharge=1,output_p=6,output_n=0.5           0.882        b1_a1      78.9       a1_high      823.5    119.04     136.44
precharge=1.5,output_p=6,output_n=0.5         0.889        b1_a1      78.9       a2_high      823.5    120.63     139.86
footer=4,precharge=1,output_p=6,output_n=0.5  0.770        b1_a1      57.8       a1_high      823.5    121.94     148.65
============================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at ss_hot:

============================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                         Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
============================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                     0.970        b1_a1      73.1       a2_high      745.2    93.45      109.74
footer=3                                      0.868        b1_a1      57.5       a1_high      745.2    94.62      114.44
footer=4                                      0.823        b1_a1      52.8       a1_high      745.3    95.98      119.32
pulldown=0.75                                 1.042        b1_a1      99.7       a1_high      745.4    90.49      106.76
pulldown=0.875                                0.996        b1_a1      82.5       a1_high      745.3    91.96      108.23
pulldown=1.25                                 0.936        b1_a1      40.3       a1_high      745.0    96.73      113.01
pulldown=1.5                                  0.926        b1_a1      18.4       a1_high      744.8    100.10     116.41
pulldown=2                                    1.067        b1_a1      102.8      a1_high      745.2    119.48     135.77
precharge=1                                   0.951        b1_a1      71.6       a1_high      745.5    90.82      104.26
precharge=1.5                                 0.961        b1_a1      73.1       a2_high      745.3    92.15      107.01
output_p=3,output_n=0.5                       0.988        b1_a1      66.9       a2_high      711.2    86.23      102.50
output_p=3                                    1.029        b1_a1      73.1       a1_high      756.9    89.69      105.96
output_n=0.5                                  0.934        b1_a1      65.3       a2_high      700.3    90.08      106.35
output_p=5,output_n=0.5                       0.909        b1_a1      65.3       a1_high      691.5    94.03      110.32
output_p=5                                    0.942        b1_a1      71.6       a2_high      735.9    97.32      113.61
output_p=6,output_n=0.5                       0.897        b1_a1      62.2       a2_high      683.8    98.01      114.30
output_p=6                                    0.929        b1_a1      71.6       a1_high      727.9    101.25     117.54
footer=4,pulldown=1.25                        0.777        b1_a1      18.4       a1_high      745.0    99.30      122.66
footer=4,pulldown=1.5                         0.839        b1_a1      90.3       a1_high      745.5    113.38     136.78
footer=4,precharge=1                          0.809        b1_a1      51.3       a1_high      745.5    93.36      113.88
footer=4,precharge=1.5                        0.816        b1_a1      51.3       a1_high      745.4    94.69      116.63
footer=4,output_n=0.5                         0.794        b1_a1      43.4       a2_high      700.4    92.49      115.84
footer=4,output_p=5,output_n=0.5              0.768        b1_a1      41.9       a2_high      691.5    96.46      119.81
footer=4,output_p=5                           0.795        b1_a1      51.3       a1_high      735.9    99.86      123.20
footer=4,output_p=6,output_n=0.5              0.755        b1_a1      43.4       a2_high      683.8    100.46     123.83
footer=4,output_p=6                           0.780        b1_a1      49.7       a1_high      727.9    103.80     127.15
precharge=1,output_p=6,output_n=0.5           0.879        b1_a1      62.2       a2_high      684.0    95.21      108.65
precharge=1.5,output_p=6,output_n=0.5         0.888        b1_a1      62.2       a2_high      683.9    96.65      111.51
footer=4,precharge=1,output_p=6,output_n=0.5  0.741        b1_a1      41.9       a2_high      684.0    97.69      118.22
============================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at sf_hot:

============================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                         Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
============================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                     0.975        b1_a1      77.0       a1_high      897.5    116.18     137.66
footer=3                                      0.894        b1_a1      61.1       a1_high      897.5    117.61     143.90
footer=4                                      0.856        b1_a1      55.9       a1_high      897.5    119.22     150.26
pulldown=0.75                                 1.035        b1_a1      92.8       a1_high      897.5    112.70     134.19
pulldown=0.875                                0.998        b1_a1      84.0       a1_high      897.6    114.41     135.91
pulldown=1.25                                 0.949        b1_a1      50.6       a1_high      897.3    120.04     141.55
pulldown=1.5                                  0.940        b1_a1      33.0       a1_high      897.1    123.94     145.43
pulldown=2                                    1.060        b1_a1      122.7      a1_high      897.3    146.27     167.77
precharge=1                                   0.958        b1_a1      77.0       a1_high      897.2    113.44     131.22
precharge=1.5                                 0.966        b1_a1      75.2       a1_high      897.4    114.74     134.38
output_p=3,output_n=0.5                       1.008        b1_a1      69.9       a1_high      874.6    107.15     128.63
output_p=3                                    1.045        b1_a1      78.7       a1_high      919.9    111.34     132.84
output_n=0.5                                  0.942        b1_a1      66.4       a1_high      851.1    112.09     133.58
output_p=5,output_n=0.5                       0.909        b1_a1      64.6       a1_high      833.3    117.18     138.66
output_p=5                                    0.940        b1_a1      75.2       a1_high      879.8    121.24     142.72
output_p=6,output_n=0.5                       0.893        b1_a1      64.6       a1_high      818.7    122.36     143.85
output_p=6                                    0.921        b1_a1      73.4       a1_high      865.4    126.37     147.85
footer=4,pulldown=1.25                        0.818        b1_a1      29.5       a1_high      897.3    123.10     154.17
footer=4,pulldown=1.5                         0.879        b1_a1      108.6      a1_high      897.5    140.03     171.11
footer=4,precharge=1                          0.843        b1_a1      54.1       a1_high      897.2    116.49     143.84
footer=4,precharge=1.5                        0.849        b1_a1      55.9       a1_high      897.4    117.78     147.00
footer=4,output_n=0.5                         0.829        b1_a1      47.1       a1_high      851.1    115.07     146.12
footer=4,output_p=5,output_n=0.5              0.796        b1_a1      45.3       a1_high      833.3    120.18     151.22
footer=4,output_p=5                           0.821        b1_a1      54.1       a1_high      879.8    124.28     155.34
footer=4,output_p=6,output_n=0.5              0.779        b1_a1      45.3       a1_high      818.8    125.37     156.42
footer=4,output_p=6                           0.802        b1_a1      52.3       a1_high      865.4    129.44     160.52
precharge=1,output_p=6,output_n=0.5           0.877        b1_a1      62.9       a1_high      818.6    119.56     137.35
precharge=1.5,output_p=6,output_n=0.5         0.885        b1_a1      64.6       a1_high      818.8    120.87     140.49
footer=4,precharge=1,output_p=6,output_n=0.5  0.766        b1_a1      43.6       a1_high      818.6    122.60     149.95
============================================  ===========  =========  =========  ===========  =======  =========  ===========

The run printed its choice:

.. code-block:: text

   chosen: footer=4,precharge=1,output_p=6,output_n=0.5, keeper 2 fingers, delay ratio at most 0.770, glitch margin at least 41.9 mV, 32.53 um2, at most 149.95 fJ per cycle with CLK (3 of 29 points meet both targets; the least area, then the least energy)
