# Cells as characterisation sees them

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CharError, logic

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
STYLES = ("footed domino", "footless domino")


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    output: str
    clock: str
    function: str
    area: float
    dynamic: str = None
    footless: bool = False
    latest_fall: float = 0.0

    def __post_init__(self):
        self.tree = logic.parse(self.function)
        stray = logic.pins(self.tree) - set(self.inputs)
        if stray:
            raise CharError(f"{self.name}: the function names {', '.join(sorted(stray))}, which is no input")
        if self.clock not in self.inputs:
            raise CharError(f"{self.name}: the clock {self.clock} is not an input")

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != self.clock]

    def value(self, levels):
        return logic.evaluate(self.tree, levels)

    def legal(self, levels):
        """Whether the levels are allowed: a footless cell's data inputs are low while the clock is low."""
        return not self.footless or levels.get(self.clock, 0) or not any(levels.get(pin, 0) for pin in self.data)

    def vectors(self, pins):
        return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]

    def clock_states(self):
        """Levels of the data inputs with which the clock raises the output. A footless cell has none."""
        if self.footless:
            return []
        return [side for side in self.vectors(self.data)
                if self.value(side | {self.clock: 1}) and not self.value(side | {self.clock: 0})]

    def precharge_states(self):
        """Levels of the data inputs of a footless cell from which the clock falls together with its one high input, and
        the output falls. With two inputs high, neither the clock alone nor the clock with one input may fall."""
        if not self.footless:
            return []
        return [side for side in self.vectors(self.data) if sum(side.values()) == 1 and self.value(side | {self.clock: 1})]

    def data_states(self, pin):
        """Levels of the other data inputs with which pin, rising while the clock is high, raises the output."""
        others = [name for name in self.data if name != pin]
        return [side for side in self.vectors(others)
                if self.value(side | {self.clock: 1, pin: 1}) and not self.value(side | {self.clock: 1, pin: 0})]

    def quiet_states(self, pin):
        """Levels of the other inputs with which pin moves both ways and the output stays where it is. A footless cell's
        data input may move only while the clock is high, so there the output stays high."""
        if pin == self.clock:
            return [side for side in self.vectors(self.data) if not self.value(side | {self.clock: 1})]
        others = [name for name in self.data if name != pin]
        if self.footless:
            return [side | {self.clock: 1} for side in self.vectors(others)
                    if all(self.value(side | {self.clock: 1, pin: level}) for level in (0, 1))]
        return [side | {self.clock: 0} for side in self.vectors(others)
                if not any(self.value(side | {self.clock: 0, pin: level}) for level in (0, 1))]

    def leakage_states(self):
        """[(when, [input levels])]: precharge, evaluate with the output low, evaluate with it high."""
        rest = self.function.strip()
        prefix = re.match(rf"{re.escape(self.clock)}\s*[&*]\s*", rest)
        rest = rest[prefix.end():] if prefix and _closed(rest[prefix.end():]) else f"({rest})"
        every = [levels for levels in self.vectors(self.inputs) if self.legal(levels)]
        return [
            (f"!{self.clock}", [levels for levels in every if not levels[self.clock]]),
            (f"{self.clock} & !{rest}", [levels for levels in every if levels[self.clock] and not self.value(levels)]),
            (f"{self.clock} & {rest}", [levels for levels in every if levels[self.clock] and self.value(levels)]),
        ]


def _closed(text):
    """Whether text is one parenthesised term, so that it can follow a ! as it is."""
    if not (text.startswith("(") and text.endswith(")")):
        return False
    depth = 0
    for at, letter in enumerate(text):
        depth += {"(": 1, ")": -1}.get(letter, 0)
        if depth == 0 and at < len(text) - 1:
            return False
    return True


def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} does not exist; run make build, whose signoff extract writes it")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{path} has no .subckt {name}")


def load(name, folder, extracted, template):
    """The cell's pins, function and area from its cell.toml, and its ports from the extracted netlist."""
    path = Path(folder) / "cell.toml"
    try:
        spec = tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise CharError(f"{path} cannot be read: {err}")
    if not spec.get("function"):
        raise CharError(f"{name} has no function in cell.toml, so it has no timing to characterise")
    style = spec.get("style", "")
    if "domino" not in style:
        raise CharError(f"{name} is a {style or 'plain'} cell; obkeep char characterises domino cells only")
    if style not in STYLES:
        raise CharError(f"{name} has the style {style!r}; obkeep char knows {' and '.join(map(repr, STYLES))}")
    outputs = spec.get("outputs", ["Z"])
    if len(outputs) != 1:
        raise CharError(f"{name} has {len(outputs)} outputs; obkeep char handles cells with one")
    netlist = Path(extracted) / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    pins = spec.get("pins", [])
    inputs = [pin for pin in pins if pin not in outputs]
    strays = [port for port in ports if port not in pins and port not in POWER + GROUND]
    missing = [pin for pin in pins if pin not in ports]
    if strays or missing:
        raise CharError(f"{netlist}: ports {' '.join(ports)} do not match the pins {' '.join(pins)} of cell.toml and the supplies")
    net = template["dynamic_node"]["net"]
    text = netlist.read_text(errors="replace")
    dynamic = net if re.search(rf"(?m)\s{re.escape(net)}(\s|$)", text) else None
    area = round(spec["sites"] * template.site_width * template.height, 6)
    footless = style == "footless domino"
    latest_fall = spec.get("rules", {}).get("latest_fall_ns", 0.0)
    if footless and not latest_fall:
        raise CharError(f"{path} gives no [rules] latest_fall_ns, the latest time after CLK falls at which an input of this footless cell falls")
    return Cell(name, netlist, ports, inputs, outputs[0], spec.get("clock", ""), spec["function"], area, dynamic, footless, latest_fall)
