"""Mismatch spread of the trim bench, from the run logs of a signoff sim with samples.

python3 benches/spread.py FOLDER CORNER COUNT reads FOLDER/CORNER_sample_N/run.log for
N = 1 to COUNT and prints name = value lines.
"""

import math
import os
import re
import statistics
import sys

FIGURES = ("step_mv", "range_mv", "offset32_mv")
COVERAGE_SIGMAS = 4.5


class SpreadError(Exception):
    pass


def read_figures(path, names=FIGURES):
    if not os.path.exists(path):
        raise SpreadError(f"{path}: no such log")
    with open(path, errors="replace") as log:
        text = log.read()
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise SpreadError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise SpreadError(f"{path}: {name} is not a number")
        if math.isnan(value) or math.isinf(value):
            raise SpreadError(f"{path}: {name} is not finite")
        figures[name] = value
    return figures


def spread(samples):
    """Statistics of the untrimmed offset against the smallest trim range."""
    if len(samples) < 2:
        raise SpreadError("a spread needs two samples or more")
    offset32 = [sample["offset32_mv"] for sample in samples]
    # code 32 with trim low carries one unit more on v1, half a step above the search's start
    start = [sample["offset32_mv"] - sample["step_mv"] / 2 for sample in samples]
    smallest = min(sample["range_mv"] for sample in samples)
    start_mean, start_sigma = statistics.fmean(start), statistics.stdev(start)
    reach = abs(start_mean) + COVERAGE_SIGMAS * start_sigma
    return {
        "samples": len(samples),
        "offset32_mean_mv": statistics.fmean(offset32),
        "offset32_sigma_mv": statistics.stdev(offset32),
        "start_mean_mv": start_mean,
        "start_sigma_mv": start_sigma,
        "range_min_mv": smallest,
        "reach_mv": reach,
        "sigma_allowed_mv": (smallest - abs(start_mean)) / COVERAGE_SIGMAS,
        "covered": int(reach <= smallest),
    }


def main(arguments):
    if len(arguments) != 3 or not arguments[2].isdigit():
        print("usage: spread.py FOLDER CORNER COUNT", file=sys.stderr)
        return 2
    folder, corner, count = arguments[0], arguments[1], int(arguments[2])
    try:
        samples = [read_figures(os.path.join(folder, f"{corner}_sample_{number}", "run.log"))
                   for number in range(1, count + 1)]
        extra = os.path.join(folder, f"{corner}_sample_{count + 1}")
        if os.path.exists(extra):
            raise SpreadError(f"{extra} exists: more than {count} samples were run")
        figures = spread(samples)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
