# Coupling onto dynamic nodes

import os
from pathlib import Path

import pytest

from obkeep.checks.coupling import OWN, ROUTED, SUPPLY, Coupling, CouplingError, Extraction, largest, measure
from obkeep.cli import main

from cases import coupling_cases as cases

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

# sky130A.tech line 5191, in the extract section under "variants (),(orig),(si)":
#   defaultsidewall    allm1 metal1 44	0.25
# Magic adds k * L / (s + d) between met1 edges that face each other over a
# length L at a gap s, with k = 44 aF and d = 0.25 um ("units microns").
SIDEWALL_LINE = 5191
SIDEWALL = 44.0
OFFSET = 0.25


def measured(tmp_path, gap):
    cell = cases.domino(tmp_path)
    result = measure(cases.block(tmp_path, gap), [cell], tmp_path / "run")
    for victim in result.victims:
        for row in victim.rows:
            print("  ", row.row())
    return result


def test_sidewall_line_is_as_cited():
    words = TECH.read_text().splitlines()[SIDEWALL_LINE - 1].split()
    assert words == ["defaultsidewall", "allm1", "metal1", "44", "0.25"], f"{TECH} has changed at line {SIDEWALL_LINE}"


@pytest.mark.parametrize("gap", [0.14, 0.5])
def test_parallel_met1_against_hand_calculation(gap, tmp_path):
    result = measured(tmp_path, gap)

    # The fringe terms of met1 (defaultsideoverlap) reach layers on other
    # planes, and both wires have only the substrate below, so the sidewall
    # term is the whole coupling between the two nets.
    sidewall = SIDEWALL * cases.LENGTH / (gap + OFFSET)
    fringe = 0.0
    expected = sidewall + fringe
    print(f"gap {gap} um: {SIDEWALL} aF * {cases.LENGTH} um / ({gap} + {OFFSET}) um = {expected:.1f} aF")

    [victim] = result.victims
    assert victim.name == "u0/dyn"
    assert victim.magic == f"{cases.CELL}_0/dyn"
    [row] = victim.rows
    assert (row.aggressor, row.kind) == (cases.AGGRESSOR, ROUTED)
    assert row.total == pytest.approx(expected, rel=0.01)
    assert row.in_cell == 0.0
    assert largest(victim.rows, (ROUTED,)) is row


def test_parallel_records_are_summed(tmp_path):
    extraction = Extraction(cases.ext_files(tmp_path), "top")
    dyn, agg = extraction.find("leaf_0/dyn"), extraction.find("agg")
    pair = tuple(sorted((dyn, agg)))

    # two records from the top and the leaf's own dyn to x, which the top joins to agg
    assert extraction.find("leaf_0/x") == agg
    assert extraction.total[pair] == pytest.approx(700 + 300 + 50)
    assert extraction.owned[pair, "leaf_0"] == pytest.approx(50)


def test_missing_block_gds_fails(tmp_path):
    cell = cases.domino(tmp_path)
    with pytest.raises(CouplingError, match="missing.gds does not exist"):
        measure(tmp_path / "missing.gds", [cell], tmp_path / "run")


def test_missing_cell_gds_fails(tmp_path):
    block = cases.block(tmp_path, 0.14)
    with pytest.raises(CouplingError, match="nothing.gds does not exist"):
        measure(block, [tmp_path / "nothing.gds"], tmp_path / "run")


def test_command_reports_missing_gds(tmp_path, capsys):
    assert main(["coupling", "--gds", str(tmp_path / "missing.gds"), "--cell-gds", str(cases.domino(tmp_path))]) == 1
    assert "missing.gds does not exist" in capsys.readouterr().err


def test_block_without_domino_cell_fails(tmp_path):
    cell = cases.domino(tmp_path)
    block = cases.block(tmp_path, 0.14, placed=cases.PLAIN)
    with pytest.raises(CouplingError, match="places no cell with a dyn net"):
        measure(block, [cell], tmp_path / "run")


def test_block_without_dyn_net_fails(tmp_path):
    # the block's copy of the cell has lost its dyn label
    cell = cases.domino(tmp_path)
    block = cases.block(tmp_path, 0.14, label=None)
    with pytest.raises(CouplingError, match="has no dyn net"):
        measure(block, [cell], tmp_path / "run")


def test_cells_without_dyn_fail(tmp_path):
    cell = cases.domino(tmp_path, label=None)
    with pytest.raises(CouplingError, match="labels a dyn net"):
        measure(cases.block(tmp_path, 0.14), [cell], tmp_path / "run")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_the_greater(order):
    rows = [Coupling("maj0/dyn", "a[0]", ROUTED, 120.0, 10.0),
            Coupling("maj0/dyn", "CLK", ROUTED, 250.0, 200.0),
            Coupling("maj0/dyn", "VPWR", SUPPLY, 800.0, 700.0),
            Coupling("maj0/dyn", "carry[1]", OWN, 500.0, 300.0)][::order]
    assert largest(rows, (ROUTED,)).aggressor == "CLK"
    assert largest(rows, (ROUTED,), "outside").aggressor == "a[0]"
    assert largest(rows, (ROUTED, SUPPLY)).aggressor == "VPWR"
    assert largest(rows, ("neighbour",)) is None
