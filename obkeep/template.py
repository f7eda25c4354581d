# Row template loader

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import check_kit


def project_root():
    """The checkout that holds tech/row_template.toml, found from the working folder."""
    if os.environ.get("OBKEEP_ROOT"):
        return Path(os.environ["OBKEEP_ROOT"]).resolve()
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "tech" / "row_template.toml").is_file():
            return folder
    return Path(__file__).resolve().parent.parent


ROOT = project_root()
TEMPLATE = ROOT / "tech" / "row_template.toml"


class TemplateError(Exception):
    pass


@dataclass
class Template:
    data: dict
    path: Path

    def __getitem__(self, key):
        return self.data[key]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def height(self):
        return self.data["site"]["height"]

    @property
    def tap_pitch(self):
        return round(self.data["taps"]["pitch_sites"] * self.site_width, 4)

    def track_y(self, index):
        tracks = self.data["tracks"]
        if not 0 <= index < tracks["count"]:
            raise TemplateError(f"track {index} is outside the row's {tracks['count']} tracks")
        return round(tracks["first_y"] + index * tracks["pitch"], 4)

    def column_x(self, index):
        tracks = self.data["tracks"]
        return round(tracks["first_x"] + index * tracks["vertical_pitch"], 4)


REQUIRED = {
    "site": ["name", "width", "height"],
    "tracks": ["count", "pitch", "first_y", "vertical_pitch", "first_x"],
    "rails": ["met1_width", "li1_width", "mcon_rows_y", "mcon_pitch", "mcon_first_x"],
    "pins": ["layer", "landing"],
    "wells": ["nwell_bottom", "nwell_top", "nwell_side_overhang", "nsdm_bottom", "nsdm_top", "psdm_bottom", "psdm_top"],
    "hvtp": ["edge_keepout", "enclosure", "gate_spacing", "keeper_gate_clearance"],
    "taps": ["cell", "limit", "pitch_sites", "ptap_y", "ntap_y", "ptap_psdm_y", "ntap_nsdm_y"],
    "dynamic_node": ["net", "li1_spacing", "met1_spacing"],
}


def load(path=None):
    path = Path(path) if path else TEMPLATE
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"row template {path} does not exist")
    except tomllib.TOMLDecodeError as err:
        raise TemplateError(f"row template {path} does not parse: {err}")

    # check the kit and every shared number
    check_kit(data.get("kit", {}).get("name", "sky130A"))
    for table, keys in REQUIRED.items():
        for key in keys:
            if key not in data.get(table, {}):
                raise TemplateError(f"row template {path} has no {table}.{key}")
    site = data["site"]
    if abs(site["height"] - data["tracks"]["count"] * data["tracks"]["pitch"]) > 1e-6:
        raise TemplateError("row height is not the track count times the track pitch")
    return Template(data, path)
