# Row template check

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import template as tmpl
from ..kit import LABEL, LAYERS, PIN

FRAME_LAYERS = ("boundary", "met1", "li1", "nwell", "nsdm", "psdm")


@dataclass
class Failure:
    cell: str
    rule: str
    text: str

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.text}"


class Limits:
    """Template numbers on the database grid of one layout."""

    def __init__(self, template, dbu):
        self.template = template
        self.dbu = dbu

    def value(self, table, key):
        try:
            return self.template[table][key]
        except KeyError:
            raise tmpl.TemplateError(f"row template {self.template.path} has no {table}.{key}")

    def __call__(self, table, key, index=None):
        value = self.value(table, key)
        if index is not None:
            value = value[index]
        return self.grid(value, f"{table}.{key}")

    def grid(self, value, name):
        units = value / self.dbu
        if abs(units - round(units)) > 1e-6:
            raise tmpl.TemplateError(f"{name} = {value} is off the {self.dbu} um database grid")
        return int(round(units))


class Check:
    def __init__(self, layout, cell, template):
        self.layout = layout
        self.cell = cell
        self.template = template
        self.limits = Limits(template, layout.dbu)
        self.failures = []

    # format lengths in um
    def um(self, value):
        return f"{value * self.layout.dbu:.3f}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def box(self, box):
        return f"{self.point(box.left, box.bottom)}-{self.point(box.right, box.top)}"

    def fail(self, rule, text):
        self.failures.append(Failure(self.cell.name, rule, text))


class CellCheck(Check):
    def __init__(self, layout, cell, template):
        super().__init__(layout, cell, template)
        self.regions = {}

    def fail_pieces(self, rule, region, text):
        for polygon in region.each():
            self.fail(rule, f"{text} at {self.box(polygon.bbox())}")

    def fail_pairs(self, rule, pairs, text, limit):
        for pair in pairs.each():
            self.fail(rule, f"{text} {self.um(pair.distance())} um, less than {self.um(limit)}, at {self.box(pair.bbox())}")

    def layer_index(self, spec):
        return self.layout.layer(db.LayerInfo(*spec))

    def region(self, spec):
        return db.Region(self.cell.begin_shapes_rec(self.layer_index(spec))).merged()

    def run(self):
        limits = self.limits
        self.height = limits("site", "height")
        self.site_width = limits("site", "width")

        # read the layers
        for name in FRAME_LAYERS + ("diff", "poly", "hvtp"):
            self.regions[name] = self.region(LAYERS[name])
        if not self.check_layers():
            return self.failures

        # take the width from the boundary
        width = self.check_boundary()
        if width is None:
            return self.failures
        self.width = width
        bounds = self.cell.bbox() + db.Box(0, 0, width, self.height)
        self.world = bounds.enlarged(bounds.width() + 1, bounds.height() + 1)

        self.check_rails()
        self.check_well()
        self.check_implants()
        self.check_hvtp()
        self.check_pins()
        return self.failures

    def check_layers(self):
        required = list(FRAME_LAYERS)
        if not self.regions["poly"].is_empty():
            required.append("diff")
        for name in required:
            if self.regions[name].is_empty():
                layer, datatype = LAYERS[name]
                self.fail("layers", f"no {name} shapes on {layer}/{datatype}")
        return not self.failures

    def check_boundary(self):
        boundary = self.regions["boundary"]
        polygons = list(boundary.each())
        if len(polygons) != 1 or not polygons[0].is_box():
            self.fail("boundary", f"the boundary is not one box, it covers {self.box(boundary.bbox())}")
            return None
        box = polygons[0].bbox()
        if box.left != 0 or box.bottom != 0:
            self.fail("boundary", f"lower left corner at {self.point(box.left, box.bottom)}, not at the origin")
        if box.height() != self.height:
            self.fail("height", f"{self.um(box.height())} um, the site height is {self.um(self.height)} um, boundary {self.box(box)}")
        if box.width() % self.site_width:
            sites = box.width() / self.site_width
            self.fail("width", f"{self.um(box.width())} um is {sites:.4f} sites of {self.um(self.site_width)} um, boundary {self.box(box)}")
        return box.right

    def check_rails(self):
        width = self.limits("rails", "met1_width")
        if width % 2:
            raise tmpl.TemplateError(f"rails.met1_width = {width * self.layout.dbu} cannot be centred on the database grid")
        half = width // 2
        met1 = self.regions["met1"]
        for net, y in (("VGND", 0), ("VPWR", self.height)):
            band = db.Region(db.Box(0, y - half, self.width, y + half))
            rail = met1.interacting(band)
            self.fail_pieces("rails", rail - band, f"{net} met1 outside its {self.um(width)} um rail on y = {self.um(y)}")
            self.fail_pieces("rails", band - met1, f"{net} rail without met1")

    def check_well(self):
        limits = self.limits
        bottom = limits("wells", "nwell_bottom")
        top = limits("wells", "nwell_top")
        overhang = limits("wells", "nwell_side_overhang")
        nwell = self.regions["nwell"]
        allowed = db.Region(db.Box(-overhang, bottom, self.width + overhang, top))
        required = db.Region(db.Box(0, bottom, self.width, top))
        span = f"{self.um(bottom)} to {self.um(top)}"
        self.fail_pieces("well edge", nwell - allowed, f"nwell outside {span} (side overhang {self.um(overhang)})")
        self.fail_pieces("well edge", required - nwell, f"no nwell inside {span}")

    def check_implants(self):
        limits = self.limits
        expected = {}
        for name in ("nsdm", "psdm"):
            bottom, top = limits("wells", f"{name}_bottom"), limits("wells", f"{name}_top")
            expected[name] = db.Region(db.Box(0, bottom, self.width, top))

        # cut the tap islands into the opposite implant
        if self.cell.name == self.limits.value("taps", "cell"):
            islands = {
                "psdm": db.Region(db.Box(0, limits("taps", "ptap_psdm_y", 0), self.width, limits("taps", "ptap_psdm_y", 1))),
                "nsdm": db.Region(db.Box(0, limits("taps", "ntap_nsdm_y", 0), self.width, limits("taps", "ntap_nsdm_y", 1))),
            }
            expected = {
                "nsdm": (expected["nsdm"] - islands["psdm"]) | islands["nsdm"],
                "psdm": (expected["psdm"] - islands["nsdm"]) | islands["psdm"],
            }

        for name, band in expected.items():
            drawn = self.regions[name]
            self.fail_pieces("implant edges", drawn - band, f"{name} where the template has none")
            self.fail_pieces("implant edges", band - drawn, f"no {name} where the template has it")

    def check_hvtp(self):
        hvtp = self.regions["hvtp"]
        if hvtp.is_empty():
            return
        limits = self.limits
        keepout = limits("hvtp", "edge_keepout")
        world = self.world

        # check the keep-out along both side edges and the top edge, where flipped rows meet across VPWR
        left = db.Region(db.Box(world.left, world.bottom, keepout, world.top))
        right = db.Region(db.Box(self.width - keepout, world.bottom, world.right, world.top))
        top = db.Region(db.Box(world.left, self.height - keepout, world.right, world.top))
        for side, zone in (("left", left), ("right", right), ("top", top)):
            self.fail_pieces("hvtp keep-out", hvtp & zone, f"hvtp within {self.um(keepout)} um of the {side} edge")

        # Split the gates by threshold. A gate under hvtp makes its whole
        # diffusion high-Vt, while hvtp over the source or drain of a
        # standard pfet sets no threshold and is left to the gate spacing.
        diff = self.regions["diff"]
        gates = self.regions["poly"] & diff
        high_gates = gates.interacting(hvtp)
        keepers = diff.interacting(high_gates)
        if keepers.is_empty():
            return
        standard_gates = gates - high_gates

        enclosure = limits("hvtp", "enclosure")
        self.fail_pairs("hvtp enclosure", hvtp.enclosing_check(keepers, enclosure), "hvtp encloses the high-Vt diffusion by", enclosure)
        self.fail_pieces("hvtp enclosure", keepers - hvtp, "high-Vt diffusion outside hvtp")

        spacing = limits("hvtp", "gate_spacing")
        self.fail_pairs("hvtp gate spacing", hvtp.separation_check(standard_gates, spacing), "hvtp to a standard-Vt gate", spacing)

        clearance = limits("hvtp", "keeper_gate_clearance")
        for polygon in keepers.each():
            keeper = db.Region(polygon)
            others = gates - keeper
            self.fail_pairs("keeper clearance", keeper.separation_check(others, clearance), "keeper diffusion to another gate", clearance)

    def check_pins(self):
        limits = self.limits
        layer = limits.value("pins", "layer")
        if layer not in PIN or layer not in LAYERS:
            raise tmpl.TemplateError(f"pins.layer = '{layer}' has no pin purpose in the kit")
        landing = limits("pins", "landing")
        pitch, first_y = limits("tracks", "pitch"), limits("tracks", "first_y")
        column_pitch, first_x = limits("tracks", "vertical_pitch"), limits("tracks", "first_x")
        count = limits.value("tracks", "count")
        self.columns = (first_x, column_pitch, max(0, (self.width - first_x) // column_pitch + 1))
        self.rows = (first_y, pitch, count)
        self.landing = landing
        self.pin_layer = layer
        self.pin_drawing = self.region(LAYERS[layer])
        self.pin_labels = db.Texts(self.cell.begin_shapes_rec(self.layer_index(LABEL[layer])))

        # walk every pin shape as drawn
        shapes = self.cell.begin_shapes_rec(self.layer_index(PIN[layer]))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                self.check_pin(shape.polygon.transformed(shapes.trans()))
            shapes.next()

    def check_pin(self, polygon):
        box = polygon.bbox()
        names = sorted({text.string for text in self.pin_labels.interacting(db.Region(polygon)).each()})
        net = "/".join(names) or "unlabelled"
        where = self.box(box)
        layer, datatype = LABEL[self.pin_layer]
        if not names:
            self.fail("pins", f"pin at {where} has no label on {layer}/{datatype}")
        if not polygon.is_box():
            self.fail("pins", f"{net} pin at {where} is not a rectangle")
        if box.width() < self.landing or box.height() < self.landing:
            size = f"{self.um(box.width())} x {self.um(box.height())} um"
            self.fail("pins", f"{net} landing {size} at {where} is under {self.um(self.landing)} um square")
        if not (db.Region(polygon) - self.pin_drawing).is_empty():
            self.fail("pins", f"{net} pin at {where} is not covered by {self.pin_layer}")

        # compare doubled centres to stay on integers
        centre_x, centre_y = box.left + box.right, box.bottom + box.top
        track_x = 2 * nearest_track(centre_x, *self.columns)
        track_y = 2 * nearest_track(centre_y, *self.rows)

        # allow one database unit either way
        if abs(centre_x - track_x) > 2 or abs(centre_y - track_y) > 2:
            centre = f"({self.um(centre_x / 2)}, {self.um(centre_y / 2)})"
            crossing = f"({self.um(track_x / 2)}, {self.um(track_y / 2)})"
            self.fail("pins", f"{net} landing centred at {centre}, off the track crossing {crossing}")


def nearest_track(doubled, first, pitch, count):
    index = round((doubled - 2 * first) / (2 * pitch))
    index = min(max(index, 0), max(count - 1, 0))
    return first + index * pitch


class BlockCheck(Check):
    def run(self):
        limits = self.limits
        self.height = limits("site", "height")
        self.sites = limits.value("taps", "pitch_sites")
        self.pitch = self.sites * limits("site", "width")
        self.limit = limits("taps", "limit")
        self.tap = limits.value("taps", "cell")

        rows = self.find_rows()
        if not rows:
            return self.failures
        if not any(name == self.tap for cells in rows.values() for _, name in cells):
            self.fail("taps", f"no {self.tap} in any of the {len(rows)} rows")
            return self.failures
        for bottom in sorted(rows):
            self.check_row(bottom, sorted(rows[bottom], key=lambda cell: (cell[0].left, cell[0].right)))
        return self.failures

    def find_rows(self):
        """Group the row cells placed in the top cell by the bottom edge of their boundary."""
        layer, datatype = LAYERS["boundary"]
        boundary = self.layout.layer(db.LayerInfo(layer, datatype))
        frames = {}
        rows = {}

        # place each cell's boundary, so that a flipped row keeps its own y
        for instance in self.cell.each_inst():
            index = instance.cell_index
            if index not in frames:
                frames[index] = db.Region(self.layout.cell(index).begin_shapes_rec(boundary)).bbox()
            frame = frames[index]
            if frame.empty():
                continue
            name = instance.cell.name
            for trans in instance.cell_inst.each_cplx_trans():
                placed = frame.transformed(trans)
                if placed.height() != self.height:
                    self.fail("rows", f"{name} at {self.box(placed)} is {self.um(placed.height())} um high, not the row height of {self.um(self.height)} um")
                    continue
                rows.setdefault(placed.bottom, []).append((placed, name))

        if not rows:
            self.fail("rows", f"the top cell places no row cell (a boundary on {layer}/{datatype} of the row height)")
        bottoms = sorted(rows)
        for lower, upper in zip(bottoms, bottoms[1:]):
            if upper - lower < self.height:
                self.fail("rows", f"the rows at y = {self.um(lower)} and y = {self.um(upper)} overlap")
        return rows

    def cells_at(self, cells, x):
        names = sorted({name for box, name in cells if box.left <= x <= box.right})
        return "/".join(names) or "no cell"

    def check_row(self, bottom, cells):
        where = f"row at y = {self.um(bottom)}"
        left = cells[0][0].left
        right = max(box.right for box, _ in cells)
        taps = [box for box, name in cells if name == self.tap]
        if not taps:
            self.fail("taps", f"{where}: no {self.tap} from x = {self.um(left)} to x = {self.um(right)}")
            return
        limit = f"more than {self.um(self.limit)} um"

        # measure the row ends to the outer taps
        first = taps[0]
        last = max(taps, key=lambda box: box.right)
        for side, end, reach, tap in (("left", left, first.left - left, first), ("right", right, right - last.right, last)):
            if reach > self.limit:
                self.fail("tap distance", f"{where}: the {side} end at x = {self.um(end)} ({self.cells_at(cells, end)}) "
                                          f"is {self.um(reach)} um from the {self.tap} at {self.box(tap)}, {limit}")

        # compare neighbouring taps, left edge to left edge
        for one, other in zip(taps, taps[1:]):
            spacing = other.left - one.left
            if spacing > self.pitch:
                self.fail("tap pitch", f"{where}: the {self.tap} at x = {self.um(one.left)} and x = {self.um(other.left)} are "
                                       f"{self.um(spacing)} um apart, more than {self.sites} sites ({self.um(self.pitch)} um)")

            # The farthest point between two taps lies halfway, and can fall
            # on half a database unit.
            gap = other.left - one.right
            if gap > 2 * self.limit:
                middle = (one.right + other.left) / 2
                self.fail("tap distance", f"{where}: x = {middle * self.layout.dbu:.4f} ({self.cells_at(cells, middle)}) is "
                                          f"{gap * self.layout.dbu / 2:.4f} um from the {self.tap} on either side, {limit}")


class OpenError(Exception):
    pass


def open_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise OpenError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise OpenError(f"{path} cannot be read as GDS ({str(err).split(' in Layout.read')[0]})")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise OpenError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        listed = ", ".join(cell.name for cell in tops) or "none"
        raise OpenError(f"{path} has {len(tops)} top cells ({listed}), name one with --cell")
    return layout, tops[0]


def run_check(kind, path, template, name=None):
    try:
        layout, cell = open_cell(path, name)
    except OpenError as err:
        label = name or Path(path).stem
        return label, [Failure(label, "open", str(err))]
    return cell.name, kind(layout, cell, template).run()


def check_file(path, template, name=None):
    """Hold one GDS file to the row template and return (cell name, failures)."""
    return run_check(CellCheck, path, template, name)


def check_block(path, template, name=None):
    """Hold the rows of a placed block to the template's taps and return (top cell name, failures)."""
    return run_check(BlockCheck, path, template, name)


def main(template, args):
    paths = [Path(path) for path in args.gds]
    blocks = [Path(path) for path in getattr(args, "block", None) or []]
    if not paths and not blocks:
        folder = tmpl.ROOT / "build" / "gds"
        paths = sorted(folder.glob("*.gds"))
        if not paths:
            print(f"check-template: no GDS files in {folder}; run obkeep build --all first", file=sys.stderr)
            return 1

    failed = 0
    checks = [(path, check_file, "the row template") for path in paths]
    checks += [(path, check_block, "the row template's taps") for path in blocks]
    for path, check, rules in checks:
        name, failures = check(path, template, getattr(args, "cell", None))
        for failure in failures:
            print(failure)
        if failures:
            failed += 1
            print(f"{path}: {name} fails {rules} with {len(failures)} failure{'s' if len(failures) > 1 else ''}")
        else:
            print(f"{path}: {name} passes {rules}")
    return 1 if failed else 0
