import ctypes
import ctypes.util
import multiprocessing
import os
import re
from collections.abc import Callable
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np

STEPS_PER_TIME_CONSTANT = 1000   # .tran step and max step
SETTLE_TIME_CONSTANTS = 20       # .tran stop past the end of the input edge
SETTLE_TOLERANCE = 1e-6          # fraction of the final value
QUOTED_LINES = 12

# ngspice reports most deck faults on stderr but still returns 0 from
# ngSpice_Circ and run, so the printed lines decide. An element line it cannot
# parse is dropped with only a warning ("is not a valid ... line, ignored"),
# which silently changes the net, so that warning counts as an error too.
ERROR_LINE = re.compile(
    r"\berror\b|timestep too small|simulation\(s\) aborted|can't find model"
    r"|unknown subckt|is not a valid .* line|non-increasing pwl time points",
    re.IGNORECASE,
)
SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
PWL = re.compile(r"\bpwl\s*\(", re.IGNORECASE)


class NgspiceError(Exception):
    def __init__(self, message, net=None, sink=None, lines=()):
        self.message = message
        self.net = net
        self.sink = sink
        self.lines = list(lines)

        where = []
        if net is not None:
            where.append(f"net {net}")
        if sink is not None:
            where.append(f"sink {sink}")
        text = f"{', '.join(where)}: {message}" if where else message
        super().__init__(text + "".join(f"\n    {line}" for line in self.lines))

    def __reduce__(self):
        return type(self), (self.message, self.net, self.sink, self.lines), self.__dict__


def transient_card(time_constant, rise=0.0):
    # The max step is pinned to the step because the 50% point is interpolated
    # linearly between samples. Left to its own step control, ngspice spaces
    # them so far apart that a single RC is off by 1e-4 to 1e-2.
    step = time_constant / STEPS_PER_TIME_CONSTANT
    stop = rise + SETTLE_TIME_CONSTANTS * time_constant
    return f".tran {step:.6g} {stop:.6g} 0 {step:.6g}"


# DECK CHECK

def spice_value(token):
    """Value of a plain SPICE number with an optional scale factor, None for anything else."""
    match = SPICE_NUMBER.fullmatch(token)
    if match is None:
        return None
    scale = SCALES[match.group(3).lower()] if match.group(3) else 1.0
    return float(token[:match.start(3)] if match.group(3) else token) * scale


def logical_lines(deck_text):
    """(line number, text) of each card after the title, continuations joined, comments dropped."""
    cards = []
    for number, raw in enumerate(deck_text.splitlines()[1:], 2):
        text = raw.split(";", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and cards:
            cards[-1][1] += " " + text[1:]
        else:
            cards.append([number, text])
    return cards


def check_deck(net, deck_text):
    # libngspice loads an unbalanced parenthesis or a pwl with an odd count of values
    # without a word and simulates something else, so PARE's decks are checked first.
    for number, text in logical_lines(deck_text):
        depth = 0
        for character in text:
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth < 0:
                break
        if depth != 0:
            raise NgspiceError(f"deck line {number} has unbalanced parentheses: {text.strip()}", net)
        for match in PWL.finditer(text):
            inside = text[match.end():text.index(")", match.end())]
            check_pwl(net, number, inside.replace(",", " ").split())


def check_pwl(net, number, tokens):
    values = [spice_value(token) for token in tokens]
    if None in values:
        bad = tokens[values.index(None)]
        raise NgspiceError(f"deck line {number}: pwl value {bad!r} is not a number", net)
    if not values or len(values) % 2:
        raise NgspiceError(f"deck line {number}: pwl has {len(values)} values, not time and value pairs", net)
    times = values[0::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise NgspiceError(f"deck line {number}: pwl times {tokens[0::2]} do not increase", net)


# LIBRARY

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_library = None
_printed = []    # (stream, text) since the last run started
_exits = []      # status of every exit request since then


def _on_print(text, ident, user):
    line = text.decode(errors="replace")
    stream, _, rest = line.partition(" ")
    if stream in ("stdout", "stderr"):
        _printed.append((stream, rest))
    else:
        _printed.append(("stdout", line))
    return 0


def _on_status(text, ident, user):
    return 0


def _on_exit(status, unload, quitting, ident, user):
    _exits.append(status)
    return 0


def _on_background(running, ident, user):
    return 0


_callbacks = (PRINT(_on_print), STATUS(_on_status), EXIT(_on_exit), BACKGROUND(_on_background))


def _load():
    global _library
    if _library is not None:
        return _library

    path = os.environ.get("PARE_LIBNGSPICE")
    if path:
        if not os.path.exists(path):
            raise NgspiceError(f"libngspice not found: PARE_LIBNGSPICE is {path}, which does not exist")
    else:
        path = ctypes.util.find_library("ngspice")
        if path is None:
            raise NgspiceError(
                "libngspice not found by ctypes.util.find_library; set PARE_LIBNGSPICE to its path"
            )

    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        library = ctypes.CDLL(path)
    except OSError as error:
        raise NgspiceError(f"cannot load libngspice from {path}: {error}") from None

    # signatures
    library.ngSpice_Init.argtypes = [PRINT, STATUS, EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                     BACKGROUND, ctypes.c_void_p]
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

    _printed.clear()
    if library.ngSpice_Init(*_callbacks[:3], None, None, _callbacks[3], None) != 0:
        raise NgspiceError("ngSpice_Init failed", lines=_quote())
    library.ngSpice_Command(b"set num_threads=1")

    _library = library
    return library


def _quote():
    errors = list(dict.fromkeys(text for stream, text in _printed if stream == "stderr" and text))
    if not errors:
        return [text for stream, text in _printed[-5:]]
    if len(errors) > QUOTED_LINES:
        half = QUOTED_LINES // 2
        return errors[:half] + [f"... {len(errors) - 2 * half} more lines"] + errors[-half:]
    return errors


def _check(status, net, action):
    failed = [text for stream, text in _printed if stream == "stderr" and ERROR_LINE.search(text)]
    if _exits:
        raise NgspiceError(f"{action}: libngspice asked to exit with status {_exits[0]}", net, lines=_quote())
    if status != 0 or failed:
        raise NgspiceError(f"{action} failed", net, lines=_quote())


def _strings(array):
    names = []
    while array and array[len(names)]:
        names.append(array[len(names)].decode())
    return names


# SESSION

_started = ()    # start-up lines that this process has run


def start(lines=()):
    """libngspice with a kit's start-up lines run once in this process.

    Modules loaded by osdi can't be unloaded, so a second kit in one process is an error. A bare
    RC deck needs no lines and runs after any kit's.
    """
    global _started
    library = _load()
    lines = tuple(lines)
    if not lines or lines == _started:
        return library
    if _started:
        raise NgspiceError("this process started ngspice with other lines: " + "; ".join(_started))
    for line in lines:
        _printed.clear()
        _exits.clear()
        _check(library.ngSpice_Command(line.encode()), None, f"start-up line {line!r}")
    _started = lines
    return library


def _read(library, net, vectors, kind="tran"):
    plot = library.ngSpice_CurPlot().decode()
    if not plot.startswith(kind):
        raise NgspiceError(f"no {kind} plot after the run (current plot {plot})", net, lines=_quote())
    names = set(_strings(library.ngSpice_AllVecs(plot.encode())))

    result = {"time": _vector(library, net, plot, names, "time")} if kind == "tran" else {}
    for name in vectors:
        result[name] = _vector(library, net, plot, names, name)
        if kind == "tran" and len(result[name]) != len(result["time"]):
            raise NgspiceError(f"vector {name} is not sampled on the time scale of plot {plot}", net)
    return plot, result


def _vector(library, net, plot, names, name):
    # The lookup falls back to the const plot, so a node called pi, e or c
    # would quietly return a constant. Only vectors of this plot are taken.
    info = library.ngGet_Vec_Info(f"{plot}.{name}".encode())
    if not info or info.contents.v_name.decode() not in names:
        raise NgspiceError(f"vector {name} does not exist in plot {plot}", net)
    info = info.contents
    if not info.v_realdata or info.v_length == 0:
        raise NgspiceError(f"vector {name} holds no real data", net)

    values = np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
    if not np.all(np.isfinite(values)):
        raise NgspiceError(f"vector {name} has non-finite values", net)
    return values


class Session:
    def __init__(self, init=()):
        self.library = start(init)

    def run(self, net, deck_text, vectors):
        """One deck with its own analysis line, loaded, run and removed."""
        with Circuit(net, deck_text) as circuit:
            circuit.command("run", net)
            return _read(self.library, net, vectors)[1]


class Circuit:
    """One loaded deck with no analysis line, run many times with alter, tran and op."""

    def __init__(self, name, deck_text, init=()):
        self.name = name
        self.library = start(init)
        check_deck(name, deck_text)
        lines = [line.encode() for line in deck_text.splitlines()]
        cards = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        _printed.clear()
        _exits.clear()
        try:
            _check(self.library.ngSpice_Circ(cards), name, "loading the deck")
        except NgspiceError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def command(self, text, what=None):
        _printed.clear()
        _exits.clear()
        _check(self.library.ngSpice_Command(text.encode()), what or self.name, text)

    def transient(self, step, stop, vectors, what=None):
        self.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", what)
        plot, result = _read(self.library, what or self.name, vectors)
        self.library.ngSpice_Command(f"destroy {plot}".encode())
        return result

    def operating_point(self, vectors, what=None):
        self.command("op", what)
        plot, result = _read(self.library, what or self.name, vectors, kind="op")
        self.library.ngSpice_Command(f"destroy {plot}".encode())
        return {name: float(values[0]) for name, values in result.items()}

    def close(self):
        self.library.ngSpice_Command(b"remcirc")
        self.library.ngSpice_Command(b"destroy all")


# MEASUREMENTS

def crossing(time, values, level, net, sink, rising=True):
    time = np.asarray(time, dtype=float)
    offset = np.asarray(values, dtype=float) - level
    if not rising:
        offset = -offset

    hits = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    if hits.size == 0:
        direction = "rises" if rising else "falls"
        raise NgspiceError(f"waveform never {direction} through {level:.9g}", net, sink)

    i = hits[0]
    fraction = -offset[i] / (offset[i + 1] - offset[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def first_moment(time, vin, vout, net, sink):
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)

    final = vin[-1]
    if final == 0:
        raise NgspiceError("input ends at 0, so the first moment is undefined", net, sink)
    residue = abs(vout[-1] - final) / abs(final)
    if residue > SETTLE_TOLERANCE:
        raise NgspiceError(
            f"output has not settled by the end of the run at {time[-1]:g} s "
            f"({residue:.2e} of the final value left)",
            net,
            sink,
        )

    gap = vin - vout
    return float(np.sum(np.diff(time) * (gap[1:] + gap[:-1])) / 2 / final)


# WORKERS

@dataclass(frozen=True)
class Job:
    net: str
    function: Callable   # module level, so that it pickles by name
    args: tuple = ()


def simulate(net, deck_text, vectors):
    return Session().run(net, deck_text, vectors)


def _start_worker(run_root, indices):
    folder = os.path.join(run_root, f"worker-{indices.get()}")
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)


def _run_job(job):
    try:
        return job.function(*job.args)
    except Exception as error:
        if getattr(error, "net", None) != job.net:
            error.add_note(f"in the job for net {job.net}")
        raise


def run_pool(jobs, workers, run_root, progress=None):
    """Results of the jobs in their order; progress(done, total) is called as each one ends."""
    # Spawned workers start from a fresh interpreter, so none inherits a
    # libngspice (with its circuits and threads) already loaded by the parent.
    context = multiprocessing.get_context("spawn")
    indices = context.Queue()
    for index in range(workers):
        indices.put(index)

    run_root = os.path.abspath(run_root)
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                             initargs=(run_root, indices)) as pool:
        futures = [pool.submit(_run_job, job) for job in jobs]
        for done, _ in enumerate(as_completed(futures), 1):
            if progress:
                progress(done, len(futures))
        return [future.result() for future in futures]
