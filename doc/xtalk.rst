Crosstalk at the dynamic node
=============================

A wire routed past a domino cell couples onto its dynamic node ``dyn``. When the wire switches, the charge that it pushes through the coupling capacitance C12 moves ``dyn``, and if ``dyn`` moves far enough the output inverter flips Z. ``obkeep xtalk`` measures how fast an aggressor edge each cell survives, on the netlist that ``signoff extract`` writes, and sets the crosstalk paper's model (Crosstalk at the Dynamic Node of Domino CMOS Circuits, sections 2 and 3) beside the simulation.

Method
------

An ideal ramp with a full supply swing is coupled through C12 to ``dyn`` of the extracted cell. Z carries the evaluate bench's load of 10 fF. The cell is held in one of the three failure modes of the crosstalk paper, section 2:

.. list-table::
   :header-rows: 1

   * - Mode
     - Cell state
     - Aggressor edge
     - Z fails when
   * - precharge
     - CLK low, every input low
     - falling
     - it rises above half the supply
   * - evaluate, conducting
     - CLK high, the inputs of ``[xtalk] conducting`` in ``cell.toml`` high, Z high
     - rising
     - it falls below half the supply
   * - evaluate, keeper only
     - CLK high, every input low, Z low
     - falling
     - it rises above half the supply

The conducting inputs are the slowest branch of each cell's evaluate bench: A and C of obk_dmaj3_4, A1 and A2 of obk_dao21_4, and A of obk_dor4_4. Every mode starts from its own operating point (``dyn`` is set high by a node set in the keeper-only mode), and the run fails if a mode's operating point is not its state. The aggressor starts 1 ns into the run, and Z is watched for 100 ns after its edge ends, because near the boundary ``dyn`` can hang at the inverter's switching point before Z flips.

For each C12 of the grid the boundary is found by bisection in the edge time. The fastest edge of the range is tried first, and if Z holds the point has no failing edge in the range. Then the slowest edge is tried, and if Z still flips it is extended tenfold once. A point whose extended edge still flips Z is undecided, and it is a listed miss. Otherwise the edge is bisected at the geometric mean of the bracket for a fixed count of steps (8 by default, so the bracket closes to 1.8 % over the 20 ps to 2 ns range). The boundary is the fastest edge seen to hold.

One ngspice process loads the models once for each corner and runs every point of its cells in its ``.control`` block, with one thread, in its own folder under ``build/xtalk/run/``. The three modes of every cell in a process are separate instances that are bisected together, so each transient run advances every mode by one step. Where there are more cores than corners, the cells are split across further processes.

Run the study with::

   make xtalk

or ``obkeep xtalk CELL ... --c12 5f:60f:5f --tf 20p:2n --corners tt,ss_hot,sf_hot``. Each point is printed as it finishes, then a report per cell and corner, which is also written as ``build/xtalk/CORNER/CELL.csv`` with the model inputs in ``CELL.inputs.csv``.

The model and its inputs
------------------------

The model's inputs are measured on the same extracted netlist and in the same process:

* C2 and R of each mode come from the admittance of ``dyn`` at 1 MHz at the mode's operating point, with C12 set to 1e-21 F. R is the inverse of its real part and C2 its imaginary part over the angular frequency. This is the small-signal resistance at zero drain voltage, the linear-region reading of the crosstalk paper, section 4.
* VIL and VIH are the two inputs at which the output inverter's gain is -1, from a sweep of ``dyn`` in a second instance of the cell. C_out is the capacitance of Z with its load, from the admittance of Z in the keeper-only mode.
* The inverter pfet's beta and threshold come from a sweep of ``dyn`` with Z held at 0 V, fitted to I = beta (Vsg - \|Vtp\|)^2 at gate drives of VDD - VIL plus and minus 0.1 V. This is the form in which eq. 3 uses them.

Eq. 1 gives the change of ``dyn`` for an edge of length t as dV2 = dV1 (C12/C)(1 - e^-x)/x, with C = C12 + C2 and x = t/RC. Z is taken to survive while dV2 stays below a limit: VDD - VIL for a falling edge (eq. 9) and VIH for a rising one (eq. 10). With k = (C/C12)(limit/dV1), the least safe edge follows from (1 - e^-x)/x = k:

* for k >= 1, no edge fails;
* for 5/8 <= k < 1, the small-x expansion of eq. 7 to 10 gives x = 3/2 (1 - sqrt(8k/3 - 5/3));
* for k < 5/8, the expansion has no real root, so eq. 1 is solved exactly by bisection and the point is flagged.

The printed eq. 7 to 10 put C/C2 under the root, where eq. 6, from which they are derived, gives C/C12. The project uses C/C12 for every figure that it judges, and it also prints the edge from the printed form in the column "printed". Eq. 4 gives V_W as a fraction of VDD, so the limit of eq. 7 is read as VDD(1 - V_W). W_MIN comes from eq. 3 with the drop dV2 = VDD - VIL, the drop at which ``dyn`` reaches VIL. The crosstalk paper derives V_W for a falling pulse only (section 2.1), so eq. 4 and 7 are compared in the precharge and keeper-only modes.

The model is on the safe side at a point when its least safe edge is at least as slow as the simulated boundary, both taken within the swept range. A point with no failing edge in the range counts as a boundary at the range's fastest edge, and an undecided point is never on the safe side. The specification asks for the eq. 9/10 edge to be on the safe side at 90 % of the grid of each cell and corner.

Results
-------

These figures were made by the crosstalk benches of ``signoff run signoff/obkeep.toml`` (inside ``make test``) on 2026-12-20, on commit 0efabdf with the cells of 7 sites, over C12 from 5 to 60 fF in steps of 5 fF, edges from 20 ps to 2 ns and 8 bisection steps. No point was undecided.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - eq. 9/10 safe side (%)
     - eq. 4/7 safe side (%)
     - Least safe edge at 35 fF (ps)
     - First failure
     - Flips at 5 fF and 20 ps
   * - obk_dmaj3_4
     - tt
     - 77.78
     - 50.00
     - 297.1
     - keeper only, 20 fF
     - 0
   * - obk_dmaj3_4
     - ss_hot
     - 75.00
     - 50.00
     - 547.7
     - keeper only, 20 fF
     - 0
   * - obk_dmaj3_4
     - sf_hot
     - 72.22
     - 45.83
     - 382.2
     - keeper only, 20 fF
     - 0
   * - obk_dor4_4
     - tt
     - 77.78
     - 54.17
     - 281.5
     - keeper only, 25 fF
     - 0
   * - obk_dor4_4
     - ss_hot
     - 77.78
     - 50.00
     - 509.7
     - keeper only, 20 fF
     - 0
   * - obk_dor4_4
     - sf_hot
     - 75.00
     - 50.00
     - 362.1
     - keeper only, 20 fF
     - 0
   * - obk_dao21_4
     - tt
     - 77.78
     - 50.00
     - 286.6
     - keeper only, 20 fF
     - 0
   * - obk_dao21_4
     - ss_hot
     - 77.78
     - 50.00
     - 509.7
     - keeper only, 20 fF
     - 0
   * - obk_dao21_4
     - sf_hot
     - 75.00
     - 50.00
     - 362.1
     - keeper only, 20 fF
     - 0

The least safe edge at 35 fF is set by the keeper-only mode in every case. obk_dor4_4 and obk_dao21_4 give the same boundaries at ss_hot and sf_hot to the bisection's resolution, because they share the keeper, the output inverter and nearly the same ``dyn`` capacitance, and differ by 5 ps at tt.

Every eq. 9/10 miss lies in the keeper-only mode, from 20 or 25 fF up to 60 fF, except one point of obk_dmaj3_4 at sf_hot (conducting mode at 60 fF). There eq. 9 asks for a faster edge than the simulation needs, so the model is not on the safe side, and the specification's 90 % mark is missed at every cell and corner. The cause is the keeper's resistance. The model takes the small-signal value at zero drain voltage, 5.2 kOhm at tt, which gives 192 uA for a 1 V drop of ``dyn``, but the keeper of obk_dmaj3_4 carries 96 uA with ``dyn`` at 0.8 V and Z at 0 V (a DC sweep of its extracted netlist at tt). The keeper pulls ``dyn`` back half as hard as the model assumes. The eq. 4/7 misses are exactly the points of the precharge and keeper-only modes where the simulation finds a failing edge. W_MIN from eq. 3 is 265, 561 and 198 ps at tt, ss_hot and sf_hot, long enough that eq. 4 gives V_W between -0.58 and 0.05, so the limit of eq. 7 is at least 0.95 VDD and eq. 7 says that no edge fails at any point (``make xtalk`` at commit abb3c0a, whose safe-side figures equal the benches').

The full grid of obk_dmaj3_4 at tt shows the pattern (edges in ps; "<= 20" means that no edge of the range flips Z; eq. 4/7 said that no edge fails at every point):

.. list-table::
   :header-rows: 1

   * - C12 (fF)
     - precharge, simulated
     - precharge, eq. 9
     - conducting, simulated
     - conducting, eq. 10
     - keeper only, simulated
     - keeper only, eq. 9
   * - 15
     - <= 20
     - 2.1
     - <= 20
     - 0
     - <= 20
     - 19.7
   * - 20
     - <= 20
     - 11.7
     - <= 20
     - 0
     - 42.6
     - 57.8
   * - 25
     - <= 20
     - 21.1
     - <= 20
     - 8.1
     - 132.2
     - 95.8
   * - 35
     - <= 20
     - 40.3
     - <= 20
     - 41.6
     - 291.8
     - 174.1
   * - 50
     - 26.7
     - 70.8
     - 51.0
     - 91.3
     - 528.3
     - 300.4
   * - 60
     - 63.2
     - 92.7
     - 118.7
     - 125.2
     - 679.6
     - 392.2

Every cell survives the survival rows (``CELL_xtalk_survive``, C12 = 5 fF and a 20 ps edge) in all three modes at every corner.

Model inputs
~~~~~~~~~~~~

Measured in the same run. The precharge and keeper-only resistances are the same in all three cells, which share the precharge device and the keeper.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - C2 precharge / conducting / keeper only (fF)
     - R precharge / conducting / keeper only (kOhm)
     - VIL, VIH (V)
     - C_out (fF)
     - beta (mA/V2), \|Vtp\| (V)
   * - obk_dmaj3_4
     - tt
     - 10.79 / 16.41 / 9.69
     - 1.296 / 2.429 / 5.217
     - 0.786, 1.044
     - 14.91
     - 0.529, 0.515
   * - obk_dmaj3_4
     - ss_hot
     - 11.10 / 16.96 / 10.08
     - 1.727 / 3.946 / 7.806
     - 0.758, 0.960
     - 15.19
     - 0.433, 0.472
   * - obk_dmaj3_4
     - sf_hot
     - 11.04 / 16.02 / 10.09
     - 1.440 / 2.844 / 6.120
     - 0.753, 1.051
     - 14.89
     - 0.427, 0.421
   * - obk_dor4_4
     - tt
     - 11.97 / 13.05 / 10.86
     - 1.296 / 0.810 / 5.217
     - 0.786, 1.044
     - 14.87
     - 0.529, 0.515
   * - obk_dor4_4
     - ss_hot
     - 12.35 / 13.51 / 11.33
     - 1.727 / 1.315 / 7.806
     - 0.758, 0.960
     - 15.15
     - 0.433, 0.472
   * - obk_dor4_4
     - sf_hot
     - 12.11 / 13.00 / 11.16
     - 1.440 / 0.948 / 6.120
     - 0.753, 1.051
     - 14.85
     - 0.427, 0.421
   * - obk_dao21_4
     - tt
     - 12.06 / 17.01 / 10.97
     - 1.296 / 1.214 / 5.217
     - 0.786, 1.044
     - 14.91
     - 0.529, 0.515
   * - obk_dao21_4
     - ss_hot
     - 12.45 / 17.63 / 11.44
     - 1.727 / 1.973 / 7.806
     - 0.758, 0.960
     - 15.18
     - 0.433, 0.472
   * - obk_dao21_4
     - sf_hot
     - 12.20 / 16.64 / 11.26
     - 1.440 / 1.422 / 6.120
     - 0.753, 1.051
     - 14.88
     - 0.427, 0.421

The conducting-mode C2 includes the internal nodes that the conducting branch joins to ``dyn``, as section 2.2 of the crosstalk paper describes.

Comparison with the reference papers
------------------------------------

These figures are printed for comparison only and are never pass marks. The crosstalk paper's majority gate (section 4) has C2 = 15.897 fF and a keeper of 160.24 kOhm, and at 35 fF it gives a least safe fall time of 210 ps with the pulse width and 500 ps without (section 3). obk_dmaj3_4 at tt has C2 = 9.69 fF in the keeper-only mode and a keeper of 5.217 kOhm, and at 35 fF its simulated boundary is 291.8 ps, eq. 9 gives 174.1 ps and eq. 7 says that no edge fails.

The noise-tolerant OR paper gives the leakage of wide OR gates in 90 nm (Table 1): 25.49 nA footless, 257 nA footed and 702 nA for the dynamic-node footer. The committed tt Liberty of this library gives an evaluate-phase leakage with the function false of 1.35 nW for obk_dmaj3_4, which is 0.75 nA at 1.8 V.

Coupling in the routed block
----------------------------

The routed block ``obk_carry4`` (the Domino carry block page) shows how much coupling real wires put onto ``dyn``. Run::

   obkeep coupling

It extracts the routed GDS with Magic, hierarchically, sums the coupling records between every pair of nets, and matches each ``dyn`` to its instance through the block's netlist. Each coupling onto a ``dyn`` is classed as routed (a net of the block, the cell's own inputs and CLK included), supply, another cell's internal net, or the victim cell's own internal nets and output. The report goes to ``build/coupling/obk_carry4.txt``.

These are the largest routed couplings of the block that ``make block`` wrote from commit 0efabdf, with every domino cell at 7 sites (``obkeep coupling`` at the same commit). The part inside the cell is the cell's own wiring of that input.

.. list-table::
   :header-rows: 1

   * - dyn
     - Aggressor
     - Total (fF)
     - Inside the cell (fF)
     - Added by routing (fF)
   * - maj0/dyn (obk_dmaj3_4)
     - CLK
     - 0.300
     - 0.092
     - 0.207
   * - zero/dyn (obk_dor4_4)
     - CLK
     - 0.241
     - 0.066
     - 0.175
   * - maj2/dyn (obk_dmaj3_4)
     - CLK
     - 0.223
     - 0.092
     - 0.130
   * - maj0/dyn (obk_dmaj3_4)
     - b[0]
     - 0.217
     - 0.015
     - 0.202
   * - term1/dyn (obk_dao21_4)
     - CLK
     - 0.210
     - 0.095
     - 0.114

The largest is 0.30 fF, a sixteenth of the 5 fF of the survival rows, so their C12 stays at 5 fF. The largest coupling from a routed net with no part inside the victim cell is 0.15 fF (term[2] onto maj2/dyn). VPWR couples 0.61 to 0.78 fF onto every ``dyn``, but it does not switch.

Sign-off
--------

signoff runs the same search as a bench for each cell (``xtalk_obk_dmaj3_4``, ``xtalk_obk_dor4_4`` and ``xtalk_obk_dao21_4``, each ``obkeep xtalk CELL --bench``) once per corner, on its own extracted netlist and model header. Each prints ``safe_side_pct`` for the locked row ``CELL_xtalk``, ``flips`` for the project's row ``CELL_xtalk_survive``, and ``width_safe_side_pct`` and ``undecided_points`` beside them. ``make signoff`` prints the benches' time after the run. In the run above the nine benches took 232 s together, about 116 s on two cores, against the 10 minutes that the plan allows on two cores.
