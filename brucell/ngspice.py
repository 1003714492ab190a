import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np

# Where the shared library usually lies; NGSPICE_LIBRARY names another.
PLACES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0", "/usr/lib/libngspice.so")


class NgspiceError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        if not Path(named).is_file():
            raise NgspiceError(f"NGSPICE_LIBRARY names {named}, which is not a file")
        return named
    for place in PLACES:
        if Path(place).is_file():
            return place
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise NgspiceError("libngspice is not installed (looked in " + ", ".join(PLACES) + "); set NGSPICE_LIBRARY")


class Ngspice:
    """One ngspice held in this process through its shared library: load a deck, run commands, read vectors.

    Every line ngspice writes goes to log (a list of lines). A line that starts with 'Error' fails the
    command that gave it, as does ngspice's own wish to quit.
    """

    def __init__(self, path=None):
        self.log = []
        self.library = ctypes.CDLL(path or library_path())
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.quit = None

        # callbacks kept on self, so that they live as long as ngspice
        def said(text, ident, user):
            line = text.decode(errors="replace")
            for prefix in ("stdout ", "stderr "):
                if line.startswith(prefix):
                    line = line[len(prefix):]
            self.log.append(line)
            return 0

        def status(text, ident, user):
            return 0

        def leaving(code, unload, quitting, ident, user):
            self.quit = code
            return 0

        self._said, self._status, self._leaving = _SEND_CHAR(said), _SEND_STAT(status), _EXIT(leaving)
        if self.library.ngSpice_Init(self._said, self._status, self._leaving, None, None, None, None) != 0:
            raise NgspiceError("ngSpice_Init failed")

    def command(self, text):
        """Run one command and fail on an error line it printed."""
        start = len(self.log)
        failed = self.library.ngSpice_Command(text.encode())
        errors = _errors(self.log[start:])
        if failed or errors or self.quit is not None:
            raise NgspiceError(f"ngspice '{text}' failed: " + ("; ".join(errors) if errors else f"status {failed}, quit {self.quit}"))
        return self.log[start:]

    def load(self, lines):
        """Load a deck given as lines; its first line is the title."""
        start = len(self.log)
        array = (ctypes.c_char_p * (len(lines) + 2))(*[line.encode() for line in lines], b".end", None)
        failed = self.library.ngSpice_Circ(array)
        errors = _errors(self.log[start:])
        if failed or errors or self.quit is not None:
            raise NgspiceError("ngspice could not load the deck: " + ("; ".join(errors) if errors else f"status {failed}"))

    def vector(self, name):
        """The real values of a vector of the current plot, copied."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"ngspice has no vector {name} in plot {self.plot()}")
        vector = info.contents
        if not vector.real or vector.length <= 0:
            raise NgspiceError(f"ngspice vector {name} holds no real values")
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def run_until(self, seconds, first=None):
        """Start (with first, a tran command) or resume the transient, and stop once time passes seconds."""
        self.command("delete all")
        self.command(f"stop when time > {seconds:.9g}")
        self.command(first or "resume")
        time = self.vector("time")
        if time[-1] < seconds:
            raise NgspiceError(f"the transient ended at {time[-1]:.6g} s, before {seconds:.6g} s")
        return time

    def plot(self):
        return (self.library.ngSpice_CurPlot() or b"").decode()


def _errors(lines):
    return [line for line in lines if line.lstrip().lower().startswith("error") or "no such command" in line]
