"""ngspice through its shared library, with the largest time step set by the time and the waves.

ngspice holds one largest step for a whole transient. A run of the top whose
tank is still quiet, or of the fitted top between its reference edges, then
steps at the tank's or the edges' step throughout. Here the transient's own
largest step is the coarse one, and the library's synchronisation call cuts
each step to the fine one inside the given windows, and for good once the
latch's node pair first differs by more than its threshold.

Run as `python3 tacsyn/stepping.py DECK SCHEDULE` in the deck's folder: the
deck is sourced, then each line of the input runs as an ngspice command
until the input ends or says quit. ngspice's output goes to the standard
output, without the library's stream prefixes.
"""

import bisect
import ctypes
import json
import os
import sys

LIBRARY = "libngspice.so"
# a remainder before the stop, as a share of the step before it
SLIVER = 1e-6


class Schedule:
    """Largest step at each time: fine inside a window or once latched, else coarse.

    A coarse step is cut short so that it ends where the next window opens,
    so that no step crosses into a window.
    """

    def __init__(self, fine, coarse, windows=(), latch=None, stop=None):
        self.stop = None if stop is None else float(stop)
        if not 0 < fine <= coarse:
            raise ValueError(f"steps must satisfy 0 < fine <= coarse, got {fine} and {coarse}")
        spans = sorted((float(start), float(end)) for start, end in windows)
        if any(end <= start for start, end in spans):
            raise ValueError("every window must end after it starts")
        merged = []
        for start, end in spans:
            if merged and start <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], end)
            else:
                merged.append([start, end])
        self.fine, self.coarse = float(fine), float(coarse)
        self.starts = [span[0] for span in merged]
        self.stops = [span[1] for span in merged]
        if latch is not None:
            nodes, threshold = latch["nodes"], float(latch["above"])
            if len(nodes) != 2 or not threshold > 0:
                raise ValueError("a latch names two nodes and a positive threshold")
            latch = ([name.lower() for name in nodes], threshold)
        self.latch = latch
        self.latched_at = None

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        unknown = set(data) - {"fine", "coarse", "windows", "latch", "stop"}
        if unknown:
            raise ValueError(f"unknown schedule keys {sorted(unknown)}")
        return cls(data["fine"], data["coarse"], data.get("windows", ()), data.get("latch"),
                   data.get("stop"))

    def to_json(self):
        data = {"fine": self.fine, "coarse": self.coarse,
                "windows": [[a, b] for a, b in zip(self.starts, self.stops)]}
        if self.latch is not None:
            data["latch"] = {"nodes": self.latch[0], "above": self.latch[1]}
        if self.stop is not None:
            data["stop"] = self.stop
        return json.dumps(data)

    def limit(self, time):
        """Largest step that may start at time."""
        if self.latched_at is not None and time >= self.latched_at:
            return self.fine
        k = bisect.bisect_right(self.starts, time) - 1
        if k >= 0 and time < self.stops[k]:
            return self.fine
        if k + 1 < len(self.starts):
            return min(self.coarse, max(self.starts[k + 1] - time, self.fine))
        return self.coarse

    def cut(self, time, step):
        """The step that ngspice proposes at time, no longer than the limit.

        A step that would end a rounding error's sliver short of the run's
        stop ends on the stop instead, because ngspice then fails to converge
        on the sliver and refuses it as a time step too small.
        """
        step = min(step, self.limit(time))
        if self.stop is not None and 0 < self.stop - (time + step) < SLIVER * step:
            step = self.stop - time
        return step

    def observe(self, time, values):
        """Latches the fine step once the latch's two nodes differ by more than its threshold.

        values maps lower-case vector names to their values at time.
        """
        if self.latch is None or self.latched_at is not None:
            return
        (first, second), threshold = self.latch
        if first not in values or second not in values:
            raise KeyError(f"the run saves no {first} or {second}")
        if abs(values[first] - values[second]) > threshold:
            self.latched_at = time


def vector_name(name):
    """ngspice's vector name as the schedule spells a node: lower case, without v()."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class _Value(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double),
                ("cimag", ctypes.c_double), ("is_scale", ctypes.c_bool),
                ("is_complex", ctypes.c_bool)]


class _Values(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(_Value)))]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_Values), ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
# ngspice sends no point values unless the plot's start is taken too
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double),
                         ctypes.c_double, ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


def main(argv, commands, out):
    """Sources argv[0] under the schedule in argv[1], then runs each command; returns the exit code."""
    if len(argv) != 2:
        out.write("usage: python3 tacsyn/stepping.py DECK SCHEDULE\n")
        return 2
    deck, schedule_path = argv
    with open(schedule_path) as handle:
        schedule = Schedule.from_json(handle.read())
    library = ctypes.CDLL(LIBRARY)
    ended, failures = [], []

    def send_char(text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        # interactive progress, one line a time point
        if not line.lstrip().startswith("Reference value"):
            out.write(line + "\n")
            out.flush()
        return 0

    def send_stat(text, ident, user):
        return 0

    def controlled_exit(status, unload, quit, ident, user):
        ended.append(status)
        return 0

    def send_data(values, count, ident, user):
        if schedule.latch is None or schedule.latched_at is not None:
            return 0
        point = values.contents
        found, time = {}, None
        for k in range(point.veccount):
            value = point.vecsa[k].contents
            if value.is_scale:
                time = value.creal
            else:
                found[vector_name(value.name.decode())] = value.creal
        if time is not None:
            try:
                schedule.observe(time, found)
            except KeyError as error:
                failures.append(str(error))
                schedule.latch = None
        return 0

    def sync(time, delta, old_delta, redo, ident, location, user):
        delta[0] = schedule.cut(time, delta[0])
        return 0

    callbacks = [_SEND_CHAR(send_char), _SEND_STAT(send_stat), _EXIT(controlled_exit),
                 _SEND_DATA(send_data), _SEND_INIT(lambda values, ident, user: 0), _SYNC(sync)]
    library.ngSpice_Init(*callbacks[:5], None, None)
    ident = ctypes.c_int(0)
    library.ngSpice_Init_Sync(None, None, callbacks[5], ctypes.byref(ident), None)
    # the shared library reads the start-up file in the folder, but not the one
    # that SPICE_USERINIT_DIR names, where signoff sets the kit's compatibility mode
    init = os.environ.get("SPICE_USERINIT_DIR")
    if init:
        with open(os.path.join(init, ".spiceinit")) as handle:
            for line in handle:
                if line.strip():
                    library.ngSpice_Command(line.strip().encode())
    library.ngSpice_Command(f"source {deck}".encode())
    for line in iter(commands.readline, ""):
        line = line.strip()
        if line == "quit":
            break
        if line and not ended:
            library.ngSpice_Command(line.encode())
    for failure in failures[:1]:
        out.write(f"error: stepping: {failure}\n")
    if schedule.latch is not None:
        out.write(f"stepping: fine step latched at {schedule.latched_at}\n")
    out.flush()
    return 1 if any(ended) or failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], sys.stdin, sys.stdout))
