# Input rules of domino cells

from dataclasses import dataclass

from . import CharError
from .cell import GROUND, POWER
from .decks import ramp
from ..kit import model_header
from .. import ngspice
from .tables import LOADS, Table

# data and clock slews of the constraint tables, in ns, and the point that the Verilog checks and the rules bench take
SLEWS = (0.01, 0.15, 1.0)
CHECK_SLEW = SLEWS[1]

# bisection steps, the load on Z (the evaluate bench's) and the time step ceiling of each trial
STEPS = 12
LOAD = 10e-15
MAX_STEP = 5e-12

# A hold search runs with the smallest load of the delay tables on Z, where a given lateness of Z is the largest
# share of its delay. Z's arrival must stay within the share or the floor of the input's own arc, which the input
# rising REFERENCE after CLK gives.
HOLD_LOAD = LOADS[0] * 1e-12
ARRIVAL_SHARE = 0.05
ARRIVAL_FLOOR = 2e-12

# event times in seconds: CLK rises, falls in the setup_falling runs, and falls for the low pulse
RISE = 3e-9
FALL = RISE + 3e-9
PULSE = RISE + 2.5e-9
WATCH = 6e-9

# Z stays below this share of the supply to count as low, and reaches the upper one to complete its edge
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
# dyn must be precharged to this share of the supply by the time CLK starts to rise after the low pulse
PRECHARGED = 0.9

# (good end, bad end) of each search, in seconds: the data edge against its CLK edge, or the pulse width
ENDS = {"setup_rising": (-1.5e-9, 3.0e-9), "setup_falling": (2.5e-9, -1.5e-9), "width": (6.0e-9, None),
        "hold_rising": (1.0e-9, -2.5e-9)}
REFERENCE = ENDS["hold_rising"][0]
TAG = "obkeep-rule"


@dataclass(frozen=True)
class Unit:
    """One bisection: a rule of one pin in one side state at one data and clock slew."""
    kind: str
    pin: str
    side: tuple
    data_slew: float
    clock_slew: float
    late: float = 0.0


def units(cell):
    """Every bisection that the input rules of a cell need. A footless cell's data input must not rise while CLK is
    low, so it has a hold_rising instead, and its low pulse is taken with the high input falling its latest fall after
    CLK."""
    found = []
    if cell.footless:
        for pin in cell.data:
            for levels in cell.data_states(pin):
                side = tuple(sorted(levels.items()))
                found += [Unit("hold_rising", pin, side, data, clock) for data in SLEWS for clock in SLEWS]
        late = cell.latest_fall * 1e-9
        for levels in cell.precharge_states():
            found += [Unit("width", cell.clock, tuple(sorted(levels.items())), 0.0, clock, late) for clock in SLEWS]
        return found
    for pin in cell.data:
        for levels in cell.data_states(pin):
            side = tuple(sorted(levels.items()))
            for kind in ("setup_rising", "setup_falling"):
                found += [Unit(kind, pin, side, data, clock) for data in SLEWS for clock in SLEWS]
    for levels in cell.clock_states():
        found += [Unit("width", cell.clock, tuple(sorted(levels.items())), 0.0, clock) for clock in SLEWS]
    return found


def good_and_bad(unit):
    good, bad = ENDS[unit.kind]
    if unit.kind == "width":
        # the narrowest low pulse that still reaches the rail
        bad = ramp(unit.clock_slew) * 1.001
    return good, bad


def node(port):
    return f"n_{port.lower()}"


def circuit(cell, header, vdd):
    """One instance of the cell with a PWL source on every input, which each trial alters."""
    lines = [header, f'.include "{cell.netlist}"', f"Vpwr vpwr 0 {vdd:g}"]
    nets = []
    for port in cell.ports:
        if port in POWER:
            nets.append("vpwr")
        elif port in GROUND:
            nets.append("0")
        elif port == cell.output or port in cell.inputs:
            nets.append(node(port))
        else:
            raise CharError(f"{cell.name}: port {port} is no supply, input or output")
    lines.append(f"xu {' '.join(nets)} {cell.name}")
    lines.append(f"Cload {node(cell.output)} 0 {LOAD:.6g}")
    lines += [f"V{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    return lines


def points(pairs):
    return "[ " + " ".join(pairs) + " ]"


def trial(cell, unit, vdd):
    """Control lines that drive one trial, whose moving edge is the vector tr."""
    clock, data = ramp(unit.clock_slew), ramp(unit.data_slew)
    levels = dict(unit.side)
    lines = [f"alter cload = {HOLD_LOAD if unit.kind == 'hold_rising' else LOAD:.6g}"]
    lines += [f"alter @v{node(pin)}[pwl] = [ 0 {vdd * levels[pin]:g} 1 {vdd * levels[pin]:g} ]" for pin in levels]

    # CLK's half-way point is a breakpoint, so that the hold verdict reads Z at a computed point
    rise = f"{RISE - clock / 2:.6g} 0 {RISE:.6g} {vdd / 2:g} {RISE + clock / 2:.6g} {vdd:g}"
    if unit.kind == "hold_rising":
        lines += [f"let t1 = {RISE:.6g} + tr - {data / 2:.6g}", f"let t2 = {RISE:.6g} + tr + {data / 2:.6g}",
                  f"alter @v{node(cell.clock)}[pwl] = {points(['0 0', rise])}",
                  f"alter @v{node(unit.pin)}[pwl] = {points(['0 0', '$&t1 0', f'$&t2 {vdd:g}'])}"]
    elif unit.kind == "setup_rising":
        lines += [f"let t1 = {RISE:.6g} + tr - {data / 2:.6g}", f"let t2 = {RISE:.6g} + tr + {data / 2:.6g}",
                  f"alter @v{node(cell.clock)}[pwl] = {points(['0 0', rise])}",
                  f"alter @v{node(unit.pin)}[pwl] = {points([f'0 {vdd:g}', f'$&t1 {vdd:g}', '$&t2 0'])}"]
    elif unit.kind == "setup_falling":
        lines += [f"let t1 = {FALL:.6g} - tr - {data / 2:.6g}", f"let t2 = {FALL:.6g} - tr + {data / 2:.6g}",
                  f"alter @v{node(cell.clock)}[pwl] = {points(['0 0', rise, f'{FALL - clock / 2:.6g} {vdd:g}', f'{FALL + clock / 2:.6g} 0'])}",
                  f"alter @v{node(unit.pin)}[pwl] = {points(['0 0', '$&t1 0', f'$&t2 {vdd:g}'])}"]
    else:
        lines += [f"let t1 = {PULSE:.6g} + tr - {clock / 2:.6g}", f"let t2 = {PULSE:.6g} + tr + {clock / 2:.6g}",
                  f"alter @v{node(cell.clock)}[pwl] = {points(['0 0', rise, f'{PULSE - clock / 2:.6g} {vdd:g}', f'{PULSE + clock / 2:.6g} 0', '$&t1 0', f'$&t2 {vdd:g}'])}"]
        if cell.footless:
            # the high input rises after CLK and falls its latest fall after CLK falls, on the same ramp
            up, down = RISE + 0.5e-9, PULSE + unit.late
            lines += [f"alter @v{node(pin)}[pwl] = {points(['0 0', f'{up - clock / 2:.6g} 0', f'{up + clock / 2:.6g} {vdd:g}', f'{down - clock / 2:.6g} {vdd:g}', f'{down + clock / 2:.6g} 0'])}"
                      for pin in levels if levels[pin]]

    # run past the verdict's window; a hold trial runs until Z has risen after the later of CLK and the input
    if unit.kind == "hold_rising":
        lines += [f"let stop = {RISE + 1.5e-9:.6g} + tr", "if tr < 0", f"  let stop = {RISE + 1.5e-9:.6g}", "end"]
    elif unit.kind == "width":
        lines.append(f"let stop = {PULSE:.6g} + tr + 0.2n")
    else:
        lines.append(f"let stop = {RISE + WATCH if unit.kind == 'setup_rising' else FALL + 1e-9:.6g}")
    return lines + [f"tran 1p $&stop 0 {MAX_STEP:.6g}"]


def verdict(cell, unit, vdd):
    """Control lines that set ok to 1 where the cell keeps the rule at the trial value."""
    z = f"v({node(cell.output)})"
    if unit.kind == "hold_rising":
        # Z must stay low until CLK is half way up, because an input high before that fights the precharge device.
        # Z then follows the input, late by the time the precharge device held dyn, and that lateness must stay
        # within ARRIVAL_SHARE of Z's delay after the later of CLK and the input, or ARRIVAL_FLOOR.
        return [f"meas tran zx max {z} from=0 to={RISE:.6g}", f"meas tran zt when {z}={vdd / 2:.6g} rise=1",
                f"let first = {RISE:.6g} + tr", "if tr < 0", f"  let first = {RISE:.6g}", "end",
                f"let late = abs(zt - {RISE:.6g} - tr - dref)", f"let allowed = {ARRIVAL_SHARE:g} * (zt - first)",
                f"if allowed < {ARRIVAL_FLOOR:.6g}", f"  let allowed = {ARRIVAL_FLOOR:.6g}", "end",
                "let ok = 0", f"if zx < {LOW_SHARE * vdd:.6g}", "  if late <= allowed", "    let ok = 1", "  end", "end"]
    if unit.kind == "setup_rising":
        return [f"meas tran zx max {z} from=0 to={RISE + WATCH:.6g}", "let ok = 0",
                f"if zx < {LOW_SHARE * vdd:.6g}", "  let ok = 1", "end"]
    if unit.kind == "setup_falling":
        return [f"meas tran zx max {z} from={RISE:.6g} to={FALL + 1e-9:.6g}", "let ok = 0",
                f"if zx >= {HIGH_SHARE * vdd:.6g}", "  let ok = 1", "end"]
    # dyn is read where CLK starts to rise, because the inputs are still high and evaluate again once it does
    return [f"let at = {PULSE - ramp(unit.clock_slew) / 2:.6g} + tr", "meas tran zx find v(xu.dyn) at=$&at", "let ok = 0",
            f"if zx >= {PRECHARGED * vdd:.6g}", "  let ok = 1", "end"]


def reference(cell, unit, vdd):
    """Control lines that run a hold unit with its input rising REFERENCE after CLK, and set dref to the input's own
    delay to Z. They must follow a destroy, so that dref lives in the constant plot."""
    lines = ["let dref = 0", f"let tr = {REFERENCE:.6g}"] + trial(cell, unit, vdd)
    return lines + [f"meas tran zt when v({node(cell.output)})={vdd / 2:.6g} rise=1", f"let dref = zt - {RISE + REFERENCE:.6g}", "destroy all"]


def deck(cell, found, header, vdd, title):
    """One process for a cell at a corner: each unit's safe end, unsafe end and bisection in turn."""
    lines = [f"* {title}"] + circuit(cell, header, vdd) + [".control", "set num_threads=1", "option reltol=1e-4"]
    lines += searches(cell, found, vdd)
    lines += [f"echo \"{TAG} done\"", ".endc", ".end", ""]
    return "\n".join(lines)


def searches(cell, found, vdd):
    """Control lines that bisect each unit in turn and print its bracket."""
    lines = []
    for number, unit in enumerate(found):
        good, bad = good_and_bad(unit)
        name = f"u{number}"
        body = trial(cell, unit, vdd) + verdict(cell, unit, vdd)
        lines += [f"* {unit}"] + (reference(cell, unit, vdd) if unit.kind == "hold_rising" else [])
        lines += [f"let good = {good:.6g}", f"let bad = {bad:.6g}", "let tr = good"] + body
        lines += [f"echo \"{TAG} good {name} $&tr $&ok\"", "destroy all", "let tr = bad"] + body
        lines += [f"echo \"{TAG} bad {name} $&tr $&ok\"", "destroy all", f"repeat {STEPS}", "let tr = (good + bad) / 2"] + body
        lines += ["if ok = 1", "  let good = tr", "else", "  let bad = tr", "end", "destroy all", "end"]
        lines.append(f"echo \"{TAG} result {name} $&good $&bad\"")
    return lines


@dataclass
class Rules:
    """The tables of one cell at one corner, in ns: for a footed cell the setup of each pin for each edge, for a
    footless one the hold of each rising pin and the stated setup of each falling one, and the CLK low width."""
    setup_rising: dict
    setup_falling: dict
    width: Table
    limited: list
    hold_rising: dict = None


def run(cell, corner, models, folder, say):
    """Bisect every unit of a cell at one corner in one ngspice process."""
    found = units(cell)
    header = model_header(models, corner.process) + f".temp {corner.temp:g}"
    text = deck(cell, found, header, corner.vdd, f"obkeep char input rules of {cell.name} at {corner}")
    label = f"{corner.name} {cell.name} input rules"
    say(f"{label}: {len(found)} bisections of {STEPS} steps ({folder})")

    def progress(words):
        if words[0] == "result" and int(words[1][1:]) % 20 == 19:
            say(f"{label}: {int(words[1][1:]) + 1} of {len(found)} bisections")

    tagged = ngspice.run(folder, "rules.sp", text, TAG, CharError, label, progress)
    return tables(cell, found, tagged, label)


def tables(cell, found, tagged, label):
    """The rule tables from the tagged lines: each entry the worst side state's good end, in ns."""
    names = {f"u{number}": unit for number, unit in enumerate(found)}
    ends, results = {}, {}
    try:
        for words in tagged:
            if words[0] in ("good", "bad"):
                ends[words[0], words[1]] = int(float(words[3]))
            elif words[0] == "result":
                results[words[1]] = float(words[2])
    except (IndexError, ValueError):
        raise CharError(f"{label}: an ngspice line that cannot be read: {' '.join(words)}")
    limited = []
    for name, unit in names.items():
        if name not in results or ("good", name) not in ends or ("bad", name) not in ends:
            raise CharError(f"{label}: ngspice printed no result for {unit}")
        if ends["good", name] != 1:
            raise CharError(f"{label}: {unit.kind} of {unit.pin} fails even at its safe end ({unit})")
        if ends["bad", name] != 0:
            if unit.kind != "width":
                raise CharError(f"{label}: {unit.kind} of {unit.pin} holds even at its unsafe end ({unit})")
            limited.append(unit)

    # take the worst side state at each point, and turn each edge offset into a Liberty setup
    def value(unit, seconds):
        return -seconds * 1e9 if unit.kind == "setup_rising" else seconds * 1e9

    worst = {}
    for name, unit in names.items():
        key = (unit.kind, unit.pin, unit.data_slew, unit.clock_slew)
        number = value(unit, results[name])
        worst[key] = max(worst.get(key, number), number)

    def grid(entry):
        return {pin: Table(list(SLEWS), list(SLEWS), [[entry(pin, data, clock) for clock in SLEWS] for data in SLEWS])
                for pin in cell.data}

    def searched(kind):
        return grid(lambda pin, data, clock: worst[kind, pin, data, clock])

    width = Table(list(SLEWS), None, [worst["width", cell.clock, 0.0, clock] for clock in SLEWS])
    if cell.footless:
        return Rules({}, grid(lambda *_: -cell.latest_fall), width, limited, searched("hold_rising"))
    return Rules(searched("setup_rising"), searched("setup_falling"), width, limited)
