# Process kit names and layers

import os
import re
from pathlib import Path

KITS = {"sky130A": "sky130"}

# the kit's combined device models, below the kit folder
MODELS = "libs.tech/combined/sky130.lib.spice"

# GDS layer and datatype of each drawing layer used by the cells
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# pin and label purposes
PIN = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}


class KitError(Exception):
    pass


def check_kit(name):
    """Return the kit folder for name, or raise KitError."""
    if name not in KITS:
        raise KitError(f"unknown process kit '{name}'; this library is drawn for {', '.join(KITS)}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"process kit '{name}' is not installed under {root.parent}")
    return root


def model_header(models, process):
    """The lines of one process section of the kit's combined model library, with its includes made absolute.

    ngspice takes several seconds to select a section with .lib, while the same includes load in a fraction of a second."""
    models = Path(models)
    try:
        text = models.read_text()
    except OSError as err:
        raise KitError(f"the kit's model library {models} cannot be read: {err}")
    found = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*\n(.*?)^\.endl {re.escape(process)}\b", text)
    if not found:
        raise KitError(f"{models} has no section .lib {process}")
    body = re.sub(r'(?m)^\.include\s+"?([^"\s]+)"?', lambda match: f'.include "{(models.parent / match.group(1)).resolve()}"', found.group(1))
    return f"* section {process} of {models}\n" + body.strip() + "\n"
