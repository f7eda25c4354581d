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
     - 0.768
     - 127.8
     - 17.52
     - 129.86
   * - obk_dor4_4
     - none
     - 1.5
     - 1.0
     - 4.0
     - 1.0
     - 4
     - 0.686
     - 41.9
     - 20.02
     - 223.33
   * - obk_dao21_4
     - 4.0
     - 1.0
     - 1.0
     - 6.0
     - 0.5
     - 2
     - 0.754
     - 43.4
     - 20.02
     - 144.66

For obk_dmaj3_4 the footer is the strongest single change. At 2.0 um it alone brings the worst delay ratio from 0.941 to 0.783, and its two fingers pair up in one column of the two nfet strips, so the cell keeps its 7 sites. The output inverter at 3.0 um and 0.5 um then takes it to 0.768 and saves energy, and the glitch margin stays above 127 mV. No point with the drawn footer reaches 0.8: the fastest of them (pulldown=2, 9 sites) stops at 0.811.

obk_dor4_4 as drawn is fast enough (0.749 at tt), but it keeps only 24.7 mV of glitch margin at ss_hot. Its two-finger keeper meets the stated glitch height, so the keeper rule does not let it grow. Within the drawn 7 sites the margin can only come from a narrower pull-down, and there the glitch margin stops the delay ratio: at 0.875 um the cell reaches 0.811 with 34.1 mV, and at 0.75 um it keeps 45.3 mV at 0.902, so no point of 7 sites that keeps 40 mV is faster than 0.879. From 1.25 um up, the two-finger keeper no longer meets the stated glitch height at ss_hot, so the rule grows it to four fingers, which gives the margin back and costs one site. The chosen point takes 1.5 um with the precharge at 1.0 um, on 8 sites. It draws 223.33 fJ per cycle with CLK at its worst corner against 299.29 fJ as drawn, because the narrower precharge fights the late input less (see Energy per cycle).

For obk_dao21_4 the slowest arc is B1 rising with A1 high (``b1_a1``) at every point, and no single change reaches 0.8. The footer at 4.0 um (four fingers in two columns, 8 sites) reaches 0.837. With the output inverter at 6.0 um and 0.5 um and the precharge at 1.0 um the cell reaches 0.754. The weaker output nfet raises the switching point of the output inverter, so the glitch margin falls to 43.4 mV at ss_hot, just above the target. Within the drawn 7 sites the fastest point (precharge=1,output_n=0.5) stops at 0.902, so the delay ratio alone asks for the wider footer. A wider pull-down helps this arc little and costs three sites.

Note that the area stretch rows of the specification (one and a half times the kit cell, 20.64, 16.89 and 22.52 um2) are measured on the bounding box, which adds the half rails and the n-well overhang to the areas here. By that measure 8 sites give 24.60 um2 and 7 sites 21.82 um2, so the chosen points of obk_dor4_4 and obk_dao21_4 would each cost their stretch row, and obk_dmaj3_4's stays missed. The cells are still drawn at the sizes of the first table, and the chosen sizes are not drawn yet.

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

Each bench deck is put together the way signoff puts it together: the title, the process section of the kit's model library, the temperature, seed 1, vdd and the corner's parameters from ``signoff/obkeep.limits.toml``, the netlists, then the bench as written. The glitch margin of each false state is read from the bench's own trial lines, the least is kept, and it must equal the bench's ``glitch_margin_mv``. A run that reports an error, stops early, misses a figure or prints one that is not a number stops the study. At the drawn sizes the figures equal signoff's, and ``tests/test_sizing.py`` holds the delay ratio of obk_dor4_4 at tt to signoff's evaluate bench within 1 %, and its energy per cycle to the sum of the committed Liberty's evaluate and precharge energies and the load's C V^2 within 10 % (291.0 against 289.3 fJ at commit 6e33cfa).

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

The area of each point is from a floor-plan rule, not from a drawn layout. With the n-well edge at 2.85 um (the Floor plan page), every n transistor is drawn as fingers of at most 1.0 um and every standard-Vt p transistor as fingers of at most 2.0 um, after parallel transistors (the same gate, drain and source) are merged. The nfets lie in two strips, and the fingers of one gate net pair up in one column, so the n side needs one column for every two fingers of each gate net, plus 2 sites. The p side holds the pfet strip, the diffusion spacing and the keeper's fingers split between two stacked strips, with the edge margins: 0.135 + 0.46 p + 0.29 + 0.27 + (0.46 k/2 + 0.29) + 0.37 um for p pfet fingers and k keeper fingers. The cell needs the wider of the two. Since a drawn cell may be wider than this least width, each point's sites are the drawn sites plus the rule's change from the drawn sizes. The area is sites x 0.46 x 5.44 um2.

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

The run prints each result as it comes, then the tables below and its choice. It writes the same tables to ``build/sizing/CELL.txt``, every point and corner to ``build/sizing/CELL.csv``, and each deck, sized netlist and ngspice log under ``build/sizing/run/CELL/``. On seven jobs the three cells took 154 s together (``obkeep sizing obk_dmaj3_4 obk_dor4_4 obk_dao21_4 --jobs 7`` at commit c3326a3).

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

Each cell's tables were printed by the run named above them, on the netlist that ``make cells`` extracted from the layout of that commit. The sha256 prefix identifies the netlist. A point is named by the widths that differ from the drawn ones. Widths are in um, the pull-down's for each transistor and the other roles' in total. The keeper column counts its 0.42 um fingers, and a point whose keeper still misses the stated glitch height with eight fingers would be marked (unmet). The glitch and hold margins are in mV and the energies in fJ per cycle.

obk_dmaj3_4
~~~~~~~~~~~

Run ``obkeep sizing obk_dmaj3_4 obk_dor4_4 obk_dao21_4 --jobs 7`` at commit c3326a3, on ``build/extracted/obk_dmaj3_4.spice`` (sha256 5e6b0699c40f) beside sky130_fd_sc_hd__maj3_4.

Sizes, keeper and area from the floor-plan rule:

=========================================================  ======  =========  =========  ========  ========  ======  =====  ========
Point                                                      Footer  Pull-down  Precharge  Output p  Output n  Keeper  Sites  Area um2
=========================================================  ======  =========  =========  ========  ========  ======  =====  ========
extracted                                                  1       1          2          4         1         2       7      17.52
footer=1.5                                                 1.5     1          2          4         1         2       7      17.52
footer=2                                                   2       1          2          4         1         2       7      17.52
pulldown=0.75                                              1       0.75       2          4         1         2       7      17.52
pulldown=0.875                                             1       0.875      2          4         1         2       7      17.52
pulldown=1.25                                              1       1.25       2          4         1         2       9      22.52
pulldown=1.5                                               1       1.5        2          4         1         2       9      22.52
pulldown=2                                                 1       2          2          4         1         2       9      22.52
precharge=1                                                1       1          1          4         1         2       7      17.52
precharge=1.5                                              1       1          1.5        4         1         2       7      17.52
output_p=3,output_n=0.5                                    1       1          2          3         0.5       2       7      17.52
output_p=3                                                 1       1          2          3         1         2       7      17.52
output_n=0.5                                               1       1          2          4         0.5       2       7      17.52
output_p=5,output_n=0.5                                    1       1          2          5         0.5       2       8      20.02
output_p=5                                                 1       1          2          5         1         2       8      20.02
output_p=6,output_n=0.5                                    1       1          2          6         0.5       2       8      20.02
output_p=6                                                 1       1          2          6         1         2       8      20.02
footer=2,pulldown=1.25                                     2       1.25       2          4         1         2       9      22.52
footer=2,pulldown=1.5                                      2       1.5        2          4         1         2       9      22.52
footer=2,pulldown=2                                        2       2          2          4         1         2       9      22.52
footer=2,precharge=1                                       2       1          1          4         1         2       7      17.52
footer=2,precharge=1.5                                     2       1          1.5        4         1         2       7      17.52
footer=2,output_p=3,output_n=0.5                           2       1          2          3         0.5       2       7      17.52
footer=2,output_n=0.5                                      2       1          2          4         0.5       2       7      17.52
footer=2,output_p=5,output_n=0.5                           2       1          2          5         0.5       2       8      20.02
footer=2,output_p=6,output_n=0.5                           2       1          2          6         0.5       2       8      20.02
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  2       1.5        1          5         0.5       2       9      22.52
=========================================================  ======  =========  =========  ========  ========  ======  =====  ========

Delay ratio, margins and energy at tt:

=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                                      Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                                  0.937        clk_ac     201.9      c_high       886.7    121.16     134.43
footer=1.5                                                 0.831        clk_ac     172.1      c_high       886.8    120.61     136.19
footer=2                                                   0.783        clk_ac     156.2      c_high       886.8    120.92     138.81
pulldown=0.75                                              1.142        clk_ac     245.9      c_high       886.9    120.80     134.07
pulldown=0.875                                             1.014        clk_ac     223.0      c_high       886.8    120.37     133.65
pulldown=1.25                                              0.856        clk_ac     163.3      c_high       886.5    124.48     137.76
pulldown=1.5                                               0.819        clk_ac     135.2      c_high       886.3    128.70     141.97
pulldown=2                                                 0.811        clk_ab     100.0      c_high       885.8    138.13     151.41
precharge=1                                                0.908        clk_ac     201.9      c_high       887.0    118.07     127.72
precharge=1.5                                              0.923        clk_ac     201.9      c_high       886.8    119.62     131.09
output_p=3,output_n=0.5                                    0.916        clk_ac     194.9      c_high       855.3    112.00     125.28
output_p=3                                                 0.957        clk_ac     205.5      c_high       900.9    116.42     129.69
output_n=0.5                                               0.898        clk_ac     193.2      c_high       841.9    116.79     130.05
output_p=5,output_n=0.5                                    0.898        clk_ac     193.2      c_high       831.5    121.81     135.08
output_p=5                                                 0.935        clk_ac     201.9      c_high       875.7    126.20     139.48
output_p=6,output_n=0.5                                    0.906        clk_ac     189.6      c_high       823.0    126.97     140.25
output_p=6                                                 0.943        clk_ac     201.9      c_high       866.6    131.38     144.66
footer=2,pulldown=1.25                                     0.700        clk_ac     115.8      c_high       886.6    124.52     142.42
footer=2,pulldown=1.5                                      0.656        clk_ac     89.5       c_high       886.4    128.82     146.71
footer=2,pulldown=2                                        0.616        clk_ac     54.3       c_high       886.0    138.27     156.17
footer=2,precharge=1                                       0.758        clk_ac     156.2      c_high       887.0    117.87     132.13
footer=2,precharge=1.5                                     0.770        clk_ac     156.2      c_high       886.9    119.39     135.48
footer=2,output_p=3,output_n=0.5                           0.768        clk_ac     151.0      c_high       855.3    111.97     129.86
footer=2,output_n=0.5                                      0.750        clk_ac     151.0      c_high       841.9    116.74     134.63
footer=2,output_p=5,output_n=0.5                           0.749        clk_ac     147.5      c_high       831.5    121.73     139.61
footer=2,output_p=6,output_n=0.5                           0.754        clk_ac     147.5      c_high       823.1    126.84     144.73
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  0.608        clk_ac     82.4       c_high       831.3    126.72     140.99
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at ss_hot:

=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                                      Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                                  0.941        clk_ac     179.4      c_high       745.5    97.19      107.49
footer=1.5                                                 0.820        clk_ac     146.6      c_high       745.5    96.59      108.63
footer=2                                                   0.767        clk_ac     132.5      c_high       745.5    96.81      110.61
pulldown=0.75                                              1.158        clk_ac     215.3      c_high       745.6    97.04      107.33
pulldown=0.875                                             1.019        clk_ac     191.9      c_high       745.5    96.59      106.89
pulldown=1.25                                              0.846        clk_ac     138.7      c_high       745.1    99.70      110.00
pulldown=1.5                                               0.803        clk_ac     113.8      c_high       744.8    103.04     113.34
pulldown=2                                                 0.788        clk_ab     77.8       c_high       744.1    110.62     120.92
precharge=1                                                0.907        clk_ac     177.8      c_high       745.6    94.45      101.91
precharge=1.5                                              0.925        clk_ac     177.8      c_high       745.6    95.85      104.72
output_p=3,output_n=0.5                                    0.913        clk_ac     170.0      c_high       711.3    89.74      100.03
output_p=3                                                 0.955        clk_ac     179.4      c_high       757.2    93.26      103.56
output_n=0.5                                               0.901        clk_ac     170.0      c_high       700.6    93.71      104.02
output_p=5,output_n=0.5                                    0.906        clk_ac     168.4      c_high       691.7    97.83      108.14
output_p=5                                                 0.942        clk_ac     177.8      c_high       736.0    101.29     111.59
output_p=6,output_n=0.5                                    0.915        clk_ac     168.4      c_high       683.9    102.01     112.31
output_p=6                                                 0.952        clk_ac     177.8      c_high       728.0    105.46     115.77
footer=2,pulldown=1.25                                     0.673        clk_ac     93.4       c_high       745.1    99.63      113.44
footer=2,pulldown=1.5                                      0.625        clk_ac     68.4       c_high       744.8    103.10     116.92
footer=2,pulldown=2                                        0.581        clk_ac     32.5       c_high       744.2    110.78     124.61
footer=2,precharge=1                                       0.739        clk_ac     132.5      c_high       745.7    94.10      105.07
footer=2,precharge=1.5                                     0.753        clk_ac     132.5      c_high       745.6    95.48      107.87
footer=2,output_p=3,output_n=0.5                           0.748        clk_ac     127.8      c_high       711.3    89.52      103.31
footer=2,output_n=0.5                                      0.735        clk_ac     126.2      c_high       700.6    93.47      107.28
footer=2,output_p=5,output_n=0.5                           0.736        clk_ac     126.2      c_high       691.7    97.55      111.35
footer=2,output_p=6,output_n=0.5                           0.743        clk_ac     126.2      c_high       683.9    101.67     115.47
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  0.578        clk_ac     60.6       c_high       691.3    101.19     112.17
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at sf_hot:

=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                                      Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                                  0.909        clk_ac     185.9      c_high       896.6    119.94     133.51
footer=1.5                                                 0.810        clk_ac     156.1      c_high       896.6    119.61     135.56
footer=2                                                   0.764        clk_ac     142.0      c_high       896.6    120.00     138.32
pulldown=0.75                                              1.066        clk_ac     212.3      c_high       896.7    118.50     132.07
pulldown=0.875                                             0.969        clk_ac     196.5      c_high       896.6    118.82     132.40
pulldown=1.25                                              0.842        clk_ac     154.3      c_high       896.4    123.49     137.06
pulldown=1.5                                               0.809        clk_ac     129.7      c_high       896.2    127.70     141.26
pulldown=2                                                 0.798        clk_ab     99.8       c_high       895.8    136.96     150.53
precharge=1                                                0.877        clk_ac     184.2      c_high       896.6    117.08     126.95
precharge=1.5                                              0.893        clk_ac     184.2      c_high       896.6    118.42     130.15
output_p=3,output_n=0.5                                    0.890        clk_ac     177.1      c_high       874.0    110.25     123.83
output_p=3                                                 0.933        clk_ac     189.5      c_high       919.1    114.77     128.34
output_n=0.5                                               0.868        clk_ac     173.6      c_high       850.3    115.35     128.92
output_p=5,output_n=0.5                                    0.864        clk_ac     171.9      c_high       832.4    120.68     134.27
output_p=5                                                 0.904        clk_ac     182.4      c_high       879.3    125.39     138.95
output_p=6,output_n=0.5                                    0.869        clk_ac     168.4      c_high       818.3    126.13     139.70
output_p=6                                                 0.908        clk_ac     180.7      c_high       865.3    130.98     144.55
footer=2,pulldown=1.25                                     0.692        clk_ac     108.6      c_high       896.4    123.77     142.10
footer=2,pulldown=1.5                                      0.652        clk_ac     87.5       c_high       896.3    128.06     146.39
footer=2,pulldown=2                                        0.615        clk_ac     55.9       c_high       895.9    137.38     155.72
footer=2,precharge=1                                       0.736        clk_ac     142.0      c_high       896.7    117.19     131.81
footer=2,precharge=1.5                                     0.750        clk_ac     142.0      c_high       896.6    118.50     134.96
footer=2,output_p=3,output_n=0.5                           0.752        clk_ac     135.0      c_high       874.0    110.61     128.92
footer=2,output_n=0.5                                      0.731        clk_ac     133.2      c_high       850.3    115.67     134.00
footer=2,output_p=5,output_n=0.5                           0.726        clk_ac     131.4      c_high       832.5    120.95     139.27
footer=2,output_p=6,output_n=0.5                           0.729        clk_ac     129.7      c_high       818.3    126.33     144.63
footer=2,pulldown=1.5,precharge=1,output_p=5,output_n=0.5  0.599        clk_ac     77.0       c_high       832.1    126.56     141.19
=========================================================  ===========  =========  =========  ===========  =======  =========  ===========

The run printed its choice:

.. code-block:: text

   chosen: footer=2,output_p=3,output_n=0.5, keeper 2 fingers, delay ratio at most 0.768, glitch margin at least 127.8 mV, 17.52 um2, at most 129.86 fJ per cycle with CLK (10 of 27 points meet both targets; the least area, then the least energy)

obk_dor4_4
~~~~~~~~~~

Run ``obkeep sizing obk_dmaj3_4 obk_dor4_4 obk_dao21_4 --jobs 7`` at commit c3326a3, on ``build/extracted/obk_dor4_4.spice`` (sha256 a3bab20f837f) beside sky130_fd_sc_hd__or4_4.

Sizes, keeper and area from the floor-plan rule:

====================================  ======  =========  =========  ========  ========  ======  =====  ========
Point                                 Footer  Pull-down  Precharge  Output p  Output n  Keeper  Sites  Area um2
====================================  ======  =========  =========  ========  ========  ======  =====  ========
extracted                             none    1          2          4         1         2       7      17.52
pulldown=0.75                         none    0.75       2          4         1         2       7      17.52
pulldown=0.875                        none    0.875      2          4         1         2       7      17.52
pulldown=1.25                         none    1.25       2          4         1         4       8      20.02
pulldown=1.5                          none    1.5        2          4         1         4       8      20.02
pulldown=2                            none    2          2          4         1         4       8      20.02
precharge=1                           none    1          1          4         1         2       7      17.52
precharge=1.5                         none    1          1.5        4         1         2       7      17.52
output_p=3,output_n=0.5               none    1          2          3         0.5       2       7      17.52
output_p=3                            none    1          2          3         1         2       7      17.52
output_n=0.5                          none    1          2          4         0.5       2       7      17.52
output_p=5,output_n=0.5               none    1          2          5         0.5       2       8      20.02
output_p=5                            none    1          2          5         1         2       8      20.02
output_p=6,output_n=0.5               none    1          2          6         0.5       2       8      20.02
output_p=6                            none    1          2          6         1         2       8      20.02
pulldown=1.5,precharge=1              none    1.5        1          4         1         4       8      20.02
pulldown=1.5,precharge=1.5            none    1.5        1.5        4         1         4       8      20.02
pulldown=1.5,output_n=0.5             none    1.5        2          4         0.5       4       8      20.02
pulldown=1.5,output_p=5,output_n=0.5  none    1.5        2          5         0.5       4       9      22.52
pulldown=1.5,output_p=5               none    1.5        2          5         1         4       9      22.52
pulldown=1.5,output_p=6,output_n=0.5  none    1.5        2          6         0.5       4       9      22.52
pulldown=1.5,output_p=6               none    1.5        2          6         1         4       9      22.52
pulldown=0.75,precharge=1             none    0.75       1          4         1         2       7      17.52
pulldown=0.75,precharge=1.5           none    0.75       1.5        4         1         2       7      17.52
pulldown=0.75,output_n=0.5            none    0.75       2          4         0.5       2       7      17.52
pulldown=1.5,precharge=1,output_p=6   none    1.5        1          6         1         4       9      22.52
====================================  ======  =========  =========  ========  ========  ======  =====  ========

Delay ratio, margins and energy at tt:

====================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                 Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
====================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                             0.749        d          40.2       all_low      887.5    291.03     299.29
pulldown=0.75                         0.902        d          68.4       all_low      887.4    267.73     275.99
pulldown=0.875                        0.811        d          52.5       all_low      887.5    282.40     290.65
pulldown=1.25                         0.769        d          77.1       all_low      887.8    314.93     323.19
pulldown=1.5                          0.695        d          49.0       all_low      887.9    319.81     328.06
pulldown=2                            0.611        d          13.9       all_low      888.0    327.16     335.41
precharge=1                           0.733        d          38.5       all_low      887.6    199.09     203.73
precharge=1.5                         0.741        d          38.5       all_low      887.6    247.61     254.06
output_p=3,output_n=0.5               0.753        d          35.0       all_low      855.8    283.44     291.70
output_p=3                            0.785        d          42.0       all_low      901.6    287.23     295.48
output_n=0.5                          0.720        d          33.2       all_low      842.5    287.36     295.62
output_p=5,output_n=0.5               0.710        d          31.4       all_low      832.2    291.46     299.71
output_p=5                            0.737        d          38.5       all_low      876.5    295.09     303.34
output_p=6,output_n=0.5               0.710        d          31.4       all_low      823.9    295.60     303.85
output_p=6                            0.735        d          36.7       all_low      867.6    299.14     307.39
pulldown=1.5,precharge=1              0.684        d          49.0       all_low      887.9    218.69     223.33
pulldown=1.5,precharge=1.5            0.689        d          49.0       all_low      887.9    270.55     277.00
pulldown=1.5,output_n=0.5             0.673        d          43.7       all_low      842.9    315.90     324.15
pulldown=1.5,output_p=5,output_n=0.5  0.652        d          42.0       all_low      832.6    319.89     328.15
pulldown=1.5,output_p=5               0.672        d          47.3       all_low      876.9    323.71     331.96
pulldown=1.5,output_p=6,output_n=0.5  0.643        d          42.0       all_low      824.2    324.11     332.37
pulldown=1.5,output_p=6               0.662        d          47.3       all_low      867.7    327.77     336.03
pulldown=0.75,precharge=1             0.880        d          68.4       all_low      887.6    195.02     199.66
pulldown=0.75,precharge=1.5           0.890        d          68.4       all_low      887.5    238.40     244.85
pulldown=0.75,output_n=0.5            0.863        d          61.3       all_low      842.5    262.96     271.22
pulldown=1.5,precharge=1,output_p=6   0.651        d          47.3       all_low      867.8    227.15     231.79
====================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at ss_hot:

====================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                 Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
====================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                             0.707        d          24.7       all_low      745.8    187.57     194.06
pulldown=0.75                         0.860        d          49.7       all_low      745.9    168.15     174.64
pulldown=0.875                        0.768        d          34.1       all_low      745.8    179.06     185.54
pulldown=1.25                         0.734        d          70.0       all_low      746.0    209.50     215.99
pulldown=1.5                          0.651        d          41.9       all_low      745.9    213.44     219.93
pulldown=2                            0.562        d          5.9        all_low      745.9    219.20     225.69
precharge=1                           0.690        d          24.7       all_low      746.1    137.12     140.77
precharge=1.5                         0.698        d          24.7       all_low      745.9    164.86     169.94
output_p=3,output_n=0.5               0.704        d          18.4       all_low      711.8    181.49     187.98
output_p=3                            0.737        d          24.7       all_low      757.5    184.55     191.03
output_n=0.5                          0.677        d          16.9       all_low      700.9    184.57     191.05
output_p=5,output_n=0.5               0.670        d          18.4       all_low      692.0    187.78     194.27
output_p=5                            0.698        d          24.7       all_low      736.5    190.70     197.19
output_p=6,output_n=0.5               0.672        d          16.9       all_low      684.3    191.02     197.51
output_p=6                            0.698        d          23.1       all_low      728.4    193.87     200.36
pulldown=1.5,precharge=1              0.639        d          41.9       all_low      746.1    154.04     157.70
pulldown=1.5,precharge=1.5            0.645        d          41.9       all_low      746.0    184.79     189.86
pulldown=1.5,output_n=0.5             0.629        d          35.6       all_low      701.0    210.14     216.62
pulldown=1.5,output_p=5,output_n=0.5  0.611        d          35.6       all_low      692.2    213.40     219.89
pulldown=1.5,output_p=5               0.632        d          40.3       all_low      736.6    216.57     223.06
pulldown=1.5,output_p=6,output_n=0.5  0.604        d          34.1       all_low      684.5    216.78     223.26
pulldown=1.5,output_p=6               0.623        d          40.3       all_low      728.6    219.87     226.36
pulldown=0.75,precharge=1             0.835        d          49.7       all_low      746.1    133.39     137.05
pulldown=0.75,precharge=1.5           0.847        d          49.7       all_low      746.0    155.85     160.92
pulldown=0.75,output_n=0.5            0.821        d          45.0       all_low      701.0    164.47     170.96
pulldown=1.5,precharge=1,output_p=6   0.612        d          40.3       all_low      728.8    160.91     164.57
====================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at sf_hot:

====================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                 Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
====================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                             0.738        d          29.5       all_low      897.9    278.88     287.27
pulldown=0.75                         0.871        d          45.3       all_low      897.7    263.94     272.34
pulldown=0.875                        0.793        d          36.5       all_low      897.8    272.29     280.69
pulldown=1.25                         0.768        d          85.7       all_low      897.9    302.57     310.96
pulldown=1.5                          0.697        d          61.1       all_low      897.8    307.41     315.81
pulldown=2                            0.617        d          29.5       all_low      897.8    314.62     323.02
precharge=1                           0.722        d          29.5       all_low      897.7    193.13     197.82
precharge=1.5                         0.730        d          29.5       all_low      897.8    238.18     244.73
output_p=3,output_n=0.5               0.746        d          24.2       all_low      875.0    271.10     279.50
output_p=3                            0.778        d          33.0       all_low      920.3    274.77     283.17
output_n=0.5                          0.709        d          22.5       all_low      851.5    275.24     283.64
output_p=5,output_n=0.5               0.696        d          20.7       all_low      833.7    279.58     287.98
output_p=5                            0.723        d          29.5       all_low      880.2    283.14     291.53
output_p=6,output_n=0.5               0.694        d          18.9       all_low      819.2    283.94     292.34
output_p=6                            0.719        d          26.0       all_low      865.8    287.50     295.89
pulldown=1.5,precharge=1              0.686        d          61.1       all_low      897.9    213.33     218.02
pulldown=1.5,precharge=1.5            0.692        d          61.1       all_low      897.9    261.65     268.20
pulldown=1.5,output_n=0.5             0.675        d          54.1       all_low      851.7    303.54     311.94
pulldown=1.5,output_p=5,output_n=0.5  0.651        d          52.3       all_low      833.7    307.66     316.06
pulldown=1.5,output_p=5               0.672        d          59.4       all_low      880.2    311.46     319.85
pulldown=1.5,output_p=6,output_n=0.5  0.641        d          48.8       all_low      819.2    311.97     320.36
pulldown=1.5,output_p=6               0.660        d          57.6       all_low      865.9    315.68     324.08
pulldown=0.75,precharge=1             0.848        d          45.3       all_low      897.6    188.97     193.67
pulldown=0.75,precharge=1.5           0.859        d          45.3       all_low      897.6    229.81     236.36
pulldown=0.75,output_n=0.5            0.833        d          36.5       all_low      851.3    259.57     267.97
pulldown=1.5,precharge=1,output_p=6   0.648        d          57.6       all_low      866.0    222.33     227.03
====================================  ===========  =========  =========  ===========  =======  =========  ===========

The run printed its choice:

.. code-block:: text

   chosen: pulldown=1.5,precharge=1, keeper 4 fingers, delay ratio at most 0.686, glitch margin at least 41.9 mV, 20.02 um2, at most 223.33 fJ per cycle with CLK (7 of 26 points meet both targets; the least area, then the least energy)

obk_dao21_4
~~~~~~~~~~~

Run ``obkeep sizing obk_dmaj3_4 obk_dor4_4 obk_dao21_4 --jobs 7`` at commit c3326a3, on ``build/extracted/obk_dao21_4.spice`` (sha256 35cd6ab1323c) beside sky130_fd_sc_hd__a21o_4.

Sizes, keeper and area from the floor-plan rule:

============================================  ======  =========  =========  ========  ========  ======  =====  ========
Point                                         Footer  Pull-down  Precharge  Output p  Output n  Keeper  Sites  Area um2
============================================  ======  =========  =========  ========  ========  ======  =====  ========
extracted                                     2       1          2          4         1         2       7      17.52
footer=3                                      3       1          2          4         1         2       8      20.02
footer=4                                      4       1          2          4         1         2       8      20.02
pulldown=0.75                                 2       0.75       2          4         1         2       7      17.52
pulldown=0.875                                2       0.875      2          4         1         2       7      17.52
pulldown=1.25                                 2       1.25       2          4         1         2       10     25.02
pulldown=1.5                                  2       1.5        2          4         1         2       10     25.02
pulldown=2                                    2       2          2          4         1         4       10     25.02
precharge=1                                   2       1          1          4         1         2       7      17.52
precharge=1.5                                 2       1          1.5        4         1         2       7      17.52
output_p=3,output_n=0.5                       2       1          2          3         0.5       2       7      17.52
output_p=3                                    2       1          2          3         1         2       7      17.52
output_n=0.5                                  2       1          2          4         0.5       2       7      17.52
output_p=5,output_n=0.5                       2       1          2          5         0.5       2       8      20.02
output_p=5                                    2       1          2          5         1         2       8      20.02
output_p=6,output_n=0.5                       2       1          2          6         0.5       2       8      20.02
output_p=6                                    2       1          2          6         1         2       8      20.02
footer=4,pulldown=1.25                        4       1.25       2          4         1         2       11     27.53
footer=4,pulldown=1.5                         4       1.5        2          4         1         4       11     27.53
footer=4,precharge=1                          4       1          1          4         1         2       8      20.02
footer=4,precharge=1.5                        4       1          1.5        4         1         2       8      20.02
footer=4,output_n=0.5                         4       1          2          4         0.5       2       8      20.02
footer=4,output_p=5,output_n=0.5              4       1          2          5         0.5       2       8      20.02
footer=4,output_p=5                           4       1          2          5         1         2       8      20.02
footer=4,output_p=6,output_n=0.5              4       1          2          6         0.5       2       8      20.02
footer=4,output_p=6                           4       1          2          6         1         2       8      20.02
precharge=1,output_n=0.5                      2       1          1          4         0.5       2       7      17.52
precharge=1.5,output_n=0.5                    2       1          1.5        4         0.5       2       7      17.52
footer=4,precharge=1,output_p=6,output_n=0.5  4       1          1          6         0.5       2       8      20.02
============================================  ======  =========  =========  ========  ========  ======  =====  ========

Delay ratio, margins and energy at tt:

============================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                         Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
============================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                     0.950        b1_a1      89.5       a1_high      887.0    114.10     132.29
footer=3                                      0.872        b1_a1      73.6       a1_high      887.0    115.52     138.36
footer=4                                      0.836        b1_a1      66.6       a1_high      887.0    117.11     144.59
pulldown=0.75                                 1.019        b1_a1      119.3      a1_high      887.0    110.34     128.54
pulldown=0.875                                0.977        b1_a1      101.8      a1_high      887.0    112.19     130.38
pulldown=1.25                                 0.922        b1_a1      56.1       a1_high      887.0    118.29     136.49
pulldown=1.5                                  0.912        b1_a1      35.0       a1_high      887.0    122.58     140.77
pulldown=2                                    1.024        b1_a1      103.5      a1_high      887.6    144.98     163.18
precharge=1                                   0.935        b1_a1      87.7       a1_high      887.2    111.15     125.73
precharge=1.5                                 0.943        b1_a1      89.5       a1_high      887.1    112.65     129.02
output_p=3,output_n=0.5                       0.977        b1_a1      82.4       a1_high      855.3    105.29     123.46
output_p=3                                    1.014        b1_a1      91.2       a1_high      901.1    109.56     127.74
output_n=0.5                                  0.918        b1_a1      82.4       a1_high      842.0    109.97     128.17
output_p=5,output_n=0.5                       0.889        b1_a1      80.7       a1_high      831.7    114.83     133.03
output_p=5                                    0.920        b1_a1      87.7       a1_high      876.0    118.87     137.07
output_p=6,output_n=0.5                       0.876        b1_a1      78.9       a1_high      823.4    119.77     137.97
output_p=6                                    0.905        b1_a1      85.9       a1_high      867.1    123.72     141.91
footer=4,pulldown=1.25                        0.796        b1_a1      35.0       a1_high      887.0    121.30     148.80
footer=4,pulldown=1.5                         0.849        b1_a1      96.5       a1_high      887.6    137.72     165.24
footer=4,precharge=1                          0.823        b1_a1      66.6       a1_high      887.1    114.17     138.04
footer=4,precharge=1.5                        0.830        b1_a1      66.6       a1_high      887.0    115.65     141.31
footer=4,output_n=0.5                         0.808        b1_a1      59.6       a1_high      842.0    112.88     140.36
footer=4,output_p=5,output_n=0.5              0.780        b1_a1      59.6       a1_high      831.7    117.76     145.25
footer=4,output_p=5                           0.805        b1_a1      64.8       a1_high      876.0    121.88     149.34
footer=4,output_p=6,output_n=0.5              0.766        b1_a1      57.8       a1_high      823.4    122.73     150.19
footer=4,output_p=6                           0.789        b1_a1      64.8       a1_high      867.1    126.76     154.22
precharge=1,output_n=0.5                      0.902        b1_a1      80.7       a1_high      842.3    106.95     121.51
precharge=1.5,output_n=0.5                    0.910        b1_a1      80.7       a1_high      842.1    108.51     124.90
footer=4,precharge=1,output_p=6,output_n=0.5  0.754        b1_a1      57.8       a2_high      823.4    119.63     143.47
============================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at ss_hot:

============================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                         Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
============================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                     0.946        b1_a1      71.6       a2_high      745.3    91.59      105.62
footer=3                                      0.848        b1_a1      57.5       a1_high      745.3    92.80      110.38
footer=4                                      0.804        b1_a1      51.3       a1_high      745.3    94.18      115.27
pulldown=0.75                                 1.014        b1_a1      99.7       a1_high      745.5    88.46      102.49
pulldown=0.875                                0.970        b1_a1      84.1       a1_high      745.4    90.00      104.03
pulldown=1.25                                 0.914        b1_a1      38.7       a1_high      745.0    95.06      109.10
pulldown=1.5                                  0.904        b1_a1      15.3       a2_high      744.8    98.64      112.68
pulldown=2                                    1.044        b1_a1      102.8      a1_high      745.2    118.23     132.29
precharge=1                                   0.927        b1_a1      70.0       a2_high      745.5    88.97      100.16
precharge=1.5                                 0.936        b1_a1      71.6       a1_high      745.4    90.33      102.96
output_p=3,output_n=0.5                       0.962        b1_a1      66.9       a1_high      711.3    84.36      98.40
output_p=3                                    1.002        b1_a1      73.1       a1_high      757.0    87.82      101.85
output_n=0.5                                  0.910        b1_a1      65.3       a1_high      700.4    88.22      102.25
output_p=5,output_n=0.5                       0.886        b1_a1      63.7       a2_high      691.5    92.18      106.23
output_p=5                                    0.919        b1_a1      71.6       a2_high      735.9    95.50      109.52
output_p=6,output_n=0.5                       0.876        b1_a1      62.2       a2_high      683.8    96.20      110.24
output_p=6                                    0.907        b1_a1      71.6       a1_high      727.9    99.43      113.46
footer=4,pulldown=1.25                        0.760        b1_a1      16.9       a2_high      745.0    97.69      118.80
footer=4,pulldown=1.5                         0.822        b1_a1      90.3       a1_high      745.5    111.84     132.99
footer=4,precharge=1                          0.789        b1_a1      49.7       a2_high      745.5    91.56      109.82
footer=4,precharge=1.5                        0.797        b1_a1      51.3       a1_high      745.4    92.89      112.57
footer=4,output_n=0.5                         0.774        b1_a1      45.0       a2_high      700.4    90.71      111.80
footer=4,output_p=5,output_n=0.5              0.749        b1_a1      43.4       a1_high      691.5    94.68      115.80
footer=4,output_p=5                           0.777        b1_a1      49.7       a1_high      735.9    98.07      119.16
footer=4,output_p=6,output_n=0.5              0.738        b1_a1      41.9       a2_high      683.8    98.69      119.79
footer=4,output_p=6                           0.763        b1_a1      49.7       a1_high      727.9    102.02     123.12
precharge=1,output_n=0.5                      0.890        b1_a1      65.3       a1_high      700.6    85.54      96.73
precharge=1.5,output_n=0.5                    0.900        b1_a1      65.3       a1_high      700.5    86.93      99.57
footer=4,precharge=1,output_p=6,output_n=0.5  0.723        b1_a1      43.4       a1_high      684.0    95.95      114.22
============================================  ===========  =========  =========  ===========  =======  =========  ===========

Delay ratio, margins and energy at sf_hot:

============================================  ===========  =========  =========  ===========  =======  =========  ===========
Point                                         Delay ratio  Worst arc  Glitch mV  Worst state  Hold mV  Energy fJ  With CLK fJ
============================================  ===========  =========  =========  ===========  =======  =========  ===========
extracted                                     0.952        b1_a1      75.2       a1_high      897.3    113.64     132.30
footer=3                                      0.873        b1_a1      61.1       a1_high      897.3    115.10     138.53
footer=4                                      0.837        b1_a1      54.1       a1_high      897.3    116.71     144.95
pulldown=0.75                                 1.008        b1_a1      91.0       a1_high      897.2    109.96     128.63
pulldown=0.875                                0.973        b1_a1      82.2       a1_high      897.3    111.78     130.45
pulldown=1.25                                 0.928        b1_a1      50.6       a1_high      897.3    117.66     136.33
pulldown=1.5                                  0.920        b1_a1      31.2       a1_high      897.1    121.74     140.40
pulldown=2                                    1.039        b1_a1      122.7      a1_high      897.3    144.27     162.94
precharge=1                                   0.935        b1_a1      75.2       a1_high      897.1    110.90     125.85
precharge=1.5                                 0.943        b1_a1      75.2       a1_high      897.2    112.19     128.99
output_p=3,output_n=0.5                       0.982        b1_a1      69.9       a1_high      874.4    104.59     123.24
output_p=3                                    1.019        b1_a1      78.7       a1_high      919.7    108.76     127.39
output_n=0.5                                  0.919        b1_a1      66.4       a1_high      850.9    109.54     128.19
output_p=5,output_n=0.5                       0.888        b1_a1      64.6       a1_high      833.2    114.66     133.30
output_p=5                                    0.918        b1_a1      73.4       a1_high      879.8    118.71     137.34
output_p=6,output_n=0.5                       0.873        b1_a1      62.9       a1_high      818.8    119.85     138.52
output_p=6                                    0.901        b1_a1      73.4       a1_high      865.4    123.84     142.49
footer=4,pulldown=1.25                        0.801        b1_a1      29.5       a1_high      897.3    120.78     149.00
footer=4,pulldown=1.5                         0.862        b1_a1      108.6      a1_high      897.5    137.72     165.98
footer=4,precharge=1                          0.823        b1_a1      54.1       a1_high      897.1    113.99     138.49
footer=4,precharge=1.5                        0.830        b1_a1      54.1       a1_high      897.2    115.27     141.65
footer=4,output_n=0.5                         0.809        b1_a1      47.1       a1_high      850.8    112.56     140.80
footer=4,output_p=5,output_n=0.5              0.778        b1_a1      45.3       a1_high      833.2    117.69     145.93
footer=4,output_p=5                           0.803        b1_a1      52.3       a1_high      879.9    121.79     150.02
footer=4,output_p=6,output_n=0.5              0.762        b1_a1      45.3       a1_high      818.8    122.89     151.10
footer=4,output_p=6                           0.785        b1_a1      52.3       a1_high      865.4    126.97     155.20
precharge=1,output_n=0.5                      0.902        b1_a1      66.4       a1_high      850.9    106.65     121.59
precharge=1.5,output_n=0.5                    0.911        b1_a1      66.4       a1_high      850.8    108.07     124.88
footer=4,precharge=1,output_p=6,output_n=0.5  0.749        b1_a1      43.6       a1_high      818.6    120.15     144.66
============================================  ===========  =========  =========  ===========  =======  =========  ===========

The run printed its choice:

.. code-block:: text

   chosen: footer=4,precharge=1,output_p=6,output_n=0.5, keeper 2 fingers, delay ratio at most 0.754, glitch margin at least 43.4 mV, 20.02 um2, at most 144.66 fJ per cycle with CLK (4 of 29 points meet both targets; the least area, then the least energy)

