"""Runs a bench deck in ngspice on the corner that signoff hands to a command bench."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|unable to open|"
    r"undefined parameter|no such vector|could not find|cannot compute|too (few|many) parameters",
    re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$", re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner of this run, from signoff's environment."""

    def __init__(self, environ=os.environ):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")

    def kit(self):
        """The header and the cells, for the decks to include as kit.spice."""
        path = self.folder / "kit.spice"
        path.write_text(f".include {self.header}\n.include {self.netlist}\n")
        return path


def write_params(folder, params, name="params.spice"):
    lines = [f".param {key}={value}" for key, value in params.items()]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, folder, params=None, log="ngspice.log"):
    """Run one deck in batch mode and return its printed values; a failed measure or any error raises."""
    folder = Path(folder)
    if params is not None:
        write_params(folder, params)
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    return check(text, done.returncode, folder / log)


def check(text, returncode=0, where="ngspice"):
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{where}: {errors[0]}")
    failed = [a or b for a, b in FAILED.findall(text)]
    if failed:
        raise SimulationError(f"{where}: measure {failed[0]} failed")
    return {name.lower(): float(value) for name, value in VALUE.findall(text)}


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale, by the names given in the deck's order."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    return {"time": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(names)}}


def show(figures):
    """Prints each figure as name = value; a value that is not finite stops the bench."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape or time.size < 2:
        raise SimulationError("crossings: time and wave must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SimulationError("crossings: a sample is not finite")
    if not np.all(np.diff(time) > 0):
        raise SimulationError("crossings: time does not increase")
    below = wave < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])
