# ngspice run folders

import os
import shutil
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


def prepare(folder, name, text, error):
    """Empty the run folder, write the deck and a one-thread .spiceinit, and return the batch command and its
    environment. Line buffering lets a caller print progress as the deck echoes it."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on the path")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    command = ["ngspice", "-b", name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    return command, dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
