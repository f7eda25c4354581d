# obkeep char

import os
import threading
import tomllib
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import template as tmpl
from ..build import BUILD, ROOT, cell_dir
from ..kit import MODELS, check_kit
from . import CharError, cell as cells, constraints, corners as corner_list, liberty, runner, verilog
from .decks import QUICK, Vector
from .tables import LOADS, SLEWS, Surface, Table

LIMITS = ROOT / "signoff" / "obkeep.limits.toml"


@dataclass
class Arc:
    related: str
    tables: dict


@dataclass
class Model:
    """What the Liberty of one cell at one corner states. Times in ns, capacitance in pF, energy in pJ, power in nW."""

    cell: cells.Cell
    corner: corner_list.Corner
    arcs: list = field(default_factory=list)
    output_energy: list = field(default_factory=list)
    input_energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    rules: object = None

    @property
    def cell_leakage(self):
        every = [(power, count) for _, power, count in self.leakage]
        return sum(power * count for power, count in every) / sum(count for _, count in every)


def side(cell, levels):
    return tuple((pin, levels[pin]) for pin in cell.inputs if pin in levels)


def mean(values):
    values = list(values)
    return sum(values) / len(values)


class Characterisation:
    """The vectors of one cell at one corner, and the tables that their results make."""

    def __init__(self, cell, corner):
        self.cell, self.corner, self.store = cell, corner, {}
        for pin in cell.inputs:
            for levels in cell.vectors([name for name in cell.inputs if name != pin]):
                if cell.value(levels | {pin: 1}) < cell.value(levels | {pin: 0}):
                    raise CharError(f"{cell.name}: the function falls as {pin} rises, which no domino cell does")
        clock = cell.clock
        self.surfaces = {}
        if cell.footless:
            # A footless cell's high input falls its latest fall after the clock, so its only clock arc is the falling one.
            states = [side(cell, levels | {clock: 1}) for levels in cell.precharge_states()]
            if not states:
                raise CharError(f"{cell.name}: no single input raises the output while the clock is high, so the clock has no falling arc")
            self.surfaces[clock, "fall"] = Surface(states, self.lookup("precharge", clock, "fall"))
        else:
            states = [side(cell, levels) for levels in cell.clock_states()]
            for edge in ("rise", "fall"):
                self.surfaces[clock, edge] = Surface(states, self.lookup("clock", clock, edge))
        for pin in cell.data:
            states = [side(cell, levels) for levels in cell.data_states(pin)]
            if states:
                self.surfaces[pin, "rise"] = Surface(states, self.lookup("data", pin, "rise"))
            if cell.footless:
                falling = [side(cell, levels | {clock: 1}) for levels in cell.precharge_states() if levels[pin]]
                self.surfaces[pin, "fall"] = Surface(falling, self.lookup("release", pin, "fall"))
        self.quiet = {pin: [side(cell, levels) for levels in cell.quiet_states(pin)] for pin in cell.inputs}
        self.leakage = [(when, [side(cell, levels) for levels in group]) for when, group in cell.leakage_states()]

    def kind(self, pin, edge="rise"):
        if pin != self.cell.clock:
            return "release" if edge == "fall" else "data"
        return "precharge" if self.cell.footless else "clock"

    def lookup(self, kind, pin, edge):
        def find(state, slew, load):
            found = self.store.get(Vector(kind, pin, state, slew, load))
            return found and (found[f"{edge}_delay"], found[f"{edge}_transition"])
        return find

    def wanted(self):
        vectors = [Vector(self.kind(pin, edge), pin, state, slew, load) for (pin, edge), surface in self.surfaces.items()
                   for state, slew, load in surface.wanted()]
        vectors += [Vector("quiet", pin, state, slew, LOADS[0]) for pin, states in self.quiet.items() for state in states for slew in SLEWS]
        vectors += [Vector("leakage", "", state) for _, states in self.leakage for state in states]
        return [vector for vector in dict.fromkeys(vectors) if vector not in self.store]

    def take(self, found, label):
        self.store |= found
        for (pin, edge), surface in self.surfaces.items():
            capped = list(surface.capped)
            arc = f"{label}: {self.cell.name} {pin} to {self.cell.output} {edge}"
            for axis, value in surface.settle():
                runner.say(f"{arc} bends; {('slew', 'load')[axis]} {value:g} {('ns', 'pF')[axis]} added")
            for axis in surface.capped[len(capped):]:
                runner.say(f"{arc} has its {surface.most} added {('slew', 'load')[axis]}s, so no more are tested")

    def model(self):
        cell, vdd = self.cell, self.corner.vdd
        model = Model(cell, self.corner)

        # take delay and transition from each arc's surface
        for pin in cell.inputs:
            tables = {}
            for edge in ("rise", "fall"):
                surface = self.surfaces.get((pin, edge))
                if surface:
                    tables[f"cell_{edge}"], tables[f"{edge}_transition"] = surface.tables()
            if tables:
                model.arcs.append(Arc(pin, tables))

        # average each arc's energy over its side states, less the load's C V^2 on the rising edge
        for pin in cell.inputs:
            tables = {}
            for edge in ("rise", "fall"):
                surface = self.surfaces.get((pin, edge))
                if not surface:
                    continue
                kind = self.kind(pin, edge)
                rows = [[mean(self.store[Vector(kind, pin, state, slew, load)][f"{edge}_energy"] - (load * vdd ** 2 if edge == "rise" else 0)
                              for state in surface.states) for load in LOADS] for slew in SLEWS]
                tables[f"{edge}_power"] = Table(list(SLEWS), list(LOADS), rows)
            if tables:
                model.output_energy.append(Arc(pin, tables))

        # average each input's own energy and its capacitance while the output stays low
        for pin in cell.inputs:
            quiet = [self.store[Vector("quiet", pin, state, QUICK, LOADS[0])] for state in self.quiet[pin]]
            model.input_energy[pin] = {
                f"{edge}_power": Table(list(SLEWS), None, [mean(self.store[Vector("quiet", pin, state, slew, LOADS[0])][f"{edge}_energy"]
                                                                 for state in self.quiet[pin]) for slew in SLEWS])
                for edge in ("rise", "fall")}
            kinds = [mean(found[f"{edge}_capacitance"] for found in quiet) for edge in ("rise", "fall")]
            for edge in ("rise", "fall"):
                surface = self.surfaces.get((pin, edge))
                if surface:
                    kinds.append(mean(self.store[Vector(self.kind(pin, edge), pin, state, QUICK, LOADS[0])][f"{edge}_capacitance"] for state in surface.states))
            model.capacitance[pin] = mean(kinds)

        # average the leakage of the three states of a domino cell
        for when, states in self.leakage:
            model.leakage.append((when, mean(self.store[Vector("leakage", "", state)]["power"] for state in states), len(states)))
        return model


def groups(names, corners, jobs):
    """Cells split into as many groups as the cores allow beside one process for each corner."""
    count = max(1, min(len(names), jobs // len(corners)))
    return [names[start::count] for start in range(count)]


def library_cells():
    """The domino cells of the library, which are the ones with a function."""
    found = []
    for path in sorted((ROOT / "cells").glob("*/cell.toml")):
        spec = tomllib.loads(path.read_text())
        if spec.get("function") and "domino" in spec.get("style", ""):
            found.append(path.parent.name)
    return found


def run(names, corner_names, jobs=None, out=BUILD):
    """Characterise cells at corners; write out/lib/CORNER/CELL.lib and, from the typical corner, out/verilog/CELL.v."""
    started = time.monotonic()
    template = tmpl.load()
    models = check_kit("sky130A") / MODELS
    if not models.is_file():
        raise CharError(f"the kit has no combined device models at {models}")
    known = corner_list.load(LIMITS)
    chosen = corner_list.choose(corner_names, known) if corner_names else known
    names = sorted(dict.fromkeys(names or library_cells()))
    if not names:
        raise CharError("no cell to characterise")
    loaded = {name: cells.load(name, cell_dir(name), Path(out) / "extracted", template) for name in names}
    if jobs is not None and jobs < 1:
        raise CharError("--jobs needs one process or more")
    jobs = jobs or len(os.sched_getaffinity(0))
    split = groups(names, chosen, jobs)
    runner.say(f"obkeep char: {', '.join(names)} at {', '.join(map(str, chosen))}; "
               f"{len(chosen) * len(split)} ngspice processes, {min(jobs, len(chosen) * len(split))} at a time")

    # run one worker for each corner and group of cells
    stop, work = threading.Event(), []
    for corner in chosen:
        for number, group in enumerate(split):
            folder = Path(out) / "char" / corner.name / f"part{number}"
            label = f"{corner.name}" + (f" part {number}" if len(split) > 1 else "")
            work.append((corner, [Characterisation(loaded[name], corner) for name in group], folder, models, stop, label))
    # the input rules, one process for each cell and corner beside the table workers
    rules_work = [(loaded[name], corner) for corner in chosen for name in names]
    with ThreadPoolExecutor(max_workers=min(jobs, len(work) + len(rules_work))) as pool:
        futures = [pool.submit(runner.work, *item) for item in work]
        rule_futures = {(cell.name, corner.name): pool.submit(constraints.run, cell, corner, models,
                                                              Path(out) / "char" / corner.name / f"rules_{cell.name}", runner.say)
                        for cell, corner in rules_work}
        done = [future.result() for future in futures]
        rules = {key: future.result() for key, future in rule_futures.items()}

    # write Liberty for each cell and corner, then Verilog from the typical corner
    typical = next((corner for corner in chosen if corner.process == "tt"), None)
    for group in done:
        for one in group:
            model = one.model()
            model.rules = rules.get((one.cell.name, one.corner.name))
            path = Path(out) / "lib" / one.corner.name / f"{one.cell.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.library(model, ROOT))
            runner.say(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} written")
            if one.corner == typical:
                path = Path(out) / "verilog" / f"{one.cell.name}.v"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(verilog.module(model, cell_dir(one.cell.name)))
                runner.say(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} written")
    if typical is None:
        runner.say("Verilog not written: its delays come from the typical corner (process tt), which this run left out")
    runner.say(f"obkeep char: done in {time.monotonic() - started:.0f} s")
    return 0
