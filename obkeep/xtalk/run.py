# Crosstalk runs

import csv
import math
import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..ngspice import say
from . import XtalkError, deck, grid, model
from .. import template as tmpl
from ..char import corners as corner_list
from ..char import logic
from ..kit import MODELS, check_kit, model_header
from .. import ngspice

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
LIMITS = ROOT / "signoff" / "obkeep.limits.toml"
DEFAULT_C12 = "5f:60f:5f"
DEFAULT_EDGES = "20p:2n"
DEFAULT_STEPS = 8
SURVIVE_C12 = 5e-15
SURVIVE_EDGE = 20e-12
STUDY_C12 = 35e-15
LOAD = 10e-15



@dataclass
class Inputs:
    """The model's inputs of one cell, measured on its extracted netlist."""
    vdd: float
    resistance: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    c_out: float = None
    vil: float = None
    vih: float = None
    switching: float = None
    pfet_sweep: list = None
    pfet: tuple = None


@dataclass
class Point:
    cell: str
    corner: str
    mode: str
    c12: float
    status: str
    low: float
    high: float
    runs: int = 0


# netlists and cells

def subckt(path, name):
    """The ports and body of .subckt name in path."""
    path = Path(path)
    if not path.is_file():
        raise XtalkError(f"no netlist at {path}; run make build, whose signoff extract writes it")
    ports, body = None, []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            return ports, body
        body.append(words)
    if ports is None:
        raise XtalkError(f"{path} has no .subckt {name}")
    raise XtalkError(f"{path}: .subckt {name} has no .ends")


def victim(name, netlist, dynamic="dyn"):
    """A cell as the deck sees it: ports from the netlist, pins and the conducting inputs from cell.toml."""
    ports, body = subckt(netlist, name)
    nets = {word for words in body for word in words[1:]}
    if dynamic not in nets and dynamic not in ports:
        raise XtalkError(f"{netlist}: .subckt {name} has no net {dynamic}, so no aggressor can be coupled to it")
    path = ROOT / "cells" / name / "cell.toml"
    try:
        spec = tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise XtalkError(f"{path} cannot be read: {err}")
    clock = spec.get("clock")
    output = spec.get("outputs", ["Z"])[0]
    data = [pin for pin in spec.get("pins", []) if pin not in (clock, output)]
    conducting = spec.get("xtalk", {}).get("conducting")
    if not clock or not spec.get("function"):
        raise XtalkError(f"{name} has no clock or function in cell.toml, so it is no domino cell")
    if not conducting:
        raise XtalkError(f"{path} has no [xtalk] conducting list, the inputs that are high in the conducting mode")
    for pin in [clock, output] + data:
        if pin not in ports:
            raise XtalkError(f"{netlist}: .subckt {name} has no port {pin}")
    tree = logic.parse(spec["function"])
    if not logic.evaluate(tree, {clock: 1} | {pin: int(pin in conducting) for pin in data}):
        raise XtalkError(f"{name}: the conducting inputs {' '.join(conducting)} leave the function false")
    if logic.evaluate(tree, {clock: 1} | {pin: 0 for pin in data}):
        raise XtalkError(f"{name}: the function is true with every input low, so no mode holds dyn with the keeper alone")
    return deck.Victim(name, ports, clock, data, list(conducting), dynamic, output, str(Path(netlist).resolve()))


# one ngspice process

def run_deck(folder, text, label, on_line=None):
    """Run one deck with one thread in its own folder, and return its tagged lines."""
    return ngspice.run(folder, "xtalk.sp", text, deck.TAG, XtalkError, label, on_line)


def parse(lines, names, corner, vdd, search):
    """Measured inputs, grid points and survival flips from the tagged lines, each checked for shape."""
    inputs = {name: Inputs(vdd) for name in names}
    points, survive = [], {}
    trials = {}
    omega = 2 * math.pi * deck.AC_FREQUENCY
    for words in lines:
        try:
            kind = words[0]
            if kind == "done":
                continue
            cell = names[int(words[1][1:])]
            found = inputs[cell]
            if kind == "op":
                mode, dyn, z = words[2], float(words[3]), float(words[4])
                high, low = (dyn, z) if mode != "cond" else (z, dyn)
                if high < 0.9 * vdd or low > 0.1 * vdd:
                    raise XtalkError(f"{cell} at {corner}: the {deck.MODE_NAMES[mode]} mode starts with dyn at {dyn:.3f} V "
                                     f"and Z at {z:.3f} V, which is not its state")
            elif kind == "dyn":
                mode, real, imag = words[2], float(words[3]), float(words[4])
                if real <= 0 or imag <= 0:
                    raise XtalkError(f"{cell} at {corner}: dyn in the {deck.MODE_NAMES[mode]} mode has no positive conductance and capacitance")
                found.resistance[mode], found.capacitance[mode] = 1 / real, imag / omega
            elif kind == "out":
                found.c_out = float(words[2]) / omega
            elif kind == "transfer":
                found.vil, found.vih, found.switching = (float(word) for word in words[2:5])
            elif kind == "pfet":
                found.pfet_sweep = [float(word) for word in words[2:]]
            elif kind == "trial":
                key = (cell, words[2], float(words[3]))
                trials[key] = trials.get(key, 0) + 1
            elif kind == "boundary":
                mode, c12, status, low, high = words[2], float(words[3]), words[4], float(words[5]), float(words[6])
                if status not in ("found", "below", "undecided"):
                    raise ValueError(status)
                points.append(Point(cell, corner, mode, c12, status, low, high, trials.get((cell, mode, c12), 0)))
            elif kind == "survive":
                survive[(cell, words[2])] = int(float(words[4]))
            else:
                raise ValueError(kind)
        except (IndexError, ValueError) as err:
            raise XtalkError(f"an ngspice line that cannot be read: '{' '.join(words)}' ({err})")
    for name, found in inputs.items():
        missing = [what for what, value in (("VIL and VIH", found.vil), ("C_out", found.c_out), ("pfet current", found.pfet_sweep))
                   if value is None]
        missing += [f"dyn in mode {mode}" for mode in deck.MODES if mode not in found.resistance]
        missing += [f"the grid of mode {mode}" for mode in deck.MODES
                    if len([p for p in points if p.cell == name and p.mode == mode]) != len(search.c12)]
        missing += [f"the survival run of mode {mode}" for mode in deck.MODES if (name, mode) not in survive]
        if missing:
            raise XtalkError(f"{name} at {corner}: ngspice printed no {', '.join(missing)}")
        found.pfet = pfet_fit(found.pfet_sweep, vdd, vdd - found.vil, f"{name} at {corner}")
    return inputs, points, survive


def pfet_fit(currents, vdd, drive, label):
    """beta and |Vtp| of I = beta (Vsg - |Vtp|)^2 through the sweep at drive plus and minus the spread."""
    gates = [index * deck.FIT_STEP for index in range(len(currents))]
    if len(currents) < 2 or abs(gates[-1] - vdd) > deck.FIT_STEP / 2:
        raise XtalkError(f"{label}: the pfet sweep has {len(currents)} points, not one every {deck.FIT_STEP} V to {vdd} V")

    # the sweep steps dyn up from 0, so the pfet's gate drive is vdd less dyn
    def current(vsg):
        at = (vdd - vsg) / deck.FIT_STEP
        index = min(max(int(at), 0), len(currents) - 2)
        share = at - index
        return currents[index] * (1 - share) + currents[index + 1] * share

    high, low = min(drive + deck.FIT_SPREAD, vdd), drive - deck.FIT_SPREAD
    return square_law(high, current(high), low, current(low))


def square_law(first_v, first_i, second_v, second_i):
    """beta and the threshold magnitude from I = beta (V - Vt)^2 at two gate drives."""
    if first_v == second_v or first_i <= 0 or second_i <= 0:
        raise XtalkError("the square-law fit needs two positive currents at two gate drives")
    beta = ((math.sqrt(first_i) - math.sqrt(second_i)) / (first_v - second_v)) ** 2
    return beta, first_v - math.sqrt(first_i / beta)


# the model beside the simulation

@dataclass
class Row:
    point: Point
    simulated: float
    eq9: model.SafeEdge
    eq9_printed: model.SafeEdge
    eq7: model.SafeEdge = None
    eq7_printed: model.SafeEdge = None
    w_min: float = None
    v_w: float = None
    safe9: bool = False
    safe7: bool = None


def compare(point, found, search):
    """The model's least safe edges for one grid point, and whether each is on the safe side of the simulation."""
    vdd, mode = found.vdd, point.mode
    r, c2 = found.resistance[mode], found.capacitance[mode]
    simulated = {"found": point.high, "below": search.low}.get(point.status)
    if mode == "cond":
        row = Row(point, simulated, model.safe_edge(found.vih, vdd, point.c12, c2, r),
                  model.safe_edge(found.vih, vdd, point.c12, c2, r, "c2"))
    else:
        beta, vt = found.pfet
        plain, width, w_min, v_w = model.falling_limits(vdd, found.vil, found.vih, found.c_out, beta, -vt, r, c2, point.c12)
        row = Row(point, simulated, model.safe_edge(plain, vdd, point.c12, c2, r), model.safe_edge(plain, vdd, point.c12, c2, r, "c2"),
                  model.safe_edge(width, vdd, point.c12, c2, r), model.safe_edge(width, vdd, point.c12, c2, r, "c2"), w_min, v_w)
        row.safe7 = model.on_safe_side(row.eq7.edge, simulated, search.low)
    row.safe9 = model.on_safe_side(row.eq9.edge, simulated, search.low)
    return row


@dataclass
class Result:
    cell: str
    corner: str
    inputs: Inputs
    rows: list
    flips: int
    survive: dict

    @property
    def safe9_pct(self):
        return 100 * sum(row.safe9 for row in self.rows) / len(self.rows)

    @property
    def safe7_pct(self):
        judged = [row for row in self.rows if row.safe7 is not None]
        return 100 * sum(row.safe7 for row in judged) / len(judged)

    @property
    def misses(self):
        return [row for row in self.rows if not row.safe9 or row.safe7 is False or row.point.status == "undecided"]

    def least_safe(self, c12=STUDY_C12):
        at = {row.point.mode: row.simulated for row in self.rows if abs(row.point.c12 - c12) < 1e-18}
        if len(at) != len(deck.MODES):
            return None
        return model.least_safe_edge(at)

    def first_failing(self):
        """The mode in which an edge of the range flips Z at the lowest C12, and that C12."""
        lowest = {}
        for row in self.rows:
            if row.point.status != "below":
                mode = row.point.mode
                lowest[mode] = min(lowest.get(mode, math.inf), row.point.c12)
        if not lowest:
            return None
        mode = min(lowest, key=lambda name: lowest[name])
        return mode, lowest[mode]


# reports

def ps(value):
    if value is None:
        return "-"
    if math.isinf(value):
        return "inf"
    return f"{value * 1e12:.1f}"


def report(result):
    found = result.inputs
    lines = [f"obkeep xtalk {result.cell} at {result.corner}: model inputs measured on the extracted netlist"]
    for mode in deck.MODES:
        lines.append(f"  {deck.MODE_NAMES[mode]:24s} C2 {found.capacitance[mode] * 1e15:.3f} fF, R {found.resistance[mode] / 1e3:.3f} kOhm")
    lines.append(f"  output inverter: VIL {found.vil:.4f} V, VIH {found.vih:.4f} V, switching point {found.switching:.4f} V, "
                 f"C_out {found.c_out * 1e15:.3f} fF")
    lines.append(f"  inverter pfet about a gate drive of VDD - VIL: beta {found.pfet[0] * 1e3:.4f} mA/V2, |Vtp| {found.pfet[1]:.4f} V")
    lines.append("  mode                     C12 fF  simulated ps  eq9/10 ps  printed ps  eq4/7 ps  printed ps  safe 9/10  safe 4/7")
    for row in result.rows:
        point = row.point
        simulated = {"found": ps(row.simulated), "below": f"<={ps(row.simulated)}", "undecided": "undecided"}[point.status]
        flag = "*" if row.eq9.flagged else " "
        lines.append(f"  {deck.MODE_NAMES[point.mode]:24s} {point.c12 * 1e15:6.1f}  {simulated:>12s}  {ps(row.eq9.edge):>8s}{flag} "
                     f"{ps(row.eq9_printed.edge):>10s}  {ps(row.eq7.edge if row.eq7 else None):>8s}  "
                     f"{ps(row.eq7_printed.edge if row.eq7_printed else None):>10s}  {'yes' if row.safe9 else 'no':>9s}  "
                     f"{'-' if row.safe7 is None else ('yes' if row.safe7 else 'no'):>8s}")
    lines.append(f"  safe side: eq. 9/10 {result.safe9_pct:.1f}% of {len(result.rows)} points, "
                 f"eq. 4/7 {result.safe7_pct:.1f}% of {len([r for r in result.rows if r.safe7 is not None])}")
    least = result.least_safe()
    lines.append(f"  least safe edge at {STUDY_C12 * 1e15:.0f} fF: " +
                 (f"{ps(least[1])} ps, set by the {deck.MODE_NAMES[least[0]]} mode" if least else "undecided or not on the grid"))
    first = result.first_failing()
    lines.append("  every edge of the range survives at every C12" if first is None else
                 f"  first failure: the {deck.MODE_NAMES[first[0]]} mode at {first[1] * 1e15:.0f} fF")
    lines.append(f"  survival at {SURVIVE_C12 * 1e15:.0f} fF and {SURVIVE_EDGE * 1e12:.0f} ps: {result.flips} of 3 modes flip Z")
    for row in result.misses:
        point = row.point
        why = "the simulation is undecided" if point.status == "undecided" else \
            "eq. 9/10 asks for a faster edge than the simulation" if not row.safe9 else "eq. 4/7 asks for a faster edge than the simulation"
        lines.append(f"  miss: {deck.MODE_NAMES[point.mode]} at {point.c12 * 1e15:.0f} fF, {why}")
    lines.append("  * eq. 1 solved exactly, because k is below 5/8")
    return "\n".join(lines)


def write_csv(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{result.cell}.csv"
    with path.open("w", newline="") as sink:
        out = csv.writer(sink)
        out.writerow(["cell", "corner", "mode", "c12_ff", "status", "simulated_ps", "runs", "eq9_ps", "eq9_how", "eq9_printed_ps",
                      "eq7_ps", "eq7_how", "eq7_printed_ps", "w_min_ps", "v_w", "safe9", "safe7"])
        for row in result.rows:
            point = row.point
            out.writerow([point.cell, point.corner, point.mode, f"{point.c12 * 1e15:g}", point.status, ps(row.simulated), point.runs,
                          ps(row.eq9.edge), row.eq9.how, ps(row.eq9_printed.edge),
                          ps(row.eq7.edge) if row.eq7 else "", row.eq7.how if row.eq7 else "",
                          ps(row.eq7_printed.edge) if row.eq7_printed else "",
                          ps(row.w_min) if row.w_min is not None else "", f"{row.v_w:.4f}" if row.v_w is not None else "",
                          int(row.safe9), "" if row.safe7 is None else int(row.safe7)])
    found = result.inputs
    inputs = folder / f"{result.cell}.inputs.csv"
    with inputs.open("w", newline="") as sink:
        out = csv.writer(sink)
        out.writerow(["quantity", "value", "unit"])
        for mode in deck.MODES:
            out.writerow([f"c2_{mode}", f"{found.capacitance[mode] * 1e15:.4f}", "fF"])
            out.writerow([f"r_{mode}", f"{found.resistance[mode] / 1e3:.4f}", "kOhm"])
        for name, value, unit in (("vil", found.vil, "V"), ("vih", found.vih, "V"), ("switching_point", found.switching, "V"),
                                  ("c_out", found.c_out * 1e15, "fF"), ("pfet_beta", found.pfet[0] * 1e3, "mA/V2"),
                                  ("pfet_vt", found.pfet[1], "V")):
            out.writerow([name, f"{value:.5g}", unit])
    return path


# the whole study

def results_of(names, corner, vdd, lines, search):
    inputs, points, survive = parse(lines, names, corner, vdd, search)
    results = []
    for name in names:
        rows = [compare(point, inputs[name], search) for point in points if point.cell == name]
        rows.sort(key=lambda row: (deck.MODES.index(row.point.mode), row.point.c12))
        flips = sum(survive[(name, mode)] for mode in deck.MODES)
        results.append(Result(name, corner, inputs[name], rows, flips, {mode: survive[(name, mode)] for mode in deck.MODES}))
    return results


def progress(label, names, started):
    def on_line(words):
        if words[0] == "boundary":
            cell, mode, c12, status, high = names[int(words[1][1:])], words[2], float(words[3]), words[4], float(words[6])
            what = {"found": f"fastest safe edge {high * 1e12:.1f} ps", "below": "no edge of the range flips Z",
                    "undecided": "undecided, even the extended slow edge flips Z"}[status]
            say(f"[xtalk {time.monotonic() - started:5.0f} s] {label} {cell} {deck.MODE_NAMES[mode]} {c12 * 1e15:.0f} fF: {what}")
    return on_line


def groups(names, corners, jobs):
    count = max(1, min(len(names), jobs // len(corners)))
    return [names[start::count] for start in range(count)]


def study(names, corner_names, c12_text, edge_text, steps, jobs=None, out=BUILD):
    """obkeep xtalk: every cell at every corner, one ngspice process per corner and group of cells."""
    started = time.monotonic()
    c12 = grid.c12_grid(c12_text)
    low, high = grid.edge_range(edge_text)
    if steps < 1:
        raise XtalkError("--steps needs one bisection step or more")
    search = deck.Search(c12, low, high, steps, SURVIVE_C12, SURVIVE_EDGE)
    if not names:
        raise XtalkError("name a cell")
    known = corner_list.load(LIMITS)
    chosen = corner_list.choose(corner_names, known) if corner_names else known
    kit = check_kit("sky130A") / MODELS
    if not kit.is_file():
        raise XtalkError(f"the kit has no combined device models at {kit}")
    template = tmpl.load()
    dynamic = template["dynamic_node"]["net"]
    victims = {name: victim(name, Path(out) / "extracted" / f"{name}.spice", dynamic) for name in names}
    jobs = jobs or len(os.sched_getaffinity(0))
    split = groups(list(names), chosen, jobs)
    say(f"obkeep xtalk: {', '.join(names)} at {', '.join(c.name for c in chosen)}; C12 {c12_text}, edges {edge_text}, "
        f"{steps} bisection steps; {len(chosen) * len(split)} ngspice processes")

    def work(corner, group, number):
        label = corner.name + (f" part {number}" if len(split) > 1 else "")
        header = model_header(kit, corner.process) + f".temp {corner.temp:g}"
        text = deck.deck([victims[name] for name in group], corner.vdd, LOAD, header, search, f"obkeep xtalk at {corner}")
        folder = Path(out) / "xtalk" / "run" / corner.name / f"part{number}"
        lines = run_deck(folder, text, label, progress(label, group, started))
        return results_of(group, corner.name, corner.vdd, lines, search)

    with ThreadPoolExecutor(max_workers=min(jobs, len(chosen) * len(split))) as pool:
        futures = [pool.submit(work, corner, group, number) for corner in chosen for number, group in enumerate(split)]
        results = [result for future in futures for result in future.result()]

    for result in sorted(results, key=lambda r: (names.index(r.cell), r.corner)):
        say(report(result))
        path = write_csv(result, Path(out) / "xtalk" / result.corner)
        say(f"  wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    say(f"obkeep xtalk: done in {time.monotonic() - started:.0f} s")
    return results


def bench(name):
    """The signoff bench: one cell at the corner that signoff sets, printing the rows' figures."""
    started = time.monotonic()
    try:
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as err:
        raise XtalkError(f"the bench runs under signoff, which sets {err.args[0]}")
    load = float(os.environ.get("SIGNOFF_LOAD_FF", LOAD * 1e15)) * 1e-15
    template = tmpl.load()
    search = deck.Search(grid.c12_grid(DEFAULT_C12), *grid.edge_range(DEFAULT_EDGES), DEFAULT_STEPS, SURVIVE_C12, SURVIVE_EDGE)
    cell = victim(name, netlist, template["dynamic_node"]["net"])
    text = deck.deck([cell], vdd, load, f'.include "{header}"', search, f"xtalk_{name} at {corner}")
    lines = run_deck(Path(folder) / "xtalk", text, f"xtalk_{name} {corner}", progress(corner, [name], started))
    result = results_of([name], corner, vdd, lines, search)[0]
    say(report(result))
    say(f"safe_side_pct = {result.safe9_pct:.2f}")
    say(f"width_safe_side_pct = {result.safe7_pct:.2f}")
    say(f"flips = {result.flips}")
    say(f"undecided_points = {sum(row.point.status == 'undecided' for row in result.rows)}")
    say(f"time: the crosstalk bench of {name} at {corner} took {time.monotonic() - started:.0f} s")
    return 0
