"""ngspice as a shared library, for decks whose sources and time step follow the run."""

import ctypes
import os
import re
from pathlib import Path

import ngspice

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")


class _Values(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _AllValues(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int),
                ("values", ctypes.POINTER(ctypes.POINTER(_Values)))]


class _Info(ctypes.Structure):
    _fields_ = [("number", ctypes.c_int), ("name", ctypes.c_char_p), ("is_real", ctypes.c_bool),
                ("vector", ctypes.c_void_p), ("scale", ctypes.c_void_p)]


class _AllInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("title", ctypes.c_char_p), ("date", ctypes.c_char_p),
                ("type", ctypes.c_char_p), ("count", ctypes.c_int),
                ("vectors", ctypes.POINTER(ctypes.POINTER(_Info)))]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_AllValues), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_AllInfo), ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                           ctypes.c_int, ctypes.c_void_p)
_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                         ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)

_library = None
_callbacks = []
_current = None


def _send_char(text, ident, user):
    line = text.decode(errors="replace")
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            line = line[len(prefix):]
    if _current is not None:
        _current.output.append(line)
    return 0


def _send_stat(text, ident, user):
    return 0


def _exit(status, unload, quit_, ident, user):
    if _current is not None:
        _current.output.append(f"ngspice exit {status}")
    return 0


def _send_data(values, count, ident, user):
    run = _current
    if run is None or run.error is not None:
        return 0
    try:
        row = values.contents
        numbers = [row.values[k].contents.creal for k in range(row.count)]
        run.points += 1
        run.point(numbers[run.scale], dict(zip(run.names, numbers)))
    except Exception as error:  # noqa: BLE001 ends the run and is raised again after it
        run.error = error
    return 0


def _send_init(info, ident, user):
    run = _current
    plot = info.contents
    if run is not None:
        run.names = [plot.vectors[k].contents.name.decode().lower() for k in range(plot.count)]
        run.scale = run.names.index("time") if "time" in run.names else 0
    return 0


def _running(flag, ident, user):
    return 0


def _source(value, time, name, ident, user):
    run = _current
    key = name.decode().lower()
    if run is None:
        value[0] = 0.0
    elif key == "vfinish":
        value[0] = 1.0 if run.error is not None or run.finished else 0.0
    else:
        try:
            value[0] = run.sources[key](time)
        except Exception as error:  # noqa: BLE001
            run.error = error
            value[0] = 0.0
    return 0


def _current_source(value, time, name, ident, user):
    value[0] = 0.0
    return 0


def _sync(time, delta, old, redo, ident, location, user):
    run = _current
    if run is not None and run.error is None:
        limit = run.max_step(time)
        if delta[0] > limit:
            delta[0] = limit
    return 0


def _load():
    global _library
    if _library is None:
        _library = ctypes.CDLL(LIBRARY)
        _callbacks.extend([_SEND_CHAR(_send_char), _SEND_STAT(_send_stat), _EXIT(_exit), _SEND_DATA(_send_data),
                           _SEND_INIT(_send_init), _RUNNING(_running), _SOURCE(_source),
                           _SOURCE(_current_source), _SYNC(_sync)])
        _library.ngSpice_Init(*_callbacks[:6], None)
        ident = ctypes.c_int(0)
        _library.ngSpice_Init_Sync(_callbacks[6], _callbacks[7], _callbacks[8], ctypes.byref(ident), None)
        for line in SETTINGS:
            _library.ngSpice_Command(line.encode())
    return _library


class Run:
    """One transient of a deck in the shared library.

    SOURCES maps each external source's name to a function of time, and the deck's external source
    vfinish, which this class drives, ends the run once FINISHED is set or a callback has raised.
    POINT is called with the time and the saved vectors at every accepted time point, and may raise
    to end the run. MAX_STEP is a function of time giving the largest next step.
    """

    def __init__(self, deck, name, sources, point, max_step, directory=None):
        self.deck = deck
        self.name = name
        self.sources = {key.lower(): value for key, value in sources.items()}
        self.point = point
        self.max_step = max_step
        self.directory = Path(directory or ngspice.workdir())
        self.output = []
        self.names = []
        self.scale = 0
        self.error = None
        self.finished = False
        self.points = 0

    def run(self, command, saved, after=()):
        """Runs COMMAND (a tran line) saving the vectors SAVED, then the commands AFTER; returns the log."""
        global _current
        library = _load()
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / f"{self.name}.sp").write_text(self.deck)
        _current = self
        try:
            lines = [line.encode() for line in self.deck.splitlines()] + [None]
            library.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines))
            library.ngSpice_Command(("save " + " ".join(saved)).encode())
            library.ngSpice_Command(b"stop when v(finish) > 0.5")
            library.ngSpice_Command(command.encode())
            if self.error is None:
                library.ngSpice_Command(b"set wr_singlescale")
                for line in after:
                    library.ngSpice_Command(line.encode())
            library.ngSpice_Command(b"delete all")
            library.ngSpice_Command(b"destroy all")
            library.ngSpice_Command(b"remcirc")
        finally:
            _current = None
        log = "\n".join(self.output)
        (self.directory / f"{self.name}.log").write_text(log)
        if self.error is not None:
            raise self.error
        for line in log.splitlines():
            if any(p.search(line) for p in ngspice.ERROR_PATTERNS) or "aborted" in line:
                raise ngspice.SimulationError(f"{self.name}: {line.strip()} (see {self.directory / self.name}.log)")
        return log
