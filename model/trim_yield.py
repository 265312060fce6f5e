"""Trim yield over mismatch draws, from the trim bench's spread and the DAC's own samples.

python3 -m model.trim_yield FOLDER SAMPLES TABLES DRAWS reads the trim bench's logs
FOLDER/spread/spec/trim/CORNER_sample_N/run.log for N = 1 to SAMPLES and the DAC tables
FOLDER/dac/spec/dac/CORNER_sample_N/dac_codes.txt for N = 1 to TABLES at each corner, and
prints the figures of each corner.

Each draw takes an untrimmed error at code 32 from the normal spread of the trim bench's
samples and the levels of one DAC table, drawn with replacement, runs the search with the
half-step unit, and keeps the closed-loop error at the code it ends on. Two terms of a real
wake-up can be added to each draw, each a normal spread: the landing error of the decisions
(the trip point against the closed loop, referred to the input) and the residual, the
difference between a wake-up's error and the closed-loop level of its code (switch charge,
leakage and settling). The ff_hot record measures both.
"""

import math
import os
import random
import statistics
import sys

from benches.spread import SpreadError, read_figures
from model import trim

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_MV = 0.5
SEED = 1


def read_levels(path):
    if not os.path.exists(path):
        raise SpreadError(f"{path}: no such table")
    with open(path) as table:
        rows = [line.split() for line in table if line.strip()]
    if not rows or rows[0] != ["code", "error_mv"]:
        raise SpreadError(f"{path}: no code and error_mv header")
    levels = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2 or fields[0] != str(len(levels)):
            raise SpreadError(f"{path} line {number}: expected code {len(levels)} and a value")
        try:
            levels.append(float(fields[1]))
        except ValueError:
            raise SpreadError(f"{path} line {number}: not a number")
        if not math.isfinite(levels[-1]):
            raise SpreadError(f"{path} line {number}: not finite")
    if len(levels) != trim.CODES:
        raise SpreadError(f"{path}: {len(levels)} codes, expected {trim.CODES}")
    return levels


def trimmed(start_mv, levels, landing_mv=0.0, residual_mv=0.0):
    """Error after the search, with the DAC's own levels relative to code 32.

    landing_mv moves every decision's trip point, residual_mv is added to the closed-loop
    level of the code that the search ends on.
    """
    step = (levels[-1] - levels[0]) / (trim.CODES - 1)
    error = lambda code: start_mv + levels[code] - levels[trim.MID]
    code = trim.search(lambda trial: error(trial) - step / 2 + landing_mv)
    return error(code) + residual_mv


def corner_yield(starts, tables, draws, generator, landing=None, residual=None):
    """Figures of one corner. landing and residual are (mean, sigma) in mV, or None."""
    term = lambda spread: generator.gauss(*spread) if spread else 0.0
    mean, sigma = statistics.fmean(starts), statistics.stdev(starts)
    errors = []
    for _ in range(draws):
        start = generator.gauss(mean, sigma)
        levels = tables[generator.randrange(len(tables))]
        errors.append(abs(trimmed(start, levels, term(landing), term(residual))))
    errors.sort()
    return {
        "start_mean_mv": mean,
        "start_sigma_mv": sigma,
        "draws": draws,
        "yield_pct": 100 * sum(error <= LIMIT_MV for error in errors) / draws,
        "median_mv": errors[draws // 2],
        "p999_mv": errors[min(draws - 1, int(0.999 * draws))],
        "worst_mv": errors[-1],
    }


def main(arguments):
    if len(arguments) != 4 or not all(argument.isdigit() for argument in arguments[1:]):
        print("usage: python3 -m model.trim_yield FOLDER SAMPLES TABLES DRAWS", file=sys.stderr)
        return 2
    folder = arguments[0]
    samples, count, draws = (int(argument) for argument in arguments[1:])
    generator = random.Random(SEED)
    results = {}
    try:
        for corner in CORNERS:
            starts = [read_figures(os.path.join(folder, "spread", "spec", "trim", f"{corner}_sample_{number}", "run.log"))["offset32_mv"]
                      for number in range(1, samples + 1)]
            tables = [read_levels(os.path.join(folder, "dac", "spec", "dac", f"{corner}_sample_{number}", "dac_codes.txt"))
                      for number in range(1, count + 1)]
            for kind, number in (("trim", samples), ("dac", count)):
                extra = os.path.join(folder, "spread" if kind == "trim" else "dac", "spec", kind, f"{corner}_sample_{number + 1}")
                if os.path.exists(extra):
                    raise SpreadError(f"{extra} exists: more samples were run than asked for")
            results[corner] = corner_yield(starts, tables, draws, generator)
    except SpreadError as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    for corner, figures in results.items():
        print(f"{corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
