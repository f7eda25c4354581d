# Coupling onto dynamic nodes

import os
import re
import shlex
import shutil
import subprocess
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DYN = "dyn"
OUTPUTS = ("Z",)
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

# kinds of aggressor, as seen from one dyn net
ROUTED = "routed"
SUPPLY = "supply"
NEIGHBOUR = "neighbour"
OTHER = "other"
OWN = "own"
FOREIGN = (ROUTED, SUPPLY, NEIGHBOUR, OTHER)

# ext2spice writes a coupling under 1 aF as 0, so its netlist is held to the sums within 1 aF
ABSOLUTE = 1.0
RELATIVE = 1e-4


class CouplingError(Exception):
    pass


def progress(text):
    print(text, flush=True)


@dataclass
class Coupling:
    victim: str
    aggressor: str
    kind: str
    total: float
    in_cell: float

    @property
    def outside(self):
        return self.total - self.in_cell

    def row(self):
        figures = " ".join(f"{value / 1000:9.4f}" for value in (self.total, self.in_cell, self.outside))
        return f"{self.victim:<14} {self.aggressor:<24} {self.kind:<9} {figures}"


@dataclass
class Victim:
    name: str
    magic: str
    cell: str
    rows: list


@dataclass
class Result:
    top: str
    gds: Path
    netlist: Path
    magic: str
    victims: list
    stale: list
    folder: Path

    def rows(self):
        return [row for victim in self.victims for row in victim.rows]


def largest(rows, kinds, figure="total"):
    """The row of the given kinds with the greatest figure (total, in_cell or outside), or None."""
    best = None
    for row in rows:
        if row.kind in kinds and (best is None or getattr(row, figure) > getattr(best, figure)):
            best = row
    return best


def ranked(rows, kinds, count):
    chosen = [row for row in rows if row.kind in kinds]
    return sorted(chosen, key=lambda row: (-row.total, row.victim, row.aggressor))[:count]


# GDS files

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CouplingError(f"{path} cannot be read as GDS ({str(err).split(' in Layout.read')[0]})")
    return layout


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        listed = ", ".join(cell.name for cell in tops) or "none"
        raise CouplingError(f"{path} has {len(tops)} top cells ({listed}), so the block is not clear")
    return tops[0]


def has_label(layout, cell, text):
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text.string == text:
                return True
    return False


def domino_cells(paths, dynamic_net):
    """{cell name: (layout, path)} of the cell GDS files whose top cell labels the dynamic net."""
    if not paths:
        raise CouplingError("no cell GDS files were given")
    found = {}
    for path in paths:
        layout = read_gds(path)
        cell = top_cell(layout, path)
        if has_label(layout, cell, dynamic_net):
            found[cell.name] = (layout, Path(path))
    if not found:
        raise CouplingError(f"none of the {len(paths)} cell GDS files labels a {dynamic_net} net")
    return found


def drawn(layout, cell):
    """{(layer, datatype): (merged shapes, sorted labels)} of a cell and all below it."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        labels = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or labels:
            found[info.layer, info.datatype] = (region, labels)
    return found


def same_drawing(first, second):
    if first.keys() != second.keys():
        return False
    for key, (region, labels) in first.items():
        other, other_labels = second[key]
        if labels != other_labels or not (region ^ other).is_empty():
            return False
    return True


def stale_cells(block, dominoes):
    """Domino cells whose copy in the block differs from the cell GDS file."""
    stale = []
    for name, (layout, _) in sorted(dominoes.items()):
        copy = block.cell(name)
        if copy is not None and not same_drawing(drawn(block, copy), drawn(layout, layout.cell(name))):
            stale.append(name)
    return stale


# Verilog netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    top: str
    nets: set
    instances: dict


def verilog_name(text):
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def declared(text):
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)", text, re.S)
    names = [verilog_name(name) for name in (match.group(3) if match else text).split(",") if name.strip()]
    if not match:
        return names
    low, high = sorted((int(match.group(1)), int(match.group(2))))
    return [f"{name}[{bit}]" for name in names for bit in range(low, high + 1)]


def read_netlist(path, top):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"netlist {path} does not exist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = {match.group(1): match.group(2) for match in re.finditer(r"\bmodule\s+([^\s(;]+)\s*(?:\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S)}
    if top not in modules:
        raise CouplingError(f"{path} has no module {top}; it has {', '.join(sorted(modules)) or 'none'}")
    nets, instances = set(), {}
    for statement in modules[top].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        head, _, rest = statement.partition(" ")
        if head in ("input", "output", "inout", "wire"):
            nets.update(declared(rest))
            continue
        match = re.fullmatch(r"(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement)
        if not match:
            raise CouplingError(f"{path}: cannot read the statement '{statement[:60]}'")
        pins = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", match.group(3)):
            net = verilog_name(net)
            if net and not re.fullmatch(r"\d*'[bBhHdD][0-9a-fA-FxXzZ_]+", net):
                pins[pin] = net
                nets.add(net)
        name = verilog_name(match.group(2))
        instances[name] = Instance(name, verilog_name(match.group(1)), pins)
    return Netlist(top, nets, instances)


# Magic extraction

def magic_script(gds, top):
    return "\n".join([
        "gds readonly true",
        f"gds read {{{Path(gds).resolve()}}}",
        f"load {{{top}}}",
        "select top cell",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        f"ext2spice -o {{{top}.spice}} {{{top}}}",
        'puts "obkeep: extraction done"',
        "quit -noprompt",
        "",
    ])


def run_magic(gds, top, folder):
    if shutil.which("magic") is None:
        raise CouplingError("magic is not on the path")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise CouplingError(f"Magic's start-up file {rc} does not exist")
    (folder / "extract.tcl").write_text(magic_script(gds, top))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / "magic.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "obkeep: extraction done" not in run.stdout:
        raise CouplingError(f"Magic did not finish the extraction of {top}; see {log}")
    version = re.search(r"Magic (\d+\.\d+) revision (\d+)", run.stdout)
    return f"{version.group(1)}.{version.group(2)}" if version else "of unknown version"


class Extraction:
    """Magic's .ext files of one block, flattened into nets and summed couplings."""

    def __init__(self, folder, top):
        self.folder = Path(folder)
        self.top = top
        self.defs = {}
        self.parent = {}
        self.known = set()
        self.substrate = set()
        self.caps = []
        self.walk(top, "", "")

        # sum the couplings of each pair of nets, and the part each top-level instance's own .ext gives
        self.total = defaultdict(float)
        self.owned = defaultdict(float)
        for first, second, value, owner in self.caps:
            first, second = self.find(first), self.find(second)
            if first == second:
                continue
            pair = (first, second) if first < second else (second, first)
            self.total[pair] += value
            self.owned[pair, owner] += value
        self.uses = {instance: cell for cell, instance in self.defs[top]["uses"]}
        self.members = defaultdict(list)
        for name in self.parent:
            self.members[self.find(name)].append(name)

    def read(self, cell):
        if cell in self.defs:
            return self.defs[cell]
        path = self.folder / f"{cell}.ext"
        if not path.is_file():
            raise CouplingError(f"Magic wrote no {path.name} in {self.folder}")
        found = {"uses": [], "caps": [], "merges": [], "equivs": [], "nodes": [], "substrate": None, "scale": None}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            try:
                words = shlex.split(line)
                if not words:
                    continue
                if words[0] == "use":
                    if re.search(r"\[-?\d+:-?\d+:-?\d+\]", words[2]):
                        raise CouplingError(f"{path}:{number}: arrayed instance {words[2]} is not supported")
                    found["uses"].append((words[1], words[2]))
                elif words[0] == "cap":
                    found["caps"].append((words[1], words[2], float(words[3])))
                elif words[0] == "merge":
                    found["merges"].append((words[1], words[2]))
                elif words[0] == "equiv":
                    found["equivs"].append((words[1], words[2]))
                elif words[0] == "node":
                    found["nodes"].append(words[1])
                elif words[0] == "substrate":
                    found["substrate"] = words[1]
                    found["nodes"].append(words[1])
                elif words[0] == "scale":
                    found["scale"] = float(words[2])
            except (IndexError, ValueError):
                raise CouplingError(f"{path}:{number}: cannot read '{line[:60]}'")
        if found["scale"] is None:
            raise CouplingError(f"{path} has no scale line")
        self.defs[cell] = found
        return found

    def walk(self, cell, prefix, owner):
        found = self.read(cell)
        for name in found["nodes"]:
            self.known.add(prefix + name)
            self.find(prefix + name)
        for first, second in found["equivs"]:
            self.known.update((prefix + first, prefix + second))
            self.union(prefix + first, prefix + second)
        if found["substrate"]:
            self.substrate.add(prefix + found["substrate"])
        for use, instance in found["uses"]:
            self.walk(use, f"{prefix}{instance}/", owner or instance)

        # Merge and cap lines can name the nets of instances, so they are read once the instances are walked.
        for first, second in found["merges"]:
            self.union(self.named(prefix + first, cell), self.named(prefix + second, cell))
        for first, second, value in found["caps"]:
            self.caps.append((self.named(prefix + first, cell), self.named(prefix + second, cell), value * found["scale"], owner))

    def named(self, name, cell):
        if name not in self.known:
            raise CouplingError(f"{self.folder / (cell + '.ext')} names a net {name} that no .ext file holds")
        return name

    def find(self, name):
        self.parent.setdefault(name, name)
        root = name
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[name] != root:
            self.parent[name], name = root, self.parent[name]
        return root

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def substrate_nets(self):
        return {self.find(name) for name in self.substrate}

    def check_spice(self, path):
        """Hold the summed couplings to ext2spice's flat netlist of the same .ext files.

        ext2spice folds a coupling to the substrate's net into that net's
        capacitance to ground, so pairs on the substrate's net are left out.
        """
        path = Path(path)
        if not path.is_file():
            raise CouplingError(f"ext2spice wrote no {path}")
        spice = defaultdict(float)
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.startswith("C"):
                continue
            words = line.split()
            match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(f?)", words[3]) if len(words) >= 4 else None
            if not match or words[1] not in self.parent or words[2] not in self.parent:
                raise CouplingError(f"{path}:{number}: cannot read '{line[:60]}'")
            first, second = self.find(words[1]), self.find(words[2])
            pair = (first, second) if first < second else (second, first)
            spice[pair] += float(match.group(1)) * 1000
        ground = self.substrate_nets()
        checked = 0
        for pair in set(spice) | set(self.total):
            if ground & set(pair):
                continue
            mine, theirs = self.total.get(pair, 0.0), spice.get(pair, 0.0)
            if abs(mine - theirs) > ABSOLUTE + RELATIVE * abs(theirs):
                first, second = pair
                raise CouplingError(f"the .ext files give {mine:.4f} aF between {first} and {second}, ext2spice {theirs:.4f} aF")
            checked += 1
        return checked


# Instances and nets by their netlist names

class Naming:
    """Netlist names for Magic's instances and nets, found from the connections alone.

    The block GDS keeps no instance names, so Magic numbers the instances
    of each cell. An instance is named once exactly one netlist instance of
    its cell connects the same way, starting from the block's pin labels.
    """

    def __init__(self, extraction, netlist, wanted):
        self.extraction = extraction
        self.net_of, self.root_of = {}, {}
        self.instance_of = {}
        find = extraction.find

        # bind the block's pin labels
        for root, members in extraction.members.items():
            for name in members:
                if "/" not in name and name in netlist.nets:
                    self.bind(root, name)

        # gather the instances to name
        free = defaultdict(list)
        for instance in netlist.instances.values():
            if instance.pins or instance.cell in wanted:
                free[instance.cell].append(instance)
        pending = sorted(name for name, cell in extraction.uses.items() if cell in free or cell in wanted)
        for cell in sorted(set(free) | {extraction.uses[name] for name in pending}):
            placed = sum(1 for name in pending if extraction.uses[name] == cell)
            if placed != len(free[cell]):
                raise CouplingError(f"the netlist holds {len(free[cell])} {cell}, the GDS {placed}")

        # name one instance a round at least, so the rounds are bounded by the count
        for _ in range(len(pending) + 1):
            if not pending:
                break
            named = 0
            for name in list(pending):
                cell = extraction.uses[name]
                fitting = [instance for instance in free[cell] if self.fits(name, instance)]
                if not fitting:
                    raise CouplingError(f"{name} ({cell}) is connected like no {cell} of the netlist")
                if len(fitting) == 1:
                    instance = fitting[0]
                    for pin, net in instance.pins.items():
                        self.bind(find(f"{name}/{pin}"), net)
                    self.instance_of[name] = instance
                    free[cell].remove(instance)
                    pending.remove(name)
                    named += 1
            if not named:
                raise CouplingError(f"the connections do not tell apart {', '.join(pending)}")

        # find the rails
        self.rails = {}
        for root, members in extraction.members.items():
            rails = {"VGND" if name.rsplit("/", 1)[-1] in ("VGND", "VNB") else "VPWR"
                     for name in members if name.rsplit("/", 1)[-1] in SUPPLIES}
            if len(rails) > 1:
                raise CouplingError("VPWR and VGND are one net in Magic's extraction")
            if rails:
                self.rails[root] = rails.pop()
        for root in extraction.substrate_nets():
            self.rails.setdefault(root, "VSUBS")

    def bind(self, root, net):
        if self.net_of.get(root, net) != net:
            raise CouplingError(f"nets {self.net_of[root]} and {net} are one net in Magic's extraction")
        if self.root_of.get(net, root) != root:
            raise CouplingError(f"net {net} is split in Magic's extraction")
        self.net_of[root] = net
        self.root_of[net] = root

    def fits(self, name, instance):
        nets, roots = {}, {}
        for pin, net in instance.pins.items():
            node = f"{name}/{pin}"
            if node not in self.extraction.known:
                raise CouplingError(f"Magic's extraction of {name} ({instance.cell}) has no net {pin}")
            root = self.extraction.find(node)
            if self.net_of.get(root, net) != net or self.root_of.get(net, root) != root:
                return False
            if nets.setdefault(root, net) != net or roots.setdefault(net, root) != root:
                return False
        return True

    def owner(self, name):
        """The instance that a hierarchical Magic name lies in, or None at the top."""
        return name.split("/", 1)[0] if "/" in name else None

    def name(self, root):
        if root in self.net_of:
            return self.net_of[root]
        members = sorted(self.extraction.members[root])
        if root in self.rails:
            return self.rails[root]
        for name in members:
            if "/" not in name and not name.endswith("#"):
                return name
        for name in members:
            instance = self.instance_of.get(self.owner(name))
            if instance:
                return f"{instance.name}/{name.split('/', 1)[1]}"
        return members[0]

    def kind(self, root, placed, outputs):
        if root in self.rails:
            return SUPPLY
        instance = self.instance_of[placed]
        if root in self.net_of:
            own = {instance.pins[pin] for pin in outputs if pin in instance.pins}
            return OWN if self.net_of[root] in own else ROUTED
        owners = {self.owner(name) for name in self.extraction.members[root]}
        if owners == {placed}:
            return OWN
        if owners & set(self.extraction.uses):
            return NEIGHBOUR
        return OTHER


# Measurement

def measure(block_gds, cell_gds, out, netlist=None, dynamic_net=DYN, outputs=OUTPUTS, say=progress):
    """Couplings onto the dynamic net of every domino instance of a routed block, from Magic's
    extraction in the run folder out/TOP, where TOP is the block's top cell."""
    block_gds = Path(block_gds)
    block = read_gds(block_gds)
    block_top = top_cell(block, block_gds)
    top = block_top.name
    netlist = Path(netlist) if netlist else block_gds.with_suffix(".v")
    if not netlist.is_file():
        raise CouplingError(f"netlist {netlist} does not exist")

    # find the domino cells and check the block's copies
    dominoes = domino_cells([Path(path) for path in cell_gds], dynamic_net)
    say(f"{top}: domino cells {', '.join(sorted(dominoes))}")
    used = {block.cell(index).name for index in block_top.called_cells()}
    if not used & set(dominoes):
        raise CouplingError(f"{block_gds} places no cell with a {dynamic_net} net ({', '.join(sorted(dominoes))})")
    stale = stale_cells(block, {name: dominoes[name] for name in used & set(dominoes)})
    for name in stale:
        say(f"{top}: note that the block's copy of {name} differs from {dominoes[name][1]}")

    # extract in a fresh run folder
    folder = Path(out) / top
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    say(f"{top}: Magic extracts {block_gds} in {folder}")
    started = time.monotonic()
    version = run_magic(block_gds, top, folder)
    say(f"{top}: extracted in {time.monotonic() - started:.1f} s by Magic {version}")

    # flatten, and hold the sums to ext2spice
    extraction = Extraction(folder, top)
    checked = extraction.check_spice(folder / f"{top}.spice")
    say(f"{top}: {len(extraction.members)} nets, {len(extraction.total)} coupled pairs, {checked} held to ext2spice off the substrate's net")

    # name the instances from the netlist
    placed = sorted(name for name, cell in extraction.uses.items() if cell in dominoes)
    for name in placed:
        if f"{name}/{dynamic_net}" not in extraction.known:
            raise CouplingError(f"Magic's extraction of {name} ({extraction.uses[name]}) has no {dynamic_net} net")
    naming = Naming(extraction, read_netlist(netlist, top), set(dominoes))
    say(f"{top}: {len(naming.instance_of)} instances named from {netlist}")

    # gather the couplings onto each dyn
    victims = []
    for name in placed:
        root = extraction.find(f"{name}/{dynamic_net}")
        if root in naming.net_of or root in naming.rails:
            raise CouplingError(f"{name}/{dynamic_net} is joined to {naming.name(root)}")
        instance = naming.instance_of[name]
        victim = f"{instance.name}/{dynamic_net}"
        rows = []
        for pair, total in extraction.total.items():
            if root not in pair or total <= 0:
                continue
            other = pair[1] if pair[0] == root else pair[0]
            in_cell = extraction.owned.get((pair, name), 0.0)
            rows.append(Coupling(victim, naming.name(other), naming.kind(other, name, outputs), total, in_cell))
        rows.sort(key=lambda row: (-row.total, row.aggressor))
        victims.append(Victim(victim, f"{name}/{dynamic_net}", instance.cell, rows))
    victims.sort(key=lambda victim: victim.name)
    if largest([row for victim in victims for row in victim.rows], (ROUTED,)) is None:
        raise CouplingError(f"no routed net couples onto a {dynamic_net} net, so the nets were not named from {netlist}")
    return Result(top, block_gds, netlist, version, victims, stale, folder)


# Report

def format_report(result):
    lines = [f"{result.top}: coupling onto the dynamic nets, from Magic {result.magic}",
             f"GDS {result.gds}",
             f"netlist {result.netlist}",
             "Capacitances are in fF. In cell is the part that Magic extracts inside the victim's own cell,",
             "and outside is the rest, which the routing and the neighbouring cells add (or take away by shielding).",
             "VGND couplings leave out the capacitance to the substrate.",
             ""]
    if result.stale:
        lines += [f"The block's copy of {name} differs from the cell GDS." for name in result.stale] + [""]
    lines.append(f"{'dyn net':<14} {'aggressor':<24} {'kind':<9} {'coupling':>9} {'in cell':>9} {'outside':>9}")
    for victim in result.victims:
        lines.append(f"# {victim.name} ({victim.cell}) is {victim.magic} in Magic")
        lines += [row.row() for row in victim.rows]
    lines.append("")

    lines.append("Largest routed coupling onto each dyn net")
    for victim in result.victims:
        best = largest(victim.rows, (ROUTED,))
        lines.append(f"  {victim.name:<14} " + (f"{best.aggressor:<24} {best.total / 1000:.4f} fF" if best else "none"))
    lines.append("")

    rows = result.rows()
    best = largest(rows, (ROUTED,))
    lines.append(f"Largest routed coupling: {best.total / 1000:.4f} fF from {best.aggressor} onto {best.victim}")
    wired = largest(rows, (ROUTED,), "outside")
    lines.append(f"Largest routed coupling added outside the victim's cell: {wired.outside / 1000:.4f} fF "
                 f"from {wired.aggressor} onto {wired.victim}")
    foreign = largest(rows, FOREIGN)
    lines.append(f"Largest coupling from any net but the victim cell's own: {foreign.total / 1000:.4f} fF "
                 f"from {foreign.aggressor} ({foreign.kind}) onto {foreign.victim}")
    lines.append("")
    lines.append("Five largest routed couplings")
    lines += ["  " + row.row() for row in ranked(rows, (ROUTED,), 5)]
    lines.append("Five largest couplings from any net but the victim cell's own")
    lines += ["  " + row.row() for row in ranked(rows, FOREIGN, 5)]
    return "\n".join(lines) + "\n"
