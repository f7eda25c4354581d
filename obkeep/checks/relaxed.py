# Relaxed-rule report

import math
from dataclasses import dataclass

import klayout.db as db

from .. import template as tmpl
from ..kit import LABEL, LAYERS
from ..layout import rules as R
from .template_check import Limits, OpenError, open_cell

SPACING = "dyn_double_spacing"
CONTACT = "doubled_contact"
SPACING_LAYERS = ("li1", "met1")
LABEL_LAYERS = ("li1", "met1")
DRAWN = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1")


class RelaxedError(Exception):
    pass


@dataclass
class Finding:
    cell: str
    rule: str
    layer: str
    x: float
    y: float
    net: str
    reason: str
    distance: float | None = None

    def row(self):
        return f"{self.cell} {self.rule} {self.layer} {self.x:.3f} {self.y:.3f} {self.net} {self.reason}"


@dataclass(frozen=True)
class Enclosure:
    """Least enclosure of a cut, and the larger one that two opposite sides must keep."""

    least: float
    end: float


@dataclass(frozen=True)
class CutLayer:
    spacing: float
    lower: dict
    upper: dict


CUTS = {
    "licon": CutLayer(
        R.LICON_SPACE,
        {
            "diff": Enclosure(R.DIFF_LICON, R.DIFF_LICON_END),
            "tap": Enclosure(R.TAP_LICON, R.TAP_LICON_END),
            "poly": Enclosure(R.POLY_LICON, R.POLY_LICON_END),
        },
        {"li1": Enclosure(R.LI_LICON, R.LI_LICON_END)},
    ),
    "mcon": CutLayer(
        R.MCON_SPACE,
        {"li1": Enclosure(R.LI_MCON, R.LI_MCON)},
        {"met1": Enclosure(R.M1_MCON, R.M1_MCON_END)},
    ),
}

# clearance of a diffusion contact from a gate, and of a poly contact from diffusion
CLEARANCES = {
    "diff": ("gate", R.LICON_GATE, "a diffusion contact from a gate"),
    "poly": ("difftap", R.POLY_LICON_DIFF, "a poly contact from diffusion"),
}


def box_gap(a, b):
    """Squared Euclidean distance between two boxes, zero where they touch or overlap."""
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return dx * dx + dy * dy


def nearest_on_edge(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (bx - ax) ** 2 + (by - ay) ** 2
    t = 0.0
    if length:
        t = min(max(((point.x - ax) * (bx - ax) + (point.y - ay) * (by - ay)) / length, 0.0), 1.0)
    return ax + t * (bx - ax), ay + t * (by - ay)


def closest_points(pair):
    """Least distance between the two edges of a pair and the middle of the gap there, in database units.

    Parallel edges are closest along a stretch, so the middle of that
    stretch is taken rather than the middle of the reported edge parts,
    which reach as far as the rounded limit does.
    """
    first, second = pair.first, pair.second
    candidates = []
    for point, edge in ((first.p1, second), (first.p2, second), (second.p1, first), (second.p2, first)):
        x, y = nearest_on_edge(point, edge)
        candidates.append((math.hypot(point.x - x, point.y - y), (point.x + x) / 2, (point.y + y) / 2))
    least = min(distance for distance, _, _ in candidates)
    middles = [(x, y) for distance, x, y in candidates if distance - least < 1e-6]
    xs, ys = [x for x, _ in middles], [y for _, y in middles]
    return least, (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def places(cuts, reach):
    """Split cuts into groups whose members lie within reach of one another, chained."""
    parent = list(range(len(cuts)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    boxes = [cut.bbox() for cut in cuts]
    for a in range(len(cuts)):
        for b in range(a + 1, len(cuts)):
            if box_gap(boxes[a], boxes[b]) <= reach * reach:
                parent[root(b)] = root(a)
    groups = {}
    for index, cut in enumerate(cuts):
        groups.setdefault(root(index), []).append(cut)
    return list(groups.values())


def boxes_of(region):
    found = []
    for polygon in region.each():
        if polygon.is_box():
            found.append(polygon.bbox())
        else:
            found.extend(piece.bbox() for piece in polygon.decompose_trapezoids())
    return found


class CellMeasure:
    def __init__(self, layout, cell, template, source):
        self.layout = layout
        self.cell = cell
        self.source = source
        self.dbu = layout.dbu
        self.limits = Limits(template, layout.dbu)

    def index(self, spec):
        return self.layout.layer(db.LayerInfo(*spec))

    def um(self, value):
        return round(value * self.dbu, 3) + 0.0

    def units(self, value, name):
        return self.limits.grid(value, name)

    def fail(self, text):
        raise RelaxedError(f"{self.source}: {self.cell.name}: {text}")

    def run(self, dynamic_net):
        # read the layers and labels
        flat = {name: db.Region(self.cell.begin_shapes_rec(self.index(LAYERS[name]))).merged() for name in DRAWN}
        flat["gate"] = flat["poly"] & flat["diff"]
        flat["difftap"] = flat["diff"] | flat["tap"]
        flat["diff"] = flat["diff"] - flat["poly"]
        self.flat = flat
        self.check_labels(dynamic_net)

        # trace the nets
        self.names = self.trace()

        findings = []
        if dynamic_net:
            for layer in SPACING_LAYERS:
                findings.extend(self.spacing(layer, dynamic_net))
        for name in CUTS:
            findings.extend(self.contacts(name))
        return findings

    def check_labels(self, dynamic_net):
        self.texts = {layer: db.Texts(self.cell.begin_shapes_rec(self.index(LABEL[layer]))) for layer in LABEL_LAYERS}
        if all(texts.is_empty() for texts in self.texts.values()):
            listed = " or ".join(f"{layer} {LABEL[layer][0]}/{LABEL[layer][1]}" for layer in LABEL_LAYERS)
            self.fail(f"no labels on {listed}, so no net can be named")
        if not dynamic_net:
            return
        own = {layer: texts.with_text(dynamic_net, False) for layer, texts in self.texts.items()}
        if all(texts.is_empty() for texts in own.values()):
            self.fail(f"no label names the dynamic node {dynamic_net}")
        for layer, texts in own.items():
            for text in texts.not_interacting(self.flat[layer]).each():
                self.fail(f"the {dynamic_net} label at ({self.um(text.x):.3f}, {self.um(text.y):.3f}) touches no {layer}")

    def trace(self):
        """Net name of every merged conductor polygon, keyed by (layer, polygon)."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        drawn = {name: l2n.make_layer(self.index(LAYERS[name]), name) for name in DRAWN}
        conductors = {
            "diff": drawn["diff"] - drawn["poly"],
            "tap": drawn["tap"],
            "poly": drawn["poly"],
            "li1": drawn["li1"],
            "met1": drawn["met1"],
        }
        l2n.register(conductors["diff"], "source_drain")
        labels = {layer: l2n.make_text_layer(self.index(LABEL[layer]), f"{layer}_label") for layer in LABEL_LAYERS}

        # connect the stack from diffusion to met1
        for layer in (*conductors.values(), drawn["licon"], drawn["mcon"]):
            l2n.connect(layer)
        for lower in ("diff", "tap", "poly"):
            l2n.connect(conductors[lower], drawn["licon"])
        l2n.connect(drawn["licon"], conductors["li1"])
        l2n.connect(conductors["li1"], drawn["mcon"])
        l2n.connect(drawn["mcon"], conductors["met1"])
        for layer, texts in labels.items():
            l2n.connect(conductors[layer], texts)
        l2n.extract_netlist()

        names = {}
        circuit = l2n.netlist().circuit_by_name(self.cell.name)
        if circuit is None:
            return names
        for net in circuit.each_net():
            name = net.name or "unlabelled"
            for kind, layer in conductors.items():
                shapes = l2n.shapes_of_net(net, layer, True)
                if shapes.is_empty():
                    continue
                for polygon in self.flat[kind].interacting(shapes).each():
                    names[(kind, polygon)] = name
        return names

    def net(self, kind, polygon):
        return self.names.get((kind, polygon), "unlabelled")

    # dynamic node spacing
    def spacing(self, layer, dynamic_net):
        limit = self.limits("dynamic_node", f"{layer}_spacing")
        dynamic, others = [], []
        for polygon in self.flat[layer].each():
            names = self.net(layer, polygon).split(",")
            (dynamic if dynamic_net in names else others).append(polygon)

        for near in dynamic:
            reach = near.bbox().enlarged(limit, limit)
            for other in others:
                if not reach.touches(other.bbox()):
                    continue
                pairs = db.Region(near).separation_check(db.Region(other), limit, False, db.Region.Euclidian)
                if pairs.is_empty():
                    continue
                least, x, y = min((closest_points(pair) for pair in pairs.each()), key=lambda found: (round(found[0], 6), found[2], found[1]))
                distance = least * self.dbu
                net = self.net(layer, other)
                yield Finding(
                    self.cell.name,
                    SPACING,
                    layer,
                    self.um(x),
                    self.um(y),
                    f"{dynamic_net}/{net}",
                    f"{dynamic_net} is {distance:.3f} um from {net} on {layer}, under the double spacing of {self.um(limit):.3f} um",
                    round(distance, 6),
                )

    # single cuts
    def contacts(self, name):
        rules = CUTS[name]
        spacing = self.units(rules.spacing, f"{name} spacing")
        cuts = list(self.flat[name].each())

        # group the cuts by the conductors they join
        groups = {}
        for cut in cuts:
            probe = db.Region(cut)
            lower = frozenset((kind, polygon) for kind in rules.lower for polygon in self.flat[kind].overlapping(probe).each())
            upper = frozenset((kind, polygon) for kind in rules.upper for polygon in self.flat[kind].overlapping(probe).each())
            groups.setdefault((lower, upper), []).append(cut)

        for (lower, upper), members in groups.items():
            for place in places(members, 2 * spacing):
                if len(place) == 1:
                    yield self.single(name, rules, spacing, place[0], sorted(lower, key=side_order), sorted(upper, key=side_order), cuts)

    def single(self, name, rules, spacing, cut, lower, upper, cuts):
        box = cut.bbox()
        joined = upper or lower
        net = self.net(*joined[0]) if joined else "unlabelled"
        finding = Finding(self.cell.name, CONTACT, name, self.um((box.left + box.right) / 2), self.um((box.bottom + box.top) / 2), net, "")

        # name a missing conductor
        if not lower:
            finding.reason = f"single {name} with no {' or '.join(rules.lower)} under it"
            return finding
        if not upper:
            finding.reason = f"single {name} with no {' or '.join(rules.upper)} over it"
            return finding

        lower_kinds = sorted({kind for kind, _ in lower}, key=list(rules.lower).index)
        upper_kinds = sorted({kind for kind, _ in upper}, key=list(rules.upper).index)
        below, above = self.side(lower, rules.lower), self.side(upper, rules.upper)
        overlap = (below[0] & above[0]).interacting(db.Region(cut)).bbox()
        size = f"{self.um(overlap.width()):.3f} x {self.um(overlap.height()):.3f} um"
        between = f"{'/'.join(lower_kinds)} and {'/'.join(upper_kinds)}"

        # collect what a second cut must stay clear of
        obstacles = [(other.bbox(), spacing) for other in cuts]
        for kind in lower_kinds:
            if kind in CLEARANCES:
                layer, value, _ = CLEARANCES[kind]
                clearance = self.units(value, f"{name} clearance from {layer}")
                obstacles.extend((piece, clearance) for piece in boxes_of(self.flat[layer]))

        spot = second_cut(box, overlap, (below, above), obstacles)
        if spot is None:
            finding.reason = f"single {name}, no room for a second in the {size} overlap of {between}"
        else:
            centre = f"({self.um(spot.left + box.width() / 2):.3f}, {self.um(spot.bottom + box.height() / 2):.3f})"
            finding.reason = f"single {name}, a second would fit at {centre} in the {size} overlap of {between}"
        return finding

    def side(self, items, enclosures):
        """Merged conductors on one side of a cut, and the two ways their enclosure may be kept."""
        region = db.Region()
        for _, polygon in items:
            region.insert(polygon)
        least = max(self.units(enclosures[kind].least, f"{kind} enclosure") for kind, _ in items)
        end = max(self.units(enclosures[kind].end, f"{kind} end enclosure") for kind, _ in items)
        return region.merged(), {(end, least), (least, end)}


def side_order(item):
    kind, polygon = item
    box = polygon.bbox()
    return kind, box.left, box.bottom, box.right, box.top


def second_cut(box, overlap, sides, obstacles):
    """Box of a second cut of the same size that keeps every enclosure and clearance, or None.

    The candidates are every position that puts an edge of the cut on an
    enclosure limit or a clearance limit. They hold every corner of the
    allowed area, so a cut that fits only on the arc of a rounded clearance
    between two obstacles at once is not found.
    """
    width, height = box.width(), box.height()
    xs, ys = set(), set()

    # cut edges on enclosure limits
    for region, offsets in sides:
        for polygon in region.each():
            for edge in polygon.each_edge():
                for ex, ey in offsets:
                    if edge.p1.x == edge.p2.x:
                        xs.update((edge.p1.x + ex, edge.p1.x - ex - width))
                    if edge.p1.y == edge.p2.y:
                        ys.update((edge.p1.y + ey, edge.p1.y - ey - height))

    # cut edges on clearance limits
    widest = max(distance for _, distance in obstacles)
    reach = overlap.enlarged(widest, widest)
    near = [(other, distance) for other, distance in obstacles if reach.touches(other)]
    for other, distance in near:
        xs.update((other.left - distance - width, other.right + distance))
        ys.update((other.bottom - distance - height, other.top + distance))

    # try the candidates nearest the first cut first
    xs = [x for x in xs if overlap.left <= x <= overlap.right - width]
    ys = [y for y in ys if overlap.bottom <= y <= overlap.top - height]
    candidates = sorted(((x - box.left) ** 2 + (y - box.bottom) ** 2, y, x) for x in xs for y in ys)
    for _, y, x in candidates:
        spot = db.Box(x, y, x + width, y + height)
        if any(box_gap(spot, other) < distance * distance for other, distance in near):
            continue
        if all(any((db.Region(spot.enlarged(ex, ey)) - region).is_empty() for ex, ey in offsets) for region, offsets in sides):
            return spot
    return None


def measure(gds_path, template, cell=None, dynamic_net=None):
    """Findings of the two relaxed rules in one cell of a finished GDS file."""
    try:
        layout, top = open_cell(gds_path, cell)
    except OpenError as err:
        raise RelaxedError(str(err))

    # Flatten the cell in memory, so that a net drawn inside a child cell is
    # traced and named like any other.
    top.flatten(True)
    return CellMeasure(layout, top, template, gds_path).run(dynamic_net)


def rule_lines(template):
    node = template["dynamic_node"]
    lines = [
        f"  {SPACING}: the {node['net']} net keeps {node['li1_spacing']:.3f} um on li1 and {node['met1_spacing']:.3f} um on met1 "
        "from every other net (Euclidean, a gap equal to the limit is kept)",
    ]
    for name, rules in CUTS.items():
        enclosures = []
        for kind, enclosure in (*rules.lower.items(), *rules.upper.items()):
            text = f"{kind} {enclosure.least:.3f}"
            if enclosure.end != enclosure.least:
                text += f" ({enclosure.end:.3f} on two opposite sides)"
            enclosures.append(text)
        clearances = [f"{CLEARANCES[kind][2]} {CLEARANCES[kind][1]:.3f}" for kind in rules.lower if kind in CLEARANCES]
        line = f"  {CONTACT}: every {name} is doubled where a second fits, spacing {rules.spacing:.3f} um, enclosure by {', '.join(enclosures)}"
        if clearances:
            line += f", clearance of {', '.join(clearances)}"
        line += f", cuts within {2 * rules.spacing:.3f} um of each other are one place"
        lines.append(line)
    return lines


def format_report(cell, findings, source, command, path_note=None, *, template=None):
    """Text of the relaxed-rule report of one cell."""
    template = template or tmpl.load()
    lines = [
        f"Relaxed-rule report of {cell}",
        "",
        "This file is generated by the command below; rerun it after a layout change.",
        f"Command: {command}",
        f"Source: {source}",
    ]
    if path_note:
        lines.append(path_note)

    # rules and their numbers
    lines += ["", "Rules measured on the GDS, with nets traced from the labels (lengths in um):"]
    lines += rule_lines(template)

    # one row per finding
    lines += ["", "Findings (cell rule layer x y net reason):"]
    ordered = sorted(findings, key=lambda item: (item.rule, item.layer, item.y, item.x, item.net, item.reason))
    lines += [finding.row() for finding in ordered] or ["none"]

    counts = {}
    for finding in ordered:
        counts[finding.rule] = counts.get(finding.rule, 0) + 1
    total = f"{len(ordered)} finding{'' if len(ordered) == 1 else 's'}"
    if counts:
        total += " (" + ", ".join(f"{count} {rule}" for rule, count in sorted(counts.items())) + ")"
    lines += ["", total]
    return "\n".join(lines) + "\n"
