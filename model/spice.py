"""ngspice runs of the model's block decks."""

import math
import os
import subprocess


class SimulationError(Exception):
    pass


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run ngspice in batch mode and return its log."""
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as file:
        file.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{name}: ngspice did not start: {error}")
    text = open(log).read() if os.path.exists(log) else ""
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")

    # ngspice reports a failed analysis in its log and still exits 0
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.lstrip().startswith(("error", "fatal")) or "simulation(s) aborted" in lowered \
                or "interrupted due to error" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    return text


def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise SimulationError(f"{path}: no such table")
    with open(path) as table:
        rows = [line.split() for line in table if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path}: no data rows")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise SimulationError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{path} line {number}: {field!r} is not a number")
            if not math.isfinite(value):
                raise SimulationError(f"{path} line {number}: {name} is not finite")
            columns[name].append(value)
    return columns


def read_values(log, names):
    """Values echoed as 'name = number' in an ngspice log, each name exactly once."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key = parts[0].strip()
        if key in names:
            if key in values:
                raise SimulationError(f"{key} printed twice")
            try:
                values[key] = float(parts[1])
            except ValueError:
                raise SimulationError(f"{key}: {parts[1].strip()!r} is not a number")
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("not printed: " + ", ".join(missing))
    return values
