# ngspice decks and measurements

import re
from dataclasses import dataclass

from . import CharError
from ..kit import model_header
from .cell import POWER

# library thresholds, as shares of the supply
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# the time each vector is given to settle, and the slew of edges that only lead up to a measurement
STEP = 2e-9
QUICK = 0.05
SETTLE_PER_PF = 30e-9

# Signoff's arcs check derives abstol from its 2 fF probe load and its 2 ns step. The same tolerances keep both
# simulations of an arc within a fraction of a picosecond.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


@dataclass(frozen=True)
class Vector:
    """One transient (or operating point) of a cell. slew is in ns and load in pF."""

    kind: str
    pin: str
    side: tuple
    slew: float = 0.0
    load: float = 0.0

    @property
    def levels(self):
        return dict(self.side)

    def __str__(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        where = f" at {self.slew:g} ns, {self.load:g} pF" if self.kind != "leakage" else ""
        return {
            "clock": f"{self.pin} rising and falling with {side}{where}",
            "data": f"{self.pin} rising while the clock is high, with {side}{where}",
            "precharge": f"{self.pin} falling before the high input, from {side}{where}",
            "release": f"{self.pin} falling with the clock already low, from {side}{where}",
            "quiet": f"{self.pin} rising and falling with {side}{where}",
            "leakage": f"leakage with {side}",
        }[self.kind]


def ramp(slew):
    """The length in seconds of a straight edge whose slew between the thresholds is slew ns."""
    return slew * 1e-9 / (UPPER - LOWER)


def times(vector, late=0.0):
    """Event times in seconds. They follow the sequences of signoff's arcs check, so that the inner nodes of the cell
    hold the same charge in both: a clock arc starts from an operating point, a data arc one step after the clock rose.
    The high side inputs of a footless cell's data arc rise half a step after the clock, because they must be low before it."""
    edge = ramp(vector.slew)
    wait = STEP + edge + vector.load * SETTLE_PER_PF
    if vector.kind == "data":
        first = 2 * STEP + edge
        return {"clock": STEP, "side": 1.5 * STEP, "first": first, "start": 2 * STEP, "end": first + wait}
    first = 0.02 * STEP + edge
    if vector.kind == "precharge":
        return {"first": first, "input": first + late, "start": first - edge, "end": first + late + wait}
    if vector.kind == "release":
        # the input's own edge may start before CLK's, so both start after the operating point
        clock = 0.02 * STEP + max(ramp(QUICK), edge)
        return {"clock": clock, "first": clock + late, "start": clock - ramp(QUICK) / 2, "end": clock + late + edge / 2 + wait}
    second = first + wait
    return {"first": first, "second": second, "start": first - edge, "middle": second - edge, "end": second + wait}


def pwl(level, edges, vdd):
    """PWL points of an input that starts at level and turns over at each (time, length) of edges."""
    points = [(0.0, level * vdd)]
    for time, length in edges:
        points += [(time - length / 2, level * vdd), (time + length / 2, (1 - level) * vdd)]
        level = 1 - level
    return "[ " + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + " ]"


def node(prefix, port):
    return f"{prefix}_{port.lower()}"


def circuit(corner, models, cells):
    """The deck that a worker loads once: the corner's models and one instance of each cell with its own sources."""
    lines = [
        f"* obkeep char at {corner}",
        model_header(models, corner.process).rstrip(),
        f".temp {corner.temp:g}",
        ".option seed=1",
        f".option {OPTIONS} abstol={1e-9 * corner.vdd:.3g}",
    ]
    for number, cell in enumerate(cells):
        prefix = f"c{number}"
        lines += [f"* {cell.name}", f'.include "{cell.netlist}"', f"x{prefix} {' '.join(node(prefix, port) for port in cell.ports)} {cell.name}"]
        for port in cell.ports:
            if port in cell.inputs:
                lines.append(f"v{node(prefix, port)} {node(prefix, port)} 0 pwl(0 0 1 0)")
            elif port != cell.output:
                lines.append(f"v{node(prefix, port)} {node(prefix, port)} 0 {corner.vdd if port in POWER else 0:g}")
        lines.append(f"c{node(prefix, cell.output)} {node(prefix, cell.output)} 0 1e-15")
        if cell.dynamic:
            # Operating points start from a precharged node, so that an evaluating cell with its keeper on stays held.
            lines.append(f".nodeset v(x{prefix}.{cell.dynamic})={corner.vdd:g}")
    return "\n".join(lines + [".end", ""])


def commands(vector, cell, prefix, number, vdd):
    """(control lines, measure names) of one vector."""
    name = f"m{number}"
    out = f"v({node(prefix, cell.output)})"
    levels = vector.levels
    lines, names = [], []

    def measure(label, text):
        lines.append(f"meas tran {name}_{label} {text}")
        names.append(f"{name}_{label}")

    # hold every input and solve the operating point
    if vector.kind == "leakage":
        for pin in cell.inputs:
            lines.append(f"alter @v{node(prefix, pin)}[pwl] = {pwl(levels[pin], [], vdd)}")
        terms = [f"{vdd:g}*i(v{node(prefix, port)})" for port in cell.ports if port in POWER]
        terms += [f"{vdd:g}*i(v{node(prefix, pin)})" for pin in cell.inputs if levels[pin]]
        lines += ["op", f"let {name}_p = -({' + '.join(terms)})", f"print {name}_p", f"let {name}_z = {out}", f"print {name}_z", "destroy all"]
        return lines, [f"{name}_p", f"{name}_z"]

    # drive the inputs; a footless cell's high input falls the cell's latest fall after CLK
    late = cell.latest_fall * 1e-9
    at = times(vector, late)
    edge = ramp(vector.slew)
    for pin in cell.inputs:
        start = levels.get(pin, 0)
        if vector.kind == "precharge":
            edges = [(at["first"] if pin == cell.clock else at["input"], edge)] if start else []
        elif vector.kind == "release":
            edges = [(at["first"], edge)] if pin == vector.pin else [(at["clock"], ramp(QUICK))] if pin == cell.clock else []
        elif pin == vector.pin and vector.kind == "data":
            edges = [(at["first"], edge)]
        elif pin == vector.pin:
            edges = [(at["first"], edge), (at["second"], edge)]
        elif pin == cell.clock and vector.kind == "data":
            edges = [(at["clock"], ramp(QUICK))]
        elif cell.footless and start and vector.kind == "data":
            start, edges = 0, [(at["side"], ramp(QUICK))]
        else:
            edges = []
        lines.append(f"alter @v{node(prefix, pin)}[pwl] = {pwl(start, edges, vdd)}")
    lines.append(f"alter c{node(prefix, cell.output)} = {vector.load * 1e-12:.6g}")
    longest = STEP / 20
    lines.append(f"tran {longest / 10:.4g} {at['end'] + longest:.6e} 0 {longest:.4g}")

    # measure the output edges, its settling and each source's charge
    sources = [port for port in cell.ports if port in POWER] + [vector.pin]
    windows = [("", at["start"], at["end"])] if vector.kind in ("data", "precharge", "release") else [("r", at["start"], at["middle"]), ("f", at["middle"], at["end"])]
    if vector.kind in ("precharge", "release"):
        for share in (LOWER, MIDDLE, UPPER):
            measure(f"f{round(share * 100)}", f"when {out}={share * vdd:.6g} fall=1 from={at['start']:.6e} to={at['end']:.6e}")
        measure("zstart", f"find {out} at={at['start']:.6e}")
        measure("zend", f"find {out} at={at['end']:.6e}")
    elif vector.kind == "data":
        for share in (LOWER, MIDDLE, UPPER):
            measure(f"r{round(share * 100)}", f"when {out}={share * vdd:.6g} rise=1 from={at['start']:.6e} to={at['end']:.6e}")
        measure("zstart", f"find {out} at={at['start']:.6e}")
        measure("zend", f"find {out} at={at['end']:.6e}")
    elif vector.kind == "clock":
        for share in (LOWER, MIDDLE, UPPER):
            measure(f"r{round(share * 100)}", f"when {out}={share * vdd:.6g} rise=1 from={at['start']:.6e} to={at['middle']:.6e}")
            measure(f"f{round(share * 100)}", f"when {out}={share * vdd:.6g} fall=1 from={at['middle']:.6e} to={at['end']:.6e}")
        measure("zmiddle", f"find {out} at={at['middle']:.6e}")
        measure("zend", f"find {out} at={at['end']:.6e}")
    elif cell.value(levels | {vector.pin: 0}):
        measure("zmin", f"min {out} from={at['start']:.6e} to={at['end']:.6e}")
    else:
        measure("zmax", f"max {out} from={at['start']:.6e} to={at['end']:.6e}")
    for window, start, end in windows:
        for port in sources:
            label = "in" if port == vector.pin else port.lower()
            measure(f"q{window}_{label}", f"integ i(v{node(prefix, port)}) from={start:.6e} to={end:.6e}")
            measure(f"i{window}_{label}", f"find i(v{node(prefix, port)}) at={end:.6e}")
    lines.append("destroy all")
    return lines, names


def held(cell, prefix):
    """Lines that leave a cell's inputs low while another cell's vectors run."""
    return [f"alter @v{node(prefix, pin)}[pwl] = [ 0 0 1 0 ]" for pin in cell.inputs]


ERROR = re.compile(r"(?i)^\s*(?:ngspice \d+ -> )?(error\b|error:|fatal|.*could not find|.*unable to open|.*timestep too small|.*aborted)")
LINE = re.compile(r"^(?:ngspice \d+ -> )?\s*(m\d+_\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def errors(text):
    """The lines in which ngspice reports an error. It goes on after many of them, such as an alter of no device."""
    return [line.strip() for line in text.splitlines() if ERROR.match(line)]


def read_values(text, names):
    """{name: value} for every expected name in ngspice's output; anything missing or unreadable fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise CharError(f"ngspice printed {match.group(1)} as {match.group(2)!r}, which is no number")
        if match.group(1) in found:
            raise CharError(f"ngspice printed {match.group(1)} twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        failed = [line.strip() for line in text.splitlines() if re.search(r"(?i)error|failed|too small|aborted", line)]
        raise CharError(f"ngspice gave no {missing[0]}" + (f" ({failed[0]})" if failed else "") + f", and {len(missing) - 1} more are missing" * (len(missing) > 1))
    return found


def figures(vector, cell, values, number, vdd):
    """Delays and slews in ns, energies in pJ, capacitances in pF and power in nW, from one vector's measures."""
    name = f"m{number}"

    def value(label):
        return values[f"{name}_{label}"]

    if vector.kind == "leakage":
        level = value("z") / vdd
        wanted = cell.value(vector.levels)
        if abs(level - wanted) > 0.1:
            raise CharError(f"{cell.name}: the operating point of {vector} leaves {cell.output} at {value('z'):.3g} V, not at {wanted}")
        return {"power": value("p") * 1e9}

    at = times(vector, cell.latest_fall * 1e-9)
    found = {}
    if vector.kind in ("data", "precharge", "release"):
        windows = [("", "rise" if vector.kind == "data" else "fall", at["start"], at["end"])]
    else:
        windows = [("r", "rise", at["start"], at["middle"]), ("f", "fall", at["middle"], at["end"])]
    for window, edge, start, end in windows:
        length = end - start
        energy = sum(vdd * (-value(f"q{window}_{port.lower()}") + value(f"i{window}_{port.lower()}") * length) for port in cell.ports if port in POWER)
        charge = -value(f"q{window}_in") + value(f"i{window}_in") * length
        found[f"{edge}_energy"] = energy * 1e12
        found[f"{edge}_capacitance"] = abs(charge) / vdd * 1e12

    def settled(label, level):
        if abs(value(label) / vdd - level) > 0.02:
            raise CharError(f"{cell.name}: with {vector}, {cell.output} is at {value(label):.3g} V, not settled at {level * vdd:g} V")

    if vector.kind == "data":
        if value("zstart") > 0.1 * vdd:
            raise CharError(f"{cell.name}: with {vector}, {cell.output} is at {value('zstart'):.3g} V before the input moves")
        settled("zend", 1)
        found |= {"rise_delay": (value("r50") - at["first"]) * 1e9, "rise_transition": (value("r80") - value("r20")) * 1e9}
    elif vector.kind in ("precharge", "release"):
        settled("zstart", 1)
        settled("zend", 0)
        found |= {"fall_delay": (value("f50") - at["first"]) * 1e9, "fall_transition": (value("f20") - value("f80")) * 1e9}
    elif vector.kind == "clock":
        settled("zmiddle", 1)
        settled("zend", 0)
        found |= {"rise_delay": (value("r50") - at["first"]) * 1e9, "rise_transition": (value("r80") - value("r20")) * 1e9,
                  "fall_delay": (value("f50") - at["second"]) * 1e9, "fall_transition": (value("f20") - value("f80")) * 1e9}
    elif f"{name}_zmin" in values:
        if value("zmin") < MIDDLE * vdd:
            raise CharError(f"{cell.name}: with {vector}, {cell.output} falls to {value('zmin'):.3g} V, though the input should leave it high")
    elif value("zmax") > MIDDLE * vdd:
        raise CharError(f"{cell.name}: with {vector}, {cell.output} rises to {value('zmax'):.3g} V, though the input should leave it low")
    return found
