# Block cases for the tap check

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from obkeep.kit import LAYERS

TAP = "obk_tap"

# the domino cells once each, then fill from wide to narrow
FILLERS = ["obk_dmaj3_4", "obk_dor4_4", "obk_dao21_4", "obk_fill_4", "obk_fill_2", "obk_fill_1"]
REPEATED = {"obk_fill_4", "obk_fill_2", "obk_fill_1"}


@dataclass
class Numbers:
    pitch: float
    limit: float
    site: float
    tap: float


@dataclass
class Row:
    """A row given in um by the left end to the first tap, the steps from
    one tap's left edge to the next, and the last tap to the right end."""

    left: float
    steps: list
    right: float
    taps: bool = True


class Block:
    """A block of real built cells on rows of the template, every odd row flipped."""

    def __init__(self, sources, template):
        self.layout = db.Layout()
        for name in (TAP, *FILLERS):
            self.layout.read(str(sources[name]))
        self.top = self.layout.create_cell("obk_block")
        self.height = self.units(template.height)
        boundary = self.layout.layer(db.LayerInfo(*LAYERS["boundary"]))
        self.widths = {}
        for name in (TAP, *FILLERS):
            self.widths[name] = db.Region(self.layout.cell(name).begin_shapes_rec(boundary)).bbox().width()
        self.numbers = Numbers(template.tap_pitch, template["taps"]["limit"], template.site_width, self.widths[TAP] * self.layout.dbu)

    def units(self, value):
        return int(round(value / self.layout.dbu))

    def place(self, name, x, y, flipped, rotation=db.Trans.R0):
        if flipped:
            trans = db.Trans(db.Trans.M0, db.Vector(x, y + self.height))
        else:
            trans = db.Trans(rotation, db.Vector(x, y))
        self.top.insert(db.CellInstArray(self.layout.cell(name).cell_index(), trans))

    def fill(self, start, stop, y, flipped, flush_right=False):
        names, width = [], 0
        for name in FILLERS:
            while width + self.widths[name] <= stop - start:
                names.append(name)
                width += self.widths[name]
                if name not in REPEATED:
                    break
        x = stop - width if flush_right else start
        for name in names:
            self.place(name, x, y, flipped)
            x += self.widths[name]

    def add_row(self, row, index, y=None):
        y = index * self.height if y is None else y
        flipped = index % 2 == 1
        tap = self.widths[TAP]

        # find the tap edges and the right end
        lefts = [self.units(row.left)]
        for step in row.steps:
            lefts.append(lefts[-1] + self.units(step))
        right = lefts[-1] + tap + self.units(row.right)

        # Place the taps, or fill where they would be. A flipped row is
        # placed from right to left, so that the check cannot lean on the
        # order of the instances.
        for x in lefts[::-1] if flipped else lefts:
            if row.taps:
                self.place(TAP, x, y, flipped)
            else:
                self.fill(x, x + tap, y, flipped)

        # fill up to each tap and out to the right end
        self.fill(0, lefts[0], y, flipped)
        for one, other in zip(lefts, lefts[1:]):
            self.fill(one + tap, other, y, flipped)
        self.fill(lefts[-1] + tap, right, y, flipped, flush_right=True)

    def write(self, path):
        # drop the cells that no row uses, so that one top cell is left
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        self.layout.write(str(path))
        return Path(path)


def standard(numbers):
    return Row(5 * numbers.site, [numbers.pitch, numbers.pitch], 20 * numbers.site)


def block(sources, template, folder, name, rows):
    drawn = Block(sources, template)
    for index, row in enumerate(rows(drawn.numbers)):
        drawn.add_row(row, index)
    return drawn.write(Path(folder) / f"{name}.gds")


@dataclass
class Case:
    name: str
    rules: set
    rows: object
    at_limit: set = None
    inside: bool = True

    def write(self, sources, template, folder, excess):
        return block(sources, template, folder, f"{self.name}_{excess}", lambda numbers: self.rows(numbers, excess))


def pitch_steps(order):
    def rows(n, excess):
        steps = [n.pitch + excess, n.pitch][::order]
        return [Row(5 * n.site, steps, 20 * n.site), standard(n)]
    return rows


def moved_tap(n, excess):
    return [standard(n), Row(5 * n.site, [n.pitch - excess, n.pitch + excess], 20 * n.site)]


def wide_steps(order):
    def rows(n, excess):
        steps = [2 * n.limit + n.tap + excess, n.pitch][::order]
        return [standard(n), Row(5 * n.site, steps, 20 * n.site)]
    return rows


def left_end(n, excess):
    return [Row(n.limit + excess, [n.pitch], n.limit), standard(n)]


def right_end(n, excess):
    return [standard(n), Row(n.limit, [n.pitch], n.limit + excess)]


def no_tap_row(n, excess):
    row = standard(n)
    return [row, Row(row.left, row.steps, row.right, taps=False)]


def no_taps(n, excess):
    row = standard(n)
    return [Row(row.left, row.steps, row.right, taps=False)] * 2


# Every case fails when drawn 0.005 um past its limit. A case with at_limit
# gives those rules when drawn exactly at the limit, and also just inside it
# unless inside is false. Moving one tap between two others brings it inside
# the pitch on one side and past it on the other.
CASES = [
    Case("first_step_past_pitch", {"tap pitch"}, pitch_steps(1), at_limit=set()),
    Case("last_step_past_pitch", {"tap pitch"}, pitch_steps(-1), at_limit=set()),
    Case("flipped_tap_moved_left", {"tap pitch"}, moved_tap, at_limit=set(), inside=False),
    Case("left_end_past_limit", {"tap distance"}, left_end, at_limit=set()),
    Case("right_end_past_limit", {"tap distance"}, right_end, at_limit=set()),
    Case("first_taps_past_twice_limit", {"tap pitch", "tap distance"}, wide_steps(1), at_limit={"tap pitch"}),
    Case("last_taps_past_twice_limit", {"tap pitch", "tap distance"}, wide_steps(-1), at_limit={"tap pitch"}),
    Case("row_without_tap", {"taps"}, no_tap_row),
    Case("no_taps", {"taps"}, no_taps),
]


def passing(sources, template, folder):
    return block(sources, template, folder, "passing", lambda n: [standard(n), standard(n)])


def rotated_cell(sources, template, folder):
    drawn = Block(sources, template)
    for index in range(2):
        drawn.add_row(standard(drawn.numbers), index)
    drawn.place("obk_fill_1", 0, 3 * drawn.height, False, db.Trans.R90)
    return drawn.write(Path(folder) / "rotated_cell.gds")


def overlapping_rows(sources, template, folder):
    drawn = Block(sources, template)
    for index in range(2):
        drawn.add_row(standard(drawn.numbers), index)
    drawn.add_row(standard(drawn.numbers), 2, drawn.height + drawn.height // 2)
    return drawn.write(Path(folder) / "overlapping_rows.gds")
