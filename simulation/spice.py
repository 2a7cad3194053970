import math
import re
import subprocess
from pathlib import Path

import numpy as np

NGSPICE = "ngspice"

SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n"
    "optran 1 1 1 0 0 0\n"
    "option klu\n"
)

# Log lines that mean the run cannot be trusted
FATAL_PATTERNS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"^\s*doAnalyses:",
    r"^\s*fatal",
    r"simulation\(s\) aborted",
    r"transient op failed",
    r"no convergence",
)]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)(.*)$")
MEAS_SUFFIX = re.compile(r"^(\s+[a-z]+=\s*\S+)*\s*$")


class SpiceError(Exception):
    pass


# TABLES

def finite_number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise SpiceError(f"{where}: field {field!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: field {field!r} is not finite")
    return value


def read_table(path, columns=()):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into name -> array, holding every named column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read table {path}: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no header or no rows")

    # header of names
    names = lines[0][1]
    if all(_is_number(name) for name in names):
        raise SpiceError(f"{path}: first line holds no names (set wr_vecnames missing)")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path} line {number}"
        if len(fields) != len(names):
            raise SpiceError(f"{where}: {len(fields)} fields, header has {len(names)}")
        rows.append([finite_number(field, where) for field in fields])
    data = np.array(rows)

    # pair repeated names into complex vectors
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in table:
            raise SpiceError(f"{path}: name {name!r} appears apart from its pair")
        if column + 1 < len(names) and names[column + 1] == name:
            if column == 0:
                raise SpiceError(f"{path}: the scale {name!r} cannot be complex")
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    for name in columns:
        if name not in table:
            raise SpiceError(f"{path} has no column {name!r}")
    return table



def read_spectrum(path, low_hz, high_hz, column="onoise_spectrum"):
    """Frequency and noise density of a wrdata table, which must span low_hz to high_hz."""
    table = read_table(path)
    for name in ("frequency", column):
        if name not in table:
            raise SpiceError(f"{path}: no column {name!r}")
    freq = np.asarray(table["frequency"], dtype=float)
    density = table[column]
    if np.iscomplexobj(density) or freq.size < 2:
        raise SpiceError(f"{path}: {column} is not a real spectrum of two or more points")
    if np.any(np.diff(freq) <= 0):
        raise SpiceError(f"{path}: frequencies do not rise")
    if freq[0] > low_hz * (1 + 1e-6) or freq[-1] < high_hz * (1 - 1e-6):
        raise SpiceError(f"{path}: spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"not {low_hz:g} to {high_hz:g} Hz")
    if not np.all(density > 0):
        raise SpiceError(f"{path}: {column} holds a value that is not positive")
    return freq, np.asarray(density, dtype=float)

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# RUNS

def check_log(log_text):
    """Raise SpiceError on the first log line that ngspice uses for a fatal problem."""
    for line in log_text.splitlines():
        if any(pattern.search(line) for pattern in FATAL_PATTERNS):
            raise SpiceError(f"ngspice reported: {line.strip()}")


def _batch(deck_text, folder, name, timeout, stdout, stderr):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run([NGSPICE, "-b", f"{name}.sp"], cwd=folder,
                                stdout=stdout, stderr=stderr, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError(f"{NGSPICE} not found") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}.sp timed out after {timeout} s") from None
    return result.returncode


def run(deck_text, folder, name="run", timeout=1800):
    """Run a deck in batch mode in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        returncode = _batch(deck_text, folder, name, timeout, log, subprocess.STDOUT)

    log_text = log_path.read_text(errors="replace")
    check_log(log_text)
    if returncode != 0:
        raise SpiceError(f"{NGSPICE} exited with {returncode}, see {log_path}")
    return log_text


def run_unchecked(deck_text, folder, name="run", timeout=1800):
    """Run a deck in batch mode and return its output and its messages, for the caller to judge.

    ngspice writes its messages unbuffered and its output buffered, so in one file they cut into
    each other's lines. They go to name.log and name.err instead.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{name}.log"
    err_path = folder / f"{name}.err"
    with open(log_path, "w") as log, open(err_path, "w") as err:
        returncode = _batch(deck_text, folder, name, timeout, log, err)
    if returncode != 0:
        raise SpiceError(f"{NGSPICE} exited with {returncode}, see {log_path} and {err_path}")
    return log_path.read_text(errors="replace"), err_path.read_text(errors="replace")


# FIGURES

def figures(log_text):
    """Collect 'name = number' lines, the last one winning."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, field, rest = match.groups()
        if not MEAS_SUFFIX.match(rest):
            raise SpiceError(f"cannot parse figure line: {line.strip()}")
        values[name] = finite_number(field, f"figure {name}")
    return values
