# Coupling cases

from pathlib import Path

import klayout.db as db

from obkeep.kit import LABEL, LAYERS

CELL = "obk_case_dom"
PLAIN = "obk_case_plain"
BLOCK = "obk_case_block"
AGGRESSOR = "agg"

# met1 wires of the least width, the dyn wire in the cell and the aggressor at the top
WIDTH = 0.14
LENGTH = 10.0


def wire(layout, cell, bottom, text):
    cell.shapes(layout.layer(db.LayerInfo(*LAYERS["met1"]))).insert(db.DBox(0, bottom, LENGTH, bottom + WIDTH))
    if text:
        cell.shapes(layout.layer(db.LayerInfo(*LABEL["met1"]))).insert(db.DText(text, db.DTrans(LENGTH / 2, bottom + WIDTH / 2)))


def draw_cell(layout, name, label):
    cell = layout.create_cell(name)
    wire(layout, cell, 0, label)
    return cell


def domino(folder, label="dyn"):
    """A cell that holds nothing but a dyn wire along x from the origin."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw_cell(layout, CELL, label)
    path = Path(folder) / f"{CELL}.gds"
    layout.write(str(path))
    return path


def block(folder, gap, placed=CELL, label="dyn"):
    """One placed cell and the aggressor wire beside its dyn wire, gap um away, with the block's netlist."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_cell(layout, placed, label if placed == CELL else "x")
    top = layout.create_cell(BLOCK)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    wire(layout, top, WIDTH + gap, AGGRESSOR)
    path = Path(folder) / f"{BLOCK}.gds"
    layout.write(str(path))
    path.with_suffix(".v").write_text(f"module {BLOCK} ({AGGRESSOR});\n  input {AGGRESSOR};\n  {placed} u0 ();\nendmodule\n")
    return path


# handmade .ext files: one leaf cell placed once, whose x net the top joins to agg
EXT = {
    "top": """scale 1000 1 500000
use leaf leaf_0 1 0 0 0 1 0
node "agg" 0 0 0 0 m1
node "other" 0 0 0 0 m1
cap "leaf_0/dyn" "agg" 700
cap "agg" "leaf_0/dyn" 300
cap "leaf_0/x" "other" 5
merge "leaf_0/x" "agg"
""",
    "leaf": """scale 1000 1 500000
node "dyn" 0 0 0 0 m1
node "x" 0 0 0 0 m1
cap "dyn" "x" 50
""",
}


def ext_files(folder):
    for name, text in EXT.items():
        (Path(folder) / f"{name}.ext").write_text(text)
    return Path(folder)
