# lclayout front end of obkeep build

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obkeep import build as builder
from obkeep import template as tmpl
from obkeep.checks.template_check import Failure, check_file
from obkeep.layout import lclayout
from obkeep.layout.gdsgen import CellLayout
from obkeep.netlist import Device, NetlistError, Subckt, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lclayout"
INVERTER = "obk_inv_lc"
MAJORITY = "obk_dmaj3_4"


def schematic(name):
    folder = CASES if name == INVERTER else ROOT / "cells"
    return read_subckt(folder / name / f"{name}.cdl", name)


def inverter_variant(tmp_path, old, new):
    """A copy of the test inverter with one line of its schematic changed."""
    folder = tmp_path / "cells" / INVERTER
    shutil.copytree(CASES / INVERTER, folder)
    path = folder / f"{INVERTER}.cdl"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder.parent


# netlist renaming and its reverse
@pytest.mark.parametrize("name", [INVERTER, MAJORITY])
def test_renaming_gives_generic_models_on_the_rails(name):
    print(f"renaming {name}")
    text, _ = lclayout.rename_models(schematic(name))
    devices = [line.split() for line in text.splitlines() if line.startswith("M")]
    assert "sky130_fd_pr" not in text
    assert ".SUBCKT" in text and "VPB" not in text and "VNB" not in text
    for words in devices:
        assert words[5] in ("nmos", "pmos")
        assert words[4] == ("VGND" if words[5] == "nmos" else "VPWR")
        assert words[6].endswith("u") and words[7].endswith("u")


@pytest.mark.parametrize("name", [INVERTER, MAJORITY])
def test_restoring_gives_the_schematic_back(name):
    original = schematic(name)
    text, renaming = lclayout.rename_models(original)
    assert lclayout.restore_models(text, renaming) == original


def test_hvt_keeper_is_a_pmos_and_comes_back_hvt():
    original = schematic(MAJORITY)
    text, renaming = lclayout.rename_models(original)
    assert "MKEEP1 dyn Z VPWR VPWR pmos W=0.42u L=0.15u" in text
    keeper = [d for d in lclayout.restore_models(text, renaming).devices if d.name == "MKEEP1"][0]
    assert keeper.model == "sky130_fd_pr__pfet_01v8_hvt" and keeper.bulk == "VPB"


def test_restore_refuses_a_swapped_channel():
    text, renaming = lclayout.rename_models(schematic(INVERTER))
    with pytest.raises(NetlistError, match="MP is nmos"):
        lclayout.restore_models(text.replace("VPWR pmos", "VPWR nmos"), renaming)


def test_restore_refuses_a_garbled_line():
    text, renaming = lclayout.rename_models(schematic(INVERTER))
    with pytest.raises(NetlistError, match="cannot read"):
        lclayout.restore_models(text.replace("W=1u ", ""), renaming)


def test_restore_refuses_an_unknown_device():
    text, renaming = lclayout.rename_models(schematic(INVERTER))
    with pytest.raises(NetlistError, match="MX is not a device"):
        lclayout.restore_models(text.replace("MP ", "MX "), renaming)


def test_renaming_refuses_a_device_that_is_no_transistor():
    cell = schematic(INVERTER)
    cell.devices.append(Device("MC", "Z", "A", "VGND", "VNB", "sky130_fd_pr__cap_mim_m3_1", 1.0, 1.0))
    with pytest.raises(NetlistError, match="neither an nfet nor a pfet"):
        lclayout.rename_models(cell)


def test_renaming_needs_both_rails():
    cell = schematic(INVERTER)
    broken = Subckt(cell.name, [p for p in cell.ports if p != "VGND"], cell.devices)
    with pytest.raises(NetlistError, match="no port VGND"):
        lclayout.rename_models(broken)


# the inverter through lclayout
@pytest.fixture(scope="module")
def inverter(tmp_path_factory, template):
    out = tmp_path_factory.mktemp("inverter") / "build"
    print("building the inverter through lclayout")
    gds, _, _ = builder.build(INVERTER, template, out, CASES)
    return out, gds


def test_inverter_is_drawn_by_lclayout(inverter, template):
    out, gds = inverter
    report = (out / "relaxed" / f"{INVERTER}.txt").read_text()
    assert "Drawn by lclayout, post-processed by obkeep." in report
    assert "Command: obkeep build obk_inv_lc" in report
    name, failures = check_file(gds, template)
    assert (name, failures) == (INVERTER, [])


def test_inverter_matches_its_schematic_in_signoff_extract(inverter):
    out, gds = inverter
    assert (out / "lclayout" / INVERTER / "extract.out").read_text().startswith("wrote build/extracted/obk_inv_lc.spice")


def test_inverter_sits_on_the_site_grid(inverter, template):
    _, gds = inverter
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    width = layout.top_cell().bbox_per_layer(layout.layer(235, 4)).width() * layout.dbu
    sites = width / template.site_width
    assert abs(sites - round(sites)) < 1e-9 and round(sites) == 3


def build_in_subprocess(out, seed):
    code = (
        "from obkeep.build import build; from obkeep import template; "
        f"build({INVERTER!r}, template.load(), {str(out)!r}, {str(CASES)!r})"
    )
    env = dict(os.environ, PYTHONHASHSEED=str(seed))
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)
    print(f"PYTHONHASHSEED={seed}:", result.stdout.splitlines()[:1], result.stderr[-300:])
    assert result.returncode == 0
    return (Path(out) / "gds" / f"{INVERTER}.gds").read_bytes()


def test_two_hash_seeds_give_the_same_gds(tmp_path):
    assert build_in_subprocess(tmp_path / "one", 1) == build_in_subprocess(tmp_path / "three", 3)


def test_committed_placement_is_kept_under_any_hash_seed(tmp_path):
    # lclayout's own placement of the majority changed from run to run, so only the committed file repeats
    committed = json.loads((ROOT / "cells" / MAJORITY / lclayout.PLACEMENT).read_text())
    for seed in (1, 3):
        folder = tmp_path / str(seed)
        code = (
            "from obkeep.layout import lclayout; from obkeep.netlist import read_subckt; from obkeep import template\n"
            f"cell = read_subckt({str(ROOT / 'cells' / MAJORITY / (MAJORITY + '.cdl'))!r}, {MAJORITY!r})\n"
            "try:\n"
            f"    lclayout.run({MAJORITY!r}, cell, template.load(), {str(folder)!r}, {str(ROOT / 'cells' / MAJORITY / lclayout.PLACEMENT)!r})\n"
            "except lclayout.LclayoutError as err:\n"
            "    print(err)\n"
        )
        result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ, PYTHONHASHSEED=str(seed)), capture_output=True, text=True)
        print(f"PYTHONHASHSEED={seed}:", result.stdout.strip())
        assert result.returncode == 0
        assert json.loads((folder / lclayout.PLACEMENT).read_text()) == committed
        assert "Load transistor placement" in (folder / "lclayout.log").read_text()


# falling back to the gdstk generator
def test_majority_falls_back_with_the_reason(tmp_path, template, capsys):
    builder.build(MAJORITY, template, tmp_path / "build")
    shown = capsys.readouterr().out
    assert "drawn by the gdstk generator, because lclayout stopped" in shown
    report = (tmp_path / "build" / "relaxed" / f"{MAJORITY}.txt").read_text()
    assert "Drawn by the gdstk generator, because lclayout stopped" in report


def test_no_placement_list_and_no_lclayout_cell_fails(tmp_path, template):
    folder = tmp_path / "cells" / MAJORITY
    folder.mkdir(parents=True)
    shutil.copyfile(ROOT / "cells" / MAJORITY / f"{MAJORITY}.cdl", folder / f"{MAJORITY}.cdl")
    (folder / "cell.toml").write_text(f'name = "{MAJORITY}"\n')
    with pytest.raises(builder.BuildError, match="lclayout stopped .* no placement for the gdstk generator"):
        builder.build(MAJORITY, template, tmp_path / "build", folder.parent)


def test_hvt_inverter_fails_on_the_hvtp_keepout(tmp_path, template):
    cells = inverter_variant(tmp_path, "sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt ")
    with pytest.raises(builder.BuildError, match="hvtp around it reaches into the edge keep-out"):
        builder.build(INVERTER, template, tmp_path / "build", cells)


def test_template_failure_is_a_reason_to_fall_back(tmp_path, template, monkeypatch):
    monkeypatch.setattr(builder, "check_file", lambda path, t, name: (name, [Failure(name, "pins", "planted failure")]))
    with pytest.raises(builder.BuildError, match="fails the row template \\(pins; first: planted failure\\)"):
        builder.build(INVERTER, template, tmp_path / "build", CASES)


def test_extract_mismatch_is_a_reason_to_fall_back(tmp_path, template, monkeypatch):
    monkeypatch.setattr(builder, "match_extracted", lambda *args: "gave a cell that signoff extract cannot match (planted)")
    with pytest.raises(builder.BuildError, match="signoff extract cannot match \\(planted\\)"):
        builder.build(INVERTER, template, tmp_path / "build", CASES)


def test_extract_mismatch_is_found(inverter, tmp_path):
    # a schematic whose nfet is wider than the drawn one
    _, gds = inverter
    wide = tmp_path / f"{INVERTER}.cdl"
    wide.write_text((CASES / INVERTER / f"{INVERTER}.cdl").read_text().replace("W=0.65", "W=0.84"))
    reason = builder.match_extracted(INVERTER, gds, wide, tmp_path)
    assert reason and reason.startswith("gave a cell that signoff extract cannot match")
    assert builder.match_extracted(INVERTER, gds, CASES / INVERTER / f"{INVERTER}.cdl", tmp_path) is None


def test_missing_signoff_stops_the_build(tmp_path, template, monkeypatch):
    monkeypatch.setattr(builder.shutil, "which", lambda name: None)
    with pytest.raises(builder.BuildError, match="signoff is not on the path"):
        builder.build(INVERTER, template, tmp_path / "build", CASES)


def test_missing_technology_file_stops_the_build(tmp_path, template):
    shutil.copyfile(template.path, tmp_path / "row_template.toml")
    moved = tmpl.load(tmp_path / "row_template.toml")
    with pytest.raises(builder.BuildError, match="lclayout technology file .* does not exist"):
        builder.build(INVERTER, moved, tmp_path / "build", CASES)


@pytest.mark.parametrize("sites, path", [(9, "gdstk generator"), (7, "lclayout")])
def test_the_narrower_cell_serves(tmp_path, template, monkeypatch, sites, path):
    wide = CellLayout(MAJORITY, round(sites * template.site_width, 4), template.height)
    monkeypatch.setattr(builder, "try_lclayout", lambda *args: (wide, None))
    schematic_, spec = builder.read_sources(MAJORITY)
    cell, note = builder.draw(MAJORITY, template, schematic_, spec, ROOT / "cells" / MAJORITY, tmp_path)
    assert note.startswith(f"Drawn by the {path}" if path != "lclayout" else "Drawn by lclayout")
    if sites > spec["sites"]:
        assert note == f"Drawn by the gdstk generator, because lclayout's cell is {sites} sites wide against the generator's {spec['sites']}."
        assert cell is not wide
    else:
        assert cell is wide


# post-processing steps on drawn shapes
def bare_cell(template, **regions):
    """A post-processing cell with only the given regions, boxes in nm."""
    import klayout.db as db

    cell = object.__new__(lclayout.Cell)
    cell.t = template
    cell.regions = {layer: db.Region() for layer in ("diff", "poly", "li1", "met1")}
    cell.cuts = {layer: db.Region() for layer in ("licon", "mcon")}
    for layer, boxes in regions.items():
        target = cell.cuts if layer in cell.cuts else cell.regions
        for box in boxes:
            target[layer].insert(db.Box(*box))
        target[layer].merge()
    return cell


def test_small_li1_grows_to_the_least_area(template):
    cell = bare_cell(template, li1=[(0, 0, 170, 170)])
    cell.grow_small_shapes()
    grown = list(cell.regions["li1"].each())[0]
    assert grown.area() >= 56100 and grown.bbox().width() == 170
    assert grown.area() - 56100 < 2 * 170


def test_li1_at_the_least_area_is_kept(template):
    cell = bare_cell(template, li1=[(0, 0, 170, 330)])
    cell.grow_small_shapes()
    assert list(cell.regions["li1"].each())[0].bbox().height() == 330


def test_boxed_in_li1_cannot_grow(template):
    walls = [(-400, -400, 570, -200), (-400, 370, 570, 570), (-400, -200, -200, 370), (370, -200, 570, 370)]
    cell = bare_cell(template, li1=[(0, 0, 170, 170)] + walls)
    with pytest.raises(lclayout.LclayoutError, match="under the least area"):
        cell.grow_small_shapes()


def test_flush_li1_is_lengthened_over_its_licon(template):
    cell = bare_cell(template, licon=[(0, 0, 170, 170)], li1=[(0, 0, 170, 170)])
    cell.enclose("licon", "li1", None, 0, 80, 170)
    assert list(cell.regions["li1"].each())[0].bbox() == __import__("klayout.db").db.Box(0, -80, 170, 250)


def test_li1_that_cannot_be_lengthened_fails(template):
    blocks = [(0, 300, 170, 500), (0, -330, 170, -130), (300, 0, 500, 170), (-330, 0, -130, 170)]
    cell = bare_cell(template, licon=[(0, 0, 170, 170)], li1=[(0, 0, 170, 170)] + blocks)
    with pytest.raises(lclayout.LclayoutError, match="cannot be lengthened over the licon"):
        cell.enclose("licon", "li1", None, 0, 80, 170)


def test_new_poly_keeps_off_diffusion(template):
    import klayout.db as db

    cell = bare_cell(template, poly=[(0, 0, 270, 270)], diff=[(200, 330, 500, 800)])
    near = db.Region(db.Box(0, 270, 270, 300))
    assert not cell.clear(near, "poly", cell.regions["poly"], 210)
    far = db.Region(db.Box(-100, 0, 0, 270))
    assert cell.clear(far, "poly", cell.regions["poly"], 210)
