# obkeep build from the command line

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obkeep import build, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def variant(tmp_path, cdl=None, edit=None):
    """A copy of obk_dmaj3_4's sources with its schematic replaced or its placement edited."""
    folder = tmp_path / "cells" / "obk_dmaj3_4"
    shutil.copytree(ROOT / "cells" / "obk_dmaj3_4", folder)
    if cdl:
        shutil.copyfile(cdl, folder / "obk_dmaj3_4.cdl")
    if edit:
        path = folder / edit[0]
        text = path.read_text()
        assert edit[1] in text
        path.write_text(text.replace(edit[1], edit[2], 1))
    return folder.parent


def run(*args):
    result = subprocess.run([sys.executable, "-m", "obkeep.cli", *args], cwd=ROOT, capture_output=True, text=True)
    print(" ".join(args), "->", result.returncode, result.stderr.strip())
    return result


def test_unknown_cell_fails():
    result = run("build", "obk_nosuch_1")
    assert result.returncode != 0
    assert "unknown cell 'obk_nosuch_1'" in result.stderr


def test_garbled_schematic_fails(tmp_path):
    cells = variant(tmp_path, cdl=CASES / "garbled_obk_dmaj3_4.cdl")
    result = run("build", "--cells", str(cells), "obk_dmaj3_4")
    assert result.returncode != 0
    assert "obk_dmaj3_4.cdl" in result.stderr
    assert "needs four nets, a model, W and L" in result.stderr


def test_placement_must_match_schematic(tmp_path):
    # narrow the C device in the schematic only
    old = "MNC dyn C x2 VNB sky130_fd_pr__nfet_01v8 W=1.0"
    cells = variant(tmp_path, edit=("obk_dmaj3_4.cdl", old, old.replace("W=1.0", "W=0.84")))
    result = run("build", "--cells", str(cells), "obk_dmaj3_4")
    assert result.returncode != 0
    assert "gate C between dyn and x2" in result.stderr


def test_wrong_kit_fails():
    result = run("build", "--kit", "nokit", "obk_tap")
    assert result.returncode != 0
    assert "unknown process kit 'nokit'" in result.stderr


def test_template_with_wrong_kit_fails(tmp_path):
    text = (ROOT / "tech" / "row_template.toml").read_text().replace('name = "sky130A"', 'name = "nokit"', 1)
    path = tmp_path / "row_template.toml"
    path.write_text(text)
    result = run("build", "--template", str(path), "obk_tap")
    assert result.returncode != 0
    assert "nokit" in result.stderr


@pytest.mark.parametrize("name", ["obk_dmaj3_4", "obk_tap", "obk_fill_1", "obk_fill_2", "obk_fill_4"])
def test_build_is_repeatable(tmp_path, name):
    first, _, _ = build.build(name, template.load(), tmp_path / "first")
    second, _, _ = build.build(name, template.load(), tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


def test_keeper_hvtp_in_edge_keepout_fails(tmp_path):
    # move the keeper strip against the right cell edge
    cells = variant(tmp_path, edit=("cell.toml", "y = [4.525, 4.945]\nh = 9.7174\n", "y = [4.525, 4.945]\nh = 10.7174\n"))
    result = run("build", "--cells", str(cells), "obk_dmaj3_4")
    assert result.returncode != 0
    assert "hvtp around the keeper reaches into the edge keep-out" in result.stderr


@pytest.mark.parametrize("margin, fails", [(0.005, True), (0.0, False)])
def test_keeper_hvtp_in_top_keepout(margin, fails):
    # hvtp around a keeper whose diffusion ends this close under the top keep-out
    from obkeep.layout import gdsgen

    rules = template.load()
    spec = gdsgen.load_spec(build.cell_dir("obk_dmaj3_4") / "cell.toml")
    generator = gdsgen.Generator(rules, spec, None)
    top = rules.height - rules["hvtp"]["edge_keepout"] - rules["hvtp"]["enclosure"] + margin
    box = (2.0, top - 0.42, 2.5, top)
    if fails:
        with pytest.raises(gdsgen.LayoutError, match="edge keep-out"):
            generator.hvtp(box)
    else:
        generator.hvtp(box)


def test_project_found_from_working_folder():
    result = subprocess.run(
        [sys.executable, "-c", "from obkeep import template; print(template.ROOT)"],
        cwd=CASES, capture_output=True, text=True,
    )
    print(result.stdout.strip())
    assert Path(result.stdout.strip()) == ROOT


# the kit's model sections

def test_model_section_makes_includes_absolute():
    from obkeep.kit import check_kit, model_header

    header = model_header(check_kit("sky130A") / "libs.tech/combined/sky130.lib.spice", "ss")
    includes = [line.split('"')[1] for line in header.splitlines() if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert any(path.endswith("parameters_fet_ss.spice") for path in includes)


def test_missing_model_section_fails():
    from obkeep.kit import KitError, check_kit, model_header

    with pytest.raises(KitError, match="no section .lib nokit"):
        model_header(check_kit("sky130A") / "libs.tech/combined/sky130.lib.spice", "nokit")
