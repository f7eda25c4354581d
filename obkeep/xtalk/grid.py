# Grid and range arguments

import re

from . import XtalkError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)\s*$")


def value(text, what):
    """A number with an optional SPICE scale letter (f, p, n, u, m)."""
    match = NUMBER.match(text)
    if not match:
        raise XtalkError(f"{what}: '{text}' is not a number such as 5f or 20p")
    return float(match.group(1)) * SCALE[match.group(2)]


def c12_grid(text):
    """START:STOP:STEP, every value from START to STOP inclusive."""
    parts = text.split(":")
    if len(parts) != 3:
        raise XtalkError(f"--c12 '{text}' is not START:STOP:STEP, such as 5f:60f:5f")
    start, stop, step = (value(part, "--c12") for part in parts)
    if start <= 0 or step <= 0 or stop < start:
        raise XtalkError(f"--c12 '{text}' needs 0 < START <= STOP and a positive STEP")
    count = round((stop - start) / step)
    if abs(start + count * step - stop) > 1e-6 * step:
        raise XtalkError(f"--c12 '{text}': STOP is not START plus a whole number of steps")
    return [start + index * step for index in range(count + 1)]


def edge_range(text):
    """LOW:HIGH, the aggressor edges searched."""
    parts = text.split(":")
    if len(parts) != 2:
        raise XtalkError(f"--tf '{text}' is not LOW:HIGH, such as 20p:2n")
    low, high = (value(part, "--tf") for part in parts)
    if not 0 < low < high:
        raise XtalkError(f"--tf '{text}' needs 0 < LOW < HIGH")
    return low, high
