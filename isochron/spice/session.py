"""libngspice through ctypes: one shared session per worker process."""

import ctypes
import ctypes.util
import os
import re
import time
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that ngspice prints on a failed parse or analysis. Matched case-blind.
_FAILURE_WORDS = ("error", "timestep too small", "singular matrix", "gmin stepping failed",
                  "source stepping failed", "no such vector", "could not find", "unknown subckt",
                  "unable to find definition", "aborted")


def library_path():
    given = os.environ.get("ISOCHRON_LIBNGSPICE")
    if given:
        return given
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice not found: install ngspice with its shared library, or set ISOCHRON_LIBNGSPICE")
    return found


class Session:
    """The process's only libngspice instance. ngspice keeps global state, so a process holds one session."""

    _instance = None

    def __new__(cls, *args, **kwargs):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._ready = False
        return cls._instance

    def __init__(self, osdi=()):
        if not self._ready:
            self._start()
        # A session that an earlier caller opened without these modules loads them now.
        for path in osdi:
            self.load_osdi(path)

    def _start(self):
        # One thread a run. OpenMP reads this when the library loads.
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.output = []
        self.exited = None
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0), _CONTROLLED_EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.osdi = []
        self.circuit = None
        # Time spent inside tran and dc analyses, summed over the process's life
        self.seconds = 0.0
        self._ready = True
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def version(self):
        """The banner lines that name ngspice, as the cache keys hold them."""
        self.output.clear()
        self.command("version -s")
        return " ".join(line.removeprefix("stdout ").strip() for line in self.output if "ngspice" in line.lower())

    @staticmethod
    def version_name(banner):
        """The release named in a banner, such as ngspice-45, for reports; the banner if none is named."""
        found = re.search(r"ngspice-\S+", banner)
        return found.group(0) if found else banner

    def command(self, text):
        if self.exited is not None:
            raise SpiceError(f"ngspice has exited (status {self.exited}); the worker must restart")
        self.lib.ngSpice_Command(text.encode())

    def checked(self, text):
        """Run a command and raise with ngspice's own lines if it reports a failure."""
        start = len(self.output)
        self.command(text)
        said = self.output[start:]
        bad = [line for line in said if line.startswith("stderr") and any(word in line.lower() for word in _FAILURE_WORDS)]
        if bad or self.exited is not None:
            raise SpiceError(f"ngspice failed on '{text[:80]}': " + " | ".join(line.removeprefix("stderr ").strip() for line in bad[:6]))
        return said

    def _timed(self, line):
        clock = time.perf_counter()
        try:
            return self.checked(line)
        finally:
            self.seconds += time.perf_counter() - clock

    def load_osdi(self, path):
        path = str(Path(path).resolve())
        if path not in self.osdi:
            self.checked(f"osdi {path}")
            self.osdi.append(path)

    def load(self, deck_path):
        """Parse a deck. The previous circuit is removed first, so memory stays flat."""
        if self.circuit is not None:
            self.command("remcirc")
        self.command("destroy all")
        self.circuit = None
        self.checked(f"source {deck_path}")
        self.circuit = str(deck_path)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        length = info.contents.v_length
        if length <= 0 or not info.contents.v_realdata:
            raise SpiceError(f"ngspice vector {name} is empty")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def transient(self, step, stop, tmax, names, uic=False):
        """One tran; returns {name: array} with 'time' first. Old plots are dropped to hold memory flat.
        With uic the run starts from the deck's .ic values instead of an operating point."""
        self.command("destroy all")
        line = f"tran {step:.6g} {stop:.6g} 0 {tmax:.6g}" + (" uic" if uic else "")
        self._timed(line)
        found = {"time": self.vector("time")}
        stop = float(line.split()[2])
        if found["time"][-1] < stop * (1 - 1e-6):
            raise SpiceError(f"tran stopped at {found['time'][-1]:.4g} s of {stop:.4g} s")
        for name in names:
            found[name] = self.vector(name)
        for name, values in found.items():
            if not np.all(np.isfinite(values)):
                raise SpiceError(f"ngspice vector {name} holds a non-finite value")
        return found

    def dc(self, line, names):
        """One DC sweep; returns {name: array} with the swept value as 'sweep'."""
        self.command("destroy all")
        self._timed(line)
        found = {"sweep": self.vector("v-sweep")}
        for name in names:
            found[name] = self.vector(name)
        for name, values in found.items():
            if len(values) != len(found["sweep"]) or not np.all(np.isfinite(values)):
                raise SpiceError(f"ngspice vector {name} of '{line}' is short or holds a non-finite value")
        return found
