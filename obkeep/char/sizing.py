# Sizing sweep of the domino cells

import csv
import hashlib
import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import ngspice
from ..ngspice import say
from .. import template as tmpl
from ..build import BUILD, ROOT, cell_dir
from ..kit import MODELS, check_kit, model_header
from . import CharError, cell as cells
from .corners import Corner, load as read_corners

LIMITS = ROOT / "signoff" / "obkeep.limits.toml"
BENCHES = ROOT / "benches"
TAG = "sizing"

ROLES = ("footer", "pulldown", "precharge", "output_p", "output_n", "keeper")
SWEPT = ROLES[:-1]
LABELS = {"footer": "footer", "pulldown": "pull-down", "precharge": "precharge", "output_p": "output p",
          "output_n": "output n", "keeper": "keeper"}

# targets of the study
RATIO_TARGET = 0.8
MARGIN_TARGET_MV = 40.0

# floor-plan rule at the n-well edge of 2.85 um: nfet fingers in two strips on shared gate columns, and the
# pfet strip beside the keeper's two stacked strips
N_FINGER_UM = 1.0
P_FINGER_UM = 2.0
SPARE_SITES = 2
GATE_PITCH_UM = 0.46
STRIP_ENDS_UM = 0.29
EDGE_UM = 0.135
DIFF_SPACE_UM = 0.27
KEEPER_EDGE_UM = 0.37

# keeper rule: even counts of 0.42 um high-Vt fingers, tried in order
KEEPER_FINGER_UM = 0.42
KEEPER_COUNTS = (2, 4, 6, 8)

# one role at a time, as factors of the extracted widths
SINGLES = (("footer", 1.5), ("footer", 2.0),
           ("pulldown", 0.75), ("pulldown", 0.875), ("pulldown", 1.25), ("pulldown", 1.5), ("pulldown", 2.0),
           ("precharge", 0.5), ("precharge", 0.75))
OUTPUT_P = (0.75, 1.0, 1.25, 1.5)
OUTPUT_N = (0.5, 1.0)

# energy cycle: CLK half period, and the time each edge is given before the window closes
HALF_PERIOD = 3e-9
GUARD = 0.2e-9

class SizingError(CharError):
    pass


# netlists and roles

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict
    line: int
    role: str = None

    @property
    def w(self):
        return self.params["w"]

    @property
    def kind(self):
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p_hvt" if self.model.endswith("_hvt") else "p"
        return None


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    lines: list
    devices: list

    def devices_of(self, role):
        return [device for device in self.devices if device.role == role]

    def total(self, role):
        return sum(device.w for device in self.devices_of(role))


def read_netlist(path, name):
    """The .subckt name of an extracted netlist, with every transistor and its parameters."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist at {path}; run make cells, whose signoff extract writes it")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    ports, devices, inside, closed = None, [], False, False
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            inside, closed = False, True
        elif inside and head[0] in "xm" and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            devices.append(read_device(path, line, words, number))
    if ports is None:
        raise SizingError(f"{path} has no .subckt {name}")
    if not closed:
        raise SizingError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise SizingError(f"{path}: .subckt {name} has no transistor")
    return Netlist(path, name, ports, lines, devices)


def read_device(path, line, words, number):
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise SizingError(f"{path}: '{word}' in '{line.strip()}' is not KEY=NUMBER")
    if "w" not in params or "l" not in params:
        raise SizingError(f"{path}: '{line.strip()}' has no w or l")
    for key in ("m", "nf", "mult"):
        if params.get(key, 1) != 1:
            raise SizingError(f"{path}: '{line.strip()}' has {key}={params[key]:g}; the floor-plan rule counts single devices")
    return Device(words[0], words[1], words[2], words[3], words[4], words[5], params, number)


def role_of(device, clock, data, dynamic, output):
    """The role of one transistor, from its gate net and model, or None."""
    kind, gate = device.kind, device.gate
    if kind == "p_hvt":
        return "keeper" if gate == output else None
    if gate == dynamic:
        return {"n": "output_n", "p": "output_p"}.get(kind)
    if gate == clock:
        return {"n": "footer", "p": "precharge"}.get(kind)
    if gate in data and kind == "n":
        return "pulldown"
    return None


def find_roles(netlist, clock, data, dynamic, output):
    """Set the role of every transistor. A transistor that fits no role, or a role with no transistor, fails."""
    for device in netlist.devices:
        device.role = role_of(device, clock, data, dynamic, output)
        if device.role is None:
            raise SizingError(f"{netlist.path}: {device.name} ({device.model}, gate {device.gate}) is neither footer, pull-down, "
                              f"precharge, output inverter nor keeper")
    missing = [LABELS[role] for role in ROLES if role != "footer" and not netlist.devices_of(role)]
    if missing:
        raise SizingError(f"{netlist.path}: no transistor of .subckt {netlist.name} is the {', '.join(missing)}")
    return netlist


def scaled_params(params, factor):
    """W, AD and AS times factor. PD and PS keep their diffusion length (AD / W) and grow along W."""
    found = dict(params)
    w = params["w"]
    found["w"] = w * factor
    for area, perimeter in (("ad", "pd"), ("as", "ps")):
        if area not in params:
            continue
        found[area] = params[area] * factor
        if perimeter in params:
            length = params[area] / w
            found[perimeter] = 2 * length + factor * (params[perimeter] - 2 * length)
    return found


def sized_text(netlist, factors, title=None):
    """The netlist with the W of each role times its factor. Wiring parasitics and the other roles stay as extracted."""
    lines = list(netlist.lines)
    for device in netlist.devices:
        factor = factors.get(device.role, 1.0)
        if factor == 1.0:
            continue
        params = scaled_params(device.params, factor)
        words = [device.name, device.drain, device.gate, device.source, device.bulk, device.model]
        lines[device.line] = " ".join(words + [f"{key}={value:.6g}" for key, value in params.items()])
    if title:
        lines.insert(0, f"* {title}")
    return "\n".join(lines) + "\n"


def keeper_factor(netlist, count):
    return count * KEEPER_FINGER_UM / netlist.total("keeper")


# floor-plan rule

def floorplan(netlist, factors, template, drawn=None):
    """(sites, area in um2) of the floor-plan rule. Parallel devices are merged before they are cut into fingers.

    The nfet fingers of one gate net pair up in one column of the two strips. The pfet strip lies beside the keeper,
    whose fingers are split between two stacked strips. With drawn, the sites of the cell as drawn, the rule gives
    only the change from the drawn point, since the rule is a least width that a drawing may exceed."""
    sites = rule_sites(netlist, factors, template)
    if drawn is not None:
        sites = drawn + sites - rule_sites(netlist, {}, template)
    return sites, round(sites * template.site_width * template.height, 4)


def rule_sites(netlist, factors, template):
    groups = {}
    for device in netlist.devices:
        if device.kind == "p_hvt":
            continue
        key = (device.kind, device.model, device.gate, frozenset((device.drain, device.source)))
        groups[key] = groups.get(key, 0.0) + device.w * factors.get(device.role, 1.0)
    limit = {"n": N_FINGER_UM, "p": P_FINGER_UM}
    by_gate, p_fingers = {}, 0
    for (kind, _, gate, _), width in groups.items():
        fingers = math.ceil(width / limit[kind] - 1e-6)
        if kind == "n":
            by_gate[gate] = by_gate.get(gate, 0) + fingers
        else:
            p_fingers += fingers
    columns = sum(math.ceil(count / 2) for count in by_gate.values())

    keeper = round(netlist.total("keeper") * factors.get("keeper", 1.0) / KEEPER_FINGER_UM)
    keeper_um = GATE_PITCH_UM * math.ceil(keeper / 2) + STRIP_ENDS_UM
    p_side = EDGE_UM + GATE_PITCH_UM * p_fingers + STRIP_ENDS_UM + DIFF_SPACE_UM + keeper_um + KEEPER_EDGE_UM
    return max(columns + SPARE_SITES, math.ceil(p_side / template.site_width - 1e-6))


# sizing points

@dataclass(frozen=True)
class Point:
    name: str
    factors: tuple

    @property
    def scale(self):
        return dict(self.factors)


def sizes(netlist, factors):
    """The widths of a point in um: each role's total, but the pull-down's per device."""
    found = {}
    for role in SWEPT:
        devices = netlist.devices_of(role)
        if not devices:
            found[role] = None
            continue
        total = netlist.total(role) * factors.get(role, 1.0)
        found[role] = total / len(devices) if role == "pulldown" else total
    return found


def point(netlist, factors):
    """A point named by the widths that differ from the extracted ones."""
    factors = {role: factor for role, factor in factors.items() if factor != 1.0 and netlist.devices_of(role)}
    widths = sizes(netlist, factors)
    name = ",".join(f"{role}={widths[role]:g}" for role in SWEPT if role in factors) or "extracted"
    return Point(name, tuple(sorted(factors.items())))


def singles(netlist):
    found = [point(netlist, {})]
    for role, factor in SINGLES:
        if netlist.devices_of(role):
            found.append(point(netlist, {role: factor}))
    for p in OUTPUT_P:
        for n in OUTPUT_N:
            if (p, n) != (1.0, 1.0):
                found.append(point(netlist, {"output_p": p, "output_n": n}))
    return found


# corners

def load_corners(path=LIMITS, names=None):
    try:
        found = read_corners(path)
    except CharError as err:
        raise SizingError(str(err))
    for corner in found:
        missing = [key for key in ("glitch_v", "load_ff", "slew_ps", "evaluate_ns") if key not in corner.param]
        if missing:
            raise SizingError(f"{path}: corner {corner.name} has no {', '.join(missing)}")
    if names:
        unknown = [name for name in names if name not in {corner.name for corner in found}]
        if unknown:
            raise SizingError(f"unknown corner {', '.join(unknown)}; {path} has {', '.join(c.name for c in found)}")
        found = [corner for corner in found if corner.name in names]
    return found


# decks

def header(title, corner, models, includes):
    lines = [title, model_header(models, corner.process).rstrip(), f".temp {corner.temp:g}", ".option seed=1",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params]
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    return lines


def bench_body(path):
    """The lines of a bench after its title, with a closing tag before .endc so that a cut-off run is caught."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no bench at {path}")
    lines = path.read_text().splitlines()[1:]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise SizingError(f"{path} has no .endc")
    lines.insert(ends[-1], f'echo "{TAG} done"')
    return lines


def kit_cell(bench):
    """The kit cell that an evaluate bench compares with."""
    found = set(re.findall(r"(?mi)^x\S*\s.*\s(sky130_fd_sc_\w+)\s*$", Path(bench).read_text()))
    if len(found) != 1:
        raise SizingError(f"{bench} instantiates {len(found)} kit cells, not one")
    return found.pop()


def node(pin):
    return pin.lower()


def energy_deck(cell, ports, corner, lines):
    """One cycle of CLK after a first one: precharge with Z falling, then evaluate with Z rising.

    A footed cell holds its inputs in the first clock state. A footless cell raises one input after CLK and drops it
    the cell's latest fall after CLK falls, as the characteriser does."""
    vdd, slew = corner.vdd, corner.param["slew_ps"] * 1e-12
    load = corner.param["load_ff"] * 1e-15
    rise1, fall1 = 1e-9, 1e-9 + HALF_PERIOD
    rise2, fall2 = fall1 + HALF_PERIOD, fall1 + 2 * HALF_PERIOD
    start, middle, end = fall1 - GUARD, rise2 - GUARD, fall2 - GUARD

    # drive CLK and the data inputs
    body = [f"Vpwr vpwr 0 {vdd:g}",
            f"Vclk clk 0 pwl(0 0 {rise1:.6g} 0 {rise1 + slew:.6g} {vdd:g} {fall1:.6g} {vdd:g} {fall1 + slew:.6g} 0 "
            f"{rise2:.6g} 0 {rise2 + slew:.6g} {vdd:g})"]
    if cell.footless:
        moving = cell.data[0]
        late = cell.latest_fall * 1e-9
        up1, up2, down = rise1 + slew + 0.5e-9, rise2 + slew + 0.5e-9, fall1 + late
        levels = {pin: 0 for pin in cell.data}
        body.append(f"V{node(moving)} {node(moving)} 0 pwl(0 0 {up1:.6g} 0 {up1 + slew:.6g} {vdd:g} {down:.6g} {vdd:g} "
                    f"{down + slew:.6g} 0 {up2:.6g} 0 {up2 + slew:.6g} {vdd:g})")
        if up2 + slew > end - GUARD:
            raise SizingError(f"{cell.name}: the input rises too late for the energy window")
    else:
        states = cell.clock_states()
        if not states:
            raise SizingError(f"{cell.name}: no state of the data inputs lets CLK raise {cell.output}")
        levels, moving = states[0], None
    for pin in cell.data:
        if pin != moving:
            body.append(f"V{node(pin)} {node(pin)} 0 {levels[pin] * vdd:g}")

    # place the cell with its load
    wiring = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", cell.clock: "clk", cell.output: "z"}
    unknown = [port for port in ports if port not in wiring and port not in cell.data]
    if unknown:
        raise SizingError(f"{cell.name}: the energy deck cannot wire port {', '.join(unknown)}")
    body += [f"Xdut {' '.join(wiring.get(port, node(port)) for port in ports)} {cell.name}", f"Cload z 0 {load:.6g}"]

    # integrate the charges on 1 fF nodes, so that each node reads fC
    body += [f"Bqs 0 qs i=-i(Vpwr)*u(time-{start:.6g})", "Cqs qs 0 1f", "Rqs qs 0 1e15",
             f"Bqc 0 qc i=-i(Vclk)*u(time-{middle:.6g})", "Cqc qc 0 1f", "Rqc qc 0 1e15"]

    state = f"{moving} rising after CLK" if moving else " ".join(f"{pin}={levels[pin]}" for pin in cell.data)
    control = [".control", "set num_threads=1", "option reltol=1e-4 trtol=1", f"tran 1p {fall2 + GUARD:.6g} 0 10p",
               f"meas tran z_start find v(z) at={start:.6g}", f"meas tran z_middle find v(z) at={middle:.6g}",
               f"meas tran z_end find v(z) at={end:.6g}", f"meas tran q_supply find v(qs) at={end:.6g}",
               f"meas tran q_clock find v(qc) at={end:.6g}",
               f'echo "{TAG} energy $&z_start $&z_middle $&z_end $&q_supply $&q_clock"', f'echo "{TAG} done"', ".endc", ".end"]
    return "\n".join(lines + [f"* inputs: {state}"] + body + control) + "\n"


# reading runs

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TRIAL = re.compile(r"^(?:state (\S+)|(every input low)), glitch (\S+) V: (survives|fails)")


def figure(text, name, label):
    """The one value that a run printed as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise SizingError(f"{label}: the run printed no {name}")
    if len(found) > 1:
        raise SizingError(f"{label}: the run printed {name} {len(found)} times")
    return number(found[0], name, label)


def number(text, name, label):
    if not NUMBER.fullmatch(text):
        raise SizingError(f"{label}: {name} reads {text!r}, which is no number")
    value = float(text)
    if not math.isfinite(value):
        raise SizingError(f"{label}: {name} is {value}")
    return value


def glitch_states(text, label):
    """{state: highest glitch in V that the state survives} from a hold run's trial lines."""
    passed, seen = {}, []
    for line in text.splitlines():
        match = TRIAL.match(line.strip().strip('"'))
        if not match:
            continue
        state = match.group(1) or "all_low"
        if state not in seen:
            seen.append(state)
            passed[state] = 0.0
        if match.group(4) == "survives":
            passed[state] = max(passed[state], number(match.group(3), f"the glitch of state {state}", label))
    if not passed:
        raise SizingError(f"{label}: the run printed no glitch trial")
    return passed


def worst_glitch(passed, stated):
    """(state, margin in mV) of the state that survives the lowest glitch."""
    state = min(passed, key=lambda name: passed[name])
    return state, (passed[state] - stated) * 1000


# runs

@dataclass(frozen=True)
class Job:
    cell: str
    point: Point
    keeper: int
    corner: Corner
    kind: str
    folder: Path
    netlist: Path
    kit: Path = None

    @property
    def label(self):
        return f"{self.cell} {self.point.name} keeper {self.keeper} at {self.corner.name}, {self.kind}"


@dataclass
class Outcome:
    ratio: float = None
    worst_arc: str = None
    glitch_mv: float = None
    worst_state: str = None
    hold_mv: float = None
    energy_fj: float = None
    energy_clock_fj: float = None


def run_job(job, models, study):
    title = f"{job.cell} {job.kind}, sizing point {job.point.name}, keeper {job.keeper} fingers, at {job.corner.name}"
    if job.kind == "energy":
        lines = header(title, job.corner, models, [job.netlist])
        text = energy_deck(study.cell, study.netlist.ports, job.corner, lines)
    else:
        includes = [job.netlist] + ([job.kit] if job.kit else [])
        text = "\n".join(header(title, job.corner, models, includes) + bench_body(BENCHES / f"{job.kind}_{job.cell}.sp")) + "\n"
    tagged = ngspice.run(job.folder, f"{job.kind}.sp", text, TAG, SizingError, job.label)
    log = (job.folder / "ngspice.log").read_text(errors="replace")
    found = Outcome()
    if job.kind == "evaluate":
        found.ratio = figure(log, "delay_ratio", job.label)
        arc = re.search(r"(?m)^worst arc: (\S+)", log)
        found.worst_arc = arc.group(1) if arc else "unnamed"
    elif job.kind == "hold":
        stated = job.corner.param["glitch_v"]
        found.hold_mv = figure(log, "dyn_margin_mv", job.label)
        found.worst_state, found.glitch_mv = worst_glitch(glitch_states(log, job.label), stated)
        printed = figure(log, "glitch_margin_mv", job.label)
        if abs(printed - found.glitch_mv) > 0.01:
            raise SizingError(f"{job.label}: the worst state gives {found.glitch_mv:.3f} mV, but the bench printed {printed:.3f} mV")
    else:
        words = [words for words in tagged if words[:1] == ["energy"]]
        if len(words) != 1 or len(words[0]) != 6:
            raise SizingError(f"{job.label}: the run printed no energy line that can be read")
        z_start, z_middle, z_end, q_supply, q_clock = (number(word, "an energy figure", job.label) for word in words[0][1:])
        vdd = job.corner.vdd
        if z_start < 0.9 * vdd or z_middle > 0.1 * vdd or z_end < 0.9 * vdd:
            raise SizingError(f"{job.label}: Z reads {z_start:.3f}, {z_middle:.3f} and {z_end:.3f} V, not high, low and high")
        load = job.corner.param["load_ff"]
        found.energy_fj = vdd * q_supply
        found.energy_clock_fj = found.energy_fj + vdd * q_clock
        if found.energy_fj < load * vdd ** 2 or q_clock <= 0:
            raise SizingError(f"{job.label}: {found.energy_fj:.2f} fJ from the supply and {q_clock:.3f} fC from CLK, "
                              f"below the load's {load * vdd ** 2:.2f} fJ or not positive")
    return found


def run_all(jobs, count, models, studies, started):
    """Run jobs on count threads, one ngspice process each. The first failure cancels the jobs not yet started."""
    results = {}
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(run_job, job, models, studies[job.cell]): job for job in jobs}
        try:
            for future in as_completed(futures):
                job = futures[future]
                results[job] = future.result()
                say(f"[sizing {time.monotonic() - started:5.0f} s] {job.label}: {summary(results[job])}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def summary(found):
    if found.ratio is not None:
        return f"delay ratio {found.ratio:.4f} ({found.worst_arc})"
    if found.glitch_mv is not None:
        return f"glitch margin {found.glitch_mv:.1f} mV ({found.worst_state}), hold margin {found.hold_mv:.1f} mV"
    return f"{found.energy_fj:.2f} fJ per cycle, {found.energy_clock_fj:.2f} fJ with CLK"


# the study

@dataclass
class Row:
    point: Point
    keeper: int
    keeper_met: bool
    sites: int
    area: float
    corners: dict = field(default_factory=dict)

    def worst(self, what):
        values = [getattr(found, what) for found in self.corners.values()]
        return max(values) if what == "ratio" else min(values)

    @property
    def most_energy(self):
        return max(found.energy_clock_fj for found in self.corners.values())

    @property
    def meets(self):
        return (self.keeper_met and self.worst("ratio") <= RATIO_TARGET and self.worst("glitch_mv") >= MARGIN_TARGET_MV
                and self.worst("hold_mv") >= 0)


@dataclass
class Study:
    cell: cells.Cell
    netlist: Netlist
    kit: Path
    sites: int


def load_study(name, extracted, template):
    cell = cells.load(name, cell_dir(name), extracted, template)
    if cell.dynamic is None:
        raise SizingError(f"{cell.netlist} has no net {template['dynamic_node']['net']}, so no role can be found")
    netlist = find_roles(read_netlist(cell.netlist, name), cell.clock, cell.data, cell.dynamic, cell.output)
    kit = kit_cell(BENCHES / f"evaluate_{name}.sp")
    kit_netlist = Path(extracted) / f"{kit}.spice"
    if not kit_netlist.is_file():
        raise SizingError(f"no netlist of the kit cell at {kit_netlist}; run signoff extract signoff/obkeep.toml {kit}")
    for kind in ("evaluate", "hold"):
        if not (BENCHES / f"{kind}_{name}.sp").is_file():
            raise SizingError(f"{name} has no bench {kind}_{name}.sp")
    say(f"{name}: " + ", ".join(f"{LABELS[role]} {len(netlist.devices_of(role))} devices, {netlist.total(role):g} um"
                                for role in ROLES if netlist.devices_of(role)))
    return Study(cell, netlist, kit_netlist, round(cell.area / (template.site_width * template.height)))


def measure(studies, points, corners, count, models, out, started):
    """Rows for the points of each cell: the keeper by its rule from the hold runs, then evaluate and energy runs."""
    keeper = {(name, p): KEEPER_COUNTS[0] for name, found in points.items() for p in found}
    holds, open_points = {}, set(keeper)
    for count_index in range(len(KEEPER_COUNTS)):
        jobs = [job for (name, p) in sorted(open_points, key=lambda key: (key[0], key[1].name))
                for job in point_jobs(studies[name], p, keeper[name, p], corners, ("hold",), out)]
        if not jobs:
            break
        results = run_all(jobs, count, models, studies, started)
        holds.update({(job.cell, job.point, job.keeper, job.corner.name): found for job, found in results.items()})
        failing = {(name, p) for name, p in open_points if any(holds[name, p, keeper[name, p], c.name].glitch_mv < 0 for c in corners)}
        open_points = set()
        for name, p in sorted(failing, key=lambda key: (key[0], key[1].name)):
            if count_index + 1 < len(KEEPER_COUNTS):
                worst = min((holds[name, p, keeper[name, p], c.name].glitch_mv, c.name) for c in corners)
                keeper[name, p] = KEEPER_COUNTS[count_index + 1]
                open_points.add((name, p))
                say(f"{name} {p.name}: the glitch margin is {worst[0]:.1f} mV at {worst[1]}, so the keeper grows to {keeper[name, p]} fingers")
            else:
                say(f"{name} {p.name}: no keeper of up to {KEEPER_COUNTS[-1]} fingers meets glitch_v at every corner")

    jobs = [job for name, found in points.items() for p in found
            for job in point_jobs(studies[name], p, keeper[name, p], corners, ("evaluate", "energy"), out)]
    results = {(job.cell, job.point, job.corner.name, job.kind): found for job, found in run_all(jobs, count, models, studies, started).items()}
    rows = {}
    template = tmpl.load()
    for name, found in points.items():
        rows[name] = []
        for p in found:
            fingers = keeper[name, p]
            study = studies[name]
            sites, area = floorplan(study.netlist, p.scale | {"keeper": keeper_factor(study.netlist, fingers)}, template, study.sites)
            met = all(holds[name, p, fingers, c.name].glitch_mv >= 0 for c in corners)
            row = Row(p, fingers, met, sites, area)
            for corner in corners:
                evaluate, energy = results[name, p, corner.name, "evaluate"], results[name, p, corner.name, "energy"]
                hold = holds[name, p, fingers, corner.name]
                row.corners[corner.name] = Outcome(evaluate.ratio, evaluate.worst_arc, hold.glitch_mv, hold.worst_state, hold.hold_mv,
                                                   energy.energy_fj, energy.energy_clock_fj)
            rows[name].append(row)
    return rows


def point_jobs(study, p, keeper, corners, kinds, out):
    name = study.cell.name
    folder = Path(out) / "run" / name / slug(p) / f"keeper{keeper}"
    netlist = folder / f"{name}.spice"
    factors = p.scale | {"keeper": keeper_factor(study.netlist, keeper)}
    text = sized_text(study.netlist, factors, f"{name} at sizing point {p.name}, keeper {keeper} fingers")

    # a netlist left by an earlier run may come from another layout, so it is kept only while it matches
    if not netlist.is_file() or netlist.read_text() != text:
        folder.mkdir(parents=True, exist_ok=True)
        netlist.write_text(text)
    return [Job(name, p, keeper, corner, kind, folder / corner.name / kind, netlist, study.kit if kind == "evaluate" else None)
            for corner in corners for kind in kinds]


def slug(p):
    return re.sub(r"[^A-Za-z0-9.]+", "_", p.name)


def group(p):
    """The role that a point changes, with the two halves of the output inverter as one."""
    roles = {role for role, _ in p.factors}
    return "output" if any(role.startswith("output") for role in roles) else ",".join(sorted(roles))


def merged(netlist, base, addition):
    factors = {role: factor for role, factor in base.factors if group(Point("", ((role, factor),))) != group(addition)}
    return point(netlist, factors | addition.scale)


def safe(row):
    return row.keeper_met and row.worst("glitch_mv") >= MARGIN_TARGET_MV and row.worst("hold_mv") >= 0


def bases(rows):
    """The fastest safe point and the fastest safe point of the least area, or the safest point where none is safe."""
    found = [row for row in rows if safe(row)]
    if not found:
        return [max(rows, key=lambda row: row.worst("glitch_mv"))]
    fastest = min(found, key=lambda row: row.worst("ratio"))
    least = min(row.sites for row in found)
    small = min((row for row in found if row.sites == least), key=lambda row: row.worst("ratio"))
    return [fastest] if small is fastest else [fastest, small]


def pairs(study, rows, template):
    """(base, change, point) for each base with each single change of another role that made the cell faster. The
    base of least area takes only changes that keep its sites."""
    reference, measured = rows[0], [row.point for row in rows]
    found = []
    chosen = bases(rows)
    for base in chosen:
        for row in rows[1:]:
            if group(row.point) == group(base.point) or row.worst("ratio") >= reference.worst("ratio"):
                continue
            candidate = merged(study.netlist, base.point, row.point)
            factors = candidate.scale | {"keeper": keeper_factor(study.netlist, base.keeper)}
            if base is not chosen[0] and floorplan(study.netlist, factors, template, study.sites)[0] > base.sites:
                continue
            if candidate not in measured and candidate not in [made for *_, made in found]:
                found.append((base.point, row.point, candidate))
    return found


def unions(study, rows, made):
    """Each base with the fastest safe change of every role that helped it in the pairs, where two or more did."""
    measured = {row.point: row for row in rows}
    found = []
    for base in dict.fromkeys(base for base, *_ in made):
        helped = {}
        for _, change, candidate in [entry for entry in made if entry[0] == base]:
            row = measured[candidate]
            if not safe(row) or row.worst("ratio") >= measured[base].worst("ratio"):
                continue
            if group(change) not in helped or row.worst("ratio") < helped[group(change)][0]:
                helped[group(change)] = (row.worst("ratio"), change)
        if len(helped) < 2:
            continue
        candidate = base
        for _, change in helped.values():
            candidate = merged(study.netlist, candidate, change)
        if candidate not in measured and candidate not in found:
            found.append(candidate)
    return found


# reports

def identity():
    """The short commit of the checkout when the run starts, marked where the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise SizingError(f"git cannot name the commit of {ROOT}: {err}")
    return commit + (" with uncommitted changes" if changes else "")


def table(headers, rows):
    """An rst simple table."""
    widths = [max(len(str(text)) for text in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def width(value, absent="none"):
    return absent if value is None else f"{value:g}"


def report(study, rows, corners, command, commit):
    netlist = study.netlist.path
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
    lines = [f"{study.cell.name}: run {command} at commit {commit}",
             f"netlist {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist} (sha256 {digest}), "
             f"kit cell {study.kit.stem}", ""]
    sized = [[row.point.name] + [width(value) for value in sizes(study.netlist, row.point.scale).values()]
             + [f"{row.keeper}" + ("" if row.keeper_met else " (unmet)"), f"{row.sites}", f"{row.area:.2f}"] for row in rows]
    lines += ["Sizes in um (pull-down per device, other roles in total) and area from the floor-plan rule", "",
              table(["Point", "Footer", "Pull-down", "Precharge", "Output p", "Output n", "Keeper", "Sites", "Area um2"], sized), ""]
    for corner in corners:
        figures = []
        for row in rows:
            found = row.corners[corner.name]
            figures.append([row.point.name, f"{found.ratio:.3f}", found.worst_arc, f"{found.glitch_mv:.1f}", found.worst_state,
                            f"{found.hold_mv:.1f}", f"{found.energy_fj:.2f}", f"{found.energy_clock_fj:.2f}"])
        lines += [f"At {corner.name}", "", table(["Point", "Delay ratio", "Worst arc", "Glitch mV", "Worst state", "Hold mV",
                                                  "Energy fJ", "With CLK fJ"], figures), ""]
    lines += verdict(rows)
    return "\n".join(lines) + "\n"


def verdict(rows):
    met = sorted((row for row in rows if row.meets), key=lambda row: (row.area, row.most_energy, row.worst("ratio")))
    if met:
        best = met[0]
        return [f"chosen: {best.point.name}, keeper {best.keeper} fingers, delay ratio at most {best.worst('ratio'):.3f}, "
                f"glitch margin at least {best.worst('glitch_mv'):.1f} mV, {best.area:.2f} um2, at most {best.most_energy:.2f} fJ "
                f"per cycle with CLK ({len(met)} of {len(rows)} points meet both targets; the least area, then the least energy)"]
    safe_rows = [row for row in rows if safe(row)]
    reach = [row for row in rows if row.keeper_met and row.worst("ratio") <= RATIO_TARGET]
    fastest = min(rows, key=lambda row: row.worst("ratio"))
    if not safe_rows:
        best = max(rows, key=lambda row: row.worst("glitch_mv"))
        return [f"no point: none keeps {MARGIN_TARGET_MV:g} mV of glitch margin at every corner; the most is "
                f"{best.worst('glitch_mv'):.1f} mV at {best.point.name}, with a delay ratio of {best.worst('ratio'):.3f}"]
    quickest = min(safe_rows, key=lambda row: row.worst("ratio"))
    if not reach:
        return [f"no point: none reaches a delay ratio of {RATIO_TARGET:g} at every corner; with {MARGIN_TARGET_MV:g} mV of glitch "
                f"margin the fastest is {quickest.point.name} at {quickest.worst('ratio'):.3f}, and the fastest of all is "
                f"{fastest.point.name} at {fastest.worst('ratio'):.3f} with {fastest.worst('glitch_mv'):.1f} mV"]
    kept = max(reach, key=lambda row: row.worst("glitch_mv"))
    return [f"no point: the glitch margin stops it; the {len(reach)} points that reach {RATIO_TARGET:g} keep at most "
            f"{kept.worst('glitch_mv'):.1f} mV ({kept.point.name}), and with {MARGIN_TARGET_MV:g} mV the fastest is "
            f"{quickest.point.name} at {quickest.worst('ratio'):.3f}"]


CSV_HEADER = ["cell", "point", "footer_um", "pulldown_um", "precharge_um", "output_p_um", "output_n_um", "keeper_fingers",
              "keeper_met", "corner", "delay_ratio", "worst_arc", "glitch_margin_mv", "worst_state", "hold_margin_mv",
              "energy_fj", "energy_with_clk_fj", "sites", "area_um2", "commit"]


def write_csv(path, study, rows, corners, commit):
    with open(path, "w", newline="") as sink:
        out = csv.writer(sink)
        out.writerow(CSV_HEADER)
        for row in rows:
            widths = [width(value, "") for value in sizes(study.netlist, row.point.scale).values()]
            for corner in corners:
                found = row.corners[corner.name]
                out.writerow([study.cell.name, row.point.name, *widths, row.keeper, int(row.keeper_met), corner.name,
                              f"{found.ratio:.5f}", found.worst_arc, f"{found.glitch_mv:.3f}", found.worst_state,
                              f"{found.hold_mv:.3f}", f"{found.energy_fj:.3f}", f"{found.energy_clock_fj:.3f}",
                              row.sites, f"{row.area:.4f}", commit])


def run_stage(studies, extra, stage, rows, corners, jobs, models, out, started):
    if not extra:
        say(f"obkeep sizing: no {stage} to run")
        return
    say(f"obkeep sizing: {sum(map(len, extra.values()))} {stage}: " +
        "; ".join(f"{name} {' '.join(p.name for p in found)}" for name, found in extra.items()))
    for name, found in measure(studies, extra, corners, jobs, models, out, started).items():
        rows[name] += found


def study(names, corner_names=None, jobs=2, combine=True, out=None, command=None):
    """obkeep sizing: every point of each cell at every corner, with its CSV and tables under build/sizing/."""
    started = time.monotonic()
    out = Path(out) if out else BUILD / "sizing"
    if jobs < 1:
        raise SizingError("--jobs needs one process or more")
    if not names:
        raise SizingError("name a cell")
    commit = identity()
    command = command or "obkeep sizing " + " ".join(names)
    models = check_kit("sky130A") / MODELS
    if not models.is_file():
        raise SizingError(f"the kit has no combined device models at {models}")
    corners = load_corners(LIMITS, corner_names)
    template = tmpl.load()
    studies = {name: load_study(name, BUILD / "extracted", template) for name in dict.fromkeys(names)}
    points = {name: singles(found.netlist) for name, found in studies.items()}
    total = sum(map(len, points.values()))
    say(f"obkeep sizing: {', '.join(studies)} at {', '.join(c.name for c in corners)}, {total} points one role at a time, "
        f"{jobs} ngspice processes at a time, at commit {commit}")
    rows = measure(studies, points, corners, jobs, models, out, started)

    # pair the best points with single changes of other roles, then join the changes that helped
    if combine:
        made = {name: pairs(studies[name], rows[name], template) for name in studies}
        extra = {name: [candidate for *_, candidate in found] for name, found in made.items() if found}
        run_stage(studies, extra, "pairs", rows, corners, jobs, models, out, started)
        extra = {name: unions(studies[name], rows[name], made[name]) for name in studies}
        run_stage(studies, {name: found for name, found in extra.items() if found}, "unions", rows, corners, jobs, models, out, started)

    for name, found in studies.items():
        text = report(found, rows[name], corners, command, commit)
        say(text)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{name}.txt").write_text(text)
        write_csv(out / f"{name}.csv", found, rows[name], corners, commit)
        say(f"{name}: {(out / f'{name}.csv').relative_to(ROOT) if out.is_relative_to(ROOT) else out / f'{name}.csv'} written")
    say(f"obkeep sizing: done in {time.monotonic() - started:.0f} s")
    return rows
