# ------------------------------------------------------------------------------
# ngspice.py  one shared-library ngspice session
# ------------------------------------------------------------------------------
"""A single ngspice session driven through libngspice.

Every command is checked: an error line from ngspice, a failed analysis or a
missing vector raises SimulationError, so no caller can read a stale number.
"""

import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that mean the last command did not do its job.
_FATAL_MARKS = (
    "error",
    "singular matrix",
    "timestep too small",
    "no convergence",
    "could not find",
    "unknown",
    "doanalyses",
    "simulation(s) aborted",
)

# Harmless lines that contain one of the marks above.
_BENIGN_MARKS = (
    "warning: can't find the initialization file",
    "reference value",
    "no error",
)


def _library():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")
    return ctypes.CDLL(path)


class Session:
    """One libngspice instance a process, as the library keeps global state."""

    _taken = False

    def __init__(self, log_path=None):
        if Session._taken:
            raise SimulationError("only one ngspice session can live in a process")
        Session._taken = True
        self.lines = []
        self.log = open(log_path, "w") if log_path else None
        self.exited = False
        self._lib = _library()
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # callbacks must outlive the session
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STAT(lambda *args: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda *args: 0),
            _SEND_INIT(lambda *args: 0),
            _BG_RUNNING(lambda *args: 0),
        )
        status = self._lib.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise SimulationError("ngSpice_Init returned %d" % status)
        self.command("set ngbehavior=hsa")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    # --------------------------------------------------------------------------
    # Commands
    # --------------------------------------------------------------------------

    def command(self, text):
        """Run one command and raise on any error line it prints."""
        start = len(self.lines)
        if self.exited:
            raise SimulationError("ngspice has exited")
        status = self._lib.ngSpice_Command(text.encode())
        new = self.lines[start:]
        bad = [line for line in new if _is_fatal(line)]
        if status != 0 or bad or self.exited:
            raise SimulationError("ngspice command %r failed: %s" % (text, " | ".join(bad) or
                                                                      "status %d" % status))
        return new

    def load(self, deck_path):
        self.command("source " + str(deck_path))
        self.command("option num_threads=1")

    def run(self, analysis):
        """Run an analysis such as 'op' or 'tran 1n 1u' and return its plot name."""
        before = self.plot()
        self.command(analysis)
        after = self.plot()
        if after == before:
            raise SimulationError("analysis %r made no plot" % analysis)
        return after

    def plot(self):
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vectors(self):
        """Names of every vector in the current plot."""
        names = self._lib.ngSpice_AllVecs(self.plot().encode())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def vector(self, name):
        """A vector of the current plot, as a numpy array (complex where it is)."""
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError("no vector %r in plot %s" % (name, self.plot()))
        info = pointer.contents
        if info.length <= 0:
            raise SimulationError("vector %r is empty" % name)
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        data = np.ctypeslib.as_array(info.complex, shape=(info.length,)).copy()
        return np.array([complex(point[0], point[1]) for point in data])

    def value(self, name):
        data = self.vector(name)
        if data.size != 1:
            raise SimulationError("vector %r holds %d points, not one" % (name, data.size))
        return data[0]

    def alter(self, source, volts):
        self.command("alter %s dc=%.9g" % (source, volts))

    def temperature(self, celsius):
        self.command("option temp=%.6g" % celsius)


def _is_fatal(line):
    lowered = line.lower()
    if not lowered.startswith("stderr"):
        return False
    if any(mark in lowered for mark in _BENIGN_MARKS):
        return False
    return any(mark in lowered for mark in _FATAL_MARKS)
