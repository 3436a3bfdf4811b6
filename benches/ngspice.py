"""Runs ngspice decks for the command benches and reads their results."""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, or the typical one for a run by hand."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def cpu_seconds():
    """CPU time of this script and of every simulation it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + usage.ru_utime + usage.ru_stime


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def includes(*spice_files):
    """The .include lines for the kit header, the listed cells and the SPICE levels above them."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in spice_files]
    return "\n".join(lines)


def run(deck, name, directory=None, timeout=3600):
    """Write DECK as NAME.sp, run ngspice in batch mode and return the log text.

    A non-zero exit, a time-out or an error line in the log raises SimulationError.
    """
    directory = Path(directory or workdir())
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=directory,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {log_path}")
    for line in log.splitlines():
        if any(p.search(line) for p in ERROR_PATTERNS):
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def read_wrdata(path, names):
    """Read a wrdata file written with 'set wr_singlescale' into named columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, index + 1]
    return out


def measured(log, name):
    """The value of a .meas result NAME in LOG; a failed measure raises."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"measure {name} missing or failed")
    return float(match.group(1))
