# obkeep build

import re
import shutil
import subprocess
from pathlib import Path

from . import template as tmpl
from .checks import relaxed
from .checks.template_check import check_file
from .layout import gdsgen, lclayout, rowcells
from .netlist import read_subckt

ROOT = tmpl.ROOT
BUILD = ROOT / "build"
CELLS = ROOT / "cells"


class BuildError(Exception):
    pass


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


def dynamic_net(template, schematic):
    net = template["dynamic_node"]["net"]
    used = {n for d in schematic.devices for n in (d.drain, d.gate, d.source)}
    return net if net in used else None


def match_extracted(name, gds, schematic, folder):
    """Have signoff extract match a candidate layout to its schematic; return the reason it cannot, or None."""
    signoff = shutil.which("signoff")
    if not signoff:
        raise BuildError("signoff is not on the path, so lclayout's cell cannot be matched to its schematic")
    config = folder / "extract.toml"
    config.write_text(
        'kind = "cells"\nkit = "sky130"\n[library]\n'
        f'cells = ["{name}"]\nlayout = "{Path(gds).resolve()}"\nschematic = "{schematic.resolve()}"\n'
        f'[[cell]]\nname = "{name}"\nports = "{" ".join(read_subckt(schematic, name).ports)}"\n'
    )
    result = subprocess.run([signoff, "extract", config.name, name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "extract.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        return f"gave a cell that signoff extract cannot match ({lines[-1] if lines else f'exit status {result.returncode}'})"
    return None


def try_lclayout(name, template, schematic, spec, folder, out):
    """lclayout's cell after post-processing, or the reason that it cannot serve."""
    work = Path(out) / "lclayout" / name
    try:
        cell, placed = lclayout.draw(name, schematic, template, work, folder / lclayout.PLACEMENT, dynamic_net(template, schematic))
    except lclayout.LclayoutMissing as err:
        raise BuildError(str(err))
    except lclayout.LclayoutError as err:
        return None, str(err)
    if not (folder / lclayout.PLACEMENT).is_file():
        print(f"{name}: no committed placement; lclayout placed the cell, see {placed}")

    # hold the candidate to the template and to its schematic
    candidate = work / f"{name}.gds"
    cell.write(candidate)
    _, failures = check_file(candidate, template, name)
    if failures:
        rules = sorted({failure.rule for failure in failures})
        return None, f"gave a cell that fails the row template ({', '.join(rules)}; first: {failures[0].text})"
    mismatch = match_extracted(name, candidate, folder / f"{name}.cdl", work)
    if mismatch:
        return None, mismatch
    return cell, None


def draw(name, template, schematic, spec, folder, out):
    """Draw one cell; return it and a sentence naming the path that served."""
    kind = spec.get("kind", "domino")
    if kind == "fill":
        return rowcells.fill(template, name, spec["sites"]), "Drawn by the fill generator; lclayout is not run on a cell without transistors."
    if kind == "tap":
        return rowcells.tap(template, name), "Drawn by the tap generator; lclayout is not run on a cell without transistors."

    # a placement list is checked and drawn first, because it is the fallback
    fallback = gdsgen.Generator(template, spec, schematic).build() if "strip" in spec else None
    cell, reason = try_lclayout(name, template, schematic, spec, folder, out)
    if cell and fallback and cell.width > fallback.width + 1e-6:
        sites = round(cell.width / template.site_width)
        return fallback, f"Drawn by the gdstk generator, because lclayout's cell is {sites} sites wide against the generator's {spec['sites']}."
    if cell:
        return cell, "Drawn by lclayout, post-processed by obkeep."
    if not fallback:
        raise BuildError(f"{name}: lclayout {reason}, and cell.toml has no placement for the gdstk generator")
    return fallback, f"Drawn by the gdstk generator, because lclayout {reason}."


def report(name, template, gds, path_note, schematic, out):
    """Measure the relaxed rules of the finished cell and write its build report."""
    findings = relaxed.measure(gds, template, name, dynamic_net(template, schematic))
    shown = f"build/gds/{name}.gds"
    text = relaxed.format_report(name, findings, shown, f"obkeep build {name}", path_note, template=template)
    path = Path(out) / "relaxed" / f"{name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return findings, path


def build(name, template=None, out=BUILD, cells=CELLS):
    """Draw one cell into out/gds and return the GDS path, the schematic and the placement list."""
    template = template or tmpl.load()
    schematic, spec = read_sources(name, cells)
    folder = cell_dir(name, cells)
    cell, path_note = draw(name, template, schematic, spec, folder, out)
    gds = Path(out) / "gds" / f"{name}.gds"
    cell.write(gds)
    shown = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    print(f"{name}: {path_note[0].lower()}{path_note[1:-1]}, {cell.width:.2f} x {cell.height:.2f} um, {shown}")

    findings, path = report(name, template, gds, path_note, schematic, out)
    for finding in findings:
        print(f"{name}: relaxed {finding.rule} {finding.layer} at ({finding.x:.3f}, {finding.y:.3f}) {finding.net}: {finding.reason}")
    print(f"{name}: {len(findings)} relaxed rule{'' if len(findings) == 1 else 's'}, {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return gds, schematic, spec
