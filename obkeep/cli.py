# obkeep command line

import argparse
import shlex
import shutil
import sys
import time
from pathlib import Path

from . import template as tmpl
from .build import BuildError, build, CELLS, ROOT, BUILD
from .char import CharError
from .kit import KitError, check_kit
from .layout.gdsgen import LayoutError
from .checks.coupling import CouplingError
from .checks.relaxed import RelaxedError
from .layout.magic import MagicError, export
from .netlist import NetlistError
from .xtalk import XtalkError
from .views.datasheet import DatasheetError
from .views.liberty_read import LibertyError
from .views.site_lef import site_lef

FAILURES = (BuildError, CharError, CouplingError, DatasheetError, KitError, LayoutError, LibertyError, MagicError, NetlistError,
            RelaxedError, tmpl.TemplateError, XtalkError)


def library_cells(cells=CELLS):
    return sorted(p.parent.name for p in Path(cells).glob("*/cell.toml"))


def cmd_build(args):
    template = tmpl.load(args.template)
    if args.kit:
        check_kit(args.kit)
    cells = Path(args.cells_dir) if args.cells_dir else CELLS
    names = library_cells(cells) if args.all else args.cells
    if not names:
        raise BuildError("name a cell, or give --all")
    out = BUILD
    (out / "lef").mkdir(parents=True, exist_ok=True)
    site = template["site"]["name"]
    (out / "lef" / f"{site}.lef").write_text(site_lef(template))
    for name in names:
        start = time.monotonic()
        gds, schematic, spec = build(name, template, out, cells)
        export(name, gds, out, site, schematic.ports, spec.get("clock"), spec.get("outputs", ["Z"]), spec.get("lef_class", "CORE"))
        print(f"{name}: .mag and LEF written by Magic in {time.monotonic() - start:.1f} s")
    return 0


def cmd_refresh(args):
    for built, committed, pattern in ((BUILD / "lef", ROOT / "lef", "*.lef"), (BUILD / "relaxed", ROOT / "doc" / "relaxed", "*.txt"),
                                      (BUILD / "lib", ROOT / "lib", "*/*.lib"), (BUILD / "verilog", ROOT / "verilog", "*.v")):
        for path in sorted(built.glob(pattern)):
            target = committed / path.relative_to(built)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            print(f"{target.relative_to(ROOT)} refreshed from {path.relative_to(ROOT)}")
    return 0


def cmd_char(args):
    from .char import flow

    corners = [name.strip() for name in args.corners.split(",") if name.strip()] if args.corners else None
    return flow.run(args.cells, corners, args.jobs)


def cmd_xtalk(args):
    from .xtalk import run

    if args.bench:
        if len(args.cells) != 1:
            raise XtalkError("--bench runs one cell")
        return run.bench(args.cells[0])
    corners = [name.strip() for name in args.corners.split(",") if name.strip()] if args.corners else None
    results = run.study(args.cells, corners, args.c12, args.tf, args.steps, args.jobs)
    undecided = sum(row.point.status == "undecided" for result in results for row in result.rows)
    if undecided:
        print(f"obkeep xtalk: {undecided} grid points stay undecided; each is a listed miss")
    return 0


def cmd_coupling(args):
    from .checks import coupling

    start = time.monotonic()
    cells = args.cell_gds or sorted((BUILD / "gds").glob("*.gds"))
    out = BUILD / "coupling"
    result = coupling.measure(args.gds, cells, out, args.netlist, tmpl.load()["dynamic_node"]["net"])
    report = coupling.format_report(result)
    path = out / f"{result.top}.txt"
    path.write_text(report)
    print(report, end="")
    print(f"obkeep coupling: {path} written in {time.monotonic() - start:.1f} s")
    return 0


def cmd_datasheet(args):
    from .views import datasheet

    start = time.monotonic()
    options = (f" --values {shlex.quote(args.values)}" if args.values else "") + (f" --run {shlex.quote(args.run)}" if args.run else "")
    written = datasheet.generate(args.cells, args.values, args.run, command=lambda cell: f"obkeep datasheet {cell}{options}")
    for cell, paths in written:
        shown = ", ".join(datasheet.shown(path, ROOT) for path in paths)
        print(f"{cell}: {shown} written")
    print(f"obkeep datasheet: {len(written)} page{'' if len(written) == 1 else 's'} in {time.monotonic() - start:.1f} s")
    return 0


def cmd_sizing(args):
    from .char import sizing

    corners = [name.strip() for name in args.corners.split(",") if name.strip()] if args.corners else None
    command = "obkeep sizing " + " ".join(args.cells) + (f" --corners {args.corners}" if args.corners else "") + \
        (f" --jobs {args.jobs}" if args.jobs != 2 else "") + (" --no-combinations" if not args.combine else "")
    sizing.study(args.cells, corners, args.jobs, args.combine, command=command)
    return 0


def cmd_rules(args):
    from .char import rules_bench

    return rules_bench.bench(args.cell)


def cmd_check_template(args):
    from .checks import template_check

    template = tmpl.load(args.template)
    if args.kit:
        check_kit(args.kit)
    return template_check.main(template, args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="obkeep", description="Domino standard cells for SKY130")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("build", help="draw cells and write their GDS, .mag and LEF under build/")
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true", help="every cell of the library")
    p.add_argument("--cells", dest="cells_dir", help="folder of cell sources (default: cells/)")
    p.add_argument("--kit", help="process kit (default: the template's)")
    p.add_argument("--template", help="row template (default: tech/row_template.toml)")
    p.set_defaults(func=cmd_build)

    p = sub.add_parser("refresh", help="copy built LEF, Liberty and Verilog views and relaxed-rule reports over the committed ones")
    p.set_defaults(func=cmd_refresh)

    p = sub.add_parser("char", help="characterise cells in ngspice and write their Liberty and Verilog under build/")
    p.add_argument("cells", nargs="*", help="cells (default: every cell with a function)")
    p.add_argument("--corners", help="corners of the specification, by name or by process, comma-separated (default: all)")
    p.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the cores)")
    p.set_defaults(func=cmd_char)

    p = sub.add_parser("xtalk", help="crosstalk onto dyn: simulated boundaries beside the crosstalk model")
    p.add_argument("cells", nargs="+")
    p.add_argument("--c12", default="5f:60f:5f", help="coupling capacitances START:STOP:STEP (default: 5f:60f:5f)")
    p.add_argument("--tf", default="20p:2n", help="aggressor edges searched, LOW:HIGH (default: 20p:2n)")
    p.add_argument("--steps", type=int, default=8, help="bisection steps for each point (default: 8)")
    p.add_argument("--corners", help="corners of the specification, by name or by process, comma-separated (default: all)")
    p.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the cores)")
    p.add_argument("--bench", action="store_true", help="run as signoff's bench, from the SIGNOFF_ variables")
    p.set_defaults(func=cmd_xtalk)

    p = sub.add_parser("coupling", help="coupling onto the dyn nets of a routed block, from a Magic extraction of its GDS")
    p.add_argument("--gds", default=str(BUILD / "block" / "6_final.gds"), help="routed block (default: build/block/6_final.gds)")
    p.add_argument("--netlist", help="Verilog netlist of the block (default: the .v file beside the GDS)")
    p.add_argument("--cell-gds", nargs="+", metavar="GDS", help="GDS files of the cells (default: build/gds/*.gds)")
    p.set_defaults(func=cmd_coupling)

    p = sub.add_parser("datasheet", help="one-page datasheet of each domino cell beside its nearest kit cell, as rst and PDF")
    p.add_argument("cells", nargs="+")
    p.add_argument("--values", help="signoff spec values (default: build/signoff/obkeep/spec/values.csv)")
    p.add_argument("--run", help="the signoff run that wrote the values, as the page names it (default: the file and its date)")
    p.set_defaults(func=cmd_datasheet)

    p = sub.add_parser("sizing", help="sweep the widths of each role on the extracted netlist: delay ratio, glitch margin, energy and area")
    p.add_argument("cells", nargs="+")
    p.add_argument("--corners", help="corners of the specification, comma-separated (default: all)")
    p.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default: 2)")
    p.add_argument("--no-combinations", dest="combine", action="store_false", help="run only the one-role sweep")
    p.set_defaults(func=cmd_sizing)

    p = sub.add_parser("rules", help="signoff's bench of a footed cell's input rules: each at its Liberty value and 30 %% short")
    p.add_argument("cell")
    p.set_defaults(func=cmd_rules)

    p = sub.add_parser("check-template", help="hold finished GDS files to the row template")
    p.add_argument("gds", nargs="*", help="GDS files of single cells (default: build/gds/*.gds, unless --block is given)")
    p.add_argument("--block", action="append", metavar="GDS", help="placed block to hold to the tap pitch, such as build/block/6_final.gds")
    p.add_argument("--cell", help="top cell, where a file holds several")
    p.add_argument("--kit", help="process kit (default: the template's)")
    p.add_argument("--template", help="row template (default: tech/row_template.toml)")
    p.set_defaults(func=cmd_check_template)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except FAILURES as err:
        print(f"obkeep {args.command}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
