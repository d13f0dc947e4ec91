# ------------------------------------------------------------------------------
# spice.py: ngspice runs and their outputs for the model bench
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|singular matrix|timestep too small)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def fill(template, values):
    """Replaces each @KEY@ of a deck template, and fails on any left over."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"deck template: no value for {', '.join(sorted(set(left)))}")
    return text


def run(deck_text, folder, name):
    """Writes NAME.sp in FOLDER, runs ngspice in batch on one thread and
    returns its log. A non-zero exit or an error line fails the run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return text


def figures(text):
    """Every `name = number` line, as {name: [values in order]}. A value that
    is not a number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise SimulationError(f"unparsed figure line: {line.strip()}") from error
        if not np.isfinite(number):
            raise SimulationError(f"figure is not finite: {line.strip()}")
        found.setdefault(name, []).append(number)
    return found


def one(found, name):
    values = found.get(name)
    if not values:
        raise SimulationError(f"no figure {name} in the simulation output")
    if len(values) != 1:
        raise SimulationError(f"figure {name} printed {len(values)} times, expected once")
    return values[0]


def table(path, columns=2):
    """Columns of a wrdata file (x y pairs), rows in file order."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no table written: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"{path.name} line {number}: not a number row") from error
        if len(values) != columns:
            raise SimulationError(f"{path.name} line {number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 3:
        raise SimulationError(f"{path.name}: {len(rows)} rows, too few for a table")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: a value is not finite")
    return data.T


def rising(level, value):
    """Sorts a table by level and drops repeated levels, for interpolation."""
    order = np.argsort(level)
    level, value = level[order], value[order]
    keep = np.concatenate(([True], np.diff(level) > 0))
    return level[keep], value[keep]
