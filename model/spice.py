"""ngspice runs of the model's block decks."""

import os
import subprocess

from benches import measure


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
    """Columns of a wrdata table, read as the benches' own measurements read theirs."""
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise SimulationError(str(error))


def environment(*names):
    """signoff's settings for a command bench: its run folder, header, netlist and temperature."""
    keys = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
            "temperature": "SIGNOFF_TEMP"}
    values = []
    for name in names:
        if keys[name] not in os.environ:
            raise SimulationError(f"{keys[name]} is not set")
        value = os.environ[keys[name]]
        if name == "temperature":
            try:
                value = float(value)
            except ValueError:
                raise SimulationError(f"{keys[name]} is not a number")
        values.append(value)
    return values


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
