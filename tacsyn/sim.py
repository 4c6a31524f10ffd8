"""ngspice decks and runs for the benches."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
EXTRACTED = ROOT / "build" / "merged"
DRAWN = ("tacsyn_vcobuf", "tacsyn_cmldiv2")
COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# corners of the limits file, then the crossings run outside CI
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom"),
    "slow": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "fast": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
    "slow_hot_high": dict(process="ss", vdd=1.89, temp=125, res="high", cap="high"),
    "fast_hot_low": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "fast_passives_slow": dict(process="ff", vdd=1.8, temp=27, res="high", cap="high"),
    "slow_passives_fast": dict(process="ss", vdd=1.8, temp=27, res="low", cap="low"),
}

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corner_header(name, temp=None, vdd=None, sample=None):
    """Model header for a corner, in the form signoff gives its command benches.

    A sample number turns device mismatch on and seeds it, as signoff
    does for a row with samples.
    """
    corner = dict(CORNERS[name])
    if temp is not None:
        corner["temp"] = temp
    if vdd is not None:
        corner["vdd"] = vdd
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    lines = [f"* {name}" if sample is None else f"* {name} sample {sample}"]
    lines += [f".param MC_MM_SWITCH={0 if sample is None else 1}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    cont = COMBINED / "continuous"
    lines += [f".include {cont}/parameters_fet_{process}.spice",
              f".include {cont}/parameters_res_{res}.spice",
              f".include {cont}/parameters_cap_{cap}.spice"]
    lines += [f".include {cont}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    pair = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{pair}.spice",
              f".include {COMBINED}/rescap/{pair}__lin.spice",
              f".option seed={1 if sample is None else sample}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def corner_vdd(name):
    return CORNERS[name]["vdd"]


class Setup:
    """Header, cells and run folder of one bench at one corner.

    Under signoff the header, cell netlist and folder come from its
    environment; otherwise they are made here from the corner name.
    """

    def __init__(self, bench, corner="tt", cells=(), temp=None, vdd=None, behavioural=(),
                 sample=None):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            if temp is not None or vdd is not None:
                self.header = retarget(self.header, temp, vdd)
                self.temp = self.temp if temp is None else temp
                self.vdd = self.vdd if vdd is None else vdd
        else:
            self.corner = corner
            run = corner if sample is None else f"{corner}_sample_{sample}"
            self.folder = ROOT / "build" / "bench" / bench / run
            self.header = corner_header(corner, temp, vdd, sample)
            self.vdd = CORNERS[corner]["vdd"] if vdd is None else vdd
            self.temp = CORNERS[corner]["temp"] if temp is None else temp
            self.cells = "".join(cell_text(name, name in behavioural) for name in cells)
        self.folder.mkdir(parents=True, exist_ok=True)

    def composite(self, *names, behavioural=()):
        """Composite levels are included by the deck, never listed as cells."""
        return "".join(cell_text(name, name in behavioural) for name in names)


def retarget(header, temp=None, vdd=None):
    if temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    if vdd is not None:
        header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)
    return header


def cell_text(name, behavioural=False):
    """A block's subcircuit, or its behavioural stand-in of the same ports.

    A drawn block is taken from its extracted netlist once `make extract`
    has written it; its schematic has no wire loads of its own.
    """
    if behavioural:
        return (SPICE / "behavioural" / f"{name}.spice").read_text()
    extracted = EXTRACTED / f"{name}.spice"
    if name in DRAWN:
        if extracted.exists():
            return extracted.read_text()
        print(f"{name}: schematic without wire loads, `make extract` gives its extracted netlist",
              file=sys.stderr)
    return (SPICE / f"{name}.spice").read_text()


# The kit's models are written for ngspice's HSPICE-compatible mode. Under
# signoff its own start-up file sets the same, through SPICE_USERINIT_DIR.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"


class SimulationError(RuntimeError):
    pass


ERROR_PATTERNS = re.compile(
    r"(?im)^(error|.*\berror:|.*timestep too small|.*singular matrix|"
    r".*\b(ic|nodeset) on non-existent node|.*no compatibility mode selected|"
    r".*could not find a valid modelname|.*unknown subckt|.*no such vector|"
    r".*is not available or has zero length|"
    r".*measure .* failed|.*simulation\(s\) aborted)")


STEPPING = pathlib.Path(__file__).resolve().parent / "stepping.py"


def stepped(folder, name, steps):
    """The command that runs name.sp in folder through the stepping runner under steps,
    whose schedule it writes beside the deck."""
    schedule = pathlib.Path(folder) / f"{name}.steps.json"
    schedule.write_text(steps.to_json())
    return [sys.executable, str(STEPPING), f"{name}.sp", schedule.name]


def run(folder, name, deck, allow=(), steps=None):
    """Run one deck in batch mode in its folder and return the log.

    Any error line of ngspice raises, except those matching a pattern
    of allow (failed measures a search expects). An initial condition or
    node set on a node the netlist lacks is an error too, because ngspice
    drops it with only a warning. With steps, a stepping.Schedule, the deck
    runs through ngspice's shared library under that schedule.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        # decks run side by side in one folder must never read a half-written file
        init = folder / ".spiceinit"
        if not init.exists() or init.read_text() != SPICEINIT:
            partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
            partial.write_text(SPICEINIT)
            os.replace(partial, init)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", path.name] if steps is None else stepped(folder, name, steps)
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    bad = [line for line in (m.group(0) for m in ERROR_PATTERNS.finditer(text))
           if not any(re.search(pattern, line) for pattern in allow)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{path}: exit {result.returncode}: {bad[:3]}")
    return text


def runs_at_once(most):
    """How many decks a bench may run side by side: one under signoff, which
    already fills the cores with corners and benches, else up to most."""
    if "SIGNOFF_HEADER" in os.environ:
        return 1
    return max(1, min(most, os.cpu_count() or 1))


def cpu_seconds():
    """CPU time of this bench so far: its own and every finished ngspice's."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + time.process_time()


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    names labels the value columns after the scale; a file whose header
    or rows have another column count is refused.
    """
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(names) + 1:
        raise ValueError(f"{path}: header has {len(header)} columns, expected {len(names) + 1}")
    data = np.loadtxt(path, ndmin=2, skiprows=1)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} values, expected {len(names) + 1} columns")
    # the shared library's synchronised runs can repeat their final point
    if data.shape[0] > 2 and data[-1, 0] == data[-2, 0]:
        data = data[:-1]
    table = {"time": data[:, 0]}
    table.update({name: data[:, k + 1] for k, name in enumerate(names)})
    return table


def measures(log):
    """Values of .meas lines in a log, as name -> float."""
    found = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return found


def control(*lines):
    """A .control block that runs with one thread."""
    body = "\n".join(lines)
    return f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{body}\n.endc\n"


def exit_on_failure(main, name):
    """Run a bench's main; a failed simulation or measure exits 1 with its reason."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
