# Cell datasheets

import csv
import datetime
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import template as tmpl
from ..kit import check_kit
from ..netlist import read_subckt
from .liberty_read import read, read_cell, table

# Spec value rows that the page reads, with the unit that each must carry. Signoff
# writes one row for each figure and corner, with the corner in the where column.
ROWS = {
    "hold": ("{cell}_hold", "mV"),
    "glitch": ("{cell}_glitch", "mV"),
    "evaluate": ("{cell}_evaluate", ""),
    "kit_delay": ("kit_{cell}_delay", "ps"),
    "kit_rise_energy": ("kit_{cell}_rise_energy", "fJ"),
    "kit_fall_energy": ("kit_{cell}_fall_energy", "fJ"),
    "kit_capacitance": ("kit_{cell}_cap_{pin}", "fF"),
    "kit_delay_at_load": ("kit_{cell}_delay_at_{load}ff", "ps"),
}

KIT_CELLS = {
    "obk_dmaj3_4": "sky130_fd_sc_hd__maj3_4",
    "obk_dor4_4": "sky130_fd_sc_hd__or4_4",
    "obk_dao21_4": "sky130_fd_sc_hd__a21o_4",
}
KIT_LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNERS = ("tt", "ss_hot", "sf_hot")
LIMITS = "signoff/obkeep.limits.toml"
VALUES = "build/signoff/obkeep/spec/values.csv"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA"}
RULE_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")


class DatasheetError(Exception):
    pass


def shown(path, root):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_absolute() and path.is_relative_to(root) else str(path)


# Bench conditions

@dataclass(frozen=True)
class Bench:
    corner: str
    vdd: float
    slew_ns: float
    load_pf: float


def benches(path, corners):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist, so the bench conditions are unknown")
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path} does not parse: {err}")
    entries = {entry.get("name"): entry for entry in data.get("corner", [])}
    found = []
    for corner in corners:
        if corner not in entries:
            raise DatasheetError(f"{path} has no corner {corner}")
        entry, params = entries[corner], entries[corner].get("params", {})
        missing = ["vdd"] * ("vdd" not in entry) + [key for key in ("slew_ps", "load_ff") if key not in params]
        if missing:
            raise DatasheetError(f"{path}: corner {corner} has no {', '.join(missing)}")
        found.append(Bench(corner, float(entry["vdd"]), params["slew_ps"] / 1000, params["load_ff"] / 1000))
    return found


# Spec values

class SpecValues:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise DatasheetError(f"spec values {self.path} do not exist; run signoff, or name the file with --values")
        self.rows = {}
        with self.path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUE_COLUMNS:
                raise DatasheetError(f"{self.path}: the columns are {header}, not {VALUE_COLUMNS}")
            for line, entry in enumerate(reader, 2):
                if len(entry) != len(VALUE_COLUMNS):
                    raise DatasheetError(f"{self.path}, line {line}: {len(entry)} fields, not {len(VALUE_COLUMNS)}")
                row, where, value, unit, netlist = entry
                try:
                    number = float(value)
                except ValueError:
                    number = math.nan
                if not math.isfinite(number):
                    raise DatasheetError(f"{self.path}, line {line}: the value of {row} at {where} is '{value}', not a number")
                self.rows.setdefault((row, where), []).append((number, unit, netlist))

    def get(self, key, corner, **names):
        pattern, unit = ROWS[key]
        row = pattern.format(**names)
        entries = self.rows.get((row, corner), [])
        if not entries:
            raise DatasheetError(f"{self.path} has no value of row {row} at {corner}")

        # take the layout's value where the schematic's is given too
        if len(entries) > 1:
            entries = [entry for entry in entries if entry[2] == "layout"]
        if len(entries) != 1:
            raise DatasheetError(f"{self.path} has {len(entries) or 'no'} values of row {row} at {corner} on the layout netlist")
        value, found, _ = entries[0]
        if found != unit:
            raise DatasheetError(f"{self.path}: row {row} at {corner} is in '{found}', where the page needs '{unit}'")
        return value

    def curve(self, corner, **names):
        """The (load in fF, delay in ps) points of the kit cell's delay over load, where the file holds them."""
        pattern = ROWS["kit_delay_at_load"][0]
        expression = re.escape(pattern.format(load="LOAD", **names)).replace("LOAD", r"([0-9]+(?:\.[0-9]+)?)")
        points = []
        for (row, where), entries in self.rows.items():
            match = re.fullmatch(expression, row)
            if match and where == corner:
                points.append((float(match.group(1)), self.get("kit_delay_at_load", corner, load=match.group(1), **names)))
        return sorted(points)


# Schematic

@dataclass
class Transistor:
    name: str
    role: str
    model: str
    w: float
    l: float
    gate: str


def transistors(path, cell):
    subckt = read_subckt(path, cell)
    roles, role, inside = {}, "", False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("*"):
            role = line.lstrip("*").strip()
        elif inside and words:
            roles[words[0]] = role
    found = [Transistor(device.name, roles.get(device.name, ""), device.model, device.w, device.l, device.gate) for device in subckt.devices]
    unnamed = [device.name for device in found if not device.role]
    if unnamed:
        raise DatasheetError(f"{path}: no comment line above {', '.join(unnamed)} gives its role")
    return found


# Liberty of one cell at one corner

def lookup(group, library, slew, load=None):
    """The value of the table in group at an input slew and an output load, both in Liberty units."""
    found = table(group, library)
    point = {}
    for variable in found.variables:
        if variable in SLEW_VARIABLES:
            point[variable] = slew
        elif variable in LOAD_VARIABLES and load is not None:
            point[variable] = load
        else:
            raise DatasheetError(f"{found.where}: the page cannot place the variable {variable}")
    return found.lookup(**point)


def one(groups, what, where):
    if len(groups) != 1:
        raise DatasheetError(f"{where} has {len(groups) or 'no'} {what}")
    return groups[0]


def check_tables(group, library):
    """Read every table below group, so that a garbled one fails even where the page does not use it."""
    for child in group.groups:
        if "values" in child.complex:
            table(child, library)
        check_tables(child, library)


@dataclass
class Rule:
    pin: str
    related: str
    kind: str
    edge: str
    value: float
    point: tuple


@dataclass
class CellLiberty:
    path: Path
    library: object
    cell: object
    output: object
    inputs: list

    @classmethod
    def read(cls, path, name, corner):
        library = read(path)
        for unit, wanted in UNITS.items():
            if library.attribute(unit) != wanted:
                raise DatasheetError(f"{path}: {unit} is {library.attribute(unit)}, and the page reads {wanted} only")
        if library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
            raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf), and the page reads pF only")
        if library.attribute("default_operating_conditions") != corner:
            raise DatasheetError(f"{path}: its operating conditions are {library.attribute('default_operating_conditions')}, not {corner}")
        cell = library.child("cell", name)
        check_tables(cell, library)
        pins = cell.children("pin")
        output = one([pin for pin in pins if pin.attribute("direction") == "output"], "output pin", cell.where())
        inputs = [pin for pin in pins if pin.attribute("direction") == "input"]
        return cls(Path(path), library, cell, output, inputs)

    @property
    def area(self):
        return self.cell.number("area")

    @property
    def voltage(self):
        return self.library.number("nom_voltage")

    @property
    def function(self):
        return self.output.attribute("function")

    def input(self, name):
        return self.cell.child("pin", name)

    def arc(self, related, kind):
        timings = [timing for timing in self.output.children("timing")
                   if timing.attribute("related_pin") == related and timing.simple.get("timing_type", "combinational") == "combinational"]
        groups = [group for timing in timings for group in timing.children(kind)]
        if not groups:
            return None
        return one(groups, f"{kind} table from {related}", self.output.where())

    def output_energy(self, related, kind):
        powers = [power for power in self.output.children("internal_power") if power.simple.get("related_pin") == related]
        groups = [group for power in powers for group in power.children(kind)]
        return one(groups, f"{kind} table from {related}", self.output.where())

    def input_energy(self, pin, bench):
        power = one(self.input(pin).children("internal_power"), "internal_power group", self.input(pin).where())
        tables = [one(power.children(kind), f"{kind} table", power.where()) for kind in ("rise_power", "fall_power")]
        return sum(lookup(group, self.library, bench.slew_ns) for group in tables)

    def rules(self, bench):
        """Every constraint group and pulse width of the inputs, at the table point nearest the bench slew."""
        found = []
        for pin in self.inputs:
            if "min_pulse_width_low" in pin.simple:
                found.append(Rule(pin.name, pin.name, "min_pulse_width_low", "fall", pin.number("min_pulse_width_low"), ()))
            if "min_pulse_width_high" in pin.simple:
                found.append(Rule(pin.name, pin.name, "min_pulse_width_high", "rise", pin.number("min_pulse_width_high"), ()))
            for timing in pin.children("timing"):
                kind = timing.simple.get("timing_type", "combinational")
                if kind not in RULE_TYPES:
                    raise DatasheetError(f"{timing.where()} of pin {pin.name} has the timing_type {kind}, which the page cannot state")
                related = timing.attribute("related_pin")
                tables = [group for group in timing.groups if group.kind in ("rise_constraint", "fall_constraint")]
                if not tables:
                    raise DatasheetError(f"{timing.where()} of pin {pin.name} holds no rise_constraint or fall_constraint")
                for group in tables:
                    constraint = table(group, self.library)
                    points, value = constraint.nearest(**{variable: bench.slew_ns for variable in constraint.variables})
                    found.append(Rule(pin.name, related, kind, group.kind.split("_")[0], value, tuple(points)))
        return found


# Figures of one corner

@dataclass
class Figures:
    bench: Bench
    clock_rise: float
    input_rise: float
    input_pin: str
    kit_delay: float
    evaluate_energy: float
    evaluate_pin: str
    precharge_energy: float
    load_energy: float
    clock_energy: float
    kit_energy: float
    hold: float
    glitch: float
    evaluate_ratio: float
    capacitance: dict
    kit_capacitance: dict
    rules: list
    curve: list = field(default_factory=list)
    kit_curve: list = field(default_factory=list)

    @property
    def slowest(self):
        return max(self.input_rise, self.clock_rise or 0.0)

    @property
    def delay_ratio(self):
        return self.slowest / self.kit_delay

    @property
    def cycle_energy(self):
        return self.evaluate_energy + self.precharge_energy + self.load_energy

    @property
    def energy_ratio(self):
        return self.cycle_energy / self.kit_energy


def delays(liberty, clock, footless, bench):
    """The CLK-to-Z rise delay (None for a footless cell) and the slowest input-to-Z rise delay, in ps."""
    arc = liberty.arc(clock, "cell_rise")
    if arc is None and not footless:
        raise DatasheetError(f"{liberty.output.where()} has no cell_rise table from {clock}, which a footed cell must have")
    clock_rise = None if arc is None else 1000 * lookup(arc, liberty.library, bench.slew_ns, bench.load_pf)
    rises = []
    for pin in liberty.inputs:
        if pin.name == clock:
            continue
        arc = liberty.arc(pin.name, "cell_rise")
        if arc is None:
            raise DatasheetError(f"{liberty.output.where()} has no cell_rise table from {pin.name}")
        rises.append((1000 * lookup(arc, liberty.library, bench.slew_ns, bench.load_pf), pin.name))
    if not rises:
        raise DatasheetError(f"{liberty.cell.where()} has no data input")
    delay, pin = max(rises)
    return clock_rise, delay, pin


def energies(liberty, clock, bench):
    """Evaluate (the largest Z-rising arc) and precharge energy from the Liberty, the load's C V^2 and the CLK pin's own, in fJ."""
    rising = []
    for pin in liberty.inputs:
        if pin.name == clock and liberty.arc(clock, "cell_rise") is None:
            continue
        group = liberty.output_energy(pin.name, "rise_power")
        rising.append((1000 * lookup(group, liberty.library, bench.slew_ns, bench.load_pf), pin.name))
    evaluate, pin = max(rising)
    precharge = 1000 * lookup(liberty.output_energy(clock, "fall_power"), liberty.library, bench.slew_ns, bench.load_pf)
    load = 1000 * bench.load_pf * liberty.voltage ** 2
    return evaluate, pin, precharge, load, 1000 * liberty.input_energy(clock, bench)


def delay_curve(liberty, bench):
    """Slowest Z-rising delay over the table's loads at the bench slew, as (fF, ps) points."""
    arcs = [arc for arc in (liberty.arc(pin.name, "cell_rise") for pin in liberty.inputs) if arc is not None]
    loads = sorted({load for arc in arcs for load in table(arc, liberty.library).indices[1]})
    return [(1000 * load, 1000 * max(lookup(arc, liberty.library, bench.slew_ns, load) for arc in arcs)) for load in loads]


def figures(liberty, values, cell, clock, footless, bench):
    if abs(liberty.voltage - bench.vdd) > 1e-6:
        raise DatasheetError(f"{liberty.path}: nom_voltage is {liberty.voltage:g} V, and corner {bench.corner} is at {bench.vdd:g} V")
    clock_rise, input_rise, input_pin = delays(liberty, clock, footless, bench)
    evaluate, evaluate_pin, precharge, load, clock_energy = energies(liberty, clock, bench)
    corner = bench.corner
    data = [pin.name for pin in liberty.inputs if pin.name != clock]
    return Figures(
        bench=bench,
        clock_rise=clock_rise,
        input_rise=input_rise,
        input_pin=input_pin,
        kit_delay=values.get("kit_delay", corner, cell=cell),
        evaluate_energy=evaluate,
        evaluate_pin=evaluate_pin,
        precharge_energy=precharge,
        load_energy=load,
        clock_energy=clock_energy,
        kit_energy=values.get("kit_rise_energy", corner, cell=cell) + values.get("kit_fall_energy", corner, cell=cell),
        hold=values.get("hold", corner, cell=cell),
        glitch=values.get("glitch", corner, cell=cell),
        evaluate_ratio=values.get("evaluate", corner, cell=cell),
        capacitance={pin.name: 1000 * pin.number("capacitance") for pin in liberty.inputs},
        kit_capacitance={pin: values.get("kit_capacitance", corner, cell=cell, pin=pin) for pin in data},
        rules=liberty.rules(bench),
        curve=delay_curve(liberty, bench),
        kit_curve=values.curve(corner, cell=cell),
    )


# Whole page

@dataclass
class Page:
    cell: str
    kit_cell: str
    function: str
    footless: bool
    clock: str
    output: str
    area: float
    kit_area: float
    max_load: float
    pins: list
    transistors: list
    corners: list
    sources: list
    run: str
    command: str

    @property
    def keeper(self):
        return [device for device in self.transistors if device.role.lower().startswith("keeper")]


def run_name(values_path, run, root):
    if run:
        return run
    stamp = datetime.datetime.fromtimestamp(Path(values_path).stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    return f"the signoff run that wrote {shown(values_path, root)} (modified {stamp}; no --run was given, so the run is named by its file)"


def collect(cell, values=None, run=None, root=None, corners=CORNERS, command=None):
    """Everything that the page of cell states, read and checked before any file is written."""
    root = Path(root or tmpl.ROOT)
    if cell not in KIT_CELLS:
        raise DatasheetError(f"{cell} has no datasheet; the domino cells are {', '.join(KIT_CELLS)}")
    kit_cell = KIT_CELLS[cell]
    values_path = Path(values) if values else root / VALUES
    spec = SpecValues(values_path)

    # read the clock and style, the schematic and the kit cell's area
    settings_path = root / "cells" / cell / "cell.toml"
    try:
        settings = tomllib.loads(settings_path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise DatasheetError(f"{settings_path} cannot be read: {err}")
    clock = settings.get("clock")
    if not clock:
        raise DatasheetError(f"{settings_path} names no clock")
    footless = settings.get("style") == "footless domino"
    schematic = root / "cells" / cell / f"{cell}.cdl"
    devices = transistors(schematic, cell)
    if not any(device.role.lower().startswith("keeper") for device in devices):
        raise DatasheetError(f"{schematic}: no comment line names a device as the keeper")
    kit_path = check_kit("sky130A") / KIT_LIBERTY
    kit_area = read_cell(kit_path, kit_cell).number("area")

    # read each corner's Liberty and figures
    limits = benches(root / LIMITS, corners)
    libraries, results, missing = [], [], []
    for bench in limits:
        path = root / "lib" / bench.corner / f"{cell}.lib"
        liberty = CellLiberty.read(path, cell, bench.corner)
        libraries.append(liberty)
        result = figures(liberty, spec, cell, clock, footless, bench)
        if not result.rules:
            missing.append(shown(path, root))
        results.append(result)
    if missing:
        raise DatasheetError(f"{', '.join(missing)} {'has' if len(missing) == 1 else 'have'} no input rule (no setup, hold or "
                             f"pulse-width constraint on any input pin), and a datasheet without its input rules is incomplete")

    # hold area and function equal at every corner
    first = libraries[0]
    for liberty in libraries[1:]:
        for what in ("area", "function"):
            if getattr(liberty, what) != getattr(first, what):
                raise DatasheetError(f"{liberty.path} gives the {what} {getattr(liberty, what)}, and {first.path} {getattr(first, what)}")
    pins = [(pin.name, pin.attribute("direction")) for pin in first.cell.children("pin")]
    sources = [shown(liberty.path, root) for liberty in libraries] + [shown(schematic, root), shown(settings_path, root), LIMITS,
                                                                       f"$PDK_ROOT/sky130A/{KIT_LIBERTY}", shown(values_path, root)]
    return Page(cell, kit_cell, first.function, footless, clock, first.output.name, first.area, kit_area,
                1000 * first.output.number("max_capacitance"), pins, devices, results, sources, run_name(values_path, run, root),
                command or f"obkeep datasheet {cell}")


# Words

RULE_WORDS = {
    "setup_rising": "{pin} must {edge} at least this long before {related} rises (a negative value lets it {edge} that long after)",
    "setup_falling": "{pin} must {edge} at least this long before {related} falls (a negative value lets it {edge} that long after)",
    "hold_rising": "{pin} must {edge} at least this long after {related} rises",
    "hold_falling": "{pin} must {edge} at least this long after {related} falls",
}


def meaning(rule):
    if rule.kind in ("min_pulse_width_low", "min_pulse_width_high", "min_pulse_width"):
        return f"{rule.pin} must stay {'low' if rule.edge == 'fall' else 'high'} at least this long"
    return RULE_WORDS[rule.kind].format(pin=rule.pin, edge=rule.edge, related=rule.related)


def rule_label(rule):
    if rule.kind.startswith("min_pulse_width_"):
        return rule.kind
    return f"{rule.kind}, {rule.edge}_constraint"


def number(value, digits=3):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text


def fixed(value, places=1):
    return f"{value:.{places}f}"


def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


class Tables:
    """The page's tables as header and rows of text, shared by the rst and the PDF."""

    def __init__(self, page):
        self.page = page
        self.names = [result.bench.corner for result in page.corners]

    def pins(self):
        header = ["Pin", "Direction", f"Capacitance at {', '.join(self.names)} (fF)", "Kit cell (fF)"]
        rows = []
        for name, direction in self.page.pins:
            ours = ", ".join(number(result.capacitance[name]) for result in self.page.corners) if direction == "input" else ""
            kit = ""
            if name in self.page.corners[0].kit_capacitance:
                kit = ", ".join(number(result.kit_capacitance[name]) for result in self.page.corners)
            rows.append([name, direction + (", clock" if name == self.page.clock else ""), ours, kit])
        return header, rows

    def transistors(self):
        header = ["Devices", "Role", "Model", "W (um)", "L (um)"]
        groups = {}
        for device in self.page.transistors:
            groups.setdefault((device.role, device.model, device.w, device.l), []).append(device.name)
        rows = [[", ".join(names), role, model, f"{w:g}", f"{l:g}"] for (role, model, w, l), names in groups.items()]
        return header, rows

    def delays(self):
        output = self.page.output
        header = ["Corner", f"{self.page.clock} to {output} rise (ps)", f"Slowest input to {output} rise (ps)", "Kit cell (ps)", "Ratio"]
        rows = []
        for result in self.page.corners:
            clock = fixed(result.clock_rise) if result.clock_rise is not None else "none (footless)"
            rows.append([result.bench.corner, clock, f"{fixed(result.input_rise)} ({result.input_pin})", fixed(result.kit_delay),
                         fixed(result.delay_ratio, 3)])
        return header, rows

    def energies(self):
        output = self.page.output
        header = ["Corner", f"Evaluate, {output} rising (fJ)", f"Precharge, {output} falling (fJ)", "Load C V^2 (fJ)", "Cycle (fJ)",
                  "Kit cell, rise plus fall (fJ)", "Ratio", f"{self.page.clock} pin (fJ)"]
        rows = []
        for result in self.page.corners:
            rows.append([result.bench.corner, f"{fixed(result.evaluate_energy)} ({result.evaluate_pin})", fixed(result.precharge_energy),
                         fixed(result.load_energy), fixed(result.cycle_energy), fixed(result.kit_energy), fixed(result.energy_ratio, 3),
                         number(result.clock_energy, 2)])
        return header, rows

    def margins(self):
        cell = self.page.cell
        header = ["Corner", f"{cell}_hold (mV)", f"{cell}_glitch (mV)", f"{cell}_evaluate (delay ratio)"]
        rows = [[result.bench.corner, number(result.hold), number(result.glitch), number(result.evaluate_ratio)] for result in self.page.corners]
        return header, rows

    def rules(self):
        header = ["Pin", "Group", f"{', '.join(self.names)} (ps)", "Table point (ps)", "Meaning"]
        keys = []
        for result in self.page.corners:
            for rule in result.rules:
                key = (rule.pin, rule.related, rule.kind, rule.edge)
                if key not in keys:
                    keys.append(key)
        rows = []
        for key in keys:
            found = [next((rule for rule in result.rules if (rule.pin, rule.related, rule.kind, rule.edge) == key), None)
                     for result in self.page.corners]
            sample = next(rule for rule in found if rule is not None)
            times = ", ".join("none" if rule is None else fixed(1000 * rule.value) for rule in found)
            points = sorted({" by ".join(fixed(1000 * point, 0) for point in rule.point) for rule in found if rule is not None and rule.point})
            label = rule_label(sample) + ("" if sample.related == sample.pin else f" to {sample.related}")
            rows.append([sample.pin, label, times, "; ".join(points) or "single value", meaning(sample)])
        for pin, direction in self.page.pins:
            if direction == "input" and not any(key[0] == pin for key in keys):
                rows.append([pin, "none", "", "", f"The Liberty states no rule for {pin}"])
        return header, rows


def keeper_text(page):
    keeper = page.keeper
    sizes = sorted({(device.model, device.w, device.l) for device in keeper})
    size = joined([f"{w:g}/{l:g} um of {model}" for model, w, l in sizes])
    glitch = joined([number(result.glitch) for result in page.corners])
    ratio = joined([number(result.evaluate_ratio) for result in page.corners])
    names = joined([result.bench.corner for result in page.corners])
    return (f"The keeper is drawn as {len(keeper)} finger{'s' if len(keeper) != 1 else ''} ({', '.join(device.name for device in keeper)}), "
            f"each {size}, with its gate on {keeper[0].gate}. With this keeper the glitch margin is {glitch} mV and the delay ratio "
            f"{ratio} at {names}. The keeper sizing table in the {page.cell} section of the Cells page (doc/cells.rst) gives "
            f"these figures for other finger counts.")


def summary(page):
    first = page.corners[0].bench
    style = "footless" if page.footless else "footed"
    text = (f"{page.cell} is a {style} domino cell, {page.output} = {page.function}. Each table sets it beside the nearest cell of the kit, "
            f"{page.kit_cell} (the kit cell). "
            f"Its area is {page.area:g} um2, and the kit cell's is {page.kit_area:g} um2 ({page.area / page.kit_area:.2f} times). "
            f"Delay and energy are read from the Liberty tables at an input slew of {1000 * first.slew_ns:g} ps and a load of "
            f"{1000 * first.load_pf:g} fF, the conditions of the evaluate bench, by bilinear interpolation.")
    if page.footless:
        text += (f" The cell is footless. Its Liberty has no {page.clock}-rising arc, because a data input may rise before {page.clock} only "
                 f"within its hold_rising, and {page.output} then follows that input's own arc.")
    return text


def delay_text(page):
    return ("The ratio divides the slower of the two rise delays by the kit cell's delay from the spec values. The signoff row "
            f"{page.cell}_evaluate below compares each input with the same input of the kit cell instead, so the two ratios differ.")


def energy_text(page):
    return (f"A cycle is one evaluate with {page.output} rising and one precharge with {page.output} falling. The evaluate energy is "
            f"the largest over the arcs that raise {page.output}, and the load's C V^2 is added once. The ratio leaves out the "
            f"{page.clock} pin's own energy (its internal rise plus fall), which is given apart because the kit cell has no clock.")


def rules_text(page):
    return ("Each input rule is the Liberty constraint group of the pin, read at the table point nearest the bench slew. "
            "The table point gives the constrained pin's transition by the related pin's. A negative setup time lets the input "
            "come that much after the clock edge, and a negative hold time that much before it.")


# reStructuredText

def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for at, cell in enumerate(row):
            lines.append(f"   {'* -' if at == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def rst(page):
    tables = Tables(page)
    sources = ", ".join(page.sources)
    title = f"{page.cell} datasheet"
    comment = textwrap.wrap(f"Generated by {page.command} from {sources}, with the spec values of {page.run}. "
                            f"Do not edit this file; run {page.command} again.", 100)
    lines = [".. " + comment[0]] + ["   " + line for line in comment[1:]] + [
        "",
        title,
        "=" * len(title),
        "",
        f"This page was generated by ``{page.command}`` from the committed Liberty and schematic and from the spec values "
        f"of {page.run}.",
        "",
        summary(page),
        "",
        "Pins",
        "----",
        "",
    ]
    lines += rst_table(*tables.pins())
    lines += [f"{page.output} is the output, and its Liberty allows a load of up to {page.max_load:g} fF.", "", "Transistors", "-----------", ""]
    lines += rst_table(*tables.transistors())
    lines += ["Delay", "-----", "", delay_text(page), ""]
    lines += rst_table(*tables.delays())
    lines += ["Energy", "------", "", energy_text(page), ""]
    lines += rst_table(*tables.energies())
    lines += ["Margins", "-------", "", "The hold and glitch margins and the delay ratio are signoff's spec rows.", ""]
    lines += rst_table(*tables.margins())
    lines += ["Keeper", "------", "", keeper_text(page), "", "Input rules", "-----------", "", rules_text(page), ""]
    lines += rst_table(*tables.rules())
    lines += [f"The PDF of this page, build/datasheets/{page.cell}.pdf, also plots delay over load at each corner.", ""]
    return "\n".join(lines)


# PDF and plot

def plot_delays(figure, page, area):
    left, bottom, width, height = area
    count = len(page.corners)
    gap = 0.06 * width
    span = (width - gap * (count - 1)) / count
    panels = []
    for at, result in enumerate(page.corners):
        axes = figure.add_axes([left + at * (span + gap), bottom, span, height])
        loads, delays_ps = zip(*result.curve)
        axes.plot(loads, delays_ps, "o-", color="tab:blue", markersize=3, linewidth=1, label=f"{page.cell}, Liberty")
        if len(result.kit_curve) > 1:
            kit_loads, kit_delays = zip(*result.kit_curve)
            axes.plot(kit_loads, kit_delays, "s--", color="tab:orange", markersize=3, linewidth=1, label=f"{page.kit_cell}, spec values")
        axes.plot([1000 * result.bench.load_pf], [result.kit_delay], "D", color="tab:red", markersize=5, label=f"{page.kit_cell} at the bench load")
        axes.set_title(f"{result.bench.corner}, slew {1000 * result.bench.slew_ns:g} ps", fontsize=7)
        axes.set_xlabel("Load (fF)", fontsize=6)
        if at == 0:
            axes.set_ylabel(f"Slowest {page.output} rise delay (ps)", fontsize=6)
        axes.tick_params(labelsize=6)
        axes.grid(True, linewidth=0.3)
        panels.append(axes)

    # gather one legend from every panel, since the kit curve may show at some corners only
    labelled = {}
    for axes in panels:
        for handle, label in zip(*axes.get_legend_handles_labels()):
            labelled.setdefault(label, handle)
    panels[0].legend(list(labelled.values()), list(labelled), fontsize=5, loc="upper left")


class Sheet:
    """Text and tables laid down a portrait page from the top."""

    SIZE = (8.27, 11.69)
    MARGIN = 0.45
    FONT = 5.8

    def __init__(self, figure):
        self.figure = figure
        self.y = 1 - self.MARGIN / self.SIZE[1]
        self.line = self.FONT * 1.32 / 72 / self.SIZE[1]
        self.char = self.FONT * 0.52 / 72 / self.SIZE[0]
        self.left = self.MARGIN / self.SIZE[0]
        self.width = 1 - 2 * self.left

    def heading(self, text, size=8):
        self.y -= 0.5 * self.line
        self.figure.text(self.left, self.y, text, fontsize=size, fontweight="bold", va="top")
        self.y -= size / self.FONT * self.line * 1.2

    def paragraph(self, text, size=None):
        size = size or self.FONT
        wrapped = textwrap.wrap(text, int(self.width / (self.char * size / self.FONT)))
        self.figure.text(self.left, self.y, "\n".join(wrapped), fontsize=size, va="top", linespacing=1.2)
        self.y -= len(wrapped) * self.line * size / self.FONT * 1.0 + 0.3 * self.line

    def table(self, header, rows, shares):
        total = sum(shares)
        widths = [self.width * share / total for share in shares]
        starts = [self.left + sum(widths[:at]) for at in range(len(widths))]
        for at, row in enumerate([header] + rows):
            # wrap cells narrower than running text, since names and figures set wider
            cells = [textwrap.wrap(str(cell), max(4, int(width / (1.2 * self.char)) - 1)) or [""] for cell, width in zip(row, widths)]
            depth = max(len(cell) for cell in cells)
            for x, cell in zip(starts, cells):
                self.figure.text(x, self.y, "\n".join(cell), fontsize=self.FONT, va="top", linespacing=1.1,
                                 fontweight="bold" if at == 0 else "normal")
            self.y -= depth * self.line * 0.92 + 0.25 * self.line
            if at == 0:
                self.figure.add_artist(_rule(self.left, self.width, self.y + 0.12 * self.line))
        self.y -= 0.4 * self.line


def _rule(left, width, y):
    from matplotlib.lines import Line2D

    return Line2D([left, left + width], [y, y], linewidth=0.4, color="black")


def draw(page):
    """The page and the plot alone, as matplotlib figures."""
    from matplotlib.figure import Figure

    tables = Tables(page)
    figure = Figure(figsize=Sheet.SIZE)
    sheet = Sheet(figure)
    sheet.heading(f"{page.cell} datasheet", size=12)
    sheet.paragraph(summary(page))
    sheet.heading("Pins")
    sheet.table(*tables.pins(), [1, 2, 4, 4])
    sheet.heading("Transistors")
    sheet.table(*tables.transistors(), [2.2, 5, 3.2, 0.8, 0.8])
    sheet.heading("Delay")
    sheet.paragraph(delay_text(page))
    sheet.table(*tables.delays(), [1, 2, 2.5, 2.5, 1])
    sheet.heading("Energy")
    sheet.paragraph(energy_text(page))
    sheet.table(*tables.energies(), [1, 1.8, 1.6, 1.3, 1.1, 2.6, 0.8, 1.2])
    sheet.heading("Margins and keeper")
    sheet.table(*tables.margins(), [1, 2, 2, 3])
    sheet.paragraph(keeper_text(page))
    sheet.heading("Input rules")
    sheet.paragraph(rules_text(page))
    sheet.table(*tables.rules(), [0.6, 3.8, 2, 1.4, 5.2])
    sheet.heading("Delay over load")

    # place the plot in what is left above the footer
    footer = textwrap.wrap(f"Generated by {page.command} from {', '.join(page.sources)}, with the spec values of {page.run}.",
                           int(sheet.width / sheet.char))
    footer_top = Sheet.MARGIN / Sheet.SIZE[1] + len(footer) * sheet.line
    bottom = footer_top + 4 * sheet.line
    height = sheet.y - 2.5 * sheet.line - bottom
    if height < 0.08:
        raise DatasheetError(f"the page of {page.cell} leaves no room for the plot; its tables are too long for one page")
    plot_delays(figure, page, (sheet.left + 0.05, bottom, sheet.width - 0.05, height))
    figure.text(sheet.left, footer_top, "\n".join(footer), fontsize=Sheet.FONT - 0.5, va="top", color="0.3")

    alone = Figure(figsize=(8, 2.8))
    alone.suptitle(f"{page.cell} beside {page.kit_cell}, slowest {page.output} rise delay over load", fontsize=8)
    plot_delays(alone, page, (0.08, 0.16, 0.9, 0.64))
    return figure, alone


def generate(cells, values=None, run=None, root=None, corners=CORNERS, command=None):
    """Write the rst page, the PDF and the plot of each cell, once every page has been read, checked and drawn."""
    root = Path(root or tmpl.ROOT)
    pages = [collect(cell, values, run, root, corners, command(cell) if command else None) for cell in cells]
    drawn = [(page, rst(page), *draw(page)) for page in pages]
    written = []
    for page, text, figure, alone in drawn:
        text_path = root / "doc" / "datasheets" / f"{page.cell}.rst"
        pdf_path = root / "build" / "datasheets" / f"{page.cell}.pdf"
        png_path = root / "build" / "datasheets" / f"{page.cell}_delay.png"
        text_path.parent.mkdir(parents=True, exist_ok=True)
        pdf_path.parent.mkdir(parents=True, exist_ok=True)
        text_path.write_text(text)
        figure.savefig(pdf_path)
        alone.savefig(png_path, dpi=120)
        written.append((page.cell, [text_path, pdf_path, png_path]))
    return written
