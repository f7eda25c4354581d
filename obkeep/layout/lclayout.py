# lclayout front end

import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from ..netlist import Device, NetlistError, Subckt, parse_value
from . import rules as R
from .gdsgen import CellLayout, draw_frame, draw_implants, merge_npc

TECH = "lclayout_tech.py"
PLACEMENT = "lclayout_placement.json"
ROUTE_ITERATIONS = 40
PLACEMENT_CANDIDATES = 4
MODELS = {"sky130_fd_pr__nfet": "nmos", "sky130_fd_pr__pfet": "pmos"}
RAILS = {"nmos": "VGND", "pmos": "VPWR"}
DBU = 0.001


class LclayoutError(Exception):
    """lclayout gave no usable layout; the text completes the sentence "lclayout ..."."""


class LclayoutMissing(Exception):
    pass


@dataclass
class Renaming:
    """What the copy for lclayout changed, so that it can be undone."""

    name: str
    ports: list
    models: dict
    bulks: dict


# netlist renaming
def lclayout_model(model):
    for prefix, generic in MODELS.items():
        if model.startswith(prefix):
            return generic
    raise NetlistError(f"model '{model}' is neither an nfet nor a pfet of the kit")


def rename_models(subckt):
    """The schematic as lclayout reads it: nmos and pmos models, bulks on the rails, lengths in u."""
    for rail in RAILS.values():
        if rail not in subckt.ports:
            raise NetlistError(f"{subckt.name} has no port {rail}, which lclayout takes as a rail")
    ports = [port for port in subckt.ports if port not in ("VPB", "VNB")]
    lines = [f"* {subckt.name} for lclayout: nmos and pmos models, bulks on the rails", f".SUBCKT {subckt.name} {' '.join(ports)}"]
    for device in subckt.devices:
        model = lclayout_model(device.model)
        rail = RAILS[model]
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {rail} {model} W={device.w:g}u L={device.l:g}u")
    lines.append(".ENDS")
    renaming = Renaming(subckt.name, list(subckt.ports), {d.name: d.model for d in subckt.devices}, {d.name: d.bulk for d in subckt.devices})
    return "\n".join(lines) + "\n", renaming


def restore_models(text, renaming):
    """Read a netlist written by rename_models back into the schematic's models, bulks and ports."""
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if len(words) != 8:
            raise NetlistError(f"cannot read '{line}' as an lclayout transistor")
        name, drain, gate, source, _, model = words[:6]
        if name not in renaming.models:
            raise NetlistError(f"transistor {name} is not a device of {renaming.name}")
        if lclayout_model(renaming.models[name]) != model:
            raise NetlistError(f"transistor {name} is {model} for lclayout but {renaming.models[name]} in the schematic")
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            sizes[key.lower()] = parse_value(value.lower().removesuffix("u"))
        devices.append(Device(name, drain, gate, source, renaming.bulks[name], renaming.models[name], sizes["w"], sizes["l"]))
    return Subckt(renaming.name, list(renaming.ports), devices)


# running lclayout
def run(name, subckt, template, folder, placement=None):
    """Run lclayout on the renamed schematic in folder; return the GDS it wrote."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "out").mkdir(parents=True)
    text, renaming = rename_models(subckt)
    netlist = folder / f"{name}.sp"
    netlist.write_text(text)

    # lclayout rewrites its placement file, so it gets a copy of the committed one
    placed = folder / PLACEMENT
    if placement and Path(placement).is_file():
        shutil.copyfile(placement, placed)

    tech = Path(template.path).resolve().parent / TECH
    if not tech.is_file():
        raise LclayoutMissing(f"the lclayout technology file {tech} does not exist")
    try:
        import lclayout  # noqa: F401
    except ImportError:
        raise LclayoutMissing("lclayout is not installed; install the package with pip install -e .")

    # lclayout's Dijkstra router gave different wires from run to run on one
    # input, so the slower Steiner router is used
    log = folder / "lclayout.log"
    command = [
        sys.executable, "-c", "import sys; from lclayout.standalone import main; sys.argv[0] = 'lclayout'; sys.exit(main())",
        "--cell", name, "--netlist", str(netlist), "--tech", str(tech), "--output-dir", str(folder / "out"),
        "--placement-file", str(placed), "--route-max-iter", str(ROUTE_ITERATIONS),
        "--place-max-candidates", str(PLACEMENT_CANDIDATES), "--signal-router", "steiner", "--log", str(log),
    ]
    env = dict(os.environ, PYTHONHASHSEED="0", OBKEEP_TEMPLATE=str(Path(template.path).resolve()))
    result = subprocess.run(command, env=env, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "lclayout.out").write_text(result.stdout + result.stderr)
    gds = folder / "out" / f"{name}.gds"
    if result.returncode != 0 or not gds.is_file():
        raise LclayoutError(f"stopped ({last_error(log, result)})")
    return gds, renaming, placed


def last_error(log, result):
    lines = log.read_text().splitlines() if log.is_file() else []
    lines += (result.stdout + result.stderr).splitlines()
    errors = [re.sub(r"^\S+ \S+\s+\S+\s+ERROR: ", "", line) for line in lines if " ERROR: " in line]
    if errors:
        return errors[-1].strip()
    tail = [line.strip() for line in lines if line.strip()]
    return tail[-1] if tail else f"exit status {result.returncode} and no message"


# post-processing
class Cell:
    """lclayout's cell moved onto the row's site grid, on one database unit of 1 nm."""

    def __init__(self, gds, name, template, renaming, placed):
        self.t = template
        self.name = name
        self.renaming = renaming
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(name)
        if top is None:
            raise LclayoutError(f"wrote no cell {name}")
        if abs(layout.dbu - DBU) > 1e-12:
            raise LclayoutError(f"wrote a database unit of {layout.dbu} um")
        self.layout, self.top = layout, top
        boundary = self.read("boundary").bbox()
        if boundary.empty():
            raise LclayoutError("wrote no cell boundary")

        # half a site each side keeps the outer diffusion clear of a neighbour's
        self.site = self.nm(template.site_width)
        self.shift = self.site // 2
        self.width = boundary.width() + self.site
        self.height = self.nm(template.height)
        self.regions = {layer: self.read(layer).moved(self.shift, 0).merged() for layer in ("diff", "poly", "li1", "met1")}
        self.cuts = {layer: self.read(layer).moved(self.shift, 0) for layer in ("licon", "mcon")}
        self.pins = self.texts(kit.LABEL["li1"])
        self.net_texts = self.texts(kit.LAYERS["li1"]) + self.texts(kit.LAYERS["met1"])
        self.placement = json.loads(Path(placed).read_text()) if Path(placed).is_file() else None

    def nm(self, value):
        return int(round(value / DBU))

    def um(self, value):
        return round(value * DBU, 4)

    def read(self, layer):
        number, datatype = kit.LAYERS[layer]
        index = self.layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def texts(self, spec):
        index = self.layout.find_layer(*spec)
        found = []
        if index is None:
            return found
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.x + self.shift, shape.text.y))
        return found

    # connectivity of li1, mcon and met1
    def net_of(self, x, y):
        point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        li1 = self.regions["li1"].interacting(point)
        met1 = self.regions["met1"].interacting(point)
        while True:
            cuts = self.cuts["mcon"].interacting(li1) | self.cuts["mcon"].interacting(met1)
            grown_met1 = self.regions["met1"].interacting(cuts) | met1
            grown_li1 = self.regions["li1"].interacting(cuts) | li1
            if grown_li1.count() == li1.count() and grown_met1.count() == met1.count():
                return li1, met1
            li1, met1 = grown_li1, grown_met1

    def clear(self, added, layer, own, space):
        """True where added keeps space from every shape of layer that is not own."""
        # a region tested against itself interacts with nothing in KLayout, so own is copied
        others = self.regions[layer].not_interacting(own.dup())
        if not (added & others).is_empty():
            return False
        if layer == "poly":
            # new poly must not touch or skirt a diffusion, where it would change a gate
            gap = self.nm(R.POLY_DIFF)
            if not (added - own).separation_check(self.regions["diff"], gap).is_empty() or not ((added - own) & self.regions["diff"]).is_empty():
                return False
        return added.separation_check(others, space).is_empty()

    # cut end rules
    def enclose(self, cut_layer, conductor, lower_layer, side, end, space):
        """Lengthen conductor over every cut of cut_layer that lacks the end rule on both sides of one axis."""
        regions = self.regions
        for cut in self.cuts[cut_layer].each():
            box = cut.bbox()
            if lower_layer and (db.Region(box) & regions[lower_layer]).is_empty():
                continue
            covered = regions[conductor]
            if any((db.Region(box.enlarged(*sizes)) - covered).is_empty() for sizes in ((side, end), (end, side))):
                continue
            own = covered.interacting(db.Region(box))
            for sizes in ((side, end), (end, side)):
                added = db.Region(box.enlarged(*sizes))
                if self.clear(added, conductor, own, space):
                    regions[conductor] = (covered | added).merged()
                    break
            else:
                where = f"({self.um(box.center().x)}, {self.um(box.center().y)})"
                raise LclayoutError(f"left {conductor} that cannot be lengthened over the {cut_layer} at {where} without a spacing fault")

    # doubled diffusion contacts
    def double_diffusion_contacts(self):
        pitch = self.nm(R.LICON + R.LICON_SPACE)
        sd = self.regions["diff"] - self.regions["poly"]
        for cut in list(self.cuts["licon"].each()):
            box = cut.bbox()
            if (db.Region(box) & sd).is_empty():
                continue
            own = self.regions["li1"].interacting(db.Region(box))
            near = self.cuts["licon"].interacting(own).interacting(db.Region(box.enlarged(pitch, pitch)))
            if near.count() > 1:
                continue
            for step in (pitch, -pitch):
                extra = box.moved(0, step)
                if not self.legal_diffusion_cut(extra):
                    continue
                strap = db.Region((box + extra).enlarged(0, self.nm(R.LI_LICON_END)))
                if not self.clear(strap, "li1", own, self.nm(R.LI_SPACE)):
                    continue
                self.cuts["licon"].insert(extra)
                self.regions["li1"] = (self.regions["li1"] | strap).merged()
                break

    def legal_diffusion_cut(self, box):
        diff = self.regions["diff"]
        side, end = self.nm(R.DIFF_LICON), self.nm(R.DIFF_LICON_END)
        if not any((db.Region(box.enlarged(*sizes)) - diff).is_empty() for sizes in ((side, end), (end, side))):
            return False
        if not self.regions["poly"].interacting(db.Region(box.enlarged(self.nm(R.LICON_GATE) - 1, self.nm(R.LICON_GATE) - 1))).is_empty():
            return False
        space = self.nm(R.LICON_SPACE) - 1
        return self.cuts["licon"].interacting(db.Region(box.enlarged(space, space))).is_empty()

    # notches that lclayout leaves between wires of one net
    def fill_notches(self):
        for layer, space in (("li1", R.LI_SPACE), ("poly", R.POLY_SPACE), ("met1", R.M1_SPACE)):
            for _ in range(2):
                region = self.regions[layer]
                pairs = region.notch_check(self.nm(space))
                if pairs.is_empty():
                    break
                fill = db.Region()
                for pair in pairs.each():
                    fill.insert(pair.bbox())
                self.regions[layer] = (region | fill).merged()

    # shapes under the kit's least area
    def grow_small_shapes(self):
        for layer, area, space in (("li1", R.LI_MIN_AREA, R.LI_SPACE), ("met1", R.M1_MIN_AREA, R.M1_SPACE)):
            least = int(round(area / DBU ** 2))
            for polygon in list(self.regions[layer].each()):
                if polygon.area() >= least:
                    continue
                box = polygon.bbox()
                own = db.Region(polygon)
                for vertical in (box.height() >= box.width(), box.height() < box.width()):
                    across = box.width() if vertical else box.height()
                    short = math.ceil(least / across) - (box.height() if vertical else box.width())
                    grow = (short + 1) // 2
                    added = db.Region(box.enlarged(0, grow) if vertical else box.enlarged(grow, 0))
                    if self.clear(added, layer, own, self.nm(space)):
                        self.regions[layer] = (self.regions[layer] | added).merged()
                        break
                else:
                    where = f"({self.um(box.center().x)}, {self.um(box.center().y)})"
                    raise LclayoutError(f"left a {layer} shape at {where} under the least area that cannot grow without a spacing fault")

    # pins on track crossings
    def place_pins(self, cell):
        columns = int((self.um(self.width) - self.t["tracks"]["first_x"]) // self.t["tracks"]["vertical_pitch"]) + 1
        crossings = [(self.nm(self.t.column_x(c)), self.nm(self.t.track_y(r))) for c in range(columns) for r in range(self.t["tracks"]["count"])]
        half = self.nm(self.t["pins"]["landing"]) // 2
        wire = self.nm(R.LI_WIDTH) // 2
        io = [port for port in self.renaming.ports if port not in ("VPWR", "VGND", "VPB", "VNB")]
        labels = {text.upper(): (x, y) for text, x, y in self.pins}
        for net in io:
            if net.upper() not in labels:
                raise LclayoutError(f"drew no pin for {net}")
            x, y = labels[net.upper()]
            own, _ = self.net_of(x, y)
            if own.is_empty():
                raise LclayoutError(f"drew the pin of {net} off li1")
            for cx, cy in sorted(crossings, key=lambda p: (math.hypot(p[0] - x, p[1] - y), p)):
                landing = db.Region(db.Box(cx - half, cy - half, cx + half, cy + half))
                added = landing - own
                if not added.is_empty():
                    added = landing | db.Region(db.Box(min(cx, x) - wire, cy - wire, max(cx, x) + wire, cy + wire))
                    added |= db.Region(db.Box(x - wire, min(cy, y) - wire, x + wire, max(cy, y) + wire))
                    if not self.clear(added, "li1", own, self.nm(R.LI_SPACE)):
                        continue
                    self.regions["li1"] = (self.regions["li1"] | added).merged()
                box = (self.um(cx - half), self.um(cy - half), self.um(cx + half), self.um(cy + half))
                cell.label("li1", net, self.um(cx), self.um(cy), box)
                break
            else:
                raise LclayoutError(f"left no track crossing that li1 can reach from the pin of {net} without a spacing fault")

    # high-Vt implant around each hvt device
    def hvtp(self, cell):
        if self.placement is None:
            raise LclayoutError("wrote no placement file")
        hvt = [name for name, model in self.renaming.models.items() if model.endswith("_hvt")]
        locations = {name.upper(): place for name, place in self.placement["transistor_locations"].items()}
        enclosure = self.nm(self.t["hvtp"]["enclosure"])
        keepout = self.nm(self.t["hvtp"]["edge_keepout"])
        for name in hvt:
            column, row = locations[name[1:].upper()]
            x = (column + 1) * self.site + self.shift
            half = db.Box(x - 1, self.height // 2, x + 1, self.height) if row else db.Box(x - 1, 0, x + 1, self.height // 2)
            channel = db.Region(half) & self.regions["poly"] & self.regions["diff"]
            island = self.regions["diff"].interacting(channel)
            if island.is_empty():
                raise LclayoutError(f"drew the diffusion of {name} away from its placement")
            box = island.bbox().enlarged(enclosure, enclosure)
            if box.left < keepout or box.right > self.width - keepout or box.top > self.height - keepout:
                raise LclayoutError(f"placed {name} so that the hvtp around it reaches into the edge keep-out")
            cell.rect("hvtp", self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top))

    def label_dynamic_node(self, cell, net):
        for text, x, y in self.net_texts:
            if text.upper() == net.upper() and not self.regions["li1"].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                cell.label("li1", net, self.um(x), self.um(y))
                return
        raise LclayoutError(f"left the dynamic node {net} without li1 to label")

    def finish(self, dynamic_net):
        cell = CellLayout(self.name, self.um(self.width), self.um(self.height))
        draw_frame(cell, self.t)
        draw_implants(cell, self.t)

        self.fill_notches()
        self.double_diffusion_contacts()
        self.enclose("licon", "li1", None, 0, self.nm(R.LI_LICON_END), self.nm(R.LI_SPACE))
        self.enclose("licon", "poly", "poly", self.nm(R.POLY_LICON), self.nm(R.POLY_LICON_END), self.nm(R.POLY_SPACE))
        self.enclose("mcon", "met1", None, self.nm(R.M1_MCON), self.nm(R.M1_MCON_END), self.nm(R.M1_SPACE))
        self.place_pins(cell)
        self.grow_small_shapes()
        self.fill_notches()
        self.hvtp(cell)
        if dynamic_net:
            self.label_dynamic_node(cell, dynamic_net)

        # npc over every poly contact
        on_poly = self.cuts["licon"].interacting(self.regions["poly"]).not_interacting(self.regions["diff"])
        npc = self.nm(R.NPC_LICON)
        for cut in on_poly.each():
            box = cut.bbox().enlarged(npc, npc)
            cell.rect("npc", self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top))
        merge_npc(cell)

        for layer, region in list(self.regions.items()) + list(self.cuts.items()):
            for polygon in region.each():
                cell.polygon(layer, [(self.um(p.x), self.um(p.y)) for p in polygon.each_point_hull()])
        return cell


def draw(name, subckt, template, folder, placement=None, dynamic_net=None):
    """Run lclayout and post-process its cell; return the CellLayout and lclayout's placement file."""
    gds, renaming, placed = run(name, subckt, template, folder, placement)
    layout = Cell(gds, name, template, renaming, placed)
    return layout.finish(dynamic_net), placed
