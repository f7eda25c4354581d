# Crosstalk model and search

import math
import subprocess
import sys

import pytest

from obkeep import template as tmpl
from obkeep.build import ROOT
from obkeep.char import corners as corner_list
from obkeep.xtalk import XtalkError, deck, grid, model, run

CELL = "obk_dor4_4"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


# eq. 9 against a hand calculation

def test_eq9_at_one_point_against_a_hand_calculation():
    # VDD 1.8 V, VIL 0.8 V, C12 30 fF, C2 10 fF, R 5 kOhm:
    # k = (C / C12)(VDD - VIL) / dV1 = (40 / 30)(1.0 / 1.8) = 20/27
    # 8k/3 - 5/3 = 160/81 - 135/81 = 25/81, whose root is 5/9
    # t = 3/2 R C (1 - 5/9) = 3/2 * 200 ps * 4/9 = 133.33 ps
    edge = model.safe_edge(1.8 - 0.8, 1.8, 30e-15, 10e-15, 5e3)
    assert edge.how == "expansion"
    assert edge.edge == pytest.approx(133.333e-12, rel=1e-4)


def test_printed_reading_divides_by_c2():
    # with C over C2 the same point has k = 4 (1.0 / 1.8) = 2.22, so no edge fails
    assert model.k_value(1.0, 1.8, 30e-15, 10e-15, "c2") == pytest.approx(40 / 10 / 1.8)
    assert model.safe_edge(1.0, 1.8, 30e-15, 10e-15, 5e3, "c2").how == "none fails"


def test_eq7_expansion_lies_near_eq1_solved_exactly():
    # at k = 0.95 the small-x expansion and eq. 1 itself agree within 2 %
    k = 0.95
    exact = model.solve_exact(k)
    expanded = 1.5 * (1 - math.sqrt(8 * k / 3 - 5 / 3))
    assert expanded == pytest.approx(exact, rel=0.02)
    assert model.edge_factor(exact) == pytest.approx(k, rel=1e-9)


# the three regions of k

def limit_for(k, c12=30e-15, c2=10e-15, dv1=1.8):
    return k * dv1 * c12 / (c12 + c2)


def test_k_of_exactly_one_means_no_edge_fails():
    edge = model.safe_edge(limit_for(1.0), 1.8, 30e-15, 10e-15, 5e3)
    assert edge.how == "none fails" and edge.edge == 0


def test_k_just_below_one_asks_for_a_short_edge():
    edge = model.safe_edge(limit_for(0.999), 1.8, 30e-15, 10e-15, 5e3)
    assert edge.how == "expansion" and 0 < edge.edge < 2e-12


def test_k_just_above_five_eighths_uses_the_expansion():
    edge = model.safe_edge(limit_for(0.626), 1.8, 30e-15, 10e-15, 5e3)
    assert edge.how == "expansion" and not edge.flagged
    assert edge.edge == pytest.approx(1.5 * 200e-12 * (1 - math.sqrt(8 * 0.626 / 3 - 5 / 3)), rel=1e-6)


def test_k_just_below_five_eighths_solves_eq1_and_is_flagged():
    edge = model.safe_edge(limit_for(0.624), 1.8, 30e-15, 10e-15, 5e3)
    assert edge.how == "exact" and edge.flagged
    # eq. 1 at that edge gives exactly the allowed change
    assert model.coupled_step(1.8, 30e-15, 10e-15, 5e3, edge.edge) == pytest.approx(limit_for(0.624), rel=1e-6)


def test_no_allowed_change_means_every_edge_fails():
    assert model.safe_edge(0.0, 1.8, 30e-15, 10e-15, 5e3).edge == math.inf


# eq. 3 and eq. 4 in the project's reading

def test_width_terms_against_a_hand_calculation():
    # C_out 15 fF, beta 0.5 mA/V2, Vtp -0.5 V, VDD 1.8 V, VIH 1.0 V, VIL 0.8 V, so dV2 = 1.0 V:
    # W_MIN = 15f / (0.5m * 0.5^2) * (1.8 + 1.0 - 1.0 + 0.5) = 120 ps * 2.3 = 276 ps
    # with R 5 kOhm and C2 + C12 = 40 fF, V_W = 0.8/1.8 - (1 - e^-1.38) = 0.44444 - 0.74842 = -0.30398
    plain, width, w_min, v_w = model.falling_limits(1.8, 0.8, 1.0, 15e-15, 0.5e-3, -0.5, 5e3, 10e-15, 30e-15)
    assert plain == pytest.approx(1.0)
    assert w_min == pytest.approx(276e-12, rel=1e-6)
    assert v_w == pytest.approx(0.8 / 1.8 - (1 - math.exp(-1.38)), rel=1e-9)
    assert width == pytest.approx(1.8 * (1 - v_w))


def test_pfet_that_never_turns_on_needs_an_endless_width():
    assert model.minimum_width(15e-15, 0.5e-3, -0.6, 1.8, 1.0, 0.5) == math.inf


def test_square_law_fit_returns_its_own_parameters():
    beta, vt = 0.4e-3, 0.45
    current = lambda v: beta * (v - vt) ** 2
    found = run.square_law(1.1, current(1.1), 0.9, current(0.9))
    assert found == pytest.approx((beta, vt))


# picking the worst

@pytest.mark.parametrize("order", [("pre", "cond", "keep"), ("keep", "cond", "pre")])
def test_least_safe_edge_is_the_greatest_boundary(order):
    values = {"pre": 100e-12, "cond": 40e-12, "keep": 300e-12}
    assert model.least_safe_edge({mode: values[mode] for mode in order}) == ("keep", 300e-12)


@pytest.mark.parametrize("order", [("pre", "keep"), ("keep", "pre")])
def test_least_safe_edge_with_the_greater_value_first_or_last(order):
    values = {"pre": 500e-12, "keep": 200e-12}
    assert model.least_safe_edge({mode: values[mode] for mode in order}) == ("pre", 500e-12)


def test_an_undecided_mode_leaves_no_least_safe_edge():
    assert model.least_safe_edge({"pre": 1e-12, "cond": None, "keep": 2e-12}) is None


def point_rows(values):
    rows = []
    for mode, c12, status in values:
        point = run.Point(CELL, "tt", mode, c12, status, 20e-12, 100e-12)
        rows.append(run.Row(point, 100e-12, model.SafeEdge(0, "none fails"), model.SafeEdge(0, "none fails")))
    return rows


@pytest.mark.parametrize("flip", [False, True])
def test_first_failing_mode_is_the_one_at_the_lowest_c12(flip):
    values = [("pre", 50e-15, "found"), ("keep", 20e-15, "found"), ("keep", 10e-15, "below"), ("pre", 10e-15, "below")]
    rows = point_rows(values[::-1] if flip else values)
    result = run.Result(CELL, "tt", None, rows, 0, {})
    assert result.first_failing() == ("keep", 20e-15)


def test_model_on_the_safe_side_only_when_it_asks_for_a_slower_edge():
    assert model.on_safe_side(120e-12, 100e-12, 20e-12)
    assert not model.on_safe_side(80e-12, 100e-12, 20e-12)
    # a model that lets every edge pass agrees with a simulation that no edge of the range flips
    assert model.on_safe_side(0.0, 20e-12, 20e-12)
    # an undecided point is never on the safe side
    assert not model.on_safe_side(math.inf, None, 20e-12)


# garbled and missing inputs

@pytest.mark.parametrize("text", ["60f:5f:5f", "5f:60f:-5f", "abc", "5f:60f", "5f:60f:7f"])
def test_garbled_c12_range_fails(text):
    with pytest.raises(XtalkError, match="--c12"):
        grid.c12_grid(text)


@pytest.mark.parametrize("text", ["2n:20p", "abc", "20p", "0:2n"])
def test_garbled_edge_range_fails(text):
    with pytest.raises(XtalkError, match="--tf"):
        grid.edge_range(text)


def test_c12_grid_of_the_study():
    values = grid.c12_grid("5f:60f:5f")
    assert len(values) == 12 and values[0] == pytest.approx(5e-15) and values[-1] == pytest.approx(60e-15)


def test_garbled_range_fails_on_the_command_line():
    done = subprocess.run([sys.executable, "-m", "obkeep.cli", "xtalk", CELL, "--c12", "60f:5f:5f"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "--c12 '60f:5f:5f'" in done.stderr


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(XtalkError, match="no netlist"):
        run.victim(CELL, tmp_path / "missing.spice")


def test_netlist_without_dyn_fails(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(NETLIST.read_text().replace(" dyn ", " node7 ").replace(" dyn\n", " node7\n"))
    with pytest.raises(XtalkError, match="has no net dyn"):
        run.victim(CELL, netlist)


def test_garbled_ngspice_line_fails():
    search = deck.Search([35e-15], 20e-12, 2e-9, 8, 5e-15, 20e-12)
    with pytest.raises(XtalkError, match="cannot be read"):
        run.parse([["boundary", "c0", "keep", "3.5e-14", "found", "x"]], [CELL], "tt", 1.8, search)


def test_missing_grid_point_fails():
    search = deck.Search([35e-15], 20e-12, 2e-9, 8, 5e-15, 20e-12)
    with pytest.raises(XtalkError, match="printed no"):
        run.parse([["transfer", "c0", "0.8", "1.0", "0.9"]], [CELL], "tt", 1.8, search)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(XtalkError, match="SIGNOFF_CORNER"):
        run.bench(CELL)


# checks against second simulations, run in one ngspice process (tests/conftest.py)

def test_boundary_against_direct_runs_five_percent_either_side(second_simulations):
    corner, found = second_simulations
    boundary = [words for words in found if words[0] == "boundary" and words[2] == "keep"]
    assert [words[4] for words in boundary] == ["found", "found", "undecided"]
    high = float(boundary[0][6])

    # the extended range, bisected in 4 steps, brackets the same boundary
    low_extended, high_extended = float(boundary[1][5]), float(boundary[1][6])
    assert 100e-12 <= low_extended < high <= high_extended * 1.02
    direct = {words[1]: (float(words[2]), float(words[3])) for words in found if words[0] == "direct"}
    assert direct["slower"][0] == pytest.approx(1.05 * high, rel=1e-6)
    assert direct["slower"][1] < corner.vdd / 2, "Z flips with an edge 5 % slower than the boundary"
    assert direct["faster"][1] > corner.vdd / 2, "Z holds with an edge 5 % faster than the boundary"


def test_keeper_resistance_and_dyn_capacitance_against_a_second_simulation(second_simulations):
    _, found = second_simulations
    admittance = next(words for words in found if words[:3] == ["dyn", "c0", "keep"])
    resistance = 1 / float(admittance[3])
    capacitance = float(admittance[4]) / (2 * math.pi * deck.AC_FREQUENCY)

    # 1 uA into dyn lifts it by I R; 100 uA for 2 ps lifts it by Q / C2 before the keeper pulls back
    quiet = float(next(w for w in found if w[:2] == ["injected", "quiet"])[2])
    lifted = float(next(w for w in found if w[:2] == ["injected", "dc"])[2])
    before, peak = (float(word) for word in next(w for w in found if w[:2] == ["injected", "pulse"])[2:4])
    print(f"R {resistance:.1f} Ohm against {(lifted - quiet) / 1e-6:.1f}; C2 {capacitance * 1e15:.3f} fF against {0.2e-15 / (peak - before) * 1e15:.3f}")
    assert (lifted - quiet) / 1e-6 == pytest.approx(resistance, rel=0.05)
    assert 0.2e-15 / (peak - before) == pytest.approx(capacitance, rel=0.1)


# the bench time line

def write_log(folder, cell, corner, text):
    path = folder / f"xtalk_{cell}" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_bench_times_are_summed(tmp_path, capsys):
    from obkeep.xtalk import budget

    write_log(tmp_path, CELL, "tt", "safe_side_pct = 80\ntime: the crosstalk bench of obk_dor4_4 at tt took 14 s\n")
    write_log(tmp_path, CELL, "ss_hot", "time: the crosstalk bench of obk_dor4_4 at ss_hot took 20 s\n")
    assert budget.main(tmp_path) == 0
    assert "2 runs took 34 s together" in capsys.readouterr().out


def test_bench_log_without_its_time_fails(tmp_path):
    from obkeep.xtalk import budget

    write_log(tmp_path, CELL, "tt", "safe_side_pct = 80\n")
    assert budget.main(tmp_path) == 1


def test_no_bench_log_fails(tmp_path):
    from obkeep.xtalk import budget

    assert budget.main(tmp_path) == 1
