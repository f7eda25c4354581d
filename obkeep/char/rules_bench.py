# Input rules against the cell

import os
import time
from pathlib import Path

from .. import template as tmpl
from ..build import ROOT, cell_dir
from .. import ngspice
from ..views.liberty_read import LibertyError, read, table
from . import CharError, cell as cells, constraints

# the slews at which each rule is checked, in ns: the middle of the tables, and the fastest clock for the low
# pulse, whose entries at slower clocks are the narrowest pulse that reaches the rail
RULE_SLEW = constraints.CHECK_SLEW
WIDTH_SLEW = constraints.SLEWS[0]
SHORT = 0.3
TAG = "obkeep-check"


def short_of(value):
    """A rule 30 % short: a setup or hold moved by 30 % of its size toward its clock edge, a pulse 30 % narrower."""
    return value - SHORT * abs(value)


def rules_of(library, cell):
    """[(kind, pin, value in ns)] from a cell's Liberty: each setup or hold at RULE_SLEW on both axes, and the low
    pulse at WIDTH_SLEW."""
    group = library.child("cell", cell.name)
    found = []
    if cell.footless:
        kinds = (("hold_rising", "rise_constraint"), ("setup_falling", "fall_constraint"))
    else:
        kinds = (("setup_rising", "fall_constraint"), ("setup_falling", "rise_constraint"))
    for pin in cell.data:
        timings = {timing.simple.get("timing_type"): timing for timing in group.child("pin", pin).children("timing")}
        for kind, side in kinds:
            if kind not in timings:
                raise CharError(f"{library.path}: pin {pin} has no {kind} group")
            entries = timings[kind].children(side)
            if len(entries) != 1:
                raise CharError(f"{library.path}: the {kind} group of {pin} has no single {side}")
            found.append((kind, pin, table(entries[0], library).lookup(constrained_pin_transition=RULE_SLEW,
                                                                         related_pin_transition=RULE_SLEW)))
    widths = [timing for timing in group.child("pin", cell.clock).children("timing") if timing.simple.get("timing_type") == "min_pulse_width"]
    if len(widths) != 1 or len(widths[0].children("fall_constraint")) != 1:
        raise CharError(f"{library.path}: pin {cell.clock} has no single min_pulse_width group with a fall_constraint")
    found.append(("width", cell.clock, table(widths[0].children("fall_constraint")[0], library).lookup(related_pin_transition=WIDTH_SLEW)))
    return found


def trial_value(kind, value):
    """The bisected edge offset in seconds that a Liberty value in ns stands for."""
    return -value * 1e-9 if kind == "setup_rising" else value * 1e-9


def checks(cell, rules):
    """(name, unit, value, [(label, trial unit, trial value in seconds)]) for every rule in every side state that the
    characteriser searched, at its value and 30 % short. A footless cell's falling input is checked through the low
    pulse of its Liberty, with the input falling as late as its setup_falling allows and 30 % later."""
    found = []
    width = next(value for kind, _, value in rules if kind == "width")
    late = next((-value for kind, _, value in rules if kind == "setup_falling"), 0.0) if cell.footless else 0.0
    for kind, pin, value in rules:
        if kind == "width":
            states = cell.precharge_states() if cell.footless else cell.clock_states()
        elif kind == "setup_falling" and cell.footless:
            states = [levels for levels in cell.precharge_states() if levels[pin]]
        else:
            states = cell.data_states(pin)
        for levels in states:
            side = tuple(sorted(levels.items()))
            if kind == "width":
                trials = [(label, constraints.Unit(kind, pin, side, 0.0, WIDTH_SLEW, late * 1e-9), number * 1e-9)
                          for label, number in (("value", value), ("short", short_of(value)))]
            elif kind == "setup_falling" and cell.footless:
                trials = [(label, constraints.Unit("width", cell.clock, side, 0.0, WIDTH_SLEW, -number * 1e-9), width * 1e-9)
                          for label, number in (("value", value), ("short", short_of(value)))]
            else:
                trials = [(label, constraints.Unit(kind, pin, side, RULE_SLEW, RULE_SLEW), trial_value(kind, number))
                          for label, number in (("value", value), ("short", short_of(value)))]
            found.append((f"k{len(found)}", constraints.Unit(kind, pin, side, RULE_SLEW, RULE_SLEW), value, trials))
    return found


def deck(cell, found, header, vdd, title):
    lines = [f"* {title}"] + constraints.circuit(cell, header, vdd) + [".control", "set num_threads=1", "option reltol=1e-4"]
    for name, unit, value, trials in found:
        if unit.kind == "hold_rising":
            lines += constraints.reference(cell, unit, vdd)
        for label, trial, seconds in trials:
            lines += [f"* {unit.kind} of {unit.pin} {label}", f"let tr = {seconds:.6g}"]
            lines += constraints.trial(cell, trial, vdd) + constraints.verdict(cell, trial, vdd)
            lines += [f"echo \"{TAG} {name} {label} $&ok $&zx\"", "destroy all"]
    lines += [f"echo \"{TAG} done\"", ".endc", ".end", ""]
    return "\n".join(lines)


def judge(found, tagged):
    """Misses: a rule that fails at its value in some side state, or that no side state feels 30 % short."""
    outcome = {}
    for words in tagged:
        if words == ["done"]:
            continue
        try:
            outcome[words[0], words[1]] = int(float(words[2]))
        except (IndexError, ValueError):
            raise CharError(f"an ngspice line that cannot be read: {' '.join(words)}")
    rules = {}
    for name, unit, value, _ in found:
        if (name, "value") not in outcome or (name, "short") not in outcome:
            raise CharError(f"ngspice printed no result for {unit.kind} of {unit.pin} in {unit.side}")
        held, short = rules.setdefault((unit.kind, unit.pin, value), [True, False])
        rules[unit.kind, unit.pin, value] = [held and outcome[name, "value"] == 1, short or outcome[name, "short"] == 0]
    return rules


def bench(name):
    """The signoff bench: each rule of the committed Liberty at this corner, at its value and 30 % short."""
    started = time.monotonic()
    try:
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as err:
        raise CharError(f"the rules bench runs under signoff, which sets {err.args[0]}")
    cell = cells.load(name, cell_dir(name), ROOT / "build" / "extracted", tmpl.load())
    cell.netlist = Path(netlist)
    path = ROOT / "lib" / corner / f"{name}.lib"
    try:
        rules = rules_of(read(path), cell)
    except LibertyError as err:
        raise CharError(str(err))
    found = checks(cell, rules)
    text = deck(cell, found, f'.include "{header}"', vdd, f"rules_{name} at {corner}")

    # run one ngspice process with one thread in the bench's folder
    print(f"rules_{name} at {corner}: {len(rules)} rules of {path.relative_to(ROOT)} in {len(found)} side states", flush=True)
    tagged = ngspice.run(folder / "rules", "rules.sp", text, TAG, CharError, f"rules_{name} at {corner}")

    # report each rule, then the count of misses
    misses = 0
    for (kind, pin, value), (held, felt) in judge(found, tagged).items():
        slew = WIDTH_SLEW if kind == "width" else RULE_SLEW
        state = ("works" if held else "fails") + " at the value, and " + ("is disturbed" if felt else "is not disturbed") + " 30 % short"
        print(f"  {kind} of {pin} at {slew:g} ns: {value:.4f} ns, {short_of(value):.4f} ns short; the cell {state}")
        misses += not (held and felt)
    print(f"rules_checked = {len(rules)}")
    print(f"rules_missed = {misses}")
    print(f"time: the rules bench of {name} at {corner} took {time.monotonic() - started:.0f} s")
    return 0
