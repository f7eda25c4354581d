# Relaxed-rule cases

from pathlib import Path

import klayout.db as db

from obkeep.kit import LABEL, LAYERS

WIRE = {"li1": 0.17, "met1": 0.23}


class Drawing:
    """A small flat cell drawn in um, new or read from a file."""

    def __init__(self, path=None):
        self.layout = db.Layout()
        if path:
            self.layout.read(str(path))
            self.cell = self.layout.top_cell()
        else:
            self.layout.dbu = 0.001
            self.cell = self.layout.create_cell("obk_case")

    def shapes(self, spec):
        return self.cell.shapes(self.layout.layer(db.LayerInfo(*spec)))

    def box(self, layer, left, bottom, right, top):
        self.shapes(LAYERS[layer]).insert(db.DBox(left, bottom, right, top))
        return self

    def label(self, layer, text, x, y):
        self.shapes(LABEL[layer]).insert(db.DText(text, db.DTrans(x, y)))
        return self

    def write(self, folder, name):
        path = Path(folder) / f"{name}.gds"
        self.layout.write(str(path))
        return path


# dynamic node spacing
def parallel(folder, layer, gap):
    """A dyn wire and a Z wire side by side, gap um apart, overlapping from y = 0 to 1."""
    width = WIRE[layer]
    drawing = Drawing()
    drawing.box(layer, 0, 0, width, 1.0).label(layer, "dyn", width / 2, 0.5)
    drawing.box(layer, width + gap, 0, 2 * width + gap, 1.0).label(layer, "Z", 1.5 * width + gap, 0.5)
    return drawing.write(folder, f"parallel_{layer}_{gap:.3f}")


def corner(folder):
    """dyn at (0, 0)-(0.20, 0.20) and Z at (0.40, 0.45)-(0.60, 0.65), nearest corner to corner."""
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.20, 0.20).label("li1", "dyn", 0.10, 0.10)
    drawing.box("li1", 0.40, 0.45, 0.60, 0.65).label("li1", "Z", 0.50, 0.55)
    return drawing.write(folder, "corner")


def step(folder, lower_gap, upper_gap):
    """One Z polygon that faces a dyn wire at lower_gap below y = 0.4 and at upper_gap above y = 0.6."""
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.17, 1.0).label("li1", "dyn", 0.085, 0.5)
    drawing.box("li1", 0.17 + lower_gap, 0, 1.0, 0.40)
    drawing.box("li1", 0.80, 0.40, 1.0, 0.60)
    drawing.box("li1", 0.17 + upper_gap, 0.60, 1.0, 1.0)
    drawing.label("li1", "Z", 0.90, 0.50)
    return drawing.write(folder, f"step_{lower_gap:.3f}_{upper_gap:.3f}")


def two_dynamic(folder, lower_gap, upper_gap):
    """Two dyn pieces, each with its own label, facing one Z wire at different gaps."""
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.17, 0.40).label("li1", "dyn", 0.085, 0.2)
    drawing.box("li1", 0, 0.60, 0.17, 1.0).label("li1", "dyn", 0.085, 0.8)
    drawing.box("li1", 0.17 + lower_gap, 0, 0.70, 0.40)
    drawing.box("li1", 0.17 + upper_gap, 0.60, 0.70, 1.0)
    drawing.box("li1", 0.55, 0, 0.70, 1.0).label("li1", "Z", 0.625, 0.5)
    return drawing.write(folder, f"two_dynamic_{lower_gap:.3f}_{upper_gap:.3f}")


# contacts
def diff_contact(folder, name, height, licons):
    """A diffusion strip 0.29 um wide with a column of licons, and li1 over the strip."""
    drawing = Drawing()
    drawing.box("diff", 0, 0, 0.29, height)
    for bottom in licons:
        drawing.box("licon", 0.06, bottom, 0.23, bottom + 0.17)
    drawing.box("li1", 0.06, min(licons) - 0.08, 0.23, max(height, max(licons) + 0.25))
    drawing.label("li1", "A", 0.145, licons[0] + 0.085)
    return drawing.write(folder, name)


def licon_fits(folder):
    return diff_contact(folder, "licon_fits", 0.80, [0.06])


def licon_no_room(folder):
    return diff_contact(folder, "licon_no_room", 0.33, [0.08])


def licon_doubled(folder):
    return diff_contact(folder, "licon_doubled", 0.63, [0.06, 0.40])


def licon_near_gate(folder, gate_bottom):
    """A single licon whose second would sit 0.57 high, below a gate starting at gate_bottom."""
    drawing = Drawing()
    drawing.box("diff", 0, 0, 0.29, 1.0)
    drawing.box("poly", -0.13, gate_bottom, 0.42, gate_bottom + 0.15)
    drawing.box("licon", 0.06, 0.06, 0.23, 0.23)
    drawing.box("li1", 0.06, -0.02, 0.23, 0.65)
    drawing.label("li1", "A", 0.145, 0.145)
    return drawing.write(folder, f"licon_gate_{gate_bottom:.3f}")


def via_stack(folder, name, height, mcons):
    """li1 0.17 um wide under met1 0.23 um wide, with a column of mcons."""
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.17, height)
    drawing.box("met1", -0.03, 0, 0.20, height)
    for bottom in mcons:
        drawing.box("mcon", 0, bottom, 0.17, bottom + 0.17)
    drawing.label("met1", "A", 0.085, 0.145)
    return drawing.write(folder, name)


def mcon_fits(folder):
    return via_stack(folder, "mcon_fits", 0.80, [0.06])


def mcon_no_room(folder):
    return via_stack(folder, "mcon_no_room", 0.29, [0.06])


def mcon_doubled(folder):
    return via_stack(folder, "mcon_doubled", 0.65, [0.06, 0.42])


def with_cut(path, layer, x, y, folder):
    """A copy of path with one more 0.17 um cut centred on (x, y)."""
    drawing = Drawing(path)
    drawing.box(layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return drawing.write(folder, f"{Path(path).stem}_second")


def nested(path, folder):
    """path's cell placed, moved by (1, 2), inside a new top cell."""
    drawing = Drawing(path)
    child = drawing.cell
    drawing.cell = drawing.layout.create_cell("obk_nested")
    drawing.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(1.0, 2.0)))
    return drawing.write(folder, f"{Path(path).stem}_nested")


# files that cannot be measured
def unlabelled(folder):
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.17, 1.0)
    return drawing.write(folder, "unlabelled")


def without_dynamic(folder):
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.17, 1.0).label("li1", "Z", 0.085, 0.5)
    return drawing.write(folder, "without_dynamic")


def loose_dynamic_label(folder):
    drawing = Drawing()
    drawing.box("li1", 0, 0, 0.17, 1.0).label("li1", "Z", 0.085, 0.5)
    drawing.label("li1", "dyn", 1.0, 0.5)
    return drawing.write(folder, "loose_dynamic_label")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(512)))
    return path
