# gdstk cell generator

import datetime
import itertools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import kit
from . import rules as R

RAIL_NETS = ("VGND", "VPWR")
STAMP = datetime.datetime(2026, 1, 1)


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / 0.005) * 0.005, 4)


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    polygons: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1, net=""):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {box}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, layer, text, x, y, pin_box=None):
        self.labels.append((layer, text, snap(x), snap(y), pin_box))

    def polygon(self, layer, points):
        self.polygons.append((layer, [(snap(x), snap(y)) for x, y in points]))

    def boxes(self, layer):
        return [s.box for s in self.shapes if s.layer == layer]

    def write(self, path):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell(self.name)
        by_layer = {}
        for shape in self.shapes:
            box = shape.box
            by_layer.setdefault(shape.layer, []).append(gdstk.rectangle(box[:2], box[2:]))
        for layer, points in self.polygons:
            by_layer.setdefault(layer, []).append(gdstk.Polygon(points))
        for layer, polys in by_layer.items():
            number, datatype = kit.LAYERS[layer]
            # cuts stay as drawn; every other layer is merged
            if layer not in ("licon", "mcon"):
                polys = gdstk.boolean(polys, [], "or", precision=1e-4)
            for poly in polys:
                poly.layer, poly.datatype = number, datatype
                cell.add(poly)
        for layer, text, x, y, pin_box in self.labels:
            if pin_box:
                number, datatype = kit.PIN[layer]
                cell.add(gdstk.rectangle(pin_box[:2], pin_box[2:], layer=number, datatype=datatype))
            number, datatype = kit.LABEL[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        # a fixed timestamp keeps rebuilt files equal byte for byte
        lib.write_gds(str(path), timestamp=STAMP)


def draw_frame(cell, template):
    """Rails, wells and implants that every cell of the row shares."""
    w, h = cell.width, cell.height
    rails = template["rails"]
    wells = template["wells"]

    # rails with doubled mcon
    m1_half = rails["met1_width"] / 2
    li_half = rails["li1_width"] / 2
    for net, y in (("VGND", 0.0), ("VPWR", h)):
        cell.rect("met1", 0, y - m1_half, w, y + m1_half, net)
        cell.rect("li1", 0, y - li_half, w, y + li_half, net)
        x = rails["mcon_first_x"]
        while x < w:
            for dy in rails["mcon_rows_y"]:
                cell.rect("mcon", x - R.MCON / 2, y + dy - R.MCON / 2, x + R.MCON / 2, y + dy + R.MCON / 2, net)
            x += rails["mcon_pitch"]
        pin = (0, snap(y - m1_half), w, snap(y + m1_half))
        cell.label("met1", net, w / 2, y, pin)

    # n-well and implants at the template's heights
    over = wells["nwell_side_overhang"]
    cell.rect("nwell", -over, wells["nwell_bottom"], w + over, wells["nwell_top"], "VPB")
    cell.label("nwell", "VPB", w / 2, h, (snap(w / 2 - 0.085), snap(h - 0.085), snap(w / 2 + 0.085), snap(h + 0.085)))
    cell.label("pwell", "VNB", w / 2, 0, (snap(w / 2 - 0.085), -0.085, snap(w / 2 + 0.085), 0.085))
    cell.rect("boundary", 0, 0, w, h)


def draw_implants(cell, template, islands=()):
    """Template implants, with islands of the opposite implant over taps."""
    w = cell.width
    wells = template["wells"]
    for layer, lo, hi in (("nsdm", wells["nsdm_bottom"], wells["nsdm_top"]), ("psdm", wells["psdm_bottom"], wells["psdm_top"])):
        cuts = sorted((i_lo, i_hi) for i_layer, i_lo, i_hi in islands if lo <= i_lo < hi and i_layer != layer)
        y = lo
        for cut_lo, cut_hi in cuts:
            cell.rect(layer, 0, y, w, cut_lo)
            y = cut_hi
        cell.rect(layer, 0, y, w, hi)
    for layer, lo, hi in islands:
        cell.rect(layer, 0, lo, w, hi)


class Generator:
    """Draws a domino or static cell from its schematic and cell.toml."""

    def __init__(self, template, spec, schematic):
        self.t = template
        self.spec = spec
        self.schematic = schematic
        self.pitch = template.site_width / 2
        self.height = template.height
        self.width = snap(spec["sites"] * template.site_width)
        self.cell = CellLayout(spec["name"], self.width, self.height)
        self.rail_li = template["rails"]["li1_width"] / 2
        self.dyn = template["dynamic_node"]["net"]

    def x(self, h):
        return snap(h * self.pitch)

    # diffusion strips with their contacts and gates
    def strip_box(self, spec):
        first, seq = spec["h"], spec["seq"]
        if len(seq) % 2 == 0:
            raise LayoutError(f"{self.cell.name}: strip at h={first} must start and end with a contact")
        lo, hi = spec["y"]
        if hi <= lo:
            raise LayoutError(f"{self.cell.name}: strip at h={first} has its top at or below its bottom")
        x0 = self.x(first) - R.LICON / 2 - R.DIFF_LICON_END
        x1 = self.x(first + len(seq) - 1) + R.LICON / 2 + R.DIFF_LICON_END
        return (snap(x0), lo, snap(x1), hi)

    def strip_gates(self, spec):
        """Channel boxes of a strip, as (h, net, box)."""
        lo, hi = spec["y"]
        gates = []
        for index in range(1, len(spec["seq"]), 2):
            h = spec["h"] + index
            xc = self.x(h)
            gates.append((h, spec["seq"][index], (snap(xc - R.POLY_WIDTH / 2), lo, snap(xc + R.POLY_WIDTH / 2), hi)))
        return gates

    def strip(self, spec):
        kind = spec["type"]
        lo, hi = spec["y"]
        seq = spec["seq"]
        first = spec["h"]
        box = self.strip_box(spec)
        short = spec.get("short", {})
        c = self.cell
        c.rect("diff", *box)
        for index, net in enumerate(seq):
            xc = self.x(first + index)
            if index % 2:
                c.rect("poly", xc - R.POLY_WIDTH / 2, lo - R.POLY_ENDCAP, xc + R.POLY_WIDTH / 2, hi + R.POLY_ENDCAP, net)
            elif net != "-":
                self.diff_contact(xc, lo, hi, net, kind, short.get(net))
        return box

    def check_strips(self):
        """Strips keep the kit's spacings to each other, and the keeper its clearance."""
        strips = self.spec.get("strip", [])
        boxes = [self.strip_box(strip) for strip in strips]
        clearance = self.t["hvtp"]["keeper_gate_clearance"]
        for (i, a), (j, b) in itertools.combinations(enumerate(strips), 2):
            distance = gap(boxes[i], boxes[j])
            if distance < R.DIFF_SPACE - 1e-6:
                raise LayoutError(
                    f"{self.cell.name}: strips at h={a['h']}, y={a['y']} and h={b['h']}, y={b['y']} "
                    f"are {distance:.3f} um apart, under the diffusion spacing {R.DIFF_SPACE}"
                )
            self.check_end_caps(a, b)
        for index, strip in enumerate(strips):
            if not strip.get("model", "").endswith("_hvt"):
                continue
            for other_index, other in enumerate(strips):
                if other_index == index:
                    continue
                for h, net, box in self.strip_gates(other):
                    distance = gap(boxes[index], box)
                    if distance < clearance - 1e-6:
                        raise LayoutError(
                            f"{self.cell.name}: the keeper's diffusion at h={strip['h']} is {distance:.3f} um "
                            f"from the gate {net} at h={h}, under the keeper clearance {clearance}"
                        )

    def check_end_caps(self, a, b):
        """Gates of two strips on different nets keep the poly spacing between their end caps."""
        for h, net, box in self.strip_gates(a):
            for other_h, other_net, other_box in self.strip_gates(b):
                if net == other_net:
                    continue
                space = gap(grown(box, R.POLY_ENDCAP), grown(other_box, R.POLY_ENDCAP))
                if space < R.POLY_SPACE - 1e-6:
                    raise LayoutError(
                        f"{self.cell.name}: gates {net} at h={h} and {other_net} at h={other_h} leave {space:.3f} um "
                        f"between their end caps, under the poly spacing {R.POLY_SPACE}"
                    )

    def pad_box(self, spec):
        """The poly pad of a poly contact."""
        xc, yc = self.x(spec["h"]), spec["y"]
        half_x, half_y = R.LICON / 2 + R.POLY_LICON, R.LICON / 2 + R.POLY_LICON_END
        return (snap(xc - half_x), snap(yc - half_y), snap(xc + half_x), snap(yc + half_y))

    def shared_columns(self):
        """Poly across the gap where one gate net runs through two stacked strips of a type."""
        strips = self.spec.get("strip", [])
        for a, b in itertools.combinations(strips, 2):
            if a["type"] != b["type"]:
                continue
            lower, upper = sorted((a, b), key=lambda strip: strip["y"][0])
            above = {h: net for h, net, _ in self.strip_gates(upper)}
            for h, net, _ in self.strip_gates(lower):
                if above.get(h) != net:
                    continue
                xc = self.x(h)
                strap = (snap(xc - R.POLY_WIDTH / 2), lower["y"][1], snap(xc + R.POLY_WIDTH / 2), upper["y"][0])
                for pad in self.spec.get("pcon", []):
                    space = gap(strap, self.pad_box(pad))
                    if pad["net"] != net and space < R.POLY_SPACE - 1e-6:
                        raise LayoutError(
                            f"{self.cell.name}: the shared gate {net} at h={h} comes {space:.3f} um from the poly contact of "
                            f"{pad['net']} at h={pad['h']}, under the poly spacing {R.POLY_SPACE}"
                        )
                self.cell.rect("poly", *strap, net)

    def diff_contact(self, xc, lo, hi, net, kind, limit):
        c = self.cell
        bottom = lo + R.DIFF_LICON_END
        top = hi - R.DIFF_LICON_END
        if net not in RAIL_NETS:
            # keep the contact's li1 clear of the rails, by double spacing on dyn
            space = self.t["dynamic_node"]["li1_spacing"] if net == self.dyn else R.LI_SPACE
            bottom = max(bottom, self.rail_li + space + R.LI_LICON_END)
            top = min(top, self.height - self.rail_li - space - R.LI_LICON_END)
        count = int(math.floor((top - bottom + R.LICON_SPACE + 1e-6) / (R.LICON + R.LICON_SPACE)))
        if count < 1:
            raise LayoutError(f"{self.cell.name}: no room for a contact to {net} at x={xc}")
        step = R.LICON + R.LICON_SPACE
        if limit and limit <= count:
            count = limit
            # short contacts sit on the rail side, away from the channel
            start = bottom if kind == "n" else top - count * step + R.LICON_SPACE
        else:
            start = (bottom + top) / 2 - (count * step - R.LICON_SPACE) / 2
        ys = [snap(start + i * step) for i in range(count)]
        for y in ys:
            c.rect("licon", xc - R.LICON / 2, y, xc + R.LICON / 2, y + R.LICON, net)
        li_lo = ys[0] - R.LI_LICON_END
        li_hi = ys[-1] + R.LICON + R.LI_LICON_END
        if net == "VGND":
            li_lo = 0
        if net == "VPWR":
            li_hi = self.height
        c.rect("li1", xc - R.LI_WIDTH / 2, li_lo, xc + R.LI_WIDTH / 2, li_hi, net)

    def poly(self, spec):
        h0, h1 = spec["h"] if isinstance(spec["h"], list) else (spec["h"], spec["h"])
        y0, y1 = spec["y"]
        self.cell.rect("poly", self.x(h0) - R.POLY_WIDTH / 2, y0, self.x(h1) + R.POLY_WIDTH / 2, y1, spec.get("net", ""))

    def pcon(self, spec):
        c = self.cell
        xc, yc, net = self.x(spec["h"]), spec["y"], spec["net"]
        half = R.LICON / 2
        c.rect("licon", xc - half, yc - half, xc + half, yc + half, net)
        c.rect("poly", *self.pad_box(spec), net)
        if spec.get("li", "v") == "h":
            c.rect("li1", xc - half - R.LI_LICON_END, yc - half, xc + half + R.LI_LICON_END, yc + half, net)
        else:
            c.rect("li1", xc - half, yc - half - R.LI_LICON_END, xc + half, yc + half + R.LI_LICON_END, net)
        c.rect("npc", xc - half - R.NPC_LICON, yc - half - R.NPC_LICON, xc + half + R.NPC_LICON, yc + half + R.NPC_LICON)

    def mcon(self, spec):
        xc, yc = self.x(spec["h"]), spec["y"]
        half = R.MCON / 2
        self.cell.rect("mcon", xc - half, yc - half, xc + half, yc + half, spec.get("net", ""))

    def wire(self, layer, spec):
        width = spec.get("width", R.LI_WIDTH if layer == "li1" else 0.23)
        points = [(self.x(h), y) for h, y in spec["path"]]
        half = width / 2
        ext = spec.get("ext", half if layer == "li1" else R.MCON / 2 + R.M1_MCON_END)
        if len(points) == 1:
            x, y = points[0]
            self.cell.rect(layer, x - half, y - half, x + half, y + half, spec["net"])
            return
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"{self.cell.name}: {layer} segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
            if xa == xb:
                self.cell.rect(layer, xa - half, min(ya, yb) - ext, xa + half, max(ya, yb) + ext, spec["net"])
            else:
                self.cell.rect(layer, min(xa, xb) - ext, ya - half, max(xa, xb) + ext, ya + half, spec["net"])

    def pin(self, spec):
        land = self.t["pins"]["landing"] / 2
        xc = self.t.column_x(spec["column"])
        yc = self.t.track_y(spec["track"])
        box = (snap(xc - land), snap(yc - land), snap(xc + land), snap(yc + land))
        self.cell.rect("li1", *box, spec["net"])
        self.cell.label("li1", spec["net"], xc, yc, box)

    def hvtp(self, diff_box):
        enc = self.t["hvtp"]["enclosure"]
        keep = self.t["hvtp"]["edge_keepout"]
        x0, y0, x1, y1 = diff_box[0] - enc, diff_box[1] - enc, diff_box[2] + enc, diff_box[3] + enc
        if x0 < keep - 1e-6 or x1 > self.width - keep + 1e-6 or y1 > self.height - keep + 1e-6:
            raise LayoutError(f"{self.cell.name}: hvtp around the keeper reaches into the edge keep-out")
        self.cell.rect("hvtp", x0, y0, x1, y1)

    def match_schematic(self):
        """Every gate of the placement is one device of the schematic, and back."""
        left = list(self.schematic.devices)
        for strip in self.spec.get("strip", []):
            seq, width = strip["seq"], snap(strip["y"][1] - strip["y"][0])
            for index in range(1, len(seq), 2):
                gate, a, b = seq[index], seq[index - 1], seq[index + 1]
                found = None
                for device in left:
                    ends = {device.drain, device.source}
                    if device.gate != gate or device.model != strip["model"] or abs(device.w - width) > 1e-6:
                        continue
                    if all(net == "-" or net in ends for net in (a, b)) and (a == "-" or b == "-" or ends == {a, b}):
                        found = device
                        break
                if not found:
                    raise LayoutError(
                        f"{self.cell.name}: the gate {gate} between {a} and {b} ({strip['model']}, W={width}) "
                        "is not a device of the schematic"
                    )
                left.remove(found)
        if left:
            raise LayoutError(f"{self.cell.name}: schematic devices {', '.join(d.name for d in left)} are not placed")

    def build(self):
        spec = self.spec
        self.check_strips()
        self.match_schematic()
        draw_frame(self.cell, self.t)
        draw_implants(self.cell, self.t)
        for strip in spec.get("strip", []):
            box = self.strip(strip)
            if strip.get("model", "").endswith("_hvt"):
                self.hvtp(box)
        self.shared_columns()
        for item in spec.get("poly", []):
            self.poly(item)
        for item in spec.get("pcon", []):
            self.pcon(item)
        for item in spec.get("mcon", []):
            self.mcon(item)
        for item in spec.get("li1", []):
            self.wire("li1", item)
        for item in spec.get("met1", []):
            self.wire("met1", item)
        for item in spec.get("pin", []):
            self.pin(item)
        for item in spec.get("label", []):
            self.cell.label("li1", item["net"], self.x(item["h"]), item["y"])
        merge_npc(self.cell)
        return self.cell


def merge_npc(cell):
    """Join the npc boxes of poly contacts that would sit closer than the npc spacing."""
    clusters = cell.boxes("npc")
    cell.shapes = [s for s in cell.shapes if s.layer != "npc"]
    merged = True
    while merged:
        merged = False
        for a, b in itertools.combinations(clusters, 2):
            if gap(a, b) < R.NPC_SPACE:
                clusters.remove(a)
                clusters.remove(b)
                clusters.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                merged = True
                break
    for box in clusters:
        cell.rect("npc", *box)


def grown(box, endcap):
    """A gate's poly, from its channel box, with the end caps above and below."""
    return (box[0], box[1] - endcap, box[2], box[3] + endcap)


def gap(a, b):
    """Euclidean distance between two boxes, zero where they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def load_spec(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as err:
        raise LayoutError(f"{path} does not parse: {err}")
