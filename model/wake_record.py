"""Wake-ups at one corner against the closed-loop levels of their own mismatch samples.

python3 -m model.wake_record FOLDER CORNER SAMPLES DRAWS reads the levels bench's runs
FOLDER/spec/levels/CORNER*_sample_N (post.log and levels.txt) for N = 1 to SAMPLES. It
prints each sample's wake-up code against the code of an ideal search on the same levels,
the residual between the wake-up's error and the level of its code, and then the trim
yield of the model over DRAWS draws on these levels, without and with the two terms that
the record measures: the residual, and a landing error of the decisions that matches the
share of samples whose code differs.
"""

import glob
import os
import random
import statistics
import sys

from benches import levels as levels_bench
from benches import measure
from benches.spread import SpreadError, read_figures
from model import trim, trim_yield

FIGURES = ("code", "predicted_code", "code_difference", "error_mv", "level_mv", "predicted_mv", "residual_uv", "step_mv")
SEED = 1


class RecordError(Exception):
    pass


def sample_folder(folder, corner, number):
    found = glob.glob(os.path.join(folder, "spec", "levels", f"{corner}*_sample_{number}"))
    if len(found) != 1:
        raise RecordError(f"{len(found)} run folders for {corner} sample {number}, expected one")
    return found[0]


def read_sample(path):
    try:
        figures = read_figures(os.path.join(path, "post.log"), FIGURES)
        figures["levels"] = levels_bench.read_levels(path)
    except (SpreadError, measure.MeasureError) as error:
        raise RecordError(str(error))
    return figures


def landing_spread(samples, sigma_step=0.005, largest=0.2):
    """Sigma of a zero-mean landing error, in mV, whose expected share of differing codes
    matches the record's, searched in steps of sigma_step mV up to largest."""
    differing = sum(sample["code_difference"] != 0 for sample in samples) / len(samples)
    if differing == 0:
        return 0.0
    generator = random.Random(SEED)
    sigma = 0.0
    while sigma < largest:
        sigma += sigma_step
        share = 0.0
        for sample in samples:
            levels = sample["levels"]
            step = (levels[-1] - levels[0]) / (trim.CODES - 1)
            trials = 20
            for _ in range(trials):
                shift = generator.gauss(0.0, sigma)
                code = trim.search(lambda trial: levels[trial] - step / 2 + shift)
                share += (code != sample["predicted_code"]) / trials
        if share / len(samples) >= differing:
            return sigma
    raise RecordError(f"no landing error up to {largest} mV explains {differing:.0%} differing codes")


def main(arguments):
    if len(arguments) != 4 or not all(argument.isdigit() for argument in arguments[2:]):
        print("usage: python3 -m model.wake_record FOLDER CORNER SAMPLES DRAWS", file=sys.stderr)
        return 2
    folder, corner = arguments[:2]
    count, draws = int(arguments[2]), int(arguments[3])
    try:
        samples = [read_sample(sample_folder(folder, corner, number)) for number in range(1, count + 1)]
        extra = glob.glob(os.path.join(folder, "spec", "levels", f"{corner}*_sample_{count + 1}"))
        if extra:
            raise RecordError(f"{extra[0]} exists: more samples were run than asked for")
        residual = [sample["residual_uv"] / 1e3 for sample in samples]
        residual_spread = (statistics.fmean(residual), statistics.stdev(residual))
        landing_sigma = landing_spread(samples)
    except RecordError as error:
        print(f"wake_record: {error}", file=sys.stderr)
        return 1

    print("sample code predicted error_mv level_mv residual_uv")
    for number, sample in enumerate(samples, start=1):
        print(f"{number} {sample['code']:.0f} {sample['predicted_code']:.0f} {sample['error_mv']:.4f} "
              f"{sample['level_mv']:.4f} {sample['residual_uv']:.1f}")
    errors = [abs(sample["error_mv"]) for sample in samples]
    differing = [number for number, sample in enumerate(samples, start=1) if sample["code_difference"]]
    print(f"worst error after the wake-up = {max(errors):.4f} mV (sample {errors.index(max(errors)) + 1})")
    print(f"worst error at the ideal code = {max(abs(sample['predicted_mv']) for sample in samples):.4f} mV")
    print(f"codes that differ = {len(differing)} of {len(samples)} (samples {differing})")
    print(f"residual = {residual_spread[0] * 1e3:.1f} uV mean, {residual_spread[1] * 1e3:.1f} uV sigma")
    print(f"landing sigma matching the differing codes = {landing_sigma * 1e3:.0f} uV")

    # the model on the record's own levels, the start error of each draw from their spread
    starts = [sample["levels"][trim.MID] for sample in samples]
    tables = [[level - sample["levels"][trim.MID] for level in sample["levels"]] for sample in samples]
    for name, terms in (("without terms", {}),
                        ("with the residual", {"residual": residual_spread}),
                        ("with the residual and the landing error",
                         {"residual": residual_spread, "landing": (0.0, landing_sigma)})):
        figures = trim_yield.corner_yield(starts, tables, draws, random.Random(SEED), **terms)
        print(f"model {name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
