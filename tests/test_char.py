# obkeep char

import os
import re
import subprocess
import sys
import threading

import pytest

from obkeep import template as tmpl
from obkeep.build import ROOT, cell_dir
from obkeep.char import CharError, cell as cells, corners, decks, flow, liberty, runner, tables, verilog
from obkeep.char.decks import Vector
from obkeep.kit import model_header
from obkeep.char.tables import Surface, Table

CELL = "obk_dmaj3_4"
LIMITS = ROOT / "signoff" / "obkeep.limits.toml"
LIB_TT = ROOT / "lib" / "tt" / f"{CELL}.lib"
MODEL = ROOT / "verilog" / f"{CELL}.v"


def real_cell():
    return cells.load(CELL, cell_dir(CELL), ROOT / "build" / "extracted", tmpl.load())


def small_cell(tmp_path, function="CLK & A"):
    netlist = tmp_path / "obk_dand_t.spice"
    netlist.write_text(".subckt obk_dand_t VPWR VGND VPB VNB A CLK Z\n.ends\n")
    return cells.Cell("obk_dand_t", netlist, ["VPWR", "VGND", "VPB", "VNB", "A", "CLK", "Z"], ["A", "CLK"], "Z", "CLK", function, 5.0)


def read_table(text, related, kind):
    """(index_1, index_2, rows) of one table of the output's timing group for related, read independently of the writer."""
    for group in re.findall(r"timing \(\) \{(.*?)\n {12}\}", text, re.S):
        if f'related_pin : "{related}";' not in group or "timing_type : combinational;" not in group:
            continue
        body = re.search(rf"{kind} \(\"delay_template\"\) \{{(.*?)\}}", group, re.S).group(1)
        index = [[float(word) for word in re.search(rf'index_{k} \("([^"]*)"\)', body).group(1).split(",")] for k in (1, 2)]
        rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', body.split("values", 1)[1])]
        return index[0], index[1], rows
    raise AssertionError(f"no {kind} table related to {related}")


# corner names
@pytest.mark.parametrize("names, wanted", [
    (["tt", "ss", "sf"], ["tt", "ss_hot", "sf_hot"]),
    (["ss_hot", "tt"], ["ss_hot", "tt"]),
    (["sf", "sf_hot"], ["sf_hot"]),
])
def test_corner_names(names, wanted):
    found = corners.choose(names, corners.load(LIMITS))
    print(names, "->", [str(corner) for corner in found])
    assert [corner.name for corner in found] == wanted


def test_corner_conditions_come_from_the_locked_limits():
    found = {corner.name: (corner.process, corner.vdd, corner.temp) for corner in corners.load(LIMITS)}
    assert found == {"tt": ("tt", 1.8, 25), "ss_hot": ("ss", 1.6, 100), "sf_hot": ("sf", 1.8, 100)}


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="unknown corner 'nokit_corner'"):
        corners.choose(["tt", "nokit_corner"], corners.load(LIMITS))


def test_process_of_two_corners_needs_a_full_name(tmp_path):
    limits = tmp_path / "two.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n'
                      '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.6\ntemp = -40\n')
    known = corners.load(limits)
    with pytest.raises(CharError, match="give the corner's full name"):
        corners.choose(["ss"], known)
    assert [corner.name for corner in corners.choose(["ss_cold"], known)] == ["ss_cold"]


def test_corner_without_temperature_fails(tmp_path):
    limits = tmp_path / "broken.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(CharError, match="has no temp"):
        corners.load(limits)


def test_unknown_corner_fails_on_the_command_line():
    result = subprocess.run([sys.executable, "-m", "obkeep.cli", "char", "--corners", "tt,nokit_corner", CELL],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.returncode, result.stderr.strip())
    assert result.returncode != 0
    assert "unknown corner 'nokit_corner'" in result.stderr


# cell inputs
def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="does not exist"):
        cells.load(CELL, cell_dir(CELL), tmp_path, tmpl.load())


def test_side_states_of_the_majority():
    cell = real_cell()
    assert cell.clock_states() == [{"A": 0, "B": 1, "C": 1}, {"A": 1, "B": 0, "C": 1}, {"A": 1, "B": 1, "C": 0}, {"A": 1, "B": 1, "C": 1}]
    assert cell.data_states("A") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert cell.quiet_states("CLK") == [{"A": 0, "B": 0, "C": 0}, {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 0}, {"A": 1, "B": 0, "C": 0}]
    assert all(state["CLK"] == 0 for state in cell.quiet_states("B"))
    states = cell.leakage_states()
    assert [when for when, _ in states] == ["!CLK", "CLK & !((A & B) | (B & C) | (A & C))", "CLK & ((A & B) | (B & C) | (A & C))"]
    assert [len(group) for _, group in states] == [8, 4, 4]


def test_falling_function_is_refused(tmp_path):
    with pytest.raises(CharError, match="falls as A rises"):
        flow.Characterisation(small_cell(tmp_path, "CLK & !A"), corners.load(LIMITS)[0])


def test_garbled_function_fails(tmp_path):
    with pytest.raises(CharError, match="unclosed parenthesis"):
        small_cell(tmp_path, "CLK & (A")


# tables and bends
def test_capacitance_and_energy_points_lie_on_the_grid():
    assert decks.QUICK in tables.SLEWS
    assert verilog.REFERENCE[0] in tables.SLEWS and verilog.REFERENCE[1] in tables.LOADS


def test_interpolation_and_extrapolation():
    table = Table([0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 6.0]])
    assert table.at(0.5, 1.0) == pytest.approx(3.0)
    assert table.at(2.0, 0.0) == pytest.approx(3.0)
    assert Table([1.0, 3.0], None, [10.0, 30.0]).at(2.0) == pytest.approx(20.0)


@pytest.mark.parametrize("middle, bent", [(1.0205, True), (1.0203, False), (0.9795, True), (0.9805, False)])
def test_bend_share_limit(middle, bent):
    # the line between the ends is 1 ns, and the share is taken of the simulated middle value
    assert tables.bends(1.0, middle, 1.0) is bent


@pytest.mark.parametrize("middle, bent", [(0.01051, True), (0.01049, False)])
def test_bend_floor_limit(middle, bent):
    # 5% off a 10 ps line, so only the 0.5 ps floor decides
    assert tables.bends(0.01, middle, 0.01) is bent


def settle(surface, function, states=None):
    """Simulate what the surface asks for with function(state, slew, load), round by round; return the points asked."""
    store, asked = {}, []
    surface.lookup = lambda state, slew, load: store.get((state, slew, load))
    for _ in range(20):
        wanted = surface.wanted()
        if not wanted:
            return asked
        asked += wanted
        store |= {point: function(*point) for point in wanted}
        surface.settle()
    raise AssertionError("the surface did not settle in 20 rounds")


def test_midpoint_is_added_only_where_the_table_bends():
    def knee(state, slew, load):
        return 1.0 + load + max(0.0, slew - 1.5), 0.1

    surface = Surface(["s"], None, slews=(0.0, 1.0, 2.0), loads=(0.0, 1.0))
    settle(surface, knee)
    print("axes:", surface.axes)
    assert surface.axes == [[0.0, 1.0, 1.5, 2.0], [0.0, 1.0]]


def test_added_points_stop_at_the_count_cap():
    def curve(state, slew, load):
        return 1.0 + slew ** 3, 0.1

    surface = Surface(["s"], None, slews=(0.0, 1.0, 2.0), loads=(0.0, 1.0), most=2)
    settle(surface, curve)
    print("axes:", surface.axes, "capped:", surface.capped)
    assert surface.added == [2, 0]
    assert len(surface.axes[0]) == 5
    assert surface.capped == [0]
    assert not surface.wanted()


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
@pytest.mark.parametrize("slower", ["p", "q"])
def test_table_takes_the_slowest_state_and_the_longest_slew(order, slower):
    # the slower state has the shorter slew, so each figure must be taken on its own
    values = {slower: (0.30, 0.05), ({"p", "q"} - {slower}).pop(): (0.20, 0.08)}
    surface = Surface(list(order), lambda state, slew, load: values[state], slews=(0.1,), loads=(0.01,))
    delay, transition, states = surface.point(0.1, 0.01)
    assert (delay, transition, states) == (0.30, 0.08, {"p", "q"})


def test_added_points_use_the_leaders_only():
    def two(state, slew, load):
        return (2.0 if state == "slow" else 1.0) + slew ** 2, (0.2 if state == "slow" else 0.1)

    surface = Surface(["fast", "slow"], None, slews=(0.0, 1.0, 2.0), loads=(0.0, 1.0))
    asked = settle(surface, two)
    assert surface.leaders == ["slow"]
    assert not [point for point in asked if point[0] == "fast" and point[1] not in (0.0, 1.0, 2.0)]
    delays, _ = surface.tables()
    assert delays.values[1][0] == pytest.approx(2.0 + surface.axes[0][1] ** 2)


# measures
def clock_values(vector, cell, number, vdd, middle_share):
    _, names = decks.commands(vector, cell, "c0", number, vdd)
    at = decks.times(vector)
    values = dict.fromkeys(names, 0.0)
    values |= {f"m{number}_r20": at["first"] + 0.08e-9, f"m{number}_r50": at["first"] + 0.1e-9, f"m{number}_r80": at["first"] + 0.12e-9,
               f"m{number}_f80": at["second"] + 0.2e-9, f"m{number}_f50": at["second"] + 0.25e-9, f"m{number}_f20": at["second"] + 0.3e-9,
               f"m{number}_zmiddle": middle_share * vdd, f"m{number}_zend": 0.0}
    return values


def test_delay_runs_from_input_to_output_half_swing(tmp_path):
    cell = small_cell(tmp_path)
    vector = Vector("clock", "CLK", (("A", 1),), 0.15, 0.015)
    found = decks.figures(vector, cell, clock_values(vector, cell, 7, 1.8, 1.0), 7, 1.8)
    assert found["rise_delay"] == pytest.approx(0.1)
    assert found["rise_transition"] == pytest.approx(0.04)
    assert found["fall_delay"] == pytest.approx(0.25)
    assert found["fall_transition"] == pytest.approx(0.1)


@pytest.mark.parametrize("share, settled", [(0.981, True), (0.979, False)])
def test_output_must_settle_within_two_percent(tmp_path, share, settled):
    cell = small_cell(tmp_path)
    vector = Vector("clock", "CLK", (("A", 1),), 0.15, 0.015)
    values = clock_values(vector, cell, 3, 1.8, share)
    if settled:
        decks.figures(vector, cell, values, 3, 1.8)
    else:
        with pytest.raises(CharError, match="not settled"):
            decks.figures(vector, cell, values, 3, 1.8)


@pytest.mark.parametrize("level, held", [(0.09, True), (0.11, False)])
def test_leakage_state_must_hold_its_output(tmp_path, level, held):
    cell = small_cell(tmp_path)
    vector = Vector("leakage", "", (("A", 0), ("CLK", 1)))
    values = {"m1_p": 1e-9, "m1_z": level * 1.8}
    if held:
        assert decks.figures(vector, cell, values, 1, 1.8)["power"] == pytest.approx(1.0)
    else:
        with pytest.raises(CharError, match="operating point"):
            decks.figures(vector, cell, values, 1, 1.8)


def test_ngspice_values_are_read_past_the_prompt():
    text = "ngspice 12 -> meas tran m1_r50 when v(c0_z)=0.9\nm1_r50              =  1.280781e-09\nm1_q = -3.78e-14 from=  5.0e-10 to=  3.9e-09\n"
    assert decks.read_values(text, ["m1_r50", "m1_q"]) == {"m1_r50": 1.280781e-09, "m1_q": -3.78e-14}


@pytest.mark.parametrize("text, message", [
    ("m1_r50 = 1.2.3e-09\n", "no number"),
    ("m1_r50 = 1e-09\nm1_r50 = 2e-09\n", "twice"),
    ("m1_r50 = 1e-09\nError: measure  m1_r20  when(WHEN) : out of interval\n", "gave no m1_r20"),
    ("", "gave no m1_r50"),
])
def test_garbled_ngspice_output_fails(text, message):
    with pytest.raises(CharError, match=message):
        decks.read_values(text, ["m1_r50", "m1_r20"])


@pytest.mark.parametrize("line, error", [
    ("Error: no such device or model name vc0_nosuch", True),
    ("ngspice 14 -> Error: measure  m1_r20  when(WHEN) : out of interval", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", True),
    ("m1_r50              =  1.280781e-09", False),
    ("Note: Compatibility modes selected: hs a", False),
])
def test_ngspice_errors_are_found(line, error):
    assert bool(decks.errors(f"Using KLU as Direct Linear Solver\n{line}\n")) is error


# workers
class Endless:
    """A characterisation that wants a new vector for rounds rounds."""

    cell = None

    def __init__(self, rounds):
        self.rounds, self.taken = rounds, 0

    def wanted(self):
        return [Vector("leakage", "", (("A", self.taken),))] if self.taken < self.rounds else []

    def take(self, found, label):
        self.taken += 1


class Idle:
    def __init__(self, *args):
        pass

    def run(self, batch):
        return {key: {} for key in batch}

    def close(self):
        pass

    def kill(self):
        pass


@pytest.mark.parametrize("rounds, stops", [(runner.MOST_ROUNDS, False), (runner.MOST_ROUNDS + 1, True)])
def test_rounds_stop_at_the_count_cap(rounds, stops):
    stop = threading.Event()
    if stops:
        with pytest.raises(CharError, match="still adding points"):
            runner.work(None, [Endless(rounds)], None, None, stop, "test", start=Idle)
        assert stop.is_set()
    else:
        assert runner.work(None, [Endless(rounds)], None, None, stop, "test", start=Idle)[0].taken == rounds


@pytest.mark.parametrize("names, jobs, wanted", [
    (["a"], 8, [["a"]]),
    (["a", "b", "c"], 8, [["a", "c"], ["b"]]),
    (["a", "b", "c"], 2, [["a", "b", "c"]]),
    (["a", "b", "c"], 9, [["a"], ["b"], ["c"]]),
])
def test_cells_split_across_the_spare_cores(names, jobs, wanted):
    assert flow.groups(names, ["tt", "ss_hot", "sf_hot"], jobs) == wanted


# Liberty and Verilog writing
def small_model(tmp_path):
    cell = small_cell(tmp_path)
    corner = corners.Corner("tt", "tt", 1.8, 25)
    grid = Table([0.01, 0.1], [0.001, 0.01], [[0.1, 0.2], [0.15, 0.25]])
    slews = Table([0.01, 0.1], [0.001, 0.01], [[0.02, 0.05], [0.03, 0.06]])
    energy = Table([0.01, 0.1], None, [0.001, -0.0])
    model = flow.Model(cell, corner)
    model.arcs = [flow.Arc("A", {"cell_rise": grid, "rise_transition": slews}),
                  flow.Arc("CLK", {"cell_rise": grid, "rise_transition": slews, "cell_fall": grid, "fall_transition": slews})]
    model.output_energy = [flow.Arc("CLK", {"rise_power": grid, "fall_power": grid})]
    model.input_energy = {pin: {"rise_power": energy, "fall_power": energy} for pin in cell.inputs}
    model.capacitance = {"A": 0.002, "CLK": 0.003}
    model.leakage = [("!CLK", 1.0, 2), ("CLK & !A", 2.0, 1), ("CLK & A", 4.0, 1)]
    return model


def test_small_library_is_written_and_read_back(tmp_path):
    model = small_model(tmp_path)
    text = liberty.library(model, tmp_path)
    print(text[:400])
    assert "Generated by obkeep char" in text
    assert "straight ramp" in text
    for key, value in (("input_threshold_pct_rise", "50"), ("slew_lower_threshold_pct_fall", "20"), ("slew_upper_threshold_pct_rise", "80")):
        assert f"{key} : {value};" in text
    assert read_table(text, "CLK", "cell_fall") == ([0.01, 0.1], [0.001, 0.01], [[0.1, 0.2], [0.15, 0.25]])
    assert "cell_leakage_power : 2;" in text
    assert "-0" not in text


def test_small_library_reads_cleanly_in_opensta(tmp_path):
    path = tmp_path / "obk_dand_t.lib"
    path.write_text(liberty.library(small_model(tmp_path), tmp_path))
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert "CELLS 1" in result.stdout
    assert not re.search(r"(?i)warning|error", result.stdout + result.stderr)


def test_verilog_entry_must_be_a_grid_point():
    table = Table([0.01, 0.1], [0.001, 0.01], [[0.1, 0.2], [0.15, 0.25]])
    assert verilog.entry(table, 0.1, 0.001) == 0.15
    with pytest.raises(ValueError):
        verilog.entry(table, 0.05, 0.001)


def test_specify_delays_are_the_stated_table_entries():
    text, model = LIB_TT.read_text(), MODEL.read_text()
    header = re.search(r"table entry at input slew ([\d.]+) ns and load ([\d.]+) pF", model)
    assert "Generated by obkeep char" in model
    assert header, "the model does not say which table entry its delays are"
    slew, load = float(header.group(1)), float(header.group(2))
    assert (slew, load) == verilog.REFERENCE
    paths = re.findall(r"\((\w+) => Z\) = \(?([\d.]+)(?:, ([\d.]+))?\)?;", model)
    assert sorted(path[0] for path in paths) == ["A", "B", "C", "CLK"]
    for related, rise, fall in paths:
        for kind, stated in (("cell_rise", rise), ("cell_fall", fall)):
            if not stated:
                continue
            index_1, index_2, rows = read_table(text, related, kind)
            entry = rows[index_1.index(slew)][index_2.index(load)]
            print(f"{related} {kind}: Verilog {stated}, table {entry}")
            assert float(stated) == entry
    assert any(fall for _, _, fall in paths), "the clock's precharge delay is missing"


# one arc against a direct ngspice run
def test_clock_rise_delay_against_a_direct_run(tmp_path):
    index_1, index_2, rows = read_table(LIB_TT.read_text(), "CLK", "cell_rise")
    stated = rows[index_1.index(0.15)][index_2.index(0.015)]
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), "run make build first"

    # a 0.15 ns slew between 20% and 80% is a 0.25 ns ramp from rail to rail, centred on 1 ns
    states = {"ab": "1.8 1.8 0", "bc": "0 1.8 1.8", "ac": "1.8 0 1.8", "abc": "1.8 1.8 1.8"}
    lines = ["* obk_dmaj3_4 clock to Z at one grid point", model_header(flow.check_kit("sky130A") / flow.MODELS, "tt").rstrip(), ".temp 25",
             f'.include "{netlist}"', ".option method=gear reltol=1e-4", "vdd vdd 0 1.8", "vss vss 0 0",
             "vclk clk 0 pwl(0 0 0.875n 0 1.125n 1.8)"]
    for name, levels in states.items():
        a, b, c = levels.split()
        lines += [f"va_{name} a_{name} 0 {a}", f"vb_{name} b_{name} 0 {b}", f"vc_{name} c_{name} 0 {c}",
                  f"x{name} vdd vss vdd vss a_{name} b_{name} c_{name} clk z_{name} {CELL}", f"cl_{name} z_{name} 0 15f"]
    lines += [".control", "tran 1p 3n 0 5p"]
    lines += [f"meas tran d_{name} trig v(clk) val=0.9 rise=1 targ v(z_{name}) val=0.9 rise=1" for name in states]
    lines += ["quit", ".endc", ".end"]
    (tmp_path / "clock.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print("running ngspice on one grid point of CLK to Z rise")
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = {name: float(value) * 1e9 for name, value in re.findall(r"^d_(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    print("ngspice:", found, "table:", stated)
    assert set(found) == set(states), result.stdout[-2000:] + result.stderr[-2000:]
    slowest = max(found.values())
    assert abs(slowest - stated) <= max(0.02 * stated, 0.002)


# footless cells
FOOTLESS = "obk_dor4_4"
FOOTLESS_LIB_TT = ROOT / "lib" / "tt" / f"{FOOTLESS}.lib"


def footless_cell(tmp_path, function="CLK & (A | B)"):
    netlist = tmp_path / "obk_dor_t.spice"
    netlist.write_text(".subckt obk_dor_t VPWR VGND VPB VNB A B CLK Z\n.ends\n")
    return cells.Cell("obk_dor_t", netlist, ["VPWR", "VGND", "VPB", "VNB", "A", "B", "CLK", "Z"], ["A", "B", "CLK"], "Z", "CLK",
                      function, 5.0, "dyn", True, 0.35)


def write_cell_toml(folder, style):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ['name = "obk_dor_t"', "sites = 9", 'function = "CLK & (A | B)"', 'clock = "CLK"', 'pins = ["A", "B", "CLK", "Z"]']
    if style is not None:
        lines.append(f'style = "{style}"')
    if style == "footless domino":
        lines += ["[rules]", "latest_fall_ns = 0.35"]
    (folder / "cell.toml").write_text("\n".join(lines) + "\n")
    (folder / "obk_dor_t.spice").write_text(".subckt obk_dor_t VPWR VGND VPB VNB A B CLK Z\n.ends\n")


def test_footless_style_is_read_from_cell_toml(tmp_path):
    write_cell_toml(tmp_path / "cell", "footless domino")
    cell = cells.load("obk_dor_t", tmp_path / "cell", tmp_path / "cell", tmpl.load())
    print("footless:", cell.footless)
    assert cell.footless
    assert not real_cell().footless


@pytest.mark.parametrize("style, message", [
    (None, "plain cell"),
    ("footles domino", "has the style 'footles domino'"),
    ("domino", "has the style 'domino'"),
])
def test_missing_or_garbled_style_fails(tmp_path, style, message):
    write_cell_toml(tmp_path / "cell", style)
    with pytest.raises(CharError, match=message):
        cells.load("obk_dor_t", tmp_path / "cell", tmp_path / "cell", tmpl.load())


def test_side_states_of_the_footless_or(tmp_path):
    cell = footless_cell(tmp_path)
    assert cell.clock_states() == []
    assert cell.precharge_states() == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert cell.data_states("A") == [{"B": 0}]
    assert cell.quiet_states("A") == [{"B": 1, "CLK": 1}]
    assert cell.quiet_states("CLK") == [{"A": 0, "B": 0}]
    states = cell.leakage_states()
    print([(when, group) for when, group in states])
    assert [when for when, _ in states] == ["!CLK", "CLK & !(A | B)", "CLK & (A | B)"]
    assert states[0][1] == [{"A": 0, "B": 0, "CLK": 0}]
    assert [len(group) for _, group in states] == [1, 1, 3]


def test_footless_cell_with_no_single_raising_input_fails(tmp_path):
    with pytest.raises(CharError, match="no single input raises the output"):
        flow.Characterisation(footless_cell(tmp_path, "CLK & A & B"), corners.load(LIMITS)[0])


def fake_figures(vector, slow):
    """Figures of one vector, with the precharge arc from the side state slow taking twice as long."""
    if vector.kind == "leakage":
        return {"power": 1.0}
    found = {f"{edge}_{kind}": 0.001 for edge in ("rise", "fall") for kind in ("energy", "capacitance")}
    delay = 0.1 + vector.slew + vector.load
    if vector.kind == "precharge":
        found |= {"fall_delay": delay * (2 if vector.side == slow else 1), "fall_transition": 0.05 * (2 if vector.side == slow else 1)}
    elif vector.kind == "release":
        found |= {"fall_delay": 0.03 + vector.slew, "fall_transition": 0.03}
    elif vector.kind == "data":
        found |= {"rise_delay": delay, "rise_transition": 0.04}
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("slower", ["A", "B"])
def test_footless_clock_arc_falls_only_and_takes_the_slowest_state(tmp_path, order, slower):
    cell = footless_cell(tmp_path)
    one = flow.Characterisation(cell, corners.load(LIMITS)[0])
    surface = one.surfaces["CLK", "fall"]
    surface.states = [surface.states[k] for k in order]
    assert set(one.surfaces) == {("CLK", "fall"), ("A", "rise"), ("B", "rise"), ("A", "fall"), ("B", "fall")}
    slow = flow.side(cell, {"A": int(slower == "A"), "B": int(slower == "B"), "CLK": 1})
    for _ in range(runner.MOST_ROUNDS):
        wanted = one.wanted()
        if not wanted:
            break
        assert all(vector.kind != "clock" for vector in wanted)
        one.take({vector: fake_figures(vector, slow) for vector in wanted}, "test")
    model = one.model()
    arcs = {arc.related: arc.tables for arc in model.arcs}
    print("states:", surface.states, "slow:", slow)
    assert set(arcs["CLK"]) == {"cell_fall", "fall_transition"}
    assert set(arcs["A"]) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    table = arcs["CLK"]["cell_fall"]
    assert table.values[0][0] == pytest.approx(2 * (0.1 + table.index_1[0] + table.index_2[0]))
    assert arcs["CLK"]["fall_transition"].values[0][0] == pytest.approx(0.1)


def test_precharge_vector_drops_the_high_input_its_latest_fall_after_the_clock(tmp_path):
    cell = footless_cell(tmp_path)
    vector = Vector("precharge", "CLK", (("A", 1), ("B", 0), ("CLK", 1)), 0.15, 0.015)
    lines, names = decks.commands(vector, cell, "c0", 4, 1.8)
    waves = {re.search(r"@vc0_(\w+)\[pwl\]", line).group(1): re.search(r"= \[(.*)\]", line).group(1).split() for line in lines if "[pwl]" in line}
    print(waves)
    clock_times, input_times = [float(word) for word in waves["clk"][2::2]], [float(word) for word in waves["a"][2::2]]
    assert [b - a for a, b in zip(clock_times, input_times)] == pytest.approx([0.35e-9, 0.35e-9])
    assert waves["clk"][:2] == ["0.000000e+00", "1.8"] and waves["clk"][-1] == "0"
    assert waves["b"] == ["0.000000e+00", "0"]
    assert {"m4_f50", "m4_zstart", "m4_zend", "m4_q_in"} <= set(names)


def precharge_values(vector, cell, number, vdd, start_share):
    _, names = decks.commands(vector, cell, "c0", number, vdd)
    at = decks.times(vector)
    values = dict.fromkeys(names, 0.0)
    values |= {f"m{number}_f80": at["first"] + 0.1e-9, f"m{number}_f50": at["first"] + 0.15e-9, f"m{number}_f20": at["first"] + 0.2e-9,
               f"m{number}_zstart": start_share * vdd, f"m{number}_zend": 0.0}
    return values


@pytest.mark.parametrize("share, settled", [(0.99, True), (0.5, False)])
def test_precharge_arc_needs_the_output_high_before_the_clock_falls(tmp_path, share, settled):
    cell = footless_cell(tmp_path)
    vector = Vector("precharge", "CLK", (("A", 0), ("B", 1), ("CLK", 1)), 0.15, 0.015)
    values = precharge_values(vector, cell, 2, 1.8, share)
    if settled:
        found = decks.figures(vector, cell, values, 2, 1.8)
        assert found["fall_delay"] == pytest.approx(0.15)
        assert found["fall_transition"] == pytest.approx(0.1)
    else:
        with pytest.raises(CharError, match="not settled"):
            decks.figures(vector, cell, values, 2, 1.8)


@pytest.mark.parametrize("level, held", [(1.7, True), (0.8, False)])
def test_footless_quiet_input_must_leave_the_output_high(tmp_path, level, held):
    cell = footless_cell(tmp_path)
    vector = Vector("quiet", "A", (("B", 1), ("CLK", 1)), 0.05, 0.001)
    _, names = decks.commands(vector, cell, "c0", 3, 1.8)
    assert "m3_zmin" in names and "m3_zmax" not in names
    values = dict.fromkeys(names, 0.0) | {"m3_zmin": level}
    if held:
        decks.figures(vector, cell, values, 3, 1.8)
    else:
        with pytest.raises(CharError, match="should leave it high"):
            decks.figures(vector, cell, values, 3, 1.8)


def test_footless_header_and_verilog_state_the_falling_clock_arc(tmp_path):
    model = small_model(tmp_path)
    model.cell = footless_cell(tmp_path)
    grid = model.arcs[1].tables["cell_fall"]
    model.arcs = [model.arcs[0], flow.Arc("CLK", {"cell_fall": grid, "fall_transition": grid})]
    model.input_energy = {pin: model.input_energy["A"] for pin in model.cell.inputs}
    model.capacitance = {"A": 0.002, "B": 0.002, "CLK": 0.003}
    text = liberty.library(model, tmp_path)
    assert "no CLK-rising arc" in text and "falling\n   0.35 ns after CLK" in text
    assert "footless" not in liberty.library(small_model(tmp_path), tmp_path)
    (tmp_path / "obk_dor_t.cdl").write_text("* obk_dor_t test cell\n")
    table = Table([0.01, 0.15], [0.001, 0.015], [[0.1, 0.2], [0.15, 0.25]])
    model.arcs = [flow.Arc("A", {"cell_rise": table}), flow.Arc("CLK", {"cell_fall": table})]
    module = verilog.module(model, tmp_path)
    print(module)
    assert "(CLK => Z) = (0, 0.25);" in module
    assert "(A => Z) = 0.25;" in module


def test_footless_library_has_no_clock_rising_arc_and_falling_input_arcs():
    text = FOOTLESS_LIB_TT.read_text()
    assert "falling\n   0.35 ns after CLK" in text.split("*/")[0]
    with pytest.raises((AttributeError, AssertionError)):
        read_table(text, "CLK", "cell_rise")
    for pin in "ABCD":
        index_1, index_2, rows = read_table(text, pin, "cell_fall")
        assert len(rows) == len(index_1) and all(len(row) == len(index_2) for row in rows)


# The arcs check of signoff never reaches the falling clock of a footless cell, so this run stands in for it.
def test_precharge_fall_delay_against_a_direct_run(tmp_path):
    index_1, index_2, rows = read_table(FOOTLESS_LIB_TT.read_text(), "CLK", "cell_fall")
    stated = rows[index_1.index(0.15)][index_2.index(0.015)]
    netlist = ROOT / "build" / "extracted" / f"{FOOTLESS}.spice"
    assert netlist.is_file(), "run make build first"

    # each input rises while CLK is high, then falls on the same 0.25 ns ramp as CLK, the cell's latest fall after it
    late = cells.load(FOOTLESS, cell_dir(FOOTLESS), ROOT / "build" / "extracted", tmpl.load()).latest_fall
    lines = [f"* {FOOTLESS} CLK falling to Z at one grid point", model_header(flow.check_kit("sky130A") / flow.MODELS, "tt").rstrip(), ".temp 25",
             f'.include "{netlist}"', ".option method=gear reltol=1e-4", "vdd vdd 0 1.8", "vss vss 0 0",
             "vclk clk 0 pwl(0 0 0.5n 0 0.55n 1.8 4.875n 1.8 5.125n 0)",
             f"vfall fall 0 pwl(0 0 1n 0 1.05n 1.8 {4.875 + late:.4f}n 1.8 {5.125 + late:.4f}n 0)"]
    for pin in "abcd":
        levels = " ".join("fall" if other == pin else "vss" for other in "abcd")
        lines += [f"x{pin} vdd vss vdd vss {levels} clk z_{pin} {FOOTLESS}", f"cl_{pin} z_{pin} 0 15f"]
    lines += [".control", "tran 1p 7n 0 5p"]
    lines += [f"meas tran d_{pin} trig v(clk) val=0.9 fall=1 targ v(z_{pin}) val=0.9 fall=1" for pin in "abcd"]
    lines += ["quit", ".endc", ".end"]
    (tmp_path / "precharge.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print("running ngspice on one grid point of CLK falling to Z")
    result = subprocess.run(["ngspice", "-b", "precharge.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = {name: float(value) * 1e9 for name, value in re.findall(r"^d_(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    print("ngspice:", found, "table:", stated)
    assert set(found) == set("abcd"), result.stdout[-2000:] + result.stderr[-2000:]
    slowest = max(found.values())
    assert abs(slowest - stated) <= max(0.02 * stated, 0.002)


def test_falling_input_delay_with_clock_low_against_a_direct_run(tmp_path):
    index_1, index_2, rows = read_table(FOOTLESS_LIB_TT.read_text(), "A", "cell_fall")
    stated = rows[index_1.index(0.15)][index_2.index(0.015)]
    netlist = ROOT / "build" / "extracted" / f"{FOOTLESS}.spice"
    late = cells.load(FOOTLESS, cell_dir(FOOTLESS), ROOT / "build" / "extracted", tmpl.load()).latest_fall

    # A is high while CLK is high; CLK falls on a quick ramp at 5 ns, and A falls on a 0.25 ns ramp the latest fall later
    lines = [f"* {FOOTLESS} A falling to Z with CLK low at one grid point", model_header(flow.check_kit("sky130A") / flow.MODELS, "tt").rstrip(),
             ".temp 25", f'.include "{netlist}"', ".option method=gear reltol=1e-4", "vdd vdd 0 1.8", "vss vss 0 0",
             "vclk clk 0 pwl(0 1.8 4.9583n 1.8 5.0417n 0)", f"va a 0 pwl(0 1.8 {4.875 + late:.4f}n 1.8 {5.125 + late:.4f}n 0)",
             f"xa vdd vss vdd vss a vss vss vss clk z {FOOTLESS}", "cl z 0 15f",
             ".control", "tran 1p 8n 0 5p", "meas tran d trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1", "quit", ".endc", ".end"]
    (tmp_path / "release.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print("running ngspice on one grid point of A falling to Z with CLK low")
    result = subprocess.run(["ngspice", "-b", "release.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = re.findall(r"^d\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    delay = float(found[0]) * 1e9
    print("ngspice:", delay, "table:", stated)
    assert abs(delay - stated) <= max(0.02 * stated, 0.002)
