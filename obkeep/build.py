# obkeep build

import re
from pathlib import Path

from . import template as tmpl
from .layout import gdsgen, rowcells
from .netlist import read_subckt

ROOT = tmpl.ROOT
BUILD = ROOT / "build"


class BuildError(Exception):
    pass


CELLS = ROOT / "cells"


def cell_dir(name, cells=CELLS):
    cells = Path(cells)
    folder = cells / name
    if not re.fullmatch(r"[A-Za-z0-9_]+", name) or not (folder / "cell.toml").is_file():
        known = sorted(p.parent.name for p in cells.glob("*/cell.toml"))
        raise BuildError(f"unknown cell '{name}'; {cells} has {', '.join(known) or 'no cells'}")
    return folder


def read_sources(name, cells=CELLS):
    folder = cell_dir(name, cells)
    return read_subckt(folder / f"{name}.cdl", name), gdsgen.load_spec(folder / "cell.toml")


def draw(name, template, schematic, spec):
    kind = spec.get("kind", "domino")
    if kind == "fill":
        return rowcells.fill(template, name, spec["sites"]), "fill generator"
    if kind == "tap":
        return rowcells.tap(template, name), "tap generator"
    generator = gdsgen.Generator(template, spec, schematic)
    return generator.build(), "gdstk generator"


def build(name, template=None, out=BUILD, cells=CELLS):
    """Draw one cell into out/gds and return the GDS path, the schematic and the placement list."""
    template = template or tmpl.load()
    schematic, spec = read_sources(name, cells)
    cell, path = draw(name, template, schematic, spec)
    gds = Path(out) / "gds" / f"{name}.gds"
    cell.write(gds)
    shown = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    print(f"{name}: drawn by the {path}, {cell.width:.2f} x {cell.height:.2f} um, {shown}")
    return gds, schematic, spec
