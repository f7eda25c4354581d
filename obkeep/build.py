# obkeep build

import re
import subprocess
import sys
from pathlib import Path

from . import template as tmpl
from .layout import gdsgen, rowcells
from .layout.gdsgen import LayoutError
from .netlist import NetlistError, read_subckt

ROOT = tmpl.ROOT
BUILD = ROOT / "build"


class BuildError(Exception):
    pass


def cell_dir(name):
    folder = ROOT / "cells" / name
    if not re.fullmatch(r"[A-Za-z0-9_]+", name) or not folder.is_dir():
        known = sorted(p.name for p in (ROOT / "cells").iterdir() if p.is_dir())
        raise BuildError(f"unknown cell '{name}'; the library has {', '.join(known)}")
    return folder


def draw(name, template):
    folder = cell_dir(name)
    schematic = read_subckt(folder / f"{name}.cdl", name)
    spec_path = folder / "cell.toml"
    spec = gdsgen.load_spec(spec_path)
    kind = spec.get("kind", "domino")
    if kind == "fill":
        return rowcells.fill(template, name, spec["sites"]), "fill generator"
    if kind == "tap":
        return rowcells.tap(template, name), "tap generator"
    generator = gdsgen.Generator(template, spec, schematic)
    return generator.build(), "gdstk generator"


def build(name, template=None, out=BUILD):
    template = template or tmpl.load()
    cell, path = draw(name, template)
    gds = Path(out) / "gds" / f"{name}.gds"
    cell.write(gds)
    print(f"{name}: drawn by the {path}, {cell.width:.2f} x {cell.height:.2f} um, {gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds}")
    return gds
