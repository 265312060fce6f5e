"""Datasheet plots, drawn from the runs that make plots leaves under build/.

PYTHONPATH=. python3 doc/plots.py draws every plot into doc/. Each plot names its bench,
corner, netlist and the time of its run at its foot.
"""

import datetime
import glob
import json
import math
import os
import sys

from benches.measure import MeasureError, loop_margin, read_table
from benches.spread import SpreadError
from model import rnmc, trim_yield

LOADS = ("50p", "100p", "150p")
AB_LOADS = ("1n", "10n")
CORNERS = ("tt", "ss_cold", "ff_hot")
OUTPUT = "doc"


class PlotError(Exception):
    pass


def run_time(path):
    """Time of the run that wrote path, in UTC."""
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such file")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def footnote(figure, text, path):
    figure.text(0.01, 0.01, f"{text}; run of {run_time(path)}; drawn by doc/plots.py", fontsize=6.5, color="0.35")


def table(path):
    try:
        return read_table(path)
    except MeasureError as error:
        raise PlotError(str(error))


def loop_plot(pyplot, runs, stages_path, model_load, title, note):
    """Loop gain of the transistors at each (label, ac table) and of the model fitted at the corner."""
    figure, (magnitude_axis, phase_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for load, path in runs:
        data = table(path)
        _, unity, margin, _ = loop_margin(data["frequency"], data["mag"], data["phase"])
        label = f"{load}F: {unity / 1e6:.2f} MHz, {margin:.1f} deg"
        magnitude_axis.semilogx(data["frequency"], data["mag"], label=label)
        phase_axis.semilogx(data["frequency"], data["phase"], label=label)

    if not os.path.exists(stages_path):
        raise PlotError(f"{stages_path}: no such file")
    with open(stages_path) as file:
        stages = json.load(file)
    loop = rnmc.Loop(rnmc.Stages(**{name: stages[name] for name in rnmc.Stages.__dataclass_fields__}))
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    gains = [loop.gain(frequency) for frequency in frequencies]
    phases = unwrap([math.degrees(math.atan2(gain.imag, gain.real)) for gain in gains])
    label = f"model, {model_load}F: {loop.unity_frequency() / 1e6:.2f} MHz, {loop.phase_margin():.1f} deg"
    magnitude_axis.semilogx(frequencies, [20 * math.log10(abs(gain)) for gain in gains], "k--", label=label)
    phase_axis.semilogx(frequencies, phases, "k--", label=label)

    magnitude_axis.axhline(0, color="0.6", linewidth=0.8)
    phase_axis.axhline(-180, color="0.6", linewidth=0.8)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.set_ylim(-60, 110)
    phase_axis.set_ylim(-270, 10)
    magnitude_axis.legend(fontsize=7)
    magnitude_axis.set_title(title)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, note, runs[-1][1])
    return figure


def loop_gain(pyplot):
    runs = [(load, f"build/plots/ac/spec/ac/{run_folder_name('build/plots/ac/spec/ac', load)}/ac.txt") for load in LOADS]
    return loop_plot(pyplot, runs, "build/plots/model/spec/model/tt/stages.json", "100p",
                     "Loop gain of the follower, tt, extracted core",
                     "ac bench; model bench at 100 pF, from schematic block runs")


def loop_gain_ab(pyplot):
    runs = [(load, os.path.join(run_folder(f"build/plots/ac_ab/spec/ac/tt_ab_1*_cload_{load}"), "ac.txt"))
            for load in AB_LOADS]
    return loop_plot(pyplot, runs, "build/plots/model/spec/model/tt/stages_ab.json", "10n",
                     "Loop gain of the class-AB follower, tt, extracted core",
                     "ac bench, ab = 1; model bench at 10 nF, from schematic block runs")


def run_folder_name(parent, load):
    """The class-A run folder of one load under parent."""
    return os.path.basename(run_folder(os.path.join(parent, f"tt_*cload_{load}")))


def run_folder(pattern, without=None):
    """The one run folder that matches pattern, leaving out those whose name holds without."""
    found = sorted(folder for folder in glob.glob(pattern) if not (without and without in folder))
    if len(found) != 1:
        raise PlotError(f"{pattern}: {len(found)} run folders, not one")
    return found[0]


def load_step(pyplot):
    path = "build/plots/loadstep/spec/loadstep/tt/loadstep.txt"
    data = table(path)
    time = [value * 1e6 for value in data["time"]]
    vout = data["v(vout)"]
    on, off = data["on_time"][0] * 1e6, data["off_time"][0] * 1e6
    level = vout[max(k for k in range(len(time)) if time[k] <= on)]
    figure, (rise, fall) = pyplot.subplots(1, 2, sharey=True, figsize=(6.4, 3.4))
    for axis, edge, title in ((rise, on, "1 mA on"), (fall, off, "1 mA off")):
        window = [k for k in range(len(time)) if edge - 0.5 <= time[k] <= edge + 5.0]
        axis.plot([time[k] - edge for k in window], [(vout[k] - level) * 1e3 for k in window])
        axis.set_xlabel("time after the edge (us)")
        axis.set_title(f"{title}, 100 ns edge", fontsize=9)
        axis.grid(True, linewidth=0.3)
    rise.set_ylabel("vout - unloaded level (mV)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, "load step bench, tt, ab = 1, 10 nF, extracted core", path)
    return figure


def unwrap(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 360 * round(step / 360)
        result.append(result[-1] + step)
    return result


def step(pyplot):
    path = os.path.join(run_folder("build/plots/step/spec/step/tt*", without="cload"), "step.txt")
    data = table(path)
    time = [value * 1e6 for value in data["time"]]
    vout = data["v(vout)"]
    figure, (whole, zoom) = pyplot.subplots(1, 2, figsize=(6.4, 3.4))
    whole.plot(time, vout)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("vout (V)")
    whole.set_title("100 mV steps on vref", fontsize=9)

    # rising edge at 2 us, within 0.1 % of its final value
    final = vout[min(range(len(time)), key=lambda k: abs(time[k] - 6.9))]
    window = [k for k in range(len(time)) if 1.9 <= time[k] <= 3.0]
    zoom.plot([(time[k] - 2.0) * 1e3 for k in window], [(vout[k] - final) * 1e3 for k in window])
    for level in (-0.35, 0.35):
        zoom.axhline(level, color="0.6", linewidth=0.8, linestyle="--")
    zoom.set_ylim(-3, 3)
    zoom.set_xlabel("time after the rising edge (ns)")
    zoom.set_ylabel("vout - final (mV)")
    zoom.set_title("rising edge, 0.1 % band dashed", fontsize=9)
    for axis in (whole, zoom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, "step bench, tt, 100 pF, extracted core", path)
    return figure


def wake(pyplot):
    # the hold rows add copies of this run with the load released at once, which differ
    # from it in name alone
    path = os.path.join(run_folder("build/plots/wake/spec/wake/tt_*cload_100p*", without="vhold"), "wake.txt")
    data = table(path)
    time = [value * 1e6 for value in data["time"]]
    supply = data["vdd_level"][0]
    figure, (analog, detail, digital) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 6.4),
                                                       gridspec_kw={"height_ratios": [2, 1.4, 2]})
    analog.plot(time, data["v(vout)"], label="vout")
    analog.plot(time, data["v(vref)"], label="vref")
    analog.set_ylabel("V")
    analog.legend(fontsize=7, loc="upper right")
    analog.set_title("Wake-up and trim, tt, 100 pF, extracted core")

    difference = [(out - ref) * 1e3 for out, ref in zip(data["v(vout)"], data["v(vref)"])]
    detail.plot(time, difference)
    detail.set_ylim(-2, 2)
    detail.set_ylabel("vout - vref (mV)")

    names = ["v(xdut.trim)", "v(rdy)"] + [f"v(code{bit})" for bit in range(5, -1, -1)]
    labels = ["trim", "rdy"] + [f"code{bit}" for bit in range(5, -1, -1)]
    offsets = []
    for row, (name, label) in enumerate(zip(names, labels)):
        offset = (len(names) - 1 - row) * 1.6
        offsets.append(offset)
        digital.plot(time, [offset + 0.7 * value / supply for value in data[name]], linewidth=1)
    digital.set_yticks(offsets, labels, fontsize=7)
    digital.set_xlabel("time (us)")
    for axis in (analog, detail, digital):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "wake bench, tt, vref 0.3 V, first clock edge 0.98 us after en", path)
    return figure


def noise(pyplot):
    figure, axis = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        path = f"build/noise-spectrum/spec/spectrum/{corner}/spectrum.txt"
        data = table(path)
        frequency = data["frequency"]
        line, = axis.loglog(frequency, [value * 1e9 for value in data["transistor"]], label=f"{corner}, transistors")
        axis.loglog(frequency, [value * 1e9 for value in data["model"]], "--", color=line.get_color(),
                    label=f"{corner}, model")
    axis.axvline(10e3, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input noise of the closed-loop follower, .noise")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "spectrum bench, 100 pF, 1 kohm source; model from schematic block runs", path)
    return figure


def dac_steps(pyplot):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        path = f"build/trim-yield/dac-nominal/spec/dac/{corner}/dac_codes.txt"
        codes, errors = read_codes(path)
        steps = [errors[k] - errors[k - 1] for k in range(1, len(errors))]
        axis.plot(codes[1:], steps, label=f"{corner}, no mismatch")

    # envelope over the mismatch samples at tt
    samples = []
    number = 1
    while os.path.exists(f"build/trim-yield/dac/spec/dac/tt_sample_{number}/dac_codes.txt"):
        _, errors = read_codes(f"build/trim-yield/dac/spec/dac/tt_sample_{number}/dac_codes.txt")
        samples.append([errors[k] - errors[k - 1] for k in range(1, len(errors))])
        number += 1
    if not samples:
        raise PlotError("no mismatch samples of the dac under build/trim-yield/dac")
    low = [min(sample[k] for sample in samples) for k in range(len(samples[0]))]
    high = [max(sample[k] for sample in samples) for k in range(len(samples[0]))]
    axis.fill_between(codes[1:], low, high, color="C0", alpha=0.2, label=f"tt, {len(samples)} mismatch samples")
    axis.set_xlabel("code")
    axis.set_ylabel("step into the code (mV)")
    axis.set_title("Trim step at each code, closed loop, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, "dac bench (records), 100 pF, vref 0.3 V", path)
    return figure


def read_codes(path):
    """Codes and errors in mV from a dac_codes.txt table, in code order."""
    try:
        errors = trim_yield.read_levels(path)
    except SpreadError as error:
        raise PlotError(str(error))
    return list(range(len(errors))), errors


PLOTS = {
    "loop_gain": loop_gain,
    "loop_gain_ab": loop_gain_ab,
    "step": step,
    "load_step": load_step,
    "wake": wake,
    "noise": noise,
    "dac_steps": dac_steps,
}


def main(names):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for name in names or PLOTS:
        if name not in PLOTS:
            print(f"plots: no plot {name}", file=sys.stderr)
            return 2
        try:
            figure = PLOTS[name](pyplot)
        except (PlotError, MeasureError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        path = os.path.join(OUTPUT, f"plot_{name}.png")
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
