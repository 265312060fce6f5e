"""A wake-up against the closed-loop levels of its own mismatch sample.

Run by signoff as the post script of the levels record bench: reads wake.txt and
levels.txt in $SIGNOFF_DIR and prints the code that the wake-up ended on, the code that
an ideal search on the sample's own levels ends on, and how far the two runs differ.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import measure  # noqa: E402
from model import trim  # noqa: E402


CODE_START = 6e-6
CODE_PERIOD = 0.5e-6
CODE_AVERAGE = 0.2e-6


def read_levels(folder):
    """vout - vref in mV at each code of the stepped run, over the last 0.2 us of its 0.5 us."""
    table = measure.read_table(os.path.join(folder, "levels.txt"))
    time = measure.column(table, "time")
    error = [vout - vref for vout, vref in zip(measure.column(table, "v(vout)"), measure.column(table, "v(vref)"))]
    levels = []
    for code in range(trim.CODES):
        stop = CODE_START + (code + 1) * CODE_PERIOD
        levels.append(measure.average(time, error, stop - CODE_AVERAGE, stop) * 1e3)
    if max(abs(level) for level in levels) > 50:
        raise measure.MeasureError("the loop did not close at every code")
    return levels


def compare(wake, levels):
    """Figures of one sample: wake is measure_wake's result, levels the error of each code in mV."""
    step = (levels[-1] - levels[0]) / (trim.CODES - 1)
    if step <= 0:
        raise measure.MeasureError("the error does not rise with the code")
    predicted = trim.search(lambda code: levels[code] - step / 2)
    code = wake["code"]
    return {
        "code": code,
        "predicted_code": predicted,
        "code_difference": code - predicted,
        "error_mv": wake["error_mv"],
        "level_mv": levels[code],
        "predicted_mv": levels[predicted],
        "residual_uv": (wake["error_mv"] - levels[code]) * 1e3,
        "step_mv": step,
        "offset_mv": wake["offset_mv"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wake = measure.measure_wake(folder, trim_column="v(trim)")
        if "code" not in wake:
            raise measure.MeasureError("the wake-up had no whole search")
        figures = compare(wake, read_levels(folder))
    except measure.MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
