Design review record
====================

The architecture of obkeep went through a design review before any cell was drawn, and the plan was changed where the review found faults. This page lists each finding with the fix that was taken and the test or run that now covers it. Where the part that a finding concerns is not built yet, the open row of ``signoff/pending`` that holds it is named instead.

A test named here lives in ``tests/``. A run named here is ``signoff run signoff/obkeep.toml`` unless the line says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The footless obk_dor4_4 cannot be characterised or benched with an input high while CLK is low. A 1 um precharge device against one 1 um pull-down device leaves ``dyn`` at 0.16 V at tt, so Z is high before CLK rises. Without a precharge declaration the logic check also lowers inputs during evaluate.
     - blocks
     - Every domino cell is declared with ``precharge = "!CLK"``. obk_dor4_4 also gets a ``legal`` expression that forbids an input high while CLK is low, evaluate arcs from its inputs only, and a CLK-falling arc taken with the inputs falling together with CLK.
     - obk_dmaj3_4 and obk_dor4_4 carry ``precharge = "!CLK"`` in ``signoff/obkeep.toml``, and obk_dor4_4 also carries ``legal = "CLK | !(A | B | C | D)"``. signoff's logic, liberty and arcs checks pass on both at tt, ss_hot and sf_hot. obk_dor4_4's Liberty has input-to-Z rising and falling arcs and a CLK-falling arc, and its header states that the high input falls 0.35 ns after CLK. signoff's arcs check cannot reach the falling arcs, so ``tests/test_char.py`` holds one point of each to ngspice. The spec rows obk_dor4_4_hold, obk_dor4_4_glitch and obk_dor4_4_evaluate pass at every corner.
   * - 2
     - lclayout reads a device as NMOS only if its model name starts with "n", so every sky130_fd_pr device becomes a PMOS and lclayout's own LVS exits 1.
     - costs a release
     - lclayout receives a copy of the netlist with the models renamed nmos and pmos, the bulks on the rails and the lengths in microns. ``restore_models`` reads the copy back into the kit's models, bulks and ports, and the post-processing takes the high-Vt devices from the schematic.
     - ``tests/test_lclayout.py``: ``test_inverter_is_drawn_by_lclayout`` builds ``tests/cases/lclayout/obk_inv_lc`` through lclayout, and ``test_inverter_matches_its_schematic_in_signoff_extract`` matches it. The renaming and its reverse are tested on obk_inv_lc and obk_dmaj3_4, with a swapped channel, a garbled line, an unknown device and a device that is no transistor.
   * - 3
     - lclayout shares the keeper's diffusion with the precharge device at the 0.46 um gate pitch and knows nothing of threshold types, so no hvtp edge can meet both hvtp enclosure and hvtp spacing. The old template check looked at hvtp only near the cell edges.
     - blocks
     - The keeper is drawn on its own diffusion at least 0.36 um from any other gate. The template check holds the hvtp enclosure and spacing around every high-Vt device, after post-processing. ``obkeep build`` falls back to the gdstk generator when lclayout stops, when the post-processing cannot keep a rule, when the finished cell fails the template check, when ``signoff extract`` cannot match it, or when it is wider than the generator's cell.
     - ``tests/test_template_check.py`` (hvtp enclosure, hvtp spacing and keeper clearance, each 0.005 um past its limit); signoff drc on obk_dmaj3_4. ``tests/test_lclayout.py`` holds each reason to fall back: lclayout stopping (obk_dmaj3_4), the hvtp keep-out (an inverter with an hvt pfet), a template failure and an extract mismatch (each planted in the decision), a real extract mismatch, and a wider cell in both orders. The committed placement of obk_dmaj3_4 puts MKEEP1 on the diffusion of MPRE, as the finding says, and its build falls back because lclayout cannot route ``dyn``.
   * - 4
     - lclayout breaks ties between placements through Python's set order. obk_dmaj3_4 has six tied placements, and two hash seeds give two gate orders, so committed and rebuilt views differ at random.
     - blocks
     - lclayout runs with PYTHONHASHSEED=0 and the cell's committed ``lclayout_placement.json``, and routes with its Steiner router. The fixed seed alone is not enough: six runs of lclayout 0.0.18 on obk_dmaj3_4, each with PYTHONHASHSEED=0 and no placement file, gave four orders of the equivalent devices, and its Dijkstra router gave different wires from run to run on obk_inv_lc. The gdstk generator has no such freedom and writes a fixed timestamp.
     - ``tests/test_lclayout.py``: ``test_two_hash_seeds_give_the_same_gds`` builds obk_inv_lc under PYTHONHASHSEED 1 and 3 in two folders, and ``test_committed_placement_is_kept_under_any_hash_seed`` runs obk_dmaj3_4 under both seeds. ``tests/test_build.py::test_build_is_repeatable``; signoff rebuilt on ``lef/`` and ``doc/relaxed/``.
   * - 5
     - A halved keeper cannot fail a hold test that only waits, because pull-down leakage needs about 0.5 ms to move ``dyn`` by 0.7 V. A minimum keeper halved falls under the diffusion minimum, and ngspice stops, which is no catch.
     - blocks
     - The hold bench's figure is the glitch immunity in every legal false state. The keeper is drawn as an even number of equal fingers of at least 0.42 um, so half of it is still a legal device.
     - obk_dmaj3_4's keeper is two fingers of 0.42/0.15 um, and the bench ``hold_obk_dmaj3_4`` gives its glitch margin (signoff spec row obk_dmaj3_4_glitch). The ``[[fault]]`` keeper_half (``tests/faults/keeper_half.patch``, one finger left) is a legal device and simulates, but it is not caught: one finger still meets the row by 88, 76 and 77 mV at tt, ss_hot and sf_hot, so it is the listed miss ``obkeep:faults:keeper_half``. On obk_dor4_4 the ``[[fault]]`` dor4_keeper_half (``tests/faults/dor4_keeper_half.patch``, one finger left) is caught by spec row obk_dor4_4_glitch, with margins of -18, -27 and -27 mV at tt, ss_hot and sf_hot.
   * - 6
     - The fourfold keeper at ss_hot holds ``dyn`` at 1.12 V, so Z never rises, the delay measure fails and voids the run, and a void run is no catch.
     - blocks
     - The evaluate bench prints the whole evaluate window as the delay when Z never crosses.
     - The ``[[fault]]`` keeper_x4 (``tests/faults/keeper_x4.patch``, eight fingers on a 10-site cell) is caught by spec row obk_dmaj3_4_evaluate at every corner: Z never rises, and the bench ``evaluate_obk_dmaj3_4`` prints the whole window, which gives ratios of 3564 to 5747. On obk_dor4_4 the ``[[fault]]`` dor4_keeper_x4 (``tests/faults/dor4_keeper_x4.patch``, eight fingers on a 10-site cell) is caught by spec row obk_dor4_4_evaluate at every corner, with ratios of 1.59, 1.45 and 1.31 (the run at commit 0efabdf), although Z still rises.
   * - 7
     - The glitch was applied with every input low, which leaves two glitching gates in series, and the skewed corner was the lenient one. In the kit's files sf has the fast NMOS and the slow PMOS.
     - blocks
     - The glitch is applied in every legal state where f is false, with the internal nodes discharged in the cycle before. sf_hot is one of the locked corners and is characterised too.
     - sf_hot is a corner of the locked limits, and obk_dmaj3_4 is characterised there. The bench ``hold_obk_dmaj3_4`` discharges foot, x1 and x2 in the cycle before and applies the glitch in all four false states. The worst state was C high at every corner, with margins of 202, 179 and 186 mV at tt, ss_hot and sf_hot (signoff spec row obk_dmaj3_4_glitch, in the run at commit 0efabdf).
   * - 8
     - A complex root of eq. 9 of the crosstalk paper was read as "no edge fails". For k below 5/8 the small-x expansion has no real root although eq. 1 does.
     - blocks
     - Only k >= 1 means that no edge fails. Below 5/8 the model value is eq. 1 solved exactly, and the point is flagged.
     - ``tests/test_xtalk.py``: ``test_k_of_exactly_one_means_no_edge_fails``, ``test_k_just_below_one_asks_for_a_short_edge``, ``test_k_just_above_five_eighths_uses_the_expansion`` and ``test_k_just_below_five_eighths_solves_eq1_and_is_flagged``. The crosstalk benches mark each flagged point in their reports; at ss_hot three points of obk_dmaj3_4 are flagged, the precharge mode at 60 fF and the keeper-only mode at 55 and 60 fF, and no point of obk_dor4_4 or obk_dao21_4 (the run at commit 62cf335).
   * - 9
     - Eq. 4 gives V_W as a fraction of VDD, and the printed eq. 7 to 10 put C/C2 under the root where eq. 6 gives C/C12.
     - costs a release
     - The project uses VDD(1 - V_W) and C/C12, and the crosstalk study states both readings.
     - ``tests/test_xtalk.py``: ``test_eq9_at_one_point_against_a_hand_calculation``, ``test_printed_reading_divides_by_c2``, ``test_width_terms_against_a_hand_calculation`` and ``test_eq7_expansion_lies_near_eq1_solved_exactly``. The Crosstalk page gives both readings, and ``obkeep xtalk`` prints the printed reading beside the one that it judges.
   * - 10
     - The 20 ps to 2 ns range does not bracket the keeper-only boundary at ss_hot for 55 and 60 fF.
     - minor
     - The search extends tenfold once, and a point still undecided is a listed miss.
     - ``tests/test_xtalk.py::test_boundary_against_direct_runs_five_percent_either_side`` searches obk_dor4_4 at 35 fF with a slow end of 100 ps, which the extension brackets, and of 25 ps, which stays undecided. On the drawn cells the keeper is stronger than the plan assumed, and the slowest keeper-only boundary at ss_hot is 1.19 ns (obk_dmaj3_4 at 60 fF), so no point of the crosstalk benches needed the extension or was undecided (the run at commit 62cf335).
   * - 11
     - obk_dor8n_4 as first planned works for no input arrival time, because its dynamic-node footer conducts during precharge and it had no clock footer.
     - blocks
     - obk_dor8n_4 takes the improved scheme of the noise-tolerant OR paper, section III(C), and is modelled as sampling its inputs at CLK rising.
     - Open as ``plan:cell:obk_dor8n_4`` and ``obkeep:spec:obk_dor8n_4_*``.
   * - 12
     - The committed Liberty and Verilog were written in place, so the rebuilt check compared them with themselves.
     - blocks
     - ``obkeep build`` and ``obkeep char`` write only under ``build/``. The committed ``lef/``, ``doc/relaxed/``, ``lib/`` and ``verilog/`` are refreshed by ``obkeep refresh``, which CI never runs, and ``[[rebuilt]]`` pairs each with its copy under ``build/``.
     - signoff rebuilt on ``lef/*.lef``, ``doc/relaxed/*.txt``, ``lib/*/*.lib`` and ``verilog/obk_d*.v``. The tap and fill models in ``verilog/`` are sources and are not generated.
   * - 13
     - CI ran past 60 minutes on two cores.
     - blocks
     - 5 by 5 grids with points added at bends, characterisation split by cell across the cores, a budget line for the crosstalk bench, and each CI step printing its time against its budget.
     - ``.ci/run`` and ``make test`` print each step's time against its budget, and ``make signoff`` prints the crosstalk benches' time. The clean-clone run of ``.ci/run`` at commit c061edf, on eight cores, took 13 s to install, 18 s to build and extract, 240 s to characterise three cells at three corners with their input rules, 44 s for the block, 99 s for pytest and 85 s for ``signoff run``, in which the crosstalk benches took 183 s together. ``make char`` alone took 862 s when held to two cores with ``taskset`` (commit 7f49834), close to its 900 s line, and ``make block`` 44 s.
   * - 14
     - The 7-site and 6-site targets cannot keep 1.0 um pull-down devices under the present n-well edge, and narrower nfets made the majority slower than the kit cell.
     - blocks
     - A floor-plan study sets each cell's least width from the kit's rules, with devices no weaker than today's, before any redraw.
     - The floor-plan study (the Floor plan page) moved the n-well edge to 2.85 um, which holds two 1.0 um nfet strips, and the three cells were redrawn at 7 sites each with devices no weaker than before. In the run at commit 0efabdf (``make test``) the evaluate rows gave delay_ratio 0.937, 0.941 and 0.909 for obk_dmaj3_4, 0.749, 0.707 and 0.738 for obk_dor4_4 and 0.950, 0.946 and 0.952 for obk_dao21_4 at tt, ss_hot and sf_hot, each below the 0.947, 0.949, 0.920, 0.756, 0.714, 0.745, 0.973, 0.970 and 0.975 of the first drawings (run at commit 5539356). The stretch row obk_dao21_4_area is met; obk_dmaj3_4_area and obk_dor4_4_area are missed and stand in ``signoff/pending``. ``tests/test_gdsgen.py`` holds the generator to stacked strips with a shared gate column, to strips and end caps 0.005 um inside their spacings and a keeper 0.005 um inside its clearance (each must fail), and each cell's built width to its site count. The sizing study (the Sizing page) gives the sizes for a delay ratio of 0.8.
   * - 15
     - The footless OR4's rules contradicted each other: a ``hold_falling`` on every input and a ``legal`` entry that forbids an input high while CLK is low leave no instant for an input to fall, and its CLK-falling arc is taken with the inputs falling together with CLK.
     - costs a release
     - Footless cells get their own set: a negative ``setup_falling`` for falling inputs, a ``hold_rising`` for rising inputs, a falling input-to-Z arc with CLK low, and the CLK-falling arc and low width with the inputs falling at their latest allowed time. No ``hold_falling``.
     - No ``hold_falling`` is written for any cell. obk_dor4_4 carries ``hold_rising`` (bisected), a negative ``setup_falling`` of minus its stated latest fall of 0.35 ns, and a CLK ``min_pulse_width`` taken with the inputs falling that late, at every corner. Its CLK-falling arc is taken with the inputs falling 0.35 ns after CLK, and each input has a falling arc to Z with CLK low whose energy holds the contention. The bench ``rules_obk_dor4_4`` checks the rules (``plan:tool:domino_rules``), ``tests/test_rules.py::test_footless_rules_are_the_liberty_entries`` holds the Verilog to the Liberty, and ``tests/test_char.py`` holds one point of each falling arc to a direct run (``plan:tool:footless_precharge``). The block check of the drivers' fall times is open as ``plan:cell:obk_dor4_4:block_check``.
   * - 16
     - ``hold_falling`` has no electrical boundary in a footed cell, because ``dyn`` floats low once Z has risen.
     - costs a release
     - No ``hold_falling``. Footed cells keep ``setup_rising``, ``setup_falling`` and the CLK low width, and the no-fall-while-CLK-is-high rule is an interface rule with a project bench.
     - obk_dmaj3_4 and obk_dao21_4 carry ``setup_rising``, ``setup_falling`` and a CLK ``min_pulse_width`` at every corner, and no ``hold_falling``. signoff's arcs check notes them as not simulated, so the benches ``rules_obk_dmaj3_4`` and ``rules_obk_dao21_4`` stand in (``plan:tool:domino_rules``, rows ``CELL_rules``). ``tests/test_rules.py::test_rule_just_inside_holds_and_just_outside_fails`` checks one bisected rule by two direct runs. The benches ``interface_obk_dmaj3_4`` and ``interface_obk_dao21_4`` show Z high until CLK falls with the input falling 200 ps on either side of it (rows ``CELL_interface``); Z then falls 13 to 19 ps sooner, a listed miss of the rows ``CELL_interface_fall``. In the routed block the carries and terms are driven by domino outputs, and the primary inputs carry the rule as the block's input constraint (the Domino carry block page).
   * - 17
     - With ``vectors``, signoff does not simulate constraints, so a wrong setup of obk_dor8n_4 would pass every check.
     - costs a release
     - A project bench simulates each obk_dor8n_4 setup and hold at the value and 30 % short, with tests of a swapped sign and a factor of 2.
     - Open as ``plan:cell:obk_dor8n_4``.
   * - 18
     - The datasheets' kit column had no source.
     - costs a release
     - A project bench drives the extracted kit cell exactly as the domino cell and prints its delay, energy per cycle and pin capacitance at every corner, and the datasheet reads that run's values.
     - The benches ``kit_obk_dmaj3_4``, ``kit_obk_dor4_4`` and ``kit_obk_dao21_4`` print those figures at every corner as the stretch rows ``kit_CELL_*``, and ``make signoff`` fails if one lacks a value (``obkeep/checks/records.py``). ``tests/test_kit_bench.py`` holds one bench's figures to the kit's Liberty and to a direct run, and ``tests/test_datasheet.py`` holds the datasheet's delay ratio to the two values divided.
   * - 19
     - The template kept hvtp away from the left and right edges only, so a keeper stacked near the top edge could put hvtp too close to the flipped row's.
     - minor
     - The hvtp keep-out covers the top edge too.
     - ``obkeep check-template`` and the gdstk generator hold hvtp 0.19 um inside the top edge as well as the side edges. ``tests/test_template_check.py`` runs the case ``hvtp_keepout_top`` 0.005 um past the keep-out and at it, and ``tests/test_build.py::test_keeper_hvtp_in_top_keepout`` holds the generator to the same edge. The redrawn cells keep their keepers beside the pfets, in two one-finger strips stacked on one gate column, with hvtp inside every edge; ``tests/test_gdsgen.py::test_keeper_just_inside_its_clearance`` holds a keeper stacked above a pfet strip to its 0.36 um clearance, in both orders of the strips.
   * - 20
     - Rule searches stepped up to 50 ps, so obk_dor4_4's hold_rising came out 12 ps early.
     - minor
     - A 5 ps step ceiling, and a breakpoint on CLK where Z is read.
     - ``tests/test_footless_hold.py``, a 1 ps search per corner.
   * - 21
     - An input rising inside obk_dor4_4's hold put Z up to 166 ps after the views.
     - costs a release
     - The hold also bounds how late Z comes.
     - ``tests/test_footless_hold.py`` against OpenSTA; the Verilog CLK path stays a listed miss.

Second review
-------------

A second reading of the plan filed six cases, found by reading only. The two that concern obk_dmaj3_4 were simulated on its schematic with the benches in ``benches/review/`` (``PDK_ROOT=/opt/pdk benches/review/run.sh``). Schematic netlists carry no junction areas, so the extracted cell will move these figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - What was found, and the fix
     - Test, run or open row
   * - 1
     - obk_dor8n_4 leaves ``dyn`` floating low once its window closes, so coupling onto it can erase a correct 1 for the rest of the phase.
     - Holds for the plan, by reading. Two series nfets from ``dyn`` to VGND, gated by Z and CLK, hold a discharged ``dyn`` low, and the conducting-mode aggressor of this cell is fired after the window closes. Both are in the cell's description in ``doc/cells.rst``.
     - ``plan:cell:obk_dor8n_4`` and ``obkeep:spec:obk_dor8n_4_*``.
   * - 2
     - Ordinary domino cells have no timing check for the rule that their inputs never fall while CLK is high. With A high and C low, B falling 150 ps after CLK rises leaves Z at a false 1.
     - Holds. At tt, ``dmaj3_b_fall_tt.cir`` leaves Z at 1.80 V and ``dyn`` at 0.17 V after 1000 ns. A fall up to 102.5 ps after CLK still lets the keeper restore ``dyn``, but Z bumps to 0.72 V at 100.8 ps, so the check needs margin below that. The input rules are stated in ``doc/cells.rst`` and are to be carried by Liberty and Verilog checks once Liberty exists.
     - The footed cells' Liberty carries this rule as ``setup_rising`` on each data input: At the fastest slews (0.01 ns) B of obk_dmaj3_4 may fall at most 100.7 ps after CLK rises at tt, on the extracted cell, just under the 102.5 ps found here on the schematic, because the rule also keeps Z below 10 % of the supply; with both slews at 0.15 ns the entry is 202.9 ps (the committed Liberty from ``obkeep char --corners tt,ss,sf`` at commit e04c266). The benches ``rules_obk_dmaj3_4`` and ``rules_obk_dao21_4`` run each rule at its value and 30 % short of it at every corner, and the Verilog models carry it as ``$setuphold``. The footless obk_dor4_4 has its own set, with ``hold_rising`` for its rising inputs and a negative ``setup_falling`` for its falling ones.
   * - 3
     - No row requires a cell to survive coupling onto ``dyn``. The crosstalk row only scores the model against simulation, so a weak cell can pass every row.
     - Holds for the plan, by reading. Each domino cell now has a row of the project's own configuration, ``CELL_xtalk_survive``: Z flips in no mode with C12 = 5 fF and a 20 ps edge.
     - The crosstalk benches ``xtalk_CELL`` print the flips of ``CELL_xtalk_survive``. obk_dmaj3_4, obk_dor4_4 and obk_dao21_4 flip in no mode at any corner (the run at commit 62cf335). The rows of obk_dor8_4 and obk_dor8n_4 wait for the cells (``obkeep:spec:obk_dor8_4_*`` and ``obkeep:spec:obk_dor8n_4_*``).
   * - 4
     - The glitch row accepts a bump on Z up to half the supply, more than the next domino cell is required to survive.
     - Does not hold for obk_dmaj3_4. At sf_hot, ``dmaj3_glitch_sf_hot.cir`` finds a peak Z of 4 mV for the stated 0.70 V glitch in every false state, and the highest glitch that keeps Z below 0.70 V lies within 0.5 mV of the one that keeps Z below half the supply (0.885 V with C high, the worst state), because Z switches fully or not at all. The stricter condition costs nothing, so the glitch bench's description takes it.
     - The bench ``hold_obk_dmaj3_4`` counts a glitch as survived only while Z stays below both half the supply and glitch_v. On the extracted cell the glitch_v condition alone decided no bisection step at any corner (its figure ``peak_rule_steps`` was 0), and the highest Z after a survived glitch was 0.23 V at sf_hot, so Z does not switch fully or not at all there, but it stays far below glitch_v.
   * - 5
     - obk_dor8n_4 ignores inputs that rise after its window, yet its locked evaluate row times each input rising while CLK is high.
     - Holds for the plan, by reading. The cell specifies the latest legal input arrival after CLK rises and is measured at that arrival, as its description states.
     - ``plan:cell:obk_dor8n_4``.
   * - 6
     - The footless obk_dor4_4 is timed with its inputs falling together with CLK, which no domino driver can do, so the precharge arc is one stage early and the contention energy is missing.
     - Holds. obk_dor4_4's Liberty now takes its CLK-falling arc with the inputs falling 0.35 ns after CLK, its stated latest fall, and has a falling arc from each input to Z with CLK low whose energy holds the contention; its header says so.
     - ``tests/test_char.py::test_precharge_fall_delay_against_a_direct_run`` and ``test_falling_input_delay_with_clock_low_against_a_direct_run``; the block's low-phase check is open as ``plan:cell:obk_dor4_4:block_check``.
