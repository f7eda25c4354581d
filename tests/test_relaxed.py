# Relaxed-rule report

import copy
import math
import re

import pytest

from obkeep import template as tmpl
from obkeep.build import cell_dir
from obkeep.checks.relaxed import CONTACT, SPACING, Finding, RelaxedError, format_report, measure
from obkeep.cli import library_cells
from obkeep.layout.gdsgen import load_spec

from cases import relaxed_cases as cases

DYN = "dyn"


def measured(path, template, dynamic_net=DYN, cell=None):
    findings = measure(path, template, cell, dynamic_net)
    print(f"{path.name}: {len(findings)} findings")
    for finding in findings:
        print("  ", finding.row())
    return findings


def only(findings, rule):
    assert {finding.rule for finding in findings} <= {rule}
    return findings


# dynamic node spacing
@pytest.mark.parametrize("layer, gap", [("li1", 0.335), ("met1", 0.275)])
def test_spacing_inside_limit_is_reported(layer, gap, template, tmp_path):
    findings = only(measured(cases.parallel(tmp_path, layer, gap), template), SPACING)
    assert len(findings) == 1
    finding = findings[0]
    assert finding.layer == layer
    assert finding.net == "dyn/Z"
    assert finding.distance == pytest.approx(gap, abs=1e-6)

    # the middle of the gap, halfway up the overlap
    width = cases.WIRE[layer]
    assert (finding.x, finding.y) == pytest.approx((width + gap / 2, 0.5), abs=1e-3)


@pytest.mark.parametrize("layer, gap", [("li1", 0.345), ("li1", 0.34), ("met1", 0.285), ("met1", 0.28)])
def test_spacing_at_or_past_limit_is_kept(layer, gap, template, tmp_path):
    assert measured(cases.parallel(tmp_path, layer, gap), template) == []


def test_spacing_limit_is_read_from_the_template(template, tmp_path):
    # check that the drawn gaps above match the template
    numbers = template["dynamic_node"]
    assert (numbers["li1_spacing"], numbers["met1_spacing"]) == (0.34, 0.28)

    # widen the li1 limit so that the 0.345 um gap falls inside it
    data = copy.deepcopy(template.data)
    data["dynamic_node"]["li1_spacing"] = 0.35
    wider = tmpl.Template(data, template.path)
    findings = measured(cases.parallel(tmp_path, "li1", 0.345), wider)
    assert [finding.distance for finding in findings] == [pytest.approx(0.345, abs=1e-6)]
    assert "0.350 um" in findings[0].reason


def test_corner_distance_by_hand(template, tmp_path):
    findings = only(measured(cases.corner(tmp_path), template), SPACING)
    assert len(findings) == 1

    # Z's lower left corner (0.40, 0.45) against dyn's upper right corner (0.20, 0.20)
    expected = math.hypot(0.40 - 0.20, 0.45 - 0.20)
    assert expected == pytest.approx(0.3202, abs=1e-4)
    assert findings[0].distance == pytest.approx(expected, abs=1e-3)
    assert (findings[0].x, findings[0].y) == pytest.approx(((0.20 + 0.40) / 2, (0.20 + 0.45) / 2), abs=1e-3)


@pytest.mark.parametrize("lower_gap, upper_gap", [(0.25, 0.30), (0.30, 0.25)])
def test_least_gap_between_two_polygons(lower_gap, upper_gap, template, tmp_path):
    findings = only(measured(cases.step(tmp_path, lower_gap, upper_gap), template), SPACING)
    assert len(findings) == 1
    assert findings[0].distance == pytest.approx(0.25, abs=1e-6)
    assert findings[0].y == pytest.approx(0.2 if lower_gap < upper_gap else 0.8, abs=1e-3)


@pytest.mark.parametrize("lower_gap, upper_gap", [(0.25, 0.30), (0.30, 0.25)])
def test_one_finding_per_dynamic_polygon(lower_gap, upper_gap, template, tmp_path):
    findings = only(measured(cases.two_dynamic(tmp_path, lower_gap, upper_gap), template), SPACING)
    by_height = sorted((finding.y, finding.distance) for finding in findings)
    assert by_height == [pytest.approx((0.2, lower_gap), abs=1e-3), pytest.approx((0.8, upper_gap), abs=1e-3)]


def test_child_cell_is_measured(template, tmp_path):
    path = cases.nested(cases.parallel(tmp_path, "li1", 0.335), tmp_path)
    findings = only(measured(path, template), SPACING)
    assert [(finding.cell, finding.net) for finding in findings] == [("obk_nested", "dyn/Z")]
    assert (findings[0].x, findings[0].y, findings[0].distance) == pytest.approx((1.0 + 0.17 + 0.335 / 2, 2.5, 0.335), abs=1e-3)


def test_no_spacing_without_dynamic_net(template, tmp_path):
    assert measured(cases.parallel(tmp_path, "li1", 0.2), template, dynamic_net=None) == []


# single contacts
@pytest.mark.parametrize("draw, verdict", [
    (cases.licon_fits, "would fit"),
    (cases.licon_no_room, "no room"),
    (cases.mcon_fits, "would fit"),
    (cases.mcon_no_room, "no room"),
])
def test_single_cut_is_reported(draw, verdict, template, tmp_path):
    findings = only(measured(draw(tmp_path), template, None), CONTACT)
    assert len(findings) == 1
    assert findings[0].layer == draw.__name__.split("_")[0]
    assert findings[0].net == "A"
    assert verdict in findings[0].reason


def test_second_cut_position(template, tmp_path):
    # the next licon up the column, one spacing above the first (0.06 to 0.23)
    licon = measured(cases.licon_fits(tmp_path), template, None)[0]
    assert "would fit at (0.145, 0.485)" in licon.reason
    assert "0.170 x 0.800 um overlap of diff and li1" in licon.reason
    mcon = measured(cases.mcon_fits(tmp_path), template, None)[0]
    assert "would fit at (0.085, 0.505)" in mcon.reason


@pytest.mark.parametrize("draw, layer", [
    (cases.licon_fits, "licon"),
    (cases.mcon_fits, "mcon"),
    (lambda folder: cases.licon_near_gate(folder, 0.625), "licon"),
])
def test_second_cut_where_reported_doubles_the_place(draw, layer, template, tmp_path):
    path = draw(tmp_path)
    finding = measured(path, template, None)[0]
    x, y = (float(value) for value in re.search(r"fit at \(([-\d.]+), ([-\d.]+)\)", finding.reason).groups())
    assert measured(cases.with_cut(path, layer, x, y, tmp_path), template, None) == []


@pytest.mark.parametrize("gate_bottom, verdict", [(0.62, "no room"), (0.625, "would fit")])
def test_gate_clearance_of_second_licon(gate_bottom, verdict, template, tmp_path):
    findings = measured(cases.licon_near_gate(tmp_path, gate_bottom), template, None)
    assert len(findings) == 1
    assert verdict in findings[0].reason


@pytest.mark.parametrize("draw", [cases.licon_doubled, cases.mcon_doubled])
def test_doubled_cut_is_kept(draw, template, tmp_path):
    assert measured(draw(tmp_path), template, None) == []


# files that cannot be measured
def test_unlabelled_file_fails(template, tmp_path):
    with pytest.raises(RelaxedError, match="no labels"):
        measure(cases.unlabelled(tmp_path), template)


def test_missing_file_fails(template, tmp_path):
    with pytest.raises(RelaxedError, match="does not exist"):
        measure(tmp_path / "obk_absent.gds", template)


def test_garbled_file_fails(template, tmp_path):
    with pytest.raises(RelaxedError, match="cannot be read"):
        measure(cases.garbled(tmp_path), template)


def test_missing_cell_fails(template, tmp_path):
    with pytest.raises(RelaxedError, match="no cell obk_absent"):
        measure(cases.licon_fits(tmp_path), template, "obk_absent")


def test_missing_dynamic_label_fails(template, tmp_path):
    path = cases.without_dynamic(tmp_path)
    assert measured(path, template, dynamic_net=None) == []
    with pytest.raises(RelaxedError, match="no label names the dynamic node dyn"):
        measure(path, template, dynamic_net=DYN)


def test_loose_dynamic_label_fails(template, tmp_path):
    with pytest.raises(RelaxedError, match="touches no li1"):
        measure(cases.loose_dynamic_label(tmp_path), template, dynamic_net=DYN)


# the built cells
def dynamic_net_of(name, template):
    kind = load_spec(cell_dir(name) / "cell.toml").get("kind", "domino")
    return template["dynamic_node"]["net"] if kind == "domino" else None


@pytest.mark.parametrize("name", library_cells())
def test_built_cell_is_measured(name, sources, template):
    dynamic_net = dynamic_net_of(name, template)
    findings = measured(sources[name], template, dynamic_net)
    limits = {layer: template["dynamic_node"][f"{layer}_spacing"] for layer in ("li1", "met1")}
    for finding in findings:
        assert finding.cell == name
        assert finding.rule in (SPACING, CONTACT)
        if finding.rule == SPACING:
            assert finding.distance < limits[finding.layer]
    if dynamic_net:
        assert findings
    else:
        assert not any(finding.rule == SPACING for finding in findings)


def test_domino_cell_is_found(template):
    assert "obk_dmaj3_4" in library_cells()
    assert dynamic_net_of("obk_dmaj3_4", template) == DYN


# report text
def test_report_is_deterministic(sources, template):
    findings = measure(sources["obk_dmaj3_4"], template, dynamic_net=DYN)
    source, command = "build/gds/obk_dmaj3_4.gds", "obkeep relaxed obk_dmaj3_4"
    first = format_report("obk_dmaj3_4", findings, source, command, "Drawn by the gdstk generator.", template=template)
    second = format_report("obk_dmaj3_4", list(reversed(findings)), source, command, "Drawn by the gdstk generator.", template=template)
    print(first)
    assert first == second
    lines = first.splitlines()
    assert lines[0] == "Relaxed-rule report of obk_dmaj3_4"
    assert f"Command: {command}" in lines and f"Source: {source}" in lines
    assert "Drawn by the gdstk generator." in lines
    assert str(sources["obk_dmaj3_4"].parent) not in first
    assert lines[-1].startswith(f"{len(findings)} findings")

    # rows sorted by rule, layer, y and x
    rows = [line.split() for line in lines if line.startswith("obk_dmaj3_4 ")]
    assert len(rows) == len(findings)
    keys = [(row[1], row[2], float(row[4]), float(row[3])) for row in rows]
    assert keys == sorted(keys)


def test_report_without_findings(template):
    text = format_report("obk_tap", [], "build/gds/obk_tap.gds", "obkeep relaxed obk_tap", template=template)
    print(text)
    assert text == format_report("obk_tap", [], "build/gds/obk_tap.gds", "obkeep relaxed obk_tap", template=template)
    lines = text.splitlines()
    assert "none" in lines
    assert lines[-1] == "0 findings"
    assert "0.340" in text and "0.280" in text


def test_report_row_holds_every_field(template):
    finding = Finding("obk_case", CONTACT, "mcon", 1.0, 2.5, "A", "single mcon, no room for a second")
    text = format_report("obk_case", [finding], "case.gds", "obkeep relaxed", template=template)
    assert "obk_case doubled_contact mcon 1.000 2.500 A single mcon, no room for a second" in text.splitlines()
    assert text.splitlines()[-1] == "1 finding (1 doubled_contact)"
