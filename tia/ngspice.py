"""One ngspice session in this process, through libngspice.

libngspice is a single global simulator per process, so only one Session may be
open at a time; opening a second one before closing the first raises. Every
command is checked against the lines ngspice prints, because ngspice reports
most failures only as text and leaves the previous plot current after a failed
analysis. A run returns a Plot only when that run made a new plot of its own
type and printed no error.
"""

import contextlib
import ctypes
import ctypes.util
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np


# Lines that ngspice 45 prints on failures, collected by provoking each one.
# "gmin stepping failed" and "source stepping failed" are not listed: ngspice
# goes on to the next homotopy, and a final failure prints one of these.
ERROR_PATTERNS = (
    r"^(internal )?error\b",
    r"error:",
    r"error on line",
    r"singular",
    r"timestep too small",
    r"no convergence",
    r"doanalyses:",
    r"simulation\(s\) aborted",
    r"solution failed",
    r"operating point failed",
    r"could not be simulated",
    r"cannot recover",
    r"no such (command|device|parameter|vector)",
    r"not in circuit",
    r"unable to find definition",
    r"circuit not parsed",
    r"no circuit loaded",
    r"there aren't any circuits loaded",
    r"assumes default parameter",
    r"unrecognized parameter",
    r"checkvalid",
    r"no\. of data rows : 0$",
)
ERROR_RE = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)
TEMPERATURE_RE = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM")
PLOT_NAME_RE = re.compile(r"([a-z]+)(\d+)")
# Lines that echo the deck's title, which may hold any words.
TITLE_RE = re.compile(r"^(Circuit: |Title: |Reset re-loads circuit )")


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


class _Library:
    """The loaded library, its callbacks and the session that owns its output."""

    def __init__(self):
        path = ctypes.util.find_library("ngspice")
        if path is None:
            # the library installed beside the ngspice on PATH
            program = shutil.which("ngspice")
            beside = Path(program).resolve().parent.parent / "lib" / "libngspice.so" if program else None
            if beside is None or not beside.exists():
                raise SimulationError("libngspice not found by the loader nor beside ngspice on PATH")
            path = str(beside)
        try:
            self.dll = ctypes.CDLL(path)
        except OSError as error:
            raise SimulationError(f"cannot load libngspice from {path}: {error}") from error

        dll = self.dll
        dll.ngSpice_Init.argtypes = [
            _SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT,
            ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
        ]
        dll.ngSpice_Init.restype = ctypes.c_int
        dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        dll.ngSpice_Command.restype = ctypes.c_int
        dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        dll.ngSpice_Circ.restype = ctypes.c_int
        dll.ngSpice_CurPlot.argtypes = []
        dll.ngSpice_CurPlot.restype = ctypes.c_char_p
        dll.ngSpice_AllPlots.argtypes = []
        dll.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        dll.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        dll.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        self.owner = None

        # Kept as attributes so that the callbacks outlive this call.
        self.send_char = _SEND_CHAR(self._on_line)
        self.send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self.controlled_exit = _CONTROLLED_EXIT(self._on_exit)

        # ngSpice_nospiceinit() crashes libngspice 45 when called before
        # ngSpice_Init(), so a .spiceinit in the home folder or in the first
        # session's run folder is read. Decks load OSDI models themselves with
        # pre_osdi lines in a .control block.
        if dll.ngSpice_Init(self.send_char, self.send_stat, self.controlled_exit,
                            None, None, None, None) != 0:
            raise SimulationError("ngSpice_Init failed")

    def _on_line(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        if self.owner is not None:
            self.owner._lines.append(line)
        return 0

    def _on_exit(self, status, unload, on_quit, ident, user):
        if self.owner is not None:
            self.owner._dead = f"ngspice stopped with status {status} and awaits a reset"
        return 0


_library = None


def _load_library(workdir):
    global _library
    if _library is None:
        previous = os.getcwd()
        os.chdir(workdir)
        try:
            _library = _Library()
        finally:
            os.chdir(previous)
    return _library


def _strings(pointer):
    names = []
    if not pointer:
        return names
    index = 0
    while pointer[index] is not None:
        names.append(pointer[index].decode())
        index += 1
    return names


class Plot:
    """The plots made by one analysis run; vectors are read from these only."""

    def __init__(self, session, analysis, names, temperature):
        self.session = session
        self.analysis = analysis
        self.names = tuple(names)
        self.temperature = temperature

    def vector_names(self):
        self.session._check_open()
        names = []
        for plot_name in self.names:
            names += _strings(self.session._library.dll.ngSpice_AllVecs(plot_name.encode()))
        return names

    def vector(self, name):
        self.session._check_open()
        found = []
        for plot_name in self.names:
            info = self.session._library.dll.ngGet_Vec_Info(f"{plot_name}.{name}".encode())
            if info:
                found.append((plot_name, info.contents))
        if not found:
            raise SimulationError(f"vector {name} not in plot {', '.join(self.names)}")
        if len(found) > 1:
            raise SimulationError(
                f"vector {name} is in more than one plot of {self.analysis!r}"
            )

        plot_name, info = found[0]
        length = info.v_length
        if length <= 0:
            raise SimulationError(f"vector {plot_name}.{name} is empty")
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(2 * length,))
            values = pairs.copy().view(np.complex128)
        elif info.v_realdata:
            values = np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        else:
            raise SimulationError(f"vector {plot_name}.{name} has no data")
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {plot_name}.{name} holds values that are not finite")
        return values

    def scalar(self, name):
        values = self.vector(name)
        if values.shape != (1,):
            raise SimulationError(f"vector {name} has {values.size} values, not one")
        value = values[0]
        if np.iscomplexobj(values):
            if value.imag != 0.0:
                raise SimulationError(f"vector {name} is complex: {value}")
            value = value.real
        return float(value)


class Session:
    """The open circuit in libngspice; one per process at a time."""

    def __init__(self, netlist_lines, workdir):
        lines = [str(line) for line in netlist_lines]
        if not lines or lines[-1].strip().lower() != ".end":
            raise ValueError("the netlist must end with a .end line")
        if any("\n" in line for line in lines):
            raise ValueError("each netlist entry must be a single line")

        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self._library = _load_library(self.workdir)
        if self._library.owner is not None:
            raise SimulationError(
                "a Session is already open in this process; close it first "
                "(libngspice holds one circuit per process)"
            )
        self._lines = []
        self._dead = None
        self._open = True
        self._temperature = None
        self._library.owner = self

        try:
            self.command("set num_threads=1")
            self._load(lines)
        except BaseException:
            with contextlib.suppress(SimulationError):
                self.close()
            raise

    @contextlib.contextmanager
    def _in_workdir(self):
        # ngspice resolves relative file names against the process folder.
        previous = os.getcwd()
        os.chdir(self.workdir)
        try:
            yield
        finally:
            os.chdir(previous)

    def _check_open(self):
        if not self._open:
            raise SimulationError("the ngspice session is closed")
        if self._dead:
            raise SimulationError(f"the ngspice session is unusable: {self._dead}")

    def _errors(self, start):
        return [
            line for line in self._lines[start:]
            if ERROR_RE.search(line.strip()) and not TITLE_RE.match(line)
        ]

    def _load(self, lines):
        start = len(self._lines)
        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        with self._in_workdir():
            status = self._library.dll.ngSpice_Circ(array)
        errors = self._errors(start)
        if status != 0 or errors or self._dead:
            detail = "; ".join(errors) or self._dead or f"status {status}"
            raise SimulationError(f"loading the netlist failed: {detail}")

    def command(self, text):
        self._check_open()
        start = len(self._lines)
        with self._in_workdir():
            status = self._library.dll.ngSpice_Command(text.encode())
        errors = self._errors(start)
        if status != 0 or errors or self._dead:
            detail = "; ".join(errors) or self._dead or f"status {status}"
            raise SimulationError(f"ngspice command {text!r} failed: {detail}")
        return self._lines[start:]

    def _plot_names(self):
        return _strings(self._library.dll.ngSpice_AllPlots())

    def _current_plot(self):
        name = self._library.dll.ngSpice_CurPlot()
        return name.decode() if name else None

    def run(self, analysis):
        if not analysis.strip():
            raise ValueError("no analysis given")
        kind = analysis.split()[0].lower()
        self._check_open()
        plots_before = set(self._plot_names())
        current_before = self._current_plot()

        printed = self.command(analysis)

        current = self._current_plot()
        if current is None or current == current_before or current in plots_before:
            raise SimulationError(f"{analysis!r} made no new plot")
        new_plots = [name for name in reversed(self._plot_names()) if name not in plots_before]
        for name in new_plots:
            match = PLOT_NAME_RE.fullmatch(name)
            if match is None or match.group(1) != kind:
                raise SimulationError(f"{analysis!r} made plot {name}, not a {kind} plot")

        temperatures = [float(m.group(1)) for m in map(TEMPERATURE_RE.search, printed) if m]
        temperature = temperatures[-1] if temperatures else None
        if self._temperature is not None and temperature is not None:
            # ngspice prints the temperature with six decimals.
            if abs(temperature - self._temperature) > 5e-6:
                raise SimulationError(
                    f"{analysis!r} ran at {temperature} C, not at {self._temperature} C"
                )
        return Plot(self, analysis, new_plots, temperature)

    def alter(self, text):
        self.command(f"alter {text}")

    def set_temperature(self, celsius):
        celsius = float(celsius)
        if not math.isfinite(celsius):
            raise ValueError(f"temperature {celsius} is not finite")
        self.command(f"option temp={celsius!r}")
        self._temperature = celsius

    def close(self):
        if not self._open:
            return
        try:
            with self._in_workdir():
                statuses = [
                    self._library.dll.ngSpice_Command(b"remcirc"),
                    self._library.dll.ngSpice_Command(b"destroy all"),
                ]
        finally:
            self._open = False
            self._library.owner = None
        if any(statuses):
            raise SimulationError("closing the ngspice session failed")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close()
