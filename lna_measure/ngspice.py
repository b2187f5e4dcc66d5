# ==========================================================================
# ngspice.py    Synchronous libngspice session through ctypes
# ==========================================================================

import atexit
import ctypes
import ctypes.util
import os
import re
import shutil
import tempfile

import numpy as np

# Issued before every netlist. libngspice looks for .spiceinit only in the
# working directory and $HOME, never in $SPICE_USERINIT_DIR, so these are
# sent by command and not left to an init file.
SETUP_COMMANDS = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set ngbehavior=hsa",
)

ERROR_PATTERNS = re.compile(
    r"Error|error:|Timestep too small|simulation\(s\) aborted|no such vector"
    r"|Unable to open|Too (?:few|many) parameters for subcircuit"
    r"|no such command|is not available|not or not yet available"
    r"|is not a valid .* line|, ignored!"
)


class SimulationError(RuntimeError):
    """ngspice reported a failure; the message holds its lines."""


def error_lines(lines):
    """The lines of an ngspice log that report a failure, with context."""
    failures = []
    for index, line in enumerate(lines):
        if not ERROR_PATTERNS.search(line):
            continue

        # a warning just ahead often gives the cause
        for earlier in lines[max(index - 3, 0):index]:
            if earlier.startswith("Warning") and earlier not in failures:
                failures.append(earlier)
        failures.append(line)

        # ngspice names the offending netlist line and reason on the next two
        for following in lines[index + 1:index + 3]:
            if ERROR_PATTERNS.search(following):
                break
            failures.append(following)
    return failures


def library_path(environment=os.environ, find=ctypes.util.find_library):
    """libngspice as NGSPICE_LIBRARY names it, else from the system's library search."""
    named = environment.get("NGSPICE_LIBRARY")
    if named:
        if not os.path.isfile(named):
            raise SimulationError(f"NGSPICE_LIBRARY = {named} is not a file")
        return named
    found = find("ngspice")
    if not found:
        raise SimulationError("libngspice is not in the system's library search; "
                              "install it or set NGSPICE_LIBRARY")
    return found


def osdi_files(environment=os.environ):
    """Compiled Verilog-A that signoff's .spiceinit loads ([spice] osdi).

    libngspice does not read that file, so its osdi lines are taken from
    $SPICE_USERINIT_DIR and sent as commands.
    """
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path):
        return []
    files = []
    with open(path) as init:
        for line in init:
            words = line.split(maxsplit=1)
            if len(words) == 2 and words[0].lower() == "osdi":
                files.append(words[1].strip().strip("'\""))
    for file in files:
        if not os.path.isfile(file):
            raise SimulationError(f"{path} loads {file}, which is missing; run make model")
    return files


# ==========================================================================
# ctypes declarations
# ==========================================================================

class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name",      ctypes.c_char_p),
        ("type",      ctypes.c_int),
        ("flags",     ctypes.c_short),
        ("real_data", ctypes.POINTER(ctypes.c_double)),
        ("comp_data", ctypes.POINTER(_Complex)),
        ("length",    ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                                   ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


# ==========================================================================
# Shared library
# ==========================================================================

class _Library:
    """The one libngspice of this process, with its callbacks."""

    def __init__(self, path):
        self.handle = ctypes.CDLL(path)
        self.lines = []
        self.exit_status = None
        self.owner = None
        self.starts = 0
        self._copies = {}

        self.handle.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit,
                                             ctypes.c_void_p, ctypes.c_void_p,
                                             ctypes.c_void_p, ctypes.c_void_p]
        self.handle.ngSpice_Init.restype = ctypes.c_int
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.restype = ctypes.c_int
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.handle.ngSpice_Circ.restype = ctypes.c_int
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngSpice_CurPlot.argtypes = []
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.handle.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # callbacks must outlive the library, so they are held here
        self._send_char = _SendChar(self._on_output)
        self._send_stat = _SendStat(self._on_status)
        self._controlled_exit = _ControlledExit(self._on_exit)
        self.start()

    def start(self):
        status = self.handle.ngSpice_Init(self._send_char, self._send_stat,
                                          self._controlled_exit, None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")
        self.exit_status = None
        self.starts += 1
        if self.owner is not None:
            self.owner._loaded = False
        self.owner = None

    def osdi_path(self, file):
        """The path to give the osdi command, a fresh copy after a restart.

        After ngSpice_Init has run again, osdi on a file that this process
        has loaded before registers no devices, so a copy under a new name
        is loaded instead.
        """
        if self.starts <= 1:
            return file
        key = (self.starts, file)
        if key not in self._copies:
            if not self._copies:
                folder = tempfile.mkdtemp(prefix="lna_osdi_")
                atexit.register(shutil.rmtree, folder, True)
                self._folder = folder
            copy = os.path.join(self._folder, f"start{self.starts}_{os.path.basename(file)}")
            shutil.copyfile(file, copy)
            self._copies[key] = copy
        return self._copies[key]

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace").rstrip("\r\n")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exit_status = status
        self.lines.append(f"Error: ngspice exited with status {status}")
        return 0


_library = None


def _shared_library():
    global _library
    if _library is None:
        _library = _Library(library_path())
    return _library


# ==========================================================================
# Session
# ==========================================================================

class Simulator:
    """A session on the process's one libngspice.

    Every Simulator shares that library, so loading a netlist in one
    replaces the circuit and plots of any other.
    """

    def __init__(self, osdi=None):
        self._library = _shared_library()
        self.log = []
        self._loaded = False
        self.osdi = osdi_files() if osdi is None else list(osdi)

    def _run(self, command):
        library = self._library
        if library.exit_status is not None:
            raise SimulationError(
                f"libngspice stopped after a fatal error and holds no circuit; "
                f"load a netlist before '{command}'")
        start = len(library.lines)
        status = library.handle.ngSpice_Command(command.encode())
        new_lines = library.lines[start:]
        self.log.extend(new_lines)
        self._check(command, status, new_lines)
        return new_lines

    def _check(self, action, status, lines):
        failures = error_lines(lines)
        if status != 0:
            failures.append(f"return code {status}")
        if failures:
            raise SimulationError(f"ngspice failed on '{action}': " + " | ".join(failures))

    def load(self, netlist_text):
        """Send a netlist (title line first) after the setup commands."""
        # A fatal error (a missing .include, for one) leaves libngspice
        # waiting to be detached. A second ngSpice_Init brings it back.
        if self._library.exit_status is not None:
            self._library.start()
        if self._library.owner is not None:
            self._clear()
        for command in SETUP_COMMANDS:
            self._run(command)
        # A removed circuit takes the models of its osdi files with it.
        for file in self.osdi:
            self._run(f"osdi {self._library.osdi_path(file)}")

        lines = netlist_text.splitlines()
        if sum(1 for line in lines if line.strip()) < 2:
            raise ValueError("netlist needs a title line and at least one element")
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None

        library = self._library
        start = len(library.lines)
        status = library.handle.ngSpice_Circ(array)
        new_lines = library.lines[start:]
        self.log.extend(new_lines)
        library.owner = self
        self._check("load", status, new_lines)
        self._loaded = True

    def _clear(self):
        """Drop the last circuit and its plots, whoever loaded it."""
        # A netlist that failed to parse can leave no circuit to remove, so
        # what these two print is logged and not judged.
        library = self._library
        for command in ("destroy all", "remcirc"):
            start = len(library.lines)
            library.handle.ngSpice_Command(command.encode())
            self.log.extend(library.lines[start:])
        library.owner._loaded = False
        library.owner = None

    def command(self, text):
        """Run one ngspice command to completion; return what it printed."""
        if text.strip().lower().startswith("bg_"):
            raise ValueError(f"background commands are not supported: '{text}'")
        self._require_circuit()
        return self._run(text)

    def _require_circuit(self):
        if self._library.owner is not self or not self._loaded:
            raise SimulationError("this Simulator has no circuit loaded")

    def plot_name(self):
        """Name of the current plot (ac1, sp1, tran1 ...)."""
        self._require_circuit()
        name = self._library.handle.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector_names(self, plot=None):
        """Names of every vector in a plot, the current one by default."""
        self._require_circuit()
        plot = plot or self.plot_name()
        names = self._library.handle.ngSpice_AllVecs(plot.encode())
        result = []
        if names:
            index = 0
            while names[index] is not None:
                result.append(names[index].decode())
                index += 1
        return result

    def vector(self, name):
        """Copy of a vector as a numpy array, complex where ngspice's is."""
        self._require_circuit()
        library = self._library
        start = len(library.lines)
        info = library.handle.ngGet_Vec_Info(name.encode())
        self.log.extend(library.lines[start:])
        if not info:
            raise SimulationError(
                f"no such vector '{name}' in plot '{self.plot_name()}' "
                f"(has {', '.join(self.vector_names()[:20])})")
        vector = info.contents
        length = vector.length
        if length <= 0:
            raise SimulationError(f"vector '{name}' is empty")
        if vector.comp_data:
            pairs = np.ctypeslib.as_array(
                ctypes.cast(vector.comp_data, ctypes.POINTER(ctypes.c_double)),
                shape=(length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        if vector.real_data:
            return np.ctypeslib.as_array(vector.real_data, shape=(length,)).copy()
        raise SimulationError(f"vector '{name}' holds no data")
