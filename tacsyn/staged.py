"""An ngspice run in stages: a transient stopped, read, altered and resumed in one process."""

import os
import pathlib
import re
import subprocess
import time

from tacsyn import sim

# how often the log is read for a stage's mark
POLL = 0.2


class Session:
    """One ngspice in pipe mode on a deck without a .control block.

    Commands go in through its input and each stage ends on a mark echoed
    into the log, so that a run can be stopped, read from Python, altered
    and resumed without simulating its start a second time. The log is
    held to the errors and warnings that sim.run refuses. With steps, a
    stepping.Schedule, the run goes through ngspice's shared library under
    that schedule instead of ngspice's pipe mode.
    """

    def __init__(self, folder, name, deck, steps=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SPICE_USERINIT_DIR" not in os.environ:
            init = self.folder / ".spiceinit"
            if not init.exists() or init.read_text() != sim.SPICEINIT:
                partial = self.folder / f".spiceinit.{os.getpid()}"
                partial.write_text(sim.SPICEINIT)
                os.replace(partial, init)
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.marks = 0
        settings = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        if steps is None:
            command = ["ngspice", "-p"]
            settings.append(f"source {name}.sp")
        else:
            # the runner sources the deck itself, ahead of these settings, which
            # take effect at the first analysis
            command = sim.stepped(self.folder, name, steps)
        with open(self.log_path, "w") as log:
            self.process = subprocess.Popen(
                command, cwd=self.folder, stdin=subprocess.PIPE, stdout=log,
                stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.send(*settings)

    def send(self, *lines):
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise sim.SimulationError(f"{self.log_path}: ngspice ended early") from None

    def log(self):
        return self.log_path.read_text(errors="replace")

    def check(self, text):
        bad = [match.group(0) for match in sim.ERROR_PATTERNS.finditer(text)]
        if bad:
            self.stop()
            raise sim.SimulationError(f"{self.log_path}: {bad[:3]}")

    def wait(self):
        """Blocks until every command sent so far has run, and returns the log."""
        self.marks += 1
        mark = f"stage_{self.marks}_done"
        self.send(f"echo {mark}")
        pattern = re.compile(rf"(?m)^{mark}$")
        while True:
            text = self.log()
            if pattern.search(text):
                break
            if self.process.poll() is not None:
                self.check(text)
                raise sim.SimulationError(f"{self.log_path}: ngspice ended with exit "
                                          f"{self.process.returncode} before {mark}")
            time.sleep(POLL)
        self.check(text)
        return text

    def close(self):
        """Ends ngspice and returns the whole log."""
        text = self.wait()
        self.send("quit")
        self.process.stdin.close()
        code = self.process.wait()
        text = self.log()
        self.check(text)
        if code != 0:
            raise sim.SimulationError(f"{self.log_path}: exit {code}")
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.stop()
        return False
