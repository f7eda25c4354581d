# Timing tables over input slew and output load

from dataclasses import dataclass

# base grid, in ns and pF
SLEWS = (0.01, 0.05, 0.15, 0.4, 1.0)
LOADS = (0.001, 0.005, 0.015, 0.04, 0.1)

# A segment bends when the value simulated at its midpoint misses the straight line between its ends by more
# than BEND_SHARE of that value and by more than BEND_FLOOR ns. Its midpoint is then added, at most MOST_ADDED
# times along each axis of a table.
BEND_SHARE = 0.02
BEND_FLOOR = 0.0005
MOST_ADDED = 4


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, slew, load=None):
        """Linear interpolation along each axis, extrapolated past the ends."""
        if self.index_2 is None:
            return interpolate(self.index_1, self.values, slew)
        column = [interpolate(self.index_2, row, load) for row in self.values]
        return interpolate(self.index_1, column, slew)


def interpolate(xs, ys, x):
    if len(xs) == 1:
        return ys[0]
    low = max(0, min(len(xs) - 2, sum(1 for value in xs if value <= x) - 1))
    x0, x1, y0, y1 = xs[low], xs[low + 1], ys[low], ys[low + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def midpoint(low, high):
    return round((low + high) / 2, 9)


def bends(low, middle, high, share=BEND_SHARE, floor=BEND_FLOOR):
    """Whether the simulated middle value misses the line between low and high (its neighbours) by more than the bound."""
    miss = abs(middle - (low + high) / 2)
    return miss > share * abs(middle) and miss > floor


class Surface:
    """One output edge of an arc: delay and transition over slew and load, each the greatest over the side states.

    Every side state is simulated on the base grid. Points added later are simulated in the leaders only, the states
    that are slowest somewhere on the base grid.
    """

    def __init__(self, states, lookup, slews=SLEWS, loads=LOADS, most=MOST_ADDED):
        self.states, self.lookup, self.most = list(states), lookup, most
        self.axes = [list(slews), list(loads)]
        self.base = (set(slews), set(loads))
        self.checked, self.added, self.capped = set(), [0, 0], []
        self.leaders = None

    def needed(self, slew, load):
        return self.states if slew in self.base[0] and load in self.base[1] else self.leaders

    def point(self, slew, load):
        """(delay, transition, the states that give them) at a point, each the greatest of the states simulated there,
        or None while a needed state is missing."""
        needed = self.needed(slew, load)
        if needed is None or any(self.lookup(state, slew, load) is None for state in needed):
            return None
        found = [(self.lookup(state, slew, load), state) for state in self.states if self.lookup(state, slew, load)]
        slowest = [max(found, key=lambda item: item[0][k]) for k in (0, 1)]
        return slowest[0][0][0], slowest[1][0][1], {slowest[0][1], slowest[1][1]}

    def open_segments(self):
        return [(axis, low, high) for axis in (0, 1) if self.added[axis] < self.most
                for low, high in zip(self.axes[axis], self.axes[axis][1:]) if (axis, low, high) not in self.checked]

    def wanted(self):
        """[(state, slew, load)] still to be simulated."""
        wanted = [(state, slew, load) for slew in self.axes[0] for load in self.axes[1]
                  for state in self.needed(slew, load) or self.states if self.lookup(state, slew, load) is None]
        if self.leaders is not None:
            for axis, low, high in self.open_segments():
                for other in self.axes[1 - axis]:
                    slew, load = (midpoint(low, high), other) if axis == 0 else (other, midpoint(low, high))
                    wanted += [(state, slew, load) for state in self.leaders if self.lookup(state, slew, load) is None]
        return list(dict.fromkeys(wanted))

    def settle(self):
        """Test each open segment whose midpoints are simulated, and add the midpoint of each that bends. Returns [(axis, value)] added."""
        if self.leaders is None:
            points = [self.point(slew, load) for slew in self.axes[0] for load in self.axes[1]]
            if None in points:
                return []
            self.leaders = [state for state in self.states if any(state in point[2] for point in points)]
        added, rows = [], [list(self.axes[1]), list(self.axes[0])]
        for axis, low, high in self.open_segments():
            middle, found = midpoint(low, high), []
            for other in rows[axis]:
                found.append([self.point(*((x, other) if axis == 0 else (other, x))) for x in (low, middle, high)])
            if any(None in row for row in found):
                continue
            self.checked.add((axis, low, high))
            if not any(bends(a[k], m[k], b[k]) for a, m, b in found for k in (0, 1)):
                continue
            if self.added[axis] >= self.most:
                continue
            self.axes[axis] = sorted(self.axes[axis] + [middle])
            self.added[axis] += 1
            added.append((axis, middle))
            if self.added[axis] == self.most:
                self.capped.append(axis)
        return added

    def tables(self):
        """(delay, transition) Tables over the current axes."""
        points = [[self.point(slew, load) for load in self.axes[1]] for slew in self.axes[0]]
        if any(None in row for row in points):
            raise ValueError("the surface still has points to simulate")
        return tuple(Table(list(self.axes[0]), list(self.axes[1]), [[point[k] for point in row] for row in points]) for k in (0, 1))
