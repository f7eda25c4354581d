# Sizing sweep

import csv
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from obkeep import template as tmpl
from obkeep.build import ROOT, cell_dir
from obkeep.char import cell as cells, sizing
from obkeep.kit import MODELS, check_kit

CASES = Path(__file__).parent / "cases"
TINY = CASES / "sizing_tiny.spice"
ROLES = {"X0": "output_p", "X1": "output_p", "X2": "output_n", "X3": "pulldown", "X4": "pulldown", "X5": "footer",
         "X6": "precharge", "X7": "keeper", "X8": "keeper"}


def tiny(path=TINY):
    return sizing.find_roles(sizing.read_netlist(path, "obk_tiny"), "CLK", ["A", "B"], "dyn", "Z")


def by_name(netlist):
    return {device.name: device for device in netlist.devices}


# roles and scaling

def test_roles_of_a_small_netlist():
    found = {device.name: device.role for device in tiny().devices}
    print(f"roles: {found}")
    assert found == ROLES


def test_scaling_one_role_leaves_the_others(tmp_path):
    netlist = tiny()
    path = tmp_path / "sized.spice"
    path.write_text(sizing.sized_text(netlist, {"pulldown": 1.5}))
    sized = by_name(tiny(path))
    original = TINY.read_text().splitlines()
    for name, device in by_name(netlist).items():
        if device.role != "pulldown":
            assert original[device.line] in path.read_text().splitlines(), f"{name} changed"
    first = sized["X3"].params
    print(f"X3 at 1.5 times: {first}")
    assert first["w"] == pytest.approx(1.5)
    assert first["ad"] == pytest.approx(0.45) and first["as"] == pytest.approx(0.2325)
    # the diffusion lengths stay 0.3 and 0.155 um, so each perimeter grows by its W edges only
    assert first["pd"] == pytest.approx(2 * 0.3 + 2 * 1.5) and first["ps"] == pytest.approx(2 * 0.155 + 1.5)
    assert sized["X4"].params["pd"] == pytest.approx(2 * 0.155 + 1.5)


def test_floorplan_rule_merges_parallel_fingers():
    # From the rule: four nfet gate nets of one finger each take 4 columns, 6 sites. The pfet side is
    # 0.135 + 0.46 * 3 + 0.29 + 0.27 + 0.75 + 0.37 = 3.195 um, 7 sites, for the merged 4.0 um
    # output pfets (two fingers), the precharge and a two-finger keeper. A 3.0 um pull-down takes
    # three fingers of A in two columns, and of B as well, so 6 columns and 8 sites. Output pfets
    # of 8.0 um or a six-finger keeper (1.67 um) both give 4.115 um, 9 sites.
    netlist, template = tiny(), tmpl.load()
    cases = [({}, 7), ({"pulldown": 1.5}, 7), ({"pulldown": 3.0}, 8), ({"output_p": 2.0}, 9), ({"keeper": 3.0}, 9)]
    for factors, sites in cases:
        found = sizing.floorplan(netlist, factors, template)
        print(f"{factors or 'as drawn'}: {found[0]} sites, {found[1]} um2")
        assert found == (sites, round(sites * 0.46 * 5.44, 4))


def test_floorplan_rule_counts_from_the_drawn_width():
    netlist, template = tiny(), tmpl.load()
    for factors, sites in [({}, 8), ({"output_p": 2.0}, 10), ({"pulldown": 1.5}, 8)]:
        found = sizing.floorplan(netlist, factors, template, drawn=8)
        print(f"{factors or 'as drawn'} from a drawn 8 sites: {found[0]} sites")
        assert found[0] == sites


# the worst glitch margin

TRIALS = {"all_low": ["0 V: survives", "1.8 V: fails", "0.9 V: survives", "1.35 V: fails"],
          "a_high": ["0 V: survives", "1.8 V: fails", "0.9 V: fails", "0.45 V: survives"]}


@pytest.mark.parametrize("order", [("all_low", "a_high"), ("a_high", "all_low")])
def test_worst_glitch_is_the_least(order):
    text = "\n".join(f"state {state}, glitch {trial} (Z peak 0 V, dyn low 1.8 V)" for state in order for trial in TRIALS[state])
    passed = sizing.glitch_states(text, "test")
    print(f"{' then '.join(order)}: {passed}")
    assert passed == {"all_low": 0.9, "a_high": 0.45}
    state, margin = sizing.worst_glitch(passed, 0.8)
    assert state == "a_high" and margin == pytest.approx(-350)


def test_footless_state_is_every_input_low():
    passed = sizing.glitch_states("every input low, glitch 0 V: survives (x)\nevery input low, glitch 0.85 V: survives (x)", "test")
    assert sizing.worst_glitch(passed, 0.8) == ("all_low", pytest.approx(50))


# failures

def test_device_without_a_role_fails(tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text(TINY.read_text().replace(".ends", "X9 dyn Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"))
    with pytest.raises(sizing.SizingError, match="X9"):
        tiny(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no netlist"):
        sizing.read_netlist(tmp_path / "obk_tiny.spice", "obk_tiny")


@pytest.mark.parametrize("text, message", [("delay_ratio = 0.9x", "no number"), ("delay_ratio = nan", "no number"),
                                           ("worst arc: d", "printed no delay_ratio"),
                                           ("delay_ratio = 0.7\ndelay_ratio = 0.8", "2 times")])
def test_garbled_measure_fails(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.figure(text, "delay_ratio", "test")


# one point against signoff's bench

CELL = "obk_dor4_4"
BENCH = f"evaluate_{CELL}"


def test_delay_ratio_against_signoff(tmp_path):
    assert (ROOT / "build" / "extracted" / f"{CELL}.spice").is_file(), "build/extracted is missing: run make cells first"
    corner = sizing.load_corners(names=["tt"])[0]
    cell = cells.load(CELL, cell_dir(CELL), ROOT / "build" / "extracted", tmpl.load())
    netlist = sizing.find_roles(sizing.read_netlist(cell.netlist, CELL), cell.clock, cell.data, cell.dynamic, cell.output)
    kit = sizing.kit_cell(sizing.BENCHES / f"{BENCH}.sp")

    # run signoff's bench beside the sweep's deck of the extracted point
    command = ["signoff", "sim", "signoff/obkeep.toml", BENCH, "--corner", corner.name]
    print(f"running {' '.join(command)}, and the sweep's deck of {CELL} as extracted")
    with ThreadPoolExecutor(max_workers=1) as pool:
        bench = pool.submit(subprocess.run, command, cwd=ROOT, capture_output=True, text=True)
        subprocess.run(["signoff", "extract", "signoff/obkeep.toml", kit, "--to", str(tmp_path)], cwd=ROOT, check=True,
                       capture_output=True)
        (tmp_path / f"{CELL}.spice").write_text(sizing.sized_text(netlist, {}))
        study = sizing.Study(cell, netlist, tmp_path / f"{kit}.spice", 8)
        job = sizing.Job(CELL, sizing.point(netlist, {}), 2, corner, "evaluate", tmp_path / "run", tmp_path / f"{CELL}.spice", study.kit)
        found = sizing.run_job(job, check_kit("sky130A") / MODELS, study)
        done = bench.result()
    assert done.returncode == 0, f"signoff sim failed:\n{done.stdout}{done.stderr}"

    with open(ROOT / "build" / "signoff" / f"obkeep.sim.{BENCH}" / "spec" / "values.csv", newline="") as file:
        printed = next(float(row["value"]) for row in csv.DictReader(file) if row["row"] == f"{CELL}_evaluate" and row["where"] == corner.name)
    print(f"delay ratio at {corner.name}: sweep {found.ratio:.5f}, signoff {printed:.5f}")
    assert found.ratio == pytest.approx(printed, rel=0.01)


def test_energy_per_cycle_against_the_liberty(tmp_path):
    # the footless cell raises and drops Z once per cycle in both, so the sweep's energy must match
    # the Liberty's evaluate and precharge energies plus the load's C V^2
    from obkeep.views import datasheet

    corner = sizing.load_corners(names=["tt"])[0]
    cell = cells.load(CELL, cell_dir(CELL), ROOT / "build" / "extracted", tmpl.load())
    netlist = sizing.find_roles(sizing.read_netlist(cell.netlist, CELL), cell.clock, cell.data, cell.dynamic, cell.output)
    (tmp_path / f"{CELL}.spice").write_text(sizing.sized_text(netlist, {}))
    study = sizing.Study(cell, netlist, None, 7)
    job = sizing.Job(CELL, sizing.point(netlist, {}), 2, corner, "energy", tmp_path / "run", tmp_path / f"{CELL}.spice", None)
    print(f"running the sweep's energy deck of {CELL} at {corner.name}")
    found = sizing.run_job(job, check_kit("sky130A") / MODELS, study)

    bench = datasheet.benches(ROOT / "signoff" / "obkeep.limits.toml", ["tt"])[0]
    liberty = datasheet.CellLiberty.read(ROOT / "lib" / "tt" / f"{CELL}.lib", CELL, "tt")
    evaluate, _, precharge, load, _ = datasheet.energies(liberty, cell.clock, bench)
    expected = evaluate + precharge + load
    print(f"energy per cycle: sweep {found.energy_fj:.2f} fJ, Liberty {evaluate:.2f} + {precharge:.2f} + {load:.2f} = {expected:.2f} fJ")
    assert found.energy_fj == pytest.approx(expected, rel=0.1)


def test_sized_netlist_follows_a_new_layout(tmp_path):
    # a second run after a redraw must not take the first run's sized netlist
    first = tiny()
    corner = sizing.load_corners(names=["tt"])[0]
    study = sizing.Study(None, first, None, 7)
    study.cell = type("Cell", (), {"name": "obk_tiny"})()
    job = sizing.point_jobs(study, sizing.point(first, {}), 2, [corner], ("hold",), tmp_path)[0]
    before = job.netlist.read_text()

    redrawn = tmp_path / "redrawn.spice"
    redrawn.write_text(TINY.read_text().replace("Cw0 dyn VGND 1.2e-16", "Cw0 dyn VGND 2.4e-16"))
    study.netlist = tiny(redrawn)
    job = sizing.point_jobs(study, sizing.point(study.netlist, {}), 2, [corner], ("hold",), tmp_path)[0]
    after = job.netlist.read_text()
    print(f"sized netlist {job.netlist} rewritten: {before != after}")
    assert "1.2e-16" in before and "2.4e-16" in after
