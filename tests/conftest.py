# Shared fixtures

import pytest

from obkeep import template as tmpl
from obkeep.build import build
from obkeep.cli import library_cells
from obkeep.kit import MODELS, check_kit, model_header


@pytest.fixture(scope="session")
def template():
    return tmpl.load()


@pytest.fixture(scope="session")
def root(tmp_path_factory, template):
    folder = tmp_path_factory.mktemp("root")
    for name in library_cells():
        print(f"building {name} into {folder}")
        build(name, template, folder / "build")
    return folder


@pytest.fixture(scope="session")
def sources(root):
    return {path.stem: path for path in (root / "build" / "gds").glob("*.gds")}


# One ngspice process for the checks against second simulations, because each process loads the models for
# several seconds: obk_dor4_4's crosstalk measurements and boundary with direct runs, then the committed setup_rising
# of B of obk_dmaj3_4, which make char bisected, run just inside and just outside its bracket.
RULE_CELL = "obk_dmaj3_4"
RULE_MARGIN = 2e-12


@pytest.fixture(scope="session")
def second_simulations(tmp_path_factory):
    from obkeep.build import ROOT, cell_dir
    from obkeep.char import cell as cells, constraints, corners as corner_list
    from obkeep.xtalk import deck, run

    cell_name = "obk_dor4_4"
    corner = corner_list.choose(["tt"], corner_list.load(run.LIMITS))[0]
    kit = check_kit("sky130A") / MODELS
    victim = run.victim(cell_name, ROOT / "build" / "extracted" / f"{cell_name}.spice", tmpl.load()["dynamic_node"]["net"])
    search = deck.Search([35e-15], 20e-12, 2e-9, 8, 5e-15, 20e-12)
    header = model_header(kit, corner.process) + f".temp {corner.temp:g}"
    lines = [f"* {cell_name} and {RULE_CELL} against second simulations"] + deck.circuit([victim], corner.vdd, run.LOAD, header, search)

    # a DC current and a 2 ps charge pulse into dyn of the keeper-only instance, both off unless set
    lines += [".param idc=0 ipk=0", "Itestd 0 xc0keep.dyn dc {idc}",
              "Itestp 0 xc0keep.dyn pwl(0 0 10p 0 11p {ipk} 12p {ipk} 13p 0)"]

    # the rule cell beside it, on the same supply
    rule_cell = cells.load(RULE_CELL, cell_dir(RULE_CELL), ROOT / "build" / "extracted", tmpl.load())
    lines += [line for line in constraints.circuit(rule_cell, "", corner.vdd) if line and not line.startswith("Vpwr")]

    lines += [".control", "set num_threads=1", "option reltol=1e-4"] + deck.measurements([victim], corner.vdd)
    lines += ["op", f"echo \"{deck.TAG} injected quiet $&v(xc0keep.dyn)\"", "destroy all", "alterparam idc = 1u", "reset", "op",
              f"echo \"{deck.TAG} injected dc $&v(xc0keep.dyn)\"", "destroy all",
              "alterparam idc = 0", "alterparam ipk = 100u", "reset", "tran 0.1p 30p 0 0.1p",
              "meas tran before find v(xc0keep.dyn) at=10p", "meas tran peak max v(xc0keep.dyn) from=10p to=30p",
              f"echo \"{deck.TAG} injected pulse $&before $&peak\"", "destroy all", "alterparam ipk = 0", "reset"]

    # bisect the keeper-only mode, then rerun its edge 5 % slower and 5 % faster
    lines += deck.searches([victim], corner.vdd, search)
    for name, factor in (("slower", 1.05), ("faster", 0.95)):
        stop = deck.START + deck.WATCH + 3e-9
        lines += [f"let edge = {factor} * hi_c0keep", "alterparam tf_c0keep = $&edge", "alterparam c12 = 35f", "reset",
                  f"tran 1p {stop} 0 {deck.MAX_STEP}", f"meas tran zx max v(c0keep_z) from={deck.START} to={stop}",
                  f"echo \"{deck.TAG} direct {name} $&edge $&zx\"", "destroy all"]

    # search again with a slow end that flips Z, then with one whose tenfold extension still flips it
    for high, steps in ((100e-12, 4), (25e-12, 1)):
        lines += deck.searches([victim], corner.vdd, deck.Search([35e-15], 20e-12, high, steps, 5e-15, 20e-12))

    # run the committed setup_rising of B just inside and just outside, in each side state that it covers
    from obkeep.char import rules_bench
    from obkeep.views.liberty_read import read
    value = next(value for kind, pin, value in rules_bench.rules_of(read(ROOT / "lib" / "tt" / f"{RULE_CELL}.lib"), rule_cell)
                 if kind == "setup_rising" and pin == "B")
    good, bad = constraints.good_and_bad(constraints.Unit("setup_rising", "B", (), 0.15, 0.15))
    resolution = abs(good - bad) / 2 ** constraints.STEPS
    offset = rules_bench.trial_value("setup_rising", value)
    for levels in rule_cell.data_states("B"):
        unit = constraints.Unit("setup_rising", "B", tuple(sorted(levels.items())), 0.15, 0.15)
        for name, trial in (("inside", offset - RULE_MARGIN), ("outside", offset + resolution + RULE_MARGIN)):
            lines += ["alterparam c12 = 1e-21", f"let tr = {trial:.6g}"] + constraints.trial(rule_cell, unit, corner.vdd)
            lines += constraints.verdict(rule_cell, unit, corner.vdd)
            lines += [f"echo \"{deck.TAG} rule {name} {value} $&tr $&ok $&zx\"", "destroy all"]
    lines += [f"echo \"{deck.TAG} done\"", ".endc", ".end", ""]
    print(f"running {cell_name} and {RULE_CELL} at tt: dyn's R and C2 twice, the keeper-only boundary at 35 fF with direct runs "
          "and two narrow ranges, and one input rule just inside and outside its bracket")
    folder = tmp_path_factory.mktemp("second") / "run"
    found = run.run_deck(folder, "\n".join(lines), "second simulations")
    return corner, found
