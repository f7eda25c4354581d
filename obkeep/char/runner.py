# ngspice workers

import itertools
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..ngspice import SPICEINIT, say
from . import CharError, decks

# progress lines within a round, and a count bound on the rounds of one worker
PROGRESS_EVERY = 50
MOST_ROUNDS = 12

class Session:
    """One ngspice process in pipe mode, with one thread, in its own run folder. It loads the models once."""

    def __init__(self, folder, corner, models, cells, label):
        self.folder, self.cells, self.corner, self.label = Path(folder), cells, corner, label
        if shutil.which("ngspice") is None:
            raise CharError("ngspice is not on the path")
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "circuit.sp").write_text(decks.circuit(corner, models, cells))
        command = ["ngspice", "-p"]
        if shutil.which("stdbuf"):
            # Line buffering keeps a message on stderr from landing inside a printed number.
            command = ["stdbuf", "-oL", "-eL"] + command
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, env=env)
        self.rounds, self.count = 0, 0
        started = time.monotonic()
        try:
            text = self.send("source circuit.sp", "ready")
            errors = decks.errors(text)
            if errors:
                raise CharError(f"{label}: ngspice cannot load {self.folder / 'circuit.sp'}: {errors[0]}")
        except BaseException:
            self.kill()
            raise
        say(f"{label}: models and netlists loaded in {time.monotonic() - started:.1f} s ({self.folder})")

    def send(self, command, marker, total=0):
        try:
            self.process.stdin.write(f"{command}\necho obkeep {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharError(f"{self.label}: ngspice has stopped; see {self.folder / 'ngspice.log'}")
        lines, done = [], re.compile(rf"^(?:ngspice \d+ -> )?obkeep {re.escape(marker)}$")
        for line in self.process.stdout:
            self.log.write(line)
            if done.match(line.strip()):
                return "".join(lines)
            step = re.match(r"^(?:ngspice \d+ -> )?obkeep vector (\d+)$", line.strip())
            if step:
                say(f"{self.label}: round {self.rounds}, {step.group(1)} of {total} vectors")
                continue
            lines.append(line)
        self.log.flush()
        raise CharError(f"{self.label}: ngspice stopped before '{marker}'; see {self.folder / 'ngspice.log'}")

    def run(self, batch):
        """{(cell index, vector): figures} for a batch of (cell index, vector)."""
        self.rounds += 1
        lines, expected, active = ["*ng_script", ".control"], [], None
        for done, (index, vector) in enumerate(batch, 1):
            if active is not None and index != active:
                lines += decks.held(self.cells[active], f"c{active}")
            active = index
            self.count += 1
            commands, names = decks.commands(vector, self.cells[index], f"c{index}", self.count, self.corner.vdd)
            lines += commands
            expected.append((index, vector, self.count, names))
            if done % PROGRESS_EVERY == 0 and done < len(batch):
                lines.append(f"echo obkeep vector {done}")
        lines.append(".endc")
        script = self.folder / f"round{self.rounds}.ngs"
        script.write_text("\n".join(lines) + "\n")
        say(f"{self.label}: round {self.rounds}, {len(batch)} vectors")
        started = time.monotonic()
        text = self.send(f"source {script.name}", f"round {self.rounds}", len(batch))
        (self.folder / f"round{self.rounds}.out").write_text(text)
        values = decks.read_values(text, [name for *_, names in expected for name in names])
        errors = decks.errors(text)
        if errors:
            raise CharError(f"{self.label}: ngspice reported '{errors[0]}' in round {self.rounds}; see {self.folder / 'ngspice.log'}")
        found = {}
        for index, vector, number, _ in expected:
            found[index, vector] = decks.figures(vector, self.cells[index], values, number, self.corner.vdd)
        say(f"{self.label}: round {self.rounds} done, {len(batch)} vectors in {time.monotonic() - started:.1f} s")
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
            self.process.wait()
        self.log.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def work(corner, characterisations, folder, models, stop, label, start=Session):
    """Run every vector of a group of cells at one corner, round after round, in one ngspice session."""
    cells = [one.cell for one in characterisations]
    session = None
    try:
        session = start(folder, corner, models, cells, label)
        for rounds in itertools.count():
            batch = [(index, vector) for index, one in enumerate(characterisations) for vector in one.wanted()]
            if not batch:
                break
            if rounds == MOST_ROUNDS:
                raise CharError(f"{label}: still adding points after {MOST_ROUNDS} rounds")
            if stop.is_set():
                raise CharError(f"{label}: stopped, because another worker failed")
            found = session.run(batch)
            for index, one in enumerate(characterisations):
                one.take({vector: figures for (at, vector), figures in found.items() if at == index}, label)
        session.close()
        session = None
    except BaseException:
        stop.set()
        raise
    finally:
        if session is not None:
            session.kill()
    return characterisations
