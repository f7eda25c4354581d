# Magic export of .mag and LEF

import os
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


class MagicError(Exception):
    pass


def port_list(ports, clock=None, outputs=()):
    items = []
    for name in ports:
        if name == "VPWR" or name == "VPB":
            items.append(f"{name}:inout:power")
        elif name == "VGND" or name == "VNB":
            items.append(f"{name}:inout:ground")
        elif name in outputs:
            items.append(f"{name}:output:signal")
        elif name == clock:
            items.append(f"{name}:input:clock")
        else:
            items.append(f"{name}:input:signal")
    return items


def export(cell, gds, out, site, ports, clock=None, outputs=(), lef_class="CORE"):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    rc = kit / "libs.tech" / "magic" / "sky130A.magicrc"
    mag_dir = Path(out) / "mag"
    lef_dir = Path(out) / "lef"
    mag_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.update(GDS=str(Path(gds).resolve()), CELL=cell, MAG_DIR=str(mag_dir.resolve()), LEF_DIR=str(lef_dir.resolve()), SITE=site, LEF_CLASS=lef_class)
    env["PORTS"] = " ".join(port_list(ports, clock, outputs))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "export.tcl")],
        env=env, cwd=mag_dir, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
    )
    log = mag_dir / f"{cell}.export.log"
    log.write_text(run.stdout + run.stderr)
    lef = lef_dir / f"{cell}.lef"
    if run.returncode != 0 or not lef.exists() or not (mag_dir / f"{cell}.mag").exists():
        raise MagicError(f"Magic could not export {cell}; see {log}")
    return lef
