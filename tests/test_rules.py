# Input rules of the footed cells

import re

import pytest

from obkeep import template as tmpl
from obkeep.build import ROOT, cell_dir
from obkeep.char import CharError, cell as cells, constraints, rules_bench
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
