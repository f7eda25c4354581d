# ngspice run folders

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR = re.compile(r"(?i)^(error|.*\berror\b:)")

_print_lock = threading.Lock()


def say(text):
    """Print one whole line from any of the threads that wait on ngspice."""
    with _print_lock:
        print(text, flush=True)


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


def run(folder, name, text, tag, error, label, on_line=None):
    """Run a deck in batch mode in its own folder and return the words of each line that begins with tag. An error
    line, a non-zero exit or a deck that stops before echoing 'tag done' fails with error."""
    folder = Path(folder)
    command, env = prepare(folder, name, text, error)
    tagged, failed = [], None
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            log.write(line)
            words = line.strip().strip('"').split()
            if words[:1] == [tag]:
                tagged.append(words[1:])
                if on_line:
                    on_line(words[1:])
            elif failed is None and ERROR.match(line.strip().strip('"')):
                failed = line.strip()
        process.wait()
    log_path = folder / "ngspice.log"
    if failed:
        raise error(f"{label}: ngspice reports '{failed}'; see {log_path}")
    if process.returncode != 0:
        raise error(f"{label}: ngspice exited with {process.returncode}; see {log_path}")
    if not tagged or tagged[-1] != ["done"]:
        raise error(f"{label}: ngspice stopped before the end of the deck; see {log_path}")
    return tagged
