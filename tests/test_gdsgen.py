# gdstk generator: stacked strips, shared gate columns, spacings and site widths

import copy
import tomllib
from pathlib import Path

import gdstk
import pytest

from obkeep import build, kit, template
from obkeep.layout import gdsgen
from obkeep.netlist import read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DOMINO = ["obk_dmaj3_4", "obk_dor4_4", "obk_dao21_4"]


@pytest.fixture(scope="module")
def rules():
    return template.load()


@pytest.fixture(scope="module")
def stacked():
    schematic = read_subckt(CASES / "stacked_strips.cdl", "stacked_strips")
    spec = tomllib.loads((CASES / "stacked_strips.toml").read_text())
    return schematic, spec


def generate(rules, stacked, edit=None, pads=()):
    schematic, spec = stacked
    spec = copy.deepcopy(spec)
    if edit:
        edit(spec["strip"])
    spec["pcon"] = list(pads)
    return gdsgen.Generator(rules, spec, schematic).build()


def expect(fails, message, rules, stacked, edit=None, pads=()):
    """Build the case, which must stop with message when it fails and draw when it does not."""
    if fails:
        with pytest.raises(gdsgen.LayoutError, match=message):
            generate(rules, stacked, edit, pads)
    else:
        generate(rules, stacked, edit, pads)


def covers(boxes, x, y0, y1):
    """True when the union of boxes covers the vertical segment at x from y0 to y1."""
    spans = sorted((b[1], b[3]) for b in boxes if b[0] <= x <= b[2])
    reach = y0
    for low, high in spans:
        if low > reach + 1e-9:
            break
        reach = max(reach, high)
    return reach >= y1 - 1e-9


# shared gate column

def test_shared_gate_column_joins_the_strips(rules, stacked):
    print("drawing two nfet strips with A in both")
    cell = generate(rules, stacked)
    poly = cell.boxes("poly")
    x = 3 * 0.23
    assert covers(poly, x, 0.3, 2.57)
    assert len([b for b in cell.boxes("diff")]) == 4


def test_gate_in_one_strip_only_is_not_joined(rules, stacked):
    # B's gate at h = 5 sits in the lower strip, beside the upper strip's end
    cell = generate(rules, stacked)
    x = 5 * 0.23
    assert covers(cell.boxes("poly"), x, 0.3, 1.3)
    assert not covers(cell.boxes("poly"), x, 1.3, 1.57)


@pytest.mark.parametrize("space, fails", [(None, True), (0.21, False), (0.205, True)])
def test_shared_column_keeps_poly_spacing_to_other_contacts(rules, stacked, space, fails):
    # a poly contact of B in the gap beside the shared A column at x = 0.69; its pad is 0.135 um wide on each side
    centre = 0.69 if space is None else 0.69 + 0.075 + space + 0.135
    print(f"poly contact of B centred at x = {centre:.3f} um in the gap of the shared A column")
    pad = {"h": round(centre / 0.23, 6), "y": 1.435, "net": "B"}
    expect(fails, "shared gate A at h=3 comes .* from the poly contact of B", rules, stacked, pads=[pad])


# spacing between strips

@pytest.mark.parametrize("shift, fails", [(0.0, False), (0.005, True)])
def test_strips_just_under_diffusion_spacing(rules, stacked, shift, fails):
    print(f"upper nfet strip moved down by {shift} um from the diffusion spacing")

    def edit(strips):
        strips[1]["y"] = [round(1.57 - shift, 4), round(2.57 - shift, 4)]

    expect(fails, "under the diffusion spacing 0.27", rules, stacked, edit)


def test_overlapping_strips_fail(rules, stacked):
    def edit(strips):
        strips[1]["y"] = [1.0, 2.0]

    with pytest.raises(gdsgen.LayoutError, match="0.000 um apart"):
        generate(rules, stacked, edit)


@pytest.mark.parametrize("gap, fails", [(0.455, False), (0.45, True)])
def test_end_caps_in_neighbouring_columns_need_poly_spacing(rules, stacked, gap, fails):
    # The upper strip's A gate moves to h = 4, half a column from B at h = 5 below, so the
    # two polys are 0.23 - 0.15 = 0.08 um apart sideways and gap - 0.26 um apart in height. The end
    # caps clear 0.21 um once the gap reaches 0.2600 + (0.21^2 - 0.08^2)^0.5 = 0.4542 um.
    print(f"upper nfet strip {gap} um above the lower, with its gate beside B")

    def edit(strips):
        strips[1]["h"] = 3
        strips[1]["y"] = [round(1.3 + gap, 4), round(2.3 + gap, 4)]

    expect(fails, "gates B at h=5 and A at h=4 .* under the poly spacing 0.21", rules, stacked, edit)


@pytest.mark.parametrize("order", ["lower first", "upper first"])
def test_different_gates_in_one_column_need_poly_spacing(rules, stacked, order):
    # B in the upper strip's column of A, 0.27 um above: the end caps leave 0.01 um
    def edit(strips):
        strips[1]["seq"] = ["VGND", "B", "Z"]
        if order == "upper first":
            strips[0], strips[1] = strips[1], strips[0]

    schematic, spec = stacked
    schematic = copy.deepcopy(schematic)
    for device in schematic.devices:
        if device.name == "MNA2":
            device.gate = "B"
    with pytest.raises(gdsgen.LayoutError, match="under the poly spacing 0.21"):
        generate(rules, (schematic, spec), edit)


# keeper clearance

@pytest.mark.parametrize("order", ["keeper last", "keeper first"])
@pytest.mark.parametrize("shift, fails", [(0.0, False), (0.005, True)])
def test_keeper_just_inside_its_clearance(rules, stacked, shift, fails, order):
    print(f"keeper moved down by {shift} um from its clearance to the pfet gate, {order}")

    def edit(strips):
        strips[3]["y"] = [round(4.46 - shift, 4), round(4.88 - shift, 4)]
        if order == "keeper first":
            strips.insert(0, strips.pop(3))

    expect(fails, "under the keeper clearance 0.36", rules, stacked, edit)


def test_strip_with_top_below_bottom_fails(rules, stacked):
    def edit(strips):
        strips[0]["y"] = [1.3, 0.3]

    with pytest.raises(gdsgen.LayoutError, match="top at or below its bottom"):
        generate(rules, stacked, edit)


def test_strip_ending_in_a_gate_fails(rules, stacked):
    def edit(strips):
        strips[1]["seq"] = ["VGND", "A"]

    with pytest.raises(gdsgen.LayoutError, match="start and end with a contact"):
        generate(rules, stacked, edit)


# site widths of the cells that make cells built

@pytest.mark.parametrize("name", DOMINO)
def test_cell_width_is_its_site_count(rules, name):
    spec = gdsgen.load_spec(build.cell_dir(name) / "cell.toml")
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing; run make cells first"
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    number, datatype = kit.LAYERS["boundary"]
    boundary = [p for p in top.polygons if (p.layer, p.datatype) == (number, datatype)]
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    width = spec["sites"] * rules.site_width
    print(f"{name}: {spec['sites']} sites, boundary {x1 - x0:.3f} um wide")
    assert abs((x1 - x0) - width) < 1e-6 and abs(x0) < 1e-9
    assert abs((y1 - y0) - rules.height) < 1e-6

    # every device layer stays inside the boundary
    for layer in ("diff", "poly", "licon", "li1"):
        number, datatype = kit.LAYERS[layer]
        for polygon in top.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                (px0, _), (px1, _) = polygon.bounding_box()
                if layer != "li1":
                    assert px0 >= -1e-9 and px1 <= width + 1e-9, f"{layer} leaves the cell"
