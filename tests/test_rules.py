# Input rules of the footed cells

import re

import pytest

from obkeep import template as tmpl
from obkeep.build import ROOT, cell_dir
from obkeep.char import CharError, cell as cells, constraints, rules_bench
from obkeep.ngspice import run as run_deck
from obkeep.views.liberty_read import read, table

FOOTED = ["obk_dmaj3_4", "obk_dao21_4"]


def load(name):
    return cells.load(name, cell_dir(name), ROOT / "build" / "extracted", tmpl.load())


# a bisected rule against two direct runs

def test_rule_just_inside_holds_and_just_outside_fails(second_simulations):
    _, found = second_simulations
    runs = [words for words in found if words[0] == "rule"]
    assert len(runs) == 4, "two side states of B, each just inside and just outside"
    inside = [int(float(words[4])) for words in runs if words[1] == "inside"]
    outside = [int(float(words[4])) for words in runs if words[1] == "outside"]
    assert inside == [1, 1], "B falling 2 ps earlier than its setup_rising keeps Z low in every side state"
    assert 0 in outside, "B falling one bisection step and 2 ps later lets Z rise in the worst side state"


# the Verilog checks are the Liberty entries

CHECK = re.compile(r"\$(setuphold|width)\((posedge|negedge) (\w+), (?:(posedge|negedge) (\w+), )?(-?[0-9.e-]+)")


@pytest.mark.parametrize("name", FOOTED)
def test_verilog_checks_are_liberty_entries(name):
    library = read(ROOT / "lib" / "tt" / f"{name}.lib")
    group = library.child("cell", name)
    checks = CHECK.findall((ROOT / "verilog" / f"{name}.v").read_text())
    assert len(checks) == 2 * len(load(name).data) + 1
    for kind, clock_edge, clock, data_edge, pin, value in checks:
        if kind == "width":
            timing = next(t for t in group.child("pin", clock).children("timing") if t.simple["timing_type"] == "min_pulse_width")
            wanted = table(timing.children("fall_constraint")[0], library).lookup(related_pin_transition=0.15)
        else:
            timing_type, side = ("setup_rising", "fall_constraint") if clock_edge == "posedge" else ("setup_falling", "rise_constraint")
            assert data_edge == ("negedge" if clock_edge == "posedge" else "posedge")
            timing = next(t for t in group.child("pin", pin).children("timing") if t.simple["timing_type"] == timing_type)
            wanted = table(timing.children(side)[0], library).lookup(constrained_pin_transition=0.15, related_pin_transition=0.15)
        assert float(value) == pytest.approx(wanted, rel=1e-4), f"{kind} of {pin or clock}"


# the worst side state and the short value

def tagged_for(found, values):
    lines = []
    for number, value in enumerate(values):
        lines += [["good", f"u{number}", "0", "1"], ["bad", f"u{number}", "0", "0"], ["result", f"u{number}", str(value), str(value)]]
    return lines


@pytest.mark.parametrize("flip", [False, True])
def test_table_takes_the_worst_side_state(flip):
    cell = load("obk_dmaj3_4")
    every = constraints.units(cell)
    states = [unit for unit in every if unit.kind == "setup_falling" and unit.pin == "A" and unit.data_slew == 0.15 and unit.clock_slew == 0.15]
    assert len(states) == 2
    rest = [unit for unit in every if unit not in states]
    found = (states[::-1] if flip else states) + rest
    values = [200e-12, 300e-12] + [100e-12] * len(rest)
    rules = constraints.tables(cell, found, tagged_for(found, values), "test")
    assert rules.setup_falling["A"].values[1][1] == pytest.approx(0.3)


def test_setup_rising_turns_a_late_fall_into_a_negative_setup():
    cell = load("obk_dmaj3_4")
    found = constraints.units(cell)
    rules = constraints.tables(cell, found, tagged_for(found, [80e-12] * len(found)), "test")
    assert rules.setup_rising["B"].values[0][0] == pytest.approx(-0.08)


@pytest.mark.parametrize("value, short", [(0.2, 0.14), (-0.2, -0.26)])
def test_short_moves_a_setup_toward_its_clock_edge(value, short):
    assert rules_bench.short_of(value) == pytest.approx(short)


# missing and garbled inputs

def test_missing_result_fails():
    cell = load("obk_dmaj3_4")
    found = constraints.units(cell)
    with pytest.raises(CharError, match="no result"):
        constraints.tables(cell, found, tagged_for(found, [1e-10] * len(found))[:-1], "test")


def test_safe_end_that_fails_is_an_error():
    cell = load("obk_dmaj3_4")
    found = constraints.units(cell)
    lines = tagged_for(found, [1e-10] * len(found))
    lines[0] = ["good", "u0", "0", "0"]
    with pytest.raises(CharError, match="fails even at its safe end"):
        constraints.tables(cell, found, lines, "test")


def test_garbled_result_line_fails():
    cell = load("obk_dmaj3_4")
    found = constraints.units(cell)
    with pytest.raises(CharError, match="cannot be read"):
        constraints.tables(cell, found, [["result", "u0", "x"]], "test")


def test_footless_cell_has_hold_rising_and_a_late_low_pulse():
    cell = load("obk_dor4_4")
    found = constraints.units(cell)
    assert {unit.kind for unit in found} == {"hold_rising", "width"}
    assert len(found) == 4 * len(constraints.SLEWS) ** 2 + 4 * len(constraints.SLEWS)
    assert {unit.late for unit in found if unit.kind == "width"} == {cell.latest_fall * 1e-9}


def test_footless_rules_are_the_liberty_entries():
    library = read(ROOT / "lib" / "tt" / "obk_dor4_4.lib")
    group = library.child("cell", "obk_dor4_4")
    text = (ROOT / "verilog" / "obk_dor4_4.v").read_text()
    holds = re.findall(r"\$hold\(posedge CLK, posedge (\w), (-?[0-9.e-]+)\);", text)
    setups = re.findall(r"\$setup\(negedge (\w), negedge CLK, (-?[0-9.e-]+)\);", text)
    assert [pin for pin, _ in holds] == [pin for pin, _ in setups] == ["A", "B", "C", "D"]
    for (pin, hold), (_, setup) in zip(holds, setups):
        timings = {t.simple["timing_type"]: t for t in group.child("pin", pin).children("timing")}
        point = dict(constrained_pin_transition=0.15, related_pin_transition=0.15)
        assert float(hold) == pytest.approx(table(timings["hold_rising"].children("rise_constraint")[0], library).lookup(**point), rel=1e-4)
        assert float(setup) == pytest.approx(table(timings["setup_falling"].children("fall_constraint")[0], library).lookup(**point), rel=1e-4)
        assert float(setup) == pytest.approx(-load("obk_dor4_4").latest_fall)
    width = re.findall(r"\$width\(negedge CLK, ([0-9.e-]+)\);", text)
    timing = next(t for t in group.child("pin", "CLK").children("timing") if t.simple["timing_type"] == "min_pulse_width")
    assert float(width[0]) == pytest.approx(table(timing.children("fall_constraint")[0], library).lookup(related_pin_transition=0.15), rel=1e-4)


def test_liberty_without_a_rule_fails(tmp_path):
    text = (ROOT / "lib" / "tt" / "obk_dmaj3_4.lib").read_text().replace("timing_type : setup_falling;", "timing_type : hold_falling;", 1)
    path = tmp_path / "obk_dmaj3_4.lib"
    path.write_text(text)
    with pytest.raises(CharError, match="no setup_falling group"):
        rules_bench.rules_of(read(path), load("obk_dmaj3_4"))


def test_rules_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(CharError, match="SIGNOFF_CORNER"):
        rules_bench.bench("obk_dmaj3_4")


def test_footless_cell_without_a_latest_fall_fails(tmp_path):
    text = (cell_dir("obk_dor4_4") / "cell.toml").read_text()
    text = re.sub(r"(?m)^\[rules\]\nlatest_fall_ns = .*\n", "", text)
    (tmp_path / "cell.toml").write_text(text)
    with pytest.raises(CharError, match="latest_fall_ns"):
        cells.load("obk_dor4_4", tmp_path, ROOT / "build" / "extracted", tmpl.load())


# the hold verdict at the edges of its arrival limit

VERDICT_VDD = 1.8


def hold_case(tr, dref, late, bump=0.0):
    """Control lines that set tr and dref, drive Z to cross half the supply late after the input's own arc, with an
    optional bump before CLK is half way up, then apply the hold verdict."""
    rise = constraints.RISE
    cross = rise + tr + dref + late
    bump_points = f"{rise - 0.5e-9:.6g} 0 {rise - 0.4e-9:.6g} {bump:g} {rise - 0.3e-9:.6g} 0 " if bump else ""
    return [f"let tr = {tr:.6g}", f"let dref = {dref:.6g}",
            f"alter @vn_z[pwl] = [ 0 0 {bump_points}{cross - 10e-12:.6g} 0 {cross + 10e-12:.6g} {VERDICT_VDD:g} ]",
            f"tran 1p {rise + 2e-9:.6g} 0 1p"]


HOLD_CASES = [
    ("inside the share, input before CLK", -60e-12, 150e-12, 4.5e-12, 0.0, 1),
    ("past the share, input before CLK", -60e-12, 150e-12, 5.0e-12, 0.0, 0),
    ("early by more than the share", -60e-12, 150e-12, -5.0e-12, 0.0, 0),
    ("inside the floor", 100e-12, 20e-12, 1.9e-12, 0.0, 1),
    ("past the floor", 100e-12, 20e-12, 2.1e-12, 0.0, 0),
    ("inside the share of the delay after the input, which is later than CLK", 100e-12, 150e-12, 7.8e-12, 0.0, 1),
    ("past the share of the delay after the input, which is later than CLK", 100e-12, 150e-12, 8.0e-12, 0.0, 0),
    ("Z above 10 % before CLK is half way up", -60e-12, 150e-12, 0.0, 0.19, 0),
    ("Z just under 10 % before CLK is half way up", -60e-12, 150e-12, 0.0, 0.17, 1),
]


class Output:
    output = "Z"


def verdict_deck(cases):
    unit = constraints.Unit("hold_rising", "A", (), 0.15, 0.15)
    lines = ["* hold verdict cases", "vn_z n_z 0 pwl(0 0 1 0)", "rz n_z 0 1k", ".control"]
    for number, case in enumerate(cases):
        lines += ["destroy all"] + case + constraints.verdict(Output, unit, VERDICT_VDD)
        lines += [f"echo \"{constraints.TAG} case {number} $&ok\""]
    return "\n".join(lines + [f"echo \"{constraints.TAG} done\"", ".endc", ".end", ""])


def test_hold_verdict_at_the_edges_of_its_limits(tmp_path):
    text = verdict_deck([hold_case(tr, dref, late, bump) for _, tr, dref, late, bump, _ in HOLD_CASES])
    tagged = run_deck(tmp_path / "run", "verdict.sp", text, constraints.TAG, CharError, "hold verdict")
    found = {int(words[1]): int(float(words[2])) for words in tagged if words[0] == "case"}
    for number, (label, *_, wanted) in enumerate(HOLD_CASES):
        print(f"{label}: ok = {found.get(number)}, wanted {wanted}")
    assert found == {number: case[-1] for number, case in enumerate(HOLD_CASES)}


def test_hold_verdict_without_a_rise_of_z_fails(tmp_path):
    case = hold_case(-60e-12, 150e-12, 0.0)
    case[2] = "alter @vn_z[pwl] = [ 0 0 1 0 ]"
    with pytest.raises(CharError, match="zt"):
        run_deck(tmp_path / "run", "verdict.sp", verdict_deck([case]), constraints.TAG, CharError, "hold verdict")


def test_hold_verdict_without_the_reference_run_fails(tmp_path):
    case = [line for line in hold_case(-60e-12, 150e-12, 0.0) if not line.startswith("let dref")]
    with pytest.raises(CharError, match="dref"):
        run_deck(tmp_path / "run", "verdict.sp", verdict_deck([case]), constraints.TAG, CharError, "hold verdict")
