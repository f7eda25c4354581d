# CDL reader

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def parse_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.lower())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    scale = {"u": 1.0, "n": 1e-3, None: 1.0}[match.group(2)]
    return value * scale


def read_subckt(path, name):
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"schematic {path} does not exist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .SUBCKT without a name")
            if words[1] == name:
                ports, inside = words[2:], True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] == "m":
            devices.append(read_mos(path, line, words))
        else:
            raise NetlistError(f"{path}: cannot read '{line}'")
    if ports is None:
        raise NetlistError(f"{path} has no .SUBCKT {name}")
    if inside:
        raise NetlistError(f"{path}: .SUBCKT {name} has no .ENDS")
    return Subckt(name, ports, devices)


def read_mos(path, line, words):
    if len(words) < 8:
        raise NetlistError(f"{path}: transistor line '{line}' needs four nets, a model, W and L")
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"{path}: '{word}' in '{line}' is not KEY=VALUE")
        try:
            params[key.lower()] = parse_value(value)
        except ValueError:
            raise NetlistError(f"{path}: '{value}' in '{line}' is not a length")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{path}: transistor line '{line}' has no W or L")
    if not words[5].startswith("sky130_fd_pr__"):
        raise NetlistError(f"{path}: model '{words[5]}' is not a device of the kit")
    return Device(words[0], words[1], words[2], words[3], words[4], words[5], params["w"], params["l"])
