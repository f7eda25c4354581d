# Row template check

import subprocess
import sys
from argparse import Namespace

import pytest

from obkeep import template as tmpl
from obkeep.checks import template_check
from obkeep.checks.template_check import check_block, check_file
from obkeep.cli import library_cells

from cases import block_cases
from cases import template_cases as cases

EXCESS = 0.005


def rules_of(path, template, cell=None):
    name, failures = check_file(path, template, cell)
    for failure in failures:
        print(failure)
    return {failure.rule for failure in failures}


# check the real cells
@pytest.mark.parametrize("name", library_cells())
def test_built_cell_passes(name, sources, template):
    assert rules_of(sources[name], template) == set()


def test_default_files_pass(root, template, monkeypatch):
    monkeypatch.setattr(tmpl, "ROOT", root)
    assert template_check.main(template, Namespace(gds=[], cell=None)) == 0


def test_no_default_files_fails(tmp_path, template, monkeypatch, capsys):
    monkeypatch.setattr(tmpl, "ROOT", tmp_path)
    assert template_check.main(template, Namespace(gds=[], cell=None)) == 1
    assert "no GDS files" in capsys.readouterr().err


# check each limit
@pytest.mark.parametrize("case", cases.CASES, ids=lambda case: case.name)
def test_past_limit_fails(case, sources, template, tmp_path):
    path = case.write(sources, template, tmp_path, EXCESS)
    assert rules_of(path, template) == case.rules


@pytest.mark.parametrize("case", [case for case in cases.CASES if case.at_limit], ids=lambda case: case.name)
def test_at_limit_passes(case, sources, template, tmp_path):
    path = case.write(sources, template, tmp_path, 0)
    assert rules_of(path, template) == set()


def test_failing_file_exits_one(sources, template, tmp_path):
    failing = cases.CASES[0].write(sources, template, tmp_path, EXCESS)
    args = Namespace(gds=[sources["obk_tap"], failing], cell=None)
    assert template_check.main(template, args) == 1


# reject files that cannot be checked
@pytest.mark.parametrize("layer", sorted(cases.REQUIRED))
def test_missing_layer_fails(layer, sources, template, tmp_path):
    assert rules_of(cases.without_layer(sources, template, tmp_path, layer), template) == {"layers"}


def test_unreadable_file_fails(template, tmp_path):
    assert rules_of(cases.garbage(tmp_path), template) == {"open"}


def test_missing_file_fails(template, tmp_path):
    assert rules_of(tmp_path / "obk_absent.gds", template) == {"open"}


def test_two_top_cells_need_a_name(sources, template, tmp_path):
    path = cases.two_top_cells(sources, template, tmp_path)
    assert rules_of(path, template) == {"open"}
    assert rules_of(path, template, cases.KEEPER) == set()
    assert rules_of(path, template, "obk_absent") == {"open"}


def test_unknown_kit_fails(sources):
    command = [sys.executable, "-m", "obkeep.cli", "check-template", "--kit", "nokit", str(sources["obk_tap"])]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "nokit" in result.stderr


# hold a placed block to the tap pitch
def block_rules(path, template):
    name, failures = check_block(path, template)
    for failure in failures:
        print(failure)
    return {failure.rule for failure in failures}


def test_block_passes(sources, template, tmp_path):
    assert block_rules(block_cases.passing(sources, template, tmp_path), template) == set()


@pytest.mark.parametrize("case", block_cases.CASES, ids=lambda case: case.name)
def test_block_past_limit_fails(case, sources, template, tmp_path):
    path = case.write(sources, template, tmp_path, EXCESS)
    assert block_rules(path, template) == case.rules


@pytest.mark.parametrize("case", [case for case in block_cases.CASES if case.at_limit is not None], ids=lambda case: case.name)
def test_block_at_limit(case, sources, template, tmp_path):
    path = case.write(sources, template, tmp_path, 0)
    assert block_rules(path, template) == case.at_limit


@pytest.mark.parametrize("case", [case for case in block_cases.CASES if case.at_limit is not None and case.inside], ids=lambda case: case.name)
def test_block_inside_limit(case, sources, template, tmp_path):
    path = case.write(sources, template, tmp_path, -EXCESS)
    assert block_rules(path, template) == case.at_limit


def test_block_rotated_cell_fails(sources, template, tmp_path):
    assert block_rules(block_cases.rotated_cell(sources, template, tmp_path), template) == {"rows"}


def test_block_overlapping_rows_fail(sources, template, tmp_path):
    assert block_rules(block_cases.overlapping_rows(sources, template, tmp_path), template) == {"rows"}


def test_single_cell_is_no_block(sources, template):
    assert block_rules(sources["obk_tap"], template) == {"rows"}


def test_block_missing_file_fails(template, tmp_path):
    assert block_rules(tmp_path / "6_final.gds", template) == {"open"}


def test_block_unreadable_file_fails(template, tmp_path):
    assert block_rules(cases.garbage(tmp_path), template) == {"open"}


def test_block_exit_status(sources, template, tmp_path):
    passing = block_cases.passing(sources, template, tmp_path)
    failing = block_cases.CASES[0].write(sources, template, tmp_path, EXCESS)
    assert template_check.main(template, Namespace(gds=[], cell=None, block=[passing])) == 0
    assert template_check.main(template, Namespace(gds=[], cell=None, block=[passing, failing])) == 1
    assert template_check.main(template, Namespace(gds=[sources["obk_tap"]], cell=None, block=[passing])) == 0


def test_block_command_line(sources, template, tmp_path):
    for path, status in ((block_cases.passing(sources, template, tmp_path), 0), (cases.garbage(tmp_path), 1)):
        command = [sys.executable, "-m", "obkeep.cli", "check-template", "--block", str(path)]
        result = subprocess.run(command, capture_output=True, text=True)
        print(result.stdout.strip())
        assert result.returncode == status
        assert "taps" in result.stdout.splitlines()[-1]
