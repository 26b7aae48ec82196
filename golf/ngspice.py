"""ngspice shared-library session."""

import ctypes
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"


class SpiceError(RuntimeError):
    """A deck, command or analysis that ngspice did not complete."""


class FallbackError(SpiceError):
    """An operating point that only ngspice's transient fallback found, refused by a strict run."""


@dataclass(frozen=True)
class NoiseSpectrum:
    freq: np.ndarray
    output: np.ndarray
    input: np.ndarray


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
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                    ctypes.c_int, ctypes.c_void_p)
_THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that mean a command or an analysis did not complete
_FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"\berror\b",
    r"no such command",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"iteration limit reached",
    r"not available or has zero length",
    r"not or not yet available",
    r"there aren't any circuits",
    r"no circuit loaded",
)]

# quit and exit end the whole Python process; bg_ commands would run beside our reads
_REFUSED = {"quit", "exit", "bg_run", "bg_halt", "bg_resume", "bg_ac", "bg_tran", "bg_dc", "bg_op",
            "bg_noise"}

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number such as 1meg, 2.5u or 1e-9 (trailing units ignored)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"not a SPICE number: {text!r}")
    scale = _SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


class _Library:
    """The loaded shared library; ngspice keeps global state, so one per process."""

    def __init__(self, path):
        self.path = path
        try:
            self.handle = ctypes.CDLL(path)
        except OSError as exc:
            raise SpiceError(f"can't load the ngspice library {path}: {exc}") from None
        handle = self.handle
        handle.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT, ctypes.c_void_p,
                                        ctypes.c_void_p, _THREAD_RUNNING, ctypes.c_void_p]
        handle.ngSpice_Init.restype = ctypes.c_int
        handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        handle.ngSpice_Command.restype = ctypes.c_int
        handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        handle.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        handle.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        handle.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        self.lines = []
        self.exit_status = None
        self.callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status),
                          _CONTROLLED_EXIT(self._exit), _THREAD_RUNNING(self._thread))
        status = handle.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None,
                                     None, self.callbacks[3], None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit_request, ident, user):
        self.exit_status = status
        return 0

    def _thread(self, running, ident, user):
        return 0

    def execute(self, text):
        if self.exit_status is not None:
            raise SpiceError(f"ngspice has asked to exit (status {self.exit_status}); "
                             "it can't be used again in this process")
        start = len(self.lines)
        status = self.handle.ngSpice_Command(text.encode())
        lines = self.lines[start:]
        if status != 0:
            lines.append(f"Error: ngSpice_Command returned {status}")
        if self.exit_status is not None:
            lines.append(f"Error: ngspice asked to exit (status {self.exit_status})")
        return lines

    def strings(self, pointer):
        names = []
        if pointer:
            index = 0
            while pointer[index]:
                names.append(pointer[index].decode())
                index += 1
        return names


_library = None
_active = None


def _load(path):
    global _library
    if _library is None:
        _library = _Library(path)
    elif os.path.realpath(_library.path) != os.path.realpath(path):
        raise SpiceError(f"ngspice is already loaded from {_library.path} in this process")
    return _library


def _failure(lines):
    for line in lines:
        if line.lstrip().startswith("Circuit:"):
            continue
        if any(pattern.search(line) for pattern in _FAILURES):
            return line.strip()
    return None


class Session:
    """ngspice driven by commands through its shared library.

    ngspice keeps global state, so one session at a time may be open in a
    process. Start it, source a deck once, then run analyses and read vectors as
    often as needed, changing sources with alter in between. Any ngspice
    error, a run that stops short or a missing vector raises SpiceError.
    """

    def __init__(self, library=None):
        self.library_path = library or os.environ.get("NGSPICE_LIBRARY") or DEFAULT_LIBRARY
        self.log = []
        self.circuits = 0
        self._library = None

    def start(self, init=()):
        """Load ngspice and send init commands before any deck is sourced.

        "set num_threads=1" always goes first. Variables set here stay set
        for later sessions in the same process.
        """
        global _active
        if self._library is not None:
            raise SpiceError("session already started")
        if _active is not None:
            raise SpiceError("another ngspice session is open in this process; close it first")
        self._library = _load(self.library_path)
        _active = self
        try:
            for line in ("set num_threads=1", *init):
                self.command(line)
        except SpiceError:
            self.close()
            raise
        return self

    def close(self):
        global _active
        if self._library is None:
            return
        if self._library.exit_status is None:
            self._library.execute("destroy all")
            for _ in range(self.circuits):
                self._library.execute("remcirc")
        self.circuits = 0
        if _active is self:
            _active = None
        self._library = None

    def __enter__(self):
        if self._library is None:
            self.start()
        return self

    def __exit__(self, kind, value, traceback):
        self.close()

    def _open(self):
        if self._library is None:
            raise SpiceError("session not started")
        return self._library

    def command(self, text):
        """Run one ngspice command and return what it printed."""
        library = self._open()
        text = text.strip()
        if not text or "\n" in text:
            raise SpiceError(f"one command per call, got {text!r}")
        word = text.split()[0].lower()
        if word in _REFUSED:
            raise SpiceError(f"'{word}' is not allowed in a session: it ends or detaches the simulator")
        lines = library.execute(text)
        self.log.extend(lines)
        problem = _failure(lines)
        if problem:
            raise SpiceError(f"ngspice failed on '{text}': {problem}")
        return "\n".join(lines)

    def source(self, deck):
        """Read a deck; its title line and elements make the current circuit."""
        path = Path(deck).resolve()
        if not path.is_file():
            raise SpiceError(f"deck not found: {path}")
        if re.search(r"\s", str(path)):
            raise SpiceError(f"deck path holds white space, which ngspice's source splits: {path}")
        output = self.command(f"source {path}")
        if "Circuit:" not in output:
            raise SpiceError(f"ngspice read no circuit from {path}")
        self.circuits += 1
        return output

    def remove_circuit(self):
        """Remove the current circuit; the one sourced before it, if any, becomes current."""
        if self.circuits == 0:
            raise SpiceError("no circuit to remove")
        self.command("remcirc")
        self.circuits -= 1

    def plots(self):
        library = self._open()
        return library.strings(library.handle.ngSpice_AllPlots())

    def current_plot(self):
        library = self._open()
        name = library.handle.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vectors(self, plot=None):
        library = self._open()
        plot = plot or self.current_plot()
        return library.strings(library.handle.ngSpice_AllVecs(plot.encode()))

    def run(self, analysis, strict_op=False):
        """Run one analysis, such as "ac dec 200 1meg 4meg" or "tran 2n 70u", and return its plot.

        Earlier plots are destroyed first, so vectors must be read before the
        next run. The run must reach its stop time or stop frequency. With
        strict_op, an operating point that needed ngspice's transient
        fallback (gmin and source stepping both failed) raises too.
        """
        if self.circuits == 0:
            raise SpiceError(f"no circuit loaded for '{analysis}'")
        self.command("destroy all")
        before = set(self.plots())
        output = self.command(analysis)
        created = [plot for plot in self.plots() if plot not in before]
        if not created:
            raise SpiceError(f"'{analysis}' made no plot")
        if strict_op and "transient op started" in output.lower():
            raise FallbackError(f"'{analysis}': the operating point needed the transient fallback")
        self._check_end(analysis, created)
        return self.current_plot()

    def _check_end(self, analysis, created):
        words = analysis.split()
        kind = words[0].lower()
        if kind == "tran":
            stop = spice_number(words[2])
            time = self.vector("time")
            if time[-1] < stop * (1 - 1e-9):
                raise SpiceError(f"'{analysis}' stopped at {time[-1]:.6g} s")
        elif kind in ("ac", "noise"):
            sweep = [word.lower() for word in words]
            kinds = [i for i, word in enumerate(sweep) if word in ("dec", "oct", "lin")]
            if not kinds or len(words) < kinds[-1] + 4:
                raise SpiceError(f"can't read the sweep of '{analysis}'")
            index = kinds[-1]
            points = spice_number(words[index + 1])
            stop = spice_number(words[index + 3])
            if kind == "ac":
                plot = self.current_plot()
            else:
                plot = next((p for p in created if "onoise_spectrum" in self.vectors(p)), None)
                if plot is None:
                    raise SpiceError(f"'{analysis}' made no onoise_spectrum")
            # log sweeps end on the last grid point at or below the stop frequency
            last = self.vector("frequency", plot)[-1]
            if sweep[index] == "lin":
                short = stop - last > 1e-9 * stop
            else:
                ratio = (10.0 if sweep[index] == "dec" else 2.0) ** (1.0 / points)
                short = last * ratio < stop * (1 - 1e-9)
            if short:
                raise SpiceError(f"'{analysis}' stopped at {last:.6g} Hz")

    def vector(self, name, plot=None):
        """A vector of the current plot (or of plot) as a numpy array.

        AC vectors are complex, except the frequency scale, which comes back real.

        Node voltages are v(node) or node, branch currents i(vsource) or
        vsource#branch. Differences such as v(a,b) are not computed here.
        """
        library = self._open()
        full = f"{plot}.{name}" if plot else name
        start = len(library.lines)
        pointer = library.handle.ngGet_Vec_Info(full.encode())
        del library.lines[start:]
        where = plot or self.current_plot() or "no plot"
        if not pointer:
            raise SpiceError(f"no vector '{name}' in plot {where}")
        info = pointer.contents
        length = info.v_length
        if length <= 0:
            raise SpiceError(f"vector '{name}' in plot {where} is empty")
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(2 * length,)).copy()
            data = pairs[0::2] + 1j * pairs[1::2]
        elif info.v_realdata:
            data = np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        else:
            raise SpiceError(f"vector '{name}' in plot {where} holds no data")
        if name == "frequency":
            data = data.real
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"vector '{name}' in plot {where} holds NaN or infinity")
        return data

    def alter(self, source, value, parameter="dc"):
        """Set a parameter of an independent source (its DC value by default) and read it back."""
        value = float(value)
        if not np.isfinite(value):
            raise SpiceError(f"alter {source}: value {value} is not finite")
        self.command(f"alter {source} {parameter} = {value!r}")
        output = self.command(f"print @{source}[{parameter}]")
        match = re.search(r"=\s*(\S+)", output)
        if not match:
            raise SpiceError(f"alter {source}: can't read {parameter} back ({output.strip()!r})")
        readback = float(match.group(1))
        if abs(readback - value) > 1e-5 * abs(value) + 1e-15:
            raise SpiceError(f"alter {source}: {parameter} reads {readback:.6g}, not {value:.6g}")

    def noise(self, output, source, sweep):
        """Run .noise, e.g. noise("v(outp,outn)", "vinp", "dec 100 100k 10meg").

        Returns the output density (V/sqrt(Hz), onoise_spectrum) and the
        input-referred density over frequency.
        """
        self.run(f"noise {output} {source} {sweep}")
        plot = next((p for p in self.plots() if "onoise_spectrum" in self.vectors(p)), None)
        if plot is None:
            raise SpiceError("noise made no onoise_spectrum")
        return NoiseSpectrum(freq=self.vector("frequency", plot),
                             output=np.real(self.vector("onoise_spectrum", plot)),
                             input=np.real(self.vector("inoise_spectrum", plot)))
