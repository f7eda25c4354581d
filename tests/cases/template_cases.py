# Template check cases

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from obkeep.kit import LABEL, LAYERS, PIN
from obkeep.layout import rules

# rotate each side of a shape to the top
SIDES = {"top": (db.Trans.R0, 1), "bottom": (db.Trans.M0, -1), "right": (db.Trans.R90, 1), "left": (db.Trans.R270, -1)}


def shift_edge(region, side, at, delta, window=None):
    """Move every edge of region that faces side and lies at at by delta (dbu)."""
    rotation, sign = SIDES[side]
    trans = db.Trans(rotation)
    turned = region.transformed(trans)
    at, delta = sign * at, sign * delta
    size = abs(delta)
    reach = turned.bbox().enlarged(size, size)
    below = db.Region(db.Box(reach.left, at - size, reach.right, at))
    above = db.Region(db.Box(reach.left, at, reach.right, at + size))
    if window is not None:
        limit = db.Region(window).transformed(trans)
        below &= limit
        above &= limit
    if delta > 0:
        result = turned | (turned & below).moved(0, delta)
    else:
        result = turned - ((turned & below) - (turned & above).moved(0, delta))
    return result.transformed(trans.inverted())


class Editor:
    """A built cell opened for editing."""

    def __init__(self, path, template):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.template = template

    def units(self, value):
        return int(round(value / self.layout.dbu))

    def index(self, spec):
        return self.layout.layer(db.LayerInfo(*spec))

    def region(self, name):
        return db.Region(self.cell.shapes(self.index(LAYERS[name]))).merged()

    def replace(self, spec, region):
        shapes = self.cell.shapes(self.index(spec))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)

    @property
    def width(self):
        return self.region("boundary").bbox().right

    @property
    def world(self):
        box = self.cell.bbox()
        return box.enlarged(box.width(), box.height())

    def move(self, name, side, at, to, window=None):
        """Move the side edges of a layer from at to to, both in dbu."""
        self.replace(LAYERS[name], shift_edge(self.region(name), side, at, to - at, window))

    def add(self, name, box):
        self.replace(LAYERS[name], self.region(name) | db.Region(box))

    def stretch(self, at, delta):
        """Move the right edges at x = at of every layer."""
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            region = db.Region(shapes)
            if region.is_empty():
                continue
            moved = shift_edge(region, "right", at, delta)
            if not (moved ^ region).is_empty():
                info = self.layout.get_info(index)
                self.replace((info.layer, info.datatype), moved)

    def mirror(self):
        self.cell.transform(db.Trans(db.Trans.M90, db.Vector(self.width, 0)))

    def keeper(self):
        """The box around the high-Vt diffusions, which share one hvtp."""
        keepers = self.region("diff").interacting(self.region("hvtp"))
        assert not keepers.is_empty(), "the source cell must hold a high-Vt diffusion"
        assert self.region("hvtp").count() == 1, "the source cell must hold one hvtp"
        return keepers.bbox()

    def gates(self):
        return self.region("poly") & self.region("diff")

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


# edit the frame
def height(editor, change):
    editor.move("boundary", "top", editor.units(editor.template.height), editor.units(editor.template.height + change))


def width(editor, change):
    delta = editor.units(change)
    overhang = editor.units(editor.template["wells"]["nwell_side_overhang"])
    right = editor.width
    editor.stretch(right + overhang, delta)
    editor.stretch(right, delta)


def widen(editor, change):
    """Carry every shape that reaches the right edge, or the n-well overhang past it, out by change."""
    delta = editor.units(change)
    right = editor.width
    edges = (right, right + editor.units(editor.template["wells"]["nwell_side_overhang"]))
    world = editor.world
    for index in editor.layout.layer_indexes():
        region = db.Region(editor.cell.shapes(index))
        if region.is_empty():
            continue
        grown = region.dup()
        for at in edges:
            sliver = region & db.Region(db.Box(at - 1, world.bottom, at, world.top))
            for piece in sliver.each():
                grown.insert(db.Box(at, piece.bbox().bottom, at + delta, piece.bbox().top))
        if not (grown ^ region).is_empty():
            info = editor.layout.get_info(index)
            editor.replace((info.layer, info.datatype), grown.merged())


def rails(editor, vgnd, vpwr):
    half = editor.units(editor.template["rails"]["met1_width"]) // 2
    top = editor.units(editor.template.height)
    if vgnd:
        editor.move("met1", "top", half, half + editor.units(vgnd))
    if vpwr:
        editor.move("met1", "bottom", top - half, top - half - editor.units(vpwr))


def band_edge(name, side, key, table="wells"):
    def edit(editor, change):
        at = editor.template[table][key]
        if isinstance(at, list):
            at = at[0 if side == "bottom" else 1]
        editor.move(name, side, editor.units(at), editor.units(at + change))
    return edit


# edit hvtp and the keeper
def hvtp_enclosure(side):
    def edit(editor, short):
        diff = editor.keeper()
        hvtp = editor.region("hvtp").bbox()
        enclosure = editor.units(editor.template["hvtp"]["enclosure"]) - editor.units(short)
        edge = {"left": (hvtp.left, diff.left - enclosure), "right": (hvtp.right, diff.right + enclosure),
                "bottom": (hvtp.bottom, diff.bottom - enclosure), "top": (hvtp.top, diff.top + enclosure)}[side]
        editor.move("hvtp", side, *edge)
    return edit


def hvtp_keepout(editor, excess):
    hvtp = editor.region("hvtp").bbox()
    limit = editor.width - editor.units(editor.template["hvtp"]["edge_keepout"])
    editor.move("hvtp", "right", hvtp.right, limit + editor.units(excess))


def hvtp_keepout_top(editor, excess):
    hvtp = editor.region("hvtp").bbox()
    limit = editor.units(editor.template.height) - editor.units(editor.template["hvtp"]["edge_keepout"])
    editor.move("hvtp", "top", hvtp.top, limit + editor.units(excess))


def nearest_left_gate(editor, box):
    """The standard-Vt gate left of box, nearest to it, overlapping its rows."""
    gates = editor.gates() - editor.region("diff").interacting(editor.region("hvtp"))
    candidates = [g.bbox() for g in gates.each() if g.bbox().right <= box.left and g.bbox().top > box.bottom and g.bbox().bottom < box.top]
    assert candidates, "the source cell must hold a standard-Vt gate left of its hvtp"
    return max(candidates, key=lambda gate: gate.right)


def hvtp_gate_spacing(editor, excess):
    hvtp = editor.region("hvtp").bbox()
    gate = nearest_left_gate(editor, hvtp)
    spacing = editor.units(editor.template["hvtp"]["gate_spacing"])
    editor.move("hvtp", "left", hvtp.left, gate.right + spacing - editor.units(excess))


def keeper_to_standard_gate(editor, excess):
    # Bring the keeper and its hvtp together, so the enclosure stays exact
    # and only the distances to the gate shrink.
    keeper = editor.keeper()
    hvtp = editor.region("hvtp").bbox()
    gate = nearest_left_gate(editor, hvtp)
    numbers = editor.template["hvtp"]
    left = gate.right + editor.units(numbers["keeper_gate_clearance"]) - editor.units(excess)
    rows = db.Box(editor.world.left, keeper.bottom, editor.world.right, keeper.top)
    editor.move("diff", "left", keeper.left, left, rows)
    editor.move("hvtp", "left", hvtp.left, left - editor.units(numbers["enclosure"]))


def keeper_to_keeper_gate(editor, excess):
    # Place a second high-Vt pfet right of the keeper, under the same hvtp
    # and against the right keep-out, so that no rule but the keeper's
    # clearance can see it.
    numbers = editor.template["hvtp"]
    clearance = editor.units(numbers["keeper_gate_clearance"])
    keeper = editor.keeper()
    own = [gate.bbox() for gate in (editor.gates() & db.Region(keeper)).each()]
    last = max(own, key=lambda gate: gate.right)
    gate_left = keeper.right + clearance
    gate_right = gate_left + last.width()

    # Widen the cell by whole sites where the keeper lies too close to the
    # right keep-out to hold the second pfet, so that the width stays legal.
    keepout = editor.units(numbers["edge_keepout"]) + editor.units(numbers["enclosure"])
    while gate_right >= editor.width - keepout:
        widen(editor, editor.template.site_width)
    hvtp_right = editor.width - editor.units(numbers["edge_keepout"])
    diff_right = hvtp_right - editor.units(numbers["enclosure"])
    endcap = editor.units(rules.POLY_ENDCAP)
    editor.add("poly", db.Box(gate_left, keeper.bottom - endcap, gate_right, keeper.top + endcap))
    editor.add("diff", db.Box(last.right + clearance - editor.units(excess), keeper.bottom, diff_right, keeper.top))
    hvtp = editor.region("hvtp").bbox()
    editor.move("hvtp", "right", hvtp.right, hvtp_right)


# move one pin
def pin_moved(net, dx, dy):
    def edit(editor, offset):
        spec = PIN[editor.template["pins"]["layer"]]
        label = LABEL[editor.template["pins"]["layer"]]
        shapes = editor.cell.shapes(editor.index(spec))
        texts = db.Texts(editor.cell.shapes(editor.index(label)))
        step = editor.units(offset)
        for shape in list(shapes.each()):
            names = {text.string for text in texts.interacting(db.Region(shape.polygon)).each()}
            if net in names:
                shapes.replace(shape, shape.polygon.moved(dx * step, dy * step))
                return
        raise AssertionError(f"the source cell has no {net} pin")
    return edit


@dataclass
class Case:
    name: str
    source: str
    rules: set
    edit: object
    mirror: bool = False
    at_limit: bool = False

    def write(self, sources, template, folder, excess):
        editor = Editor(sources[self.source], template)
        self.edit(editor, excess)
        if self.mirror:
            editor.mirror()
        return editor.write(Path(folder) / f"{self.name}.gds")


KEEPER = "obk_dmaj3_4"
TAP = "obk_tap"

# Every case fails when it is drawn 0.005 um past its limit. A case marked
# at_limit must also pass when drawn exactly at the limit, which shows that
# the edit touches nothing else.
CASES = [
    Case("height_tall", KEEPER, {"height"}, height),
    Case("height_short", KEEPER, {"height"}, lambda e, x: height(e, -x)),
    Case("width_wide", KEEPER, {"width"}, width),
    Case("width_narrow", KEEPER, {"width"}, lambda e, x: width(e, -x)),
    Case("vgnd_wide", KEEPER, {"rails"}, lambda e, x: rails(e, x, 0)),
    Case("vgnd_narrow", KEEPER, {"rails"}, lambda e, x: rails(e, -x, 0)),
    Case("vpwr_wide", KEEPER, {"rails"}, lambda e, x: rails(e, 0, x)),
    Case("vpwr_narrow", KEEPER, {"rails"}, lambda e, x: rails(e, 0, -x)),
    Case("vgnd_wide_vpwr_narrow", KEEPER, {"rails"}, lambda e, x: rails(e, x, -x)),
    Case("vgnd_narrow_vpwr_wide", KEEPER, {"rails"}, lambda e, x: rails(e, -x, x)),
    Case("nwell_bottom_low", KEEPER, {"well edge"}, lambda e, x: band_edge("nwell", "bottom", "nwell_bottom")(e, -x)),
    Case("nwell_bottom_high", KEEPER, {"well edge"}, band_edge("nwell", "bottom", "nwell_bottom")),
    Case("nwell_top_low", KEEPER, {"well edge"}, lambda e, x: band_edge("nwell", "top", "nwell_top")(e, -x)),
    Case("nwell_top_high", TAP, {"well edge"}, band_edge("nwell", "top", "nwell_top")),
    Case("nsdm_top_high", KEEPER, {"implant edges"}, band_edge("nsdm", "top", "nsdm_top")),
    Case("nsdm_top_low", KEEPER, {"implant edges"}, lambda e, x: band_edge("nsdm", "top", "nsdm_top")(e, -x)),
    Case("psdm_bottom_high", KEEPER, {"implant edges"}, band_edge("psdm", "bottom", "psdm_bottom")),
    Case("psdm_bottom_low", TAP, {"implant edges"}, lambda e, x: band_edge("psdm", "bottom", "psdm_bottom")(e, -x)),
    Case("tap_psdm_island_high", TAP, {"implant edges"}, band_edge("psdm", "top", "ptap_psdm_y", "taps")),
    Case("tap_nsdm_island_low", TAP, {"implant edges"}, lambda e, x: band_edge("nsdm", "bottom", "ntap_nsdm_y", "taps")(e, -x)),
    Case("hvtp_keepout_right", KEEPER, {"hvtp keep-out"}, hvtp_keepout, at_limit=True),
    Case("hvtp_keepout_left", KEEPER, {"hvtp keep-out"}, hvtp_keepout, mirror=True, at_limit=True),
    Case("hvtp_keepout_top", KEEPER, {"hvtp keep-out"}, hvtp_keepout_top, at_limit=True),
    Case("hvtp_enclosure_left", KEEPER, {"hvtp enclosure"}, hvtp_enclosure("left"), at_limit=True),
    Case("hvtp_enclosure_right", KEEPER, {"hvtp enclosure"}, hvtp_enclosure("right"), at_limit=True),
    Case("hvtp_enclosure_bottom", KEEPER, {"hvtp enclosure"}, hvtp_enclosure("bottom"), at_limit=True),
    Case("hvtp_enclosure_top", KEEPER, {"hvtp enclosure"}, hvtp_enclosure("top"), at_limit=True),
    Case("hvtp_gate_spacing_left", KEEPER, {"hvtp gate spacing"}, hvtp_gate_spacing, at_limit=True),
    Case("hvtp_gate_spacing_right", KEEPER, {"hvtp gate spacing"}, hvtp_gate_spacing, mirror=True, at_limit=True),
    # hvtp enclosure plus gate spacing equals the keeper clearance, so a
    # standard-Vt gate too close to the keeper is always too close to hvtp
    Case("keeper_standard_gate_left", KEEPER, {"keeper clearance", "hvtp gate spacing"}, keeper_to_standard_gate, at_limit=True),
    Case("keeper_standard_gate_right", KEEPER, {"keeper clearance", "hvtp gate spacing"}, keeper_to_standard_gate, mirror=True, at_limit=True),
    Case("keeper_hvt_gate_right", KEEPER, {"keeper clearance"}, keeper_to_keeper_gate, at_limit=True),
    Case("keeper_hvt_gate_left", KEEPER, {"keeper clearance"}, keeper_to_keeper_gate, mirror=True, at_limit=True),
    Case("pin_right", KEEPER, {"pins"}, pin_moved("A", 1, 0)),
    Case("pin_left", KEEPER, {"pins"}, pin_moved("A", -1, 0)),
    Case("pin_down", KEEPER, {"pins"}, pin_moved("CLK", 0, -1)),
    Case("pin_up", KEEPER, {"pins"}, pin_moved("CLK", 0, 1)),
]

REQUIRED = {"boundary": KEEPER, "met1": TAP, "li1": KEEPER, "nwell": KEEPER, "nsdm": TAP, "psdm": KEEPER, "diff": KEEPER}


def without_layer(sources, template, folder, name):
    editor = Editor(sources[REQUIRED[name]], template)
    editor.layout.clear_layer(editor.index(LAYERS[name]))
    return editor.write(Path(folder) / f"no_{name}.gds")


def two_top_cells(sources, template, folder):
    editor = Editor(sources[KEEPER], template)
    extra = editor.layout.create_cell("obk_extra")
    extra.shapes(editor.index(LAYERS["boundary"])).insert(db.Box(0, 0, 1, 1))
    return editor.write(Path(folder) / "two_top_cells.gds")


def garbage(folder):
    path = Path(folder) / "garbage.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(512)))
    return path
