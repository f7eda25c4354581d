# Characterisation corners

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CharError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()

    @property
    def param(self):
        return dict(self.params)

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def load(path):
    """The [[corner]] entries of the specification's limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path} does not exist, so no corner is defined")
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path} does not parse: {err}")
    corners = []
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), tuple(entry.get("params", {}).items())))
    if not corners:
        raise CharError(f"{path} defines no [[corner]]")
    return corners


def choose(names, corners):
    """The corners that names give, each by its full name or by its process where one corner has it."""
    chosen = []
    for name in names:
        exact = [corner for corner in corners if corner.name == name]
        by_process = [corner for corner in corners if corner.process == name]
        if not exact and len(by_process) > 1:
            raise CharError(f"'{name}' is the process of {', '.join(c.name for c in by_process)}; give the corner's full name")
        found = exact or by_process
        if not found:
            known = ", ".join(f"{c.name} ({c.process})" for c in corners)
            raise CharError(f"unknown corner '{name}'; the specification has {known}")
        if found[0] not in chosen:
            chosen.append(found[0])
    if not chosen:
        raise CharError("name at least one corner")
    return chosen
