import math
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "lecsa_design.json"


class Refused(Exception):
    pass


def load_table(path, columns, min_rows=10, positive=None, header_lines=0):
    """Numeric columns of an ngspice wrdata file; anything short, garbled or non-finite fails."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"missing {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=header_lines)
    except ValueError:
        raise Refused(f"unreadable {path.name}") from None
    if data.shape[1] != columns or data.shape[0] < min_rows:
        raise Refused(f"{path.name} has {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path.name} holds non-finite values")
    if positive is not None and np.any(data[:, positive] <= 0):
        raise Refused(f"{path.name} holds a non-positive magnitude")
    return data


def read_log_figures(text):
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


NGSPICE_ERROR = re.compile(r"^\s*(Error|error):|simulation\(s\) aborted|Timestep too small", re.M)


def check_ngspice_log(path):
    """The text of an ngspice log; a missing or empty log, or one that reports an error, fails."""
    path = Path(path)
    text = path.read_text(errors="replace") if path.is_file() else ""
    if not text:
        raise Refused(f"no log {path.name}")
    if NGSPICE_ERROR.search(text):
        raise Refused(f"ngspice reported an error in {path.name}")
    return text


def run_parameter(environ, name, default, low, high):
    """A number that signoff sets for the run from a row's at (SIGNOFF_<NAME>), strictly
    between low and high, or the default when the run does not set it."""
    text = environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{name} = {text!r} is not a number") from None
    if not (math.isfinite(value) and low < value < high):
        raise Refused(f"{name} = {text!r} is outside {low:g} to {high:g}")
    return value


def run_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def work_dir():
    """The run folder as an absolute path, made if it is missing, for a bench that writes and
    runs its own decks there."""
    folder = run_dir().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise Refused("no run.log")
    return path.read_text(errors="replace")


def report(bench, compute, header=None):
    """Print a bench's figures as name = number, or its refusal and exit status 2.

    compute returns the figures, or the figures and a header that names where each was read.
    """
    try:
        figures = compute()
    except Refused as error:
        print(f"{bench} refused: {error}")
        return 2
    if isinstance(figures, tuple):
        figures, header = figures
    if header:
        print(header)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
