# Kit-cell bench of obk_dor4_4

import csv
import os
import re
import subprocess
import tomllib
from bisect import bisect_right
from pathlib import Path

import pytest

from obkeep.checks import records

ROOT = Path(__file__).resolve().parent.parent
BENCH = "kit_obk_dor4_4"
KIT = "sky130_fd_sc_hd__or4_4"
PINS = ("A", "B", "C", "D")
CORNER = "tt"
LIMITS = ROOT / "signoff" / "obkeep.limits.toml"
RUN = ROOT / "build" / "signoff" / f"obkeep.sim.{BENCH}" / "spec"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ROWS = ["delay", "rise_energy", "rise_energy_internal", "fall_energy", *(f"cap_{pin}" for pin in PINS)]


def block(text, start):
    """The braces' contents of the Liberty group that begins at start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise AssertionError(f"unclosed Liberty group at {start}")


def numbers(text):
    return [float(found) for found in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text)]


def interpolate(points, values, at):
    index = min(max(bisect_right(points, at) - 1, 0), len(points) - 2)
    share = (at - points[index]) / (points[index + 1] - points[index])
    return values[index] + share * (values[index + 1] - values[index])


def lookup(group, slew, load):
    """A two-index Liberty table at one input transition and load."""
    slews = numbers(re.search(r'index_1\s*\("([^"]*)"\)', group)[1])
    loads = numbers(re.search(r'index_2\s*\("([^"]*)"\)', group)[1])
    values = numbers(re.search(r"values\s*\((.*?)\);", group, re.S)[1])
    assert len(values) == len(slews) * len(loads), "a Liberty table does not fill its indices"
    rows = [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]
    return interpolate(slews, [interpolate(loads, row, load) for row in rows], slew)


def related(pin, kind, input_pin, table):
    """The table of one kind (timing, internal_power) of an output pin from one input."""
    for found in re.finditer(rf"\b{kind}\s*\(\s*\)", pin):
        group = block(pin, found.start())
        if re.search(rf'related_pin\s*:\s*"{input_pin}"', group) and f"{table} (" in group:
            return block(group, group.index(f"{table} ("))
    raise AssertionError(f"the kit's Liberty has no {kind} {table} from {input_pin}")


@pytest.fixture(scope="module")
def corner():
    limits = tomllib.loads(LIMITS.read_text())
    found = next(entry for entry in limits["corner"] if entry["name"] == CORNER)
    return found | found["params"]


@pytest.fixture(scope="module")
def liberty():
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY
    print(f"reading {KIT} from {path}")
    text = path.read_text()
    cell = block(text, text.index(f'cell ("{KIT}")'))
    return {name: block(cell, cell.index(f'pin ("{name}")')) for name in (*PINS, "X")}


@pytest.fixture(scope="module")
def figures():
    """The bench's rows from one signoff sim run at tt."""
    assert (ROOT / "build" / "extracted").is_dir(), "build/extracted is missing: run make build first"
    command = ["signoff", "sim", "signoff/obkeep.toml", BENCH, "--corner", CORNER]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"signoff sim failed:\n{done.stdout}{done.stderr}"
    with open(RUN / "values.csv", newline="") as file:
        rows = {row["row"]: row for row in csv.DictReader(file) if row["row"].startswith(f"{BENCH}_")}
    missing = [name for name in ROWS if f"{BENCH}_{name}" not in rows]
    assert not missing, f"values.csv has no row for {missing}"
    found = {}
    for name in ROWS:
        row = rows[f"{BENCH}_{name}"]
        assert row["where"] == CORNER, f"{row['row']} is at {row['where']}, not at {CORNER}"
        found[name] = float(row["value"])
    print(f"bench figures: {found}")
    return found


@pytest.fixture(scope="module")
def direct(tmp_path_factory, corner, figures):
    """Arc A alone, on signoff's netlist of the kit cell, with plain integrals on a 2 ps grid."""
    run = RUN / BENCH / CORNER
    assert re.search(r"(?m)^slowest arc: a$", (run / "run.log").read_text()), "arc A is no longer the slowest"
    lines = (run / "run.sp").read_text().splitlines()
    end = lines.index(".include cells.spice")
    vdd, slew, load = corner["vdd"], corner["slew_ps"] * 1e-12, corner["load_ff"] * 1e-15
    folder = tmp_path_factory.mktemp("kit")
    (folder / "cells.spice").write_text((run / "cells.spice").read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    text = "\n".join([f"* arc A of {KIT}", *lines[1:end + 1],
                      f"Vpwr vpwr 0 {vdd}", f"Vin in 0 pwl(0 0 1n 0 {1e-9 + slew:.6g} {vdd} 6n {vdd} {6e-9 + slew:.6g} 0)",
                      f"Xkit in 0 0 0 0 0 vpwr vpwr x {KIT}", f"Cload x 0 {load:.6g}",
                      ".control", "set num_threads=1", "option reltol=1e-4 trtol=1", "tran 1p 11n 0 2p",
                      f"meas tran delay trig v(in) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1",
                      "meas tran supply_rise integ i(vpwr) from=1n to=6n",
                      "meas tran supply_fall integ i(vpwr) from=6n to=11n",
                      "meas tran input_rise integ i(vin) from=1n to=6n",
                      ".endc", ".end", ""])
    (folder / "direct.sp").write_text(text)
    print(f"running ngspice on {folder / 'direct.sp'}")
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, f"ngspice failed on {folder / 'direct.sp'}"
    found = {}
    for name in ("delay", "supply_rise", "supply_fall", "input_rise"):
        value = re.search(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        assert value, f"the direct run printed no {name}"
        found[name] = float(value[1])
    print(f"direct run: {found}")
    return found


def test_delay_against_liberty(figures, liberty, corner):
    # The bench's ramp runs rail to rail in slew_ps, which is 0.6 slew_ps between 20 % and 80 %.
    slew, load = 0.6 * corner["slew_ps"] * 1e-3, corner["load_ff"] * 1e-3
    slowest = max(lookup(related(liberty["X"], "timing", pin, "cell_rise"), slew, load) for pin in PINS) * 1e3
    print(f"delay: bench {figures['delay']:.1f} ps, Liberty {slowest:.1f} ps")
    assert figures["delay"] == pytest.approx(slowest, rel=0.10)


def test_rise_energy_against_hand_calculation(figures, liberty, corner):
    # The kit's rise_power grows, and its fall_power falls, by C V^2 / 2 per unit of load, so
    # its internal energy per rise is rise_power less C V^2 / 2 and the supply's is C V^2 more.
    slew, load, vdd = 0.6 * corner["slew_ps"] * 1e-3, corner["load_ff"] * 1e-3, corner["vdd"]
    load_energy = load * vdd ** 2 * 1e3
    internal = lookup(related(liberty["X"], "internal_power", "A", "rise_power"), slew, load) * 1e3 - load_energy / 2
    hand = load_energy + internal
    print(f"rise energy: bench {figures['rise_energy']:.1f} fJ, C V^2 {load_energy:.1f} fJ + Liberty internal {internal:.1f} fJ = {hand:.1f} fJ")
    assert figures["rise_energy"] == pytest.approx(hand, rel=0.15)
    assert figures["rise_energy"] - figures["rise_energy_internal"] == pytest.approx(load_energy, abs=0.01)


def test_capacitance_against_liberty(figures, liberty):
    for pin in PINS:
        stated = float(re.search(r"rise_capacitance\s*:\s*(\S+);", liberty[pin])[1]) * 1e3
        print(f"{pin}: bench {figures[f'cap_{pin}']:.3f} fF, Liberty rise_capacitance {stated:.3f} fF")
        assert figures[f"cap_{pin}"] == pytest.approx(stated, rel=0.15), pin


# Arc A is the slowest of this kit cell at tt, so the bench's energies are those of arc A.
# The extracted cell draws about 1.5 times the Liberty's energy per fall, so the fall is held
# to the direct run alone.
def test_against_direct_run(figures, direct, corner):
    vdd = corner["vdd"]
    assert figures["delay"] == pytest.approx(direct["delay"] * 1e12, abs=0.5)
    assert figures["rise_energy"] == pytest.approx(-direct["supply_rise"] * vdd * 1e15, rel=0.01)
    assert figures["fall_energy"] == pytest.approx(-direct["supply_fall"] * vdd * 1e15, rel=0.01)
    assert figures["cap_A"] == pytest.approx(-direct["input_rise"] / vdd * 1e15, rel=0.01)


def test_records_catch_a_lost_row(tmp_path):
    names = records.records(ROOT / "signoff" / "obkeep.toml")
    assert all(f"{BENCH}_{name}" in names for name in ROWS), "a row of the bench is not a recorded row"
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nkit_delay,tt,119.2,ps,layout\nkit_delay,ss_hot,nan,ps,layout\n")
    lost = records.missing(table, ["kit_delay", "kit_cap_A"], ["tt", "ss_hot"])
    print(f"rows without a value: {lost}")
    assert lost == ["kit_delay at ss_hot", "kit_cap_A at tt", "kit_cap_A at ss_hot"]
