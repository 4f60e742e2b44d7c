"""ctypes binding to libngspice: one shared-library instance per process."""

import ctypes
import ctypes.util
import os
import re
import threading
import time

import numpy as np

from kavth.spice import kit


class NgspiceError(RuntimeError):
    """A run that ngspice reported as failed; carries the deck name and ngspice's words."""

    def __init__(self, deck, message, lines=()):
        self.deck = deck
        self.message = message
        self.lines = list(lines)
        quoted = "\n".join(self.lines[-12:])
        super().__init__(f"{deck}: {message}\n{quoted}")

    def __reduce__(self):
        # a pool worker sends the error back pickled; rebuild it from its parts
        return type(self), (self.deck, self.message, self.lines)


# callback types of sharedspice.h
_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


# ngspice says these on a failed load or analysis; anything else on stderr is a warning
_FAILURE = re.compile(
    r"(^|\s)error\b|could not find|unknown (model|subckt|device)|no such vector|"
    r"timestep too small|singular matrix|simulation\(s\) aborted|"
    r"measure .* failed|meas.* failed|gmin stepping failed|source stepping failed|"
    r"unable to find definition|no circuit loaded|fatal|iteration limit reached|"
    r"too many parameters for subcircuit|aren't any circuits loaded",
    re.IGNORECASE,
)

# known harmless lines that contain one of the words above
_BENIGN = re.compile(
    r"warning: .*could not find a valid modelname|"
    r"note: no \.plot|doAnalyses: OK|"
    r"unrecognized parameter \(.*\) - ignored",
    re.IGNORECASE,
)

# commands that run an analysis, for the solve-time count
_ANALYSES = ("tran", "dc", "op", "ac", "noise", "tf", "sens", "pz", "disto")

_library_lock = threading.Lock()
_instance = None


def _find_library():
    path = os.environ.get("KAVTH_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise NgspiceError("libngspice", "libngspice not found (set KAVTH_LIBNGSPICE)")
    return path


class Session:
    """One libngspice per process, since the library keeps global state and is not reentrant.

    Every printed line is kept. A load of a deck that names the model library counts as one
    library parse, and so does a `reset`, which reloads the circuit from its deck. The session
    remembers which deck is loaded and the state set on it since (`state`, kept by Circuit),
    so that a worker can run many jobs on one loaded circuit.
    """

    def __init__(self, workdir=None):
        global _instance
        # the run folder comes first, so a folder that cannot be made leaves no session registered
        if workdir:
            os.makedirs(workdir, exist_ok=True)
        with _library_lock:
            if _instance is not None:
                raise RuntimeError("one ngspice session per process")
            _instance = self
        self.lines = []
        self.deck_name = "(none)"
        self.loaded = None
        self.state = {}
        self.begin_job()
        self.exited = False
        self.workdir = workdir
        if workdir:
            os.chdir(workdir)
        self._lib = ctypes.CDLL(_find_library())
        self._callbacks = (
            _SendChar(self._on_char),
            _SendStat(lambda *_: 0),
            _ControlledExit(self._on_exit),
            _SendData(lambda *_: 0),
            _SendInitData(lambda *_: 0),
            _BGThreadRunning(lambda *_: 0),
        )
        self._lib.ngSpice_Init(*self._callbacks, None)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        for line in kit.SPINIT:
            self._send(line)
        self._send("set num_threads=1")
        self.version = self._read_version()

    def begin_job(self):
        """Zero the per-job counters: library parses, analyses, and CPU seconds of each."""
        self.parses = 0
        self.analyses = 0
        self.parse_seconds = 0.0
        self.solve_seconds = 0.0

    def counters(self):
        return {"parses": self.parses, "analyses": self.analyses,
                "parse_seconds": self.parse_seconds, "solve_seconds": self.solve_seconds}

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.lines.append(f"stderr ngspice exited with status {status}")
        return 0

    def _send(self, command):
        if self.exited:
            raise NgspiceError(self.deck_name, "ngspice has exited in this process", self.lines)
        self._lib.ngSpice_Command(command.encode())

    def _read_version(self):
        start = len(self.lines)
        self._send("version -f")
        for line in self.lines[start:]:
            found = re.search(r"ngspice-(\d+\S*)", line)
            if found:
                return found.group(1)
        raise NgspiceError("version", "ngspice printed no version", self.lines[start:])

    def _check(self, start, what):
        failures = [line for line in self.lines[start:]
                    if _FAILURE.search(line) and not _BENIGN.search(line)]
        if failures or self.exited:
            raise NgspiceError(self.deck_name, f"{what} failed: {failures[0] if failures else 'exit'}",
                               self.lines[start:])

    def load(self, lines, name="deck"):
        """Send a circuit in place of the loaded one; ngspice parses every included library now."""
        given = tuple(lines)
        if self.loaded is not None:
            # drop the old circuit, so a long-lived worker does not keep every cell it has seen
            self.loaded = None
            self.state = {}
            self._send("remcirc")
        self.deck_name = name
        if not lines or not lines[-1].strip().lower() == ".end":
            lines = list(lines) + [".end"]
        start = len(self.lines)
        encoded = [line.encode() for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        cpu = time.process_time()
        self._lib.ngSpice_Circ(array)
        if any(kit.names_model_library(line) for line in lines):
            self.parses += 1
            self.parse_seconds += time.process_time() - cpu
        self._check(start, "load")
        self.loaded = given

    def command(self, text):
        """One control command; a failure printed by ngspice raises."""
        start = len(self.lines)
        words = text.split()
        head = words[0].lower() if words else ""
        if head == "reset":
            self.parses += 1
            self.state = {}
        cpu = time.process_time()
        self._send(text)
        if head in _ANALYSES:
            self.analyses += 1
            self.solve_seconds += time.process_time() - cpu
        self._check(start, head or "command")
        return self.lines[start:]

    def current_plot(self):
        plot = self._lib.ngSpice_CurPlot()
        return plot.decode() if plot else None

    def vector_names(self):
        plot = self.current_plot()
        names = self._lib.ngSpice_AllVecs(plot.encode())
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise NgspiceError(self.deck_name, f"no such vector: {name}", self.lines[-5:])
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
