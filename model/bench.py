"""Model bench: block runs, the model fitted to them, and the transistors' loop gain.

Run by signoff as a command bench at each corner. It prints the model's loop figures beside
those of the transistors, and ugf_error_pct, the model's unity-gain frequency against theirs,
for the class-A output at 100 pF and, with _ab in each name, for the class-AB output at 10 nF.
"""

import dataclasses
import json
import math
import os
import sys

from benches.measure import MeasureError, continuous_phase, interpolate_log, loop_margin
from model import blocks, noise, rnmc, spice

CLOAD = "100p"
CLOAD_AB = "10n"
UNITS = ("pct", "mhz", "hz", "db", "deg", "us", "ms", "ua", "pf")
VREF = 0.3
RSOURCE = 1e3

# the buffer as the ac bench has it, with the core's extraction from the netlist
LOOP_DECK = """hoylen model: loop gain of the transistors
.include {header}
.include {netlist}
.include {root}/circuits/hoylen_analog.sp
.param cload={cload} vref={vref} ab={ab}

vsupply vdd 0 {{vdd}}
vrefsrc vref 0 {{vref}}
vhi hi 0 {{vdd}}
vab ab 0 {{ab*vdd}}
xdut vdd 0 0 ab hi 0 0 hi 0 0 0 0 0 vref vfb vout cmp hoylen_analog
vprobe vout vfb dc 0 ac 1
rwire vout vload 0.5
cload vload 0 {{cload}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set strict_errorhandling
op
ac dec 50 1 1g
let loop = -v(vout)/v(vfb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop.txt mag phase
.endc
.end
"""


def transistor_loop(folder, header, netlist, cload=CLOAD, ab=0):
    deck = LOOP_DECK.format(header=header, netlist=netlist, root=os.getcwd(), cload=cload, vref=VREF, ab=ab)
    spice.run(deck, folder, "loop")
    table = spice.read_table(os.path.join(folder, "loop.txt"))
    gain, unity, margin, crossings = loop_margin(table["frequency"], table["mag"], table["phase"])
    return {"gain_db": gain, "ugf_mhz": unity / 1e6, "pm_deg": margin, "crossings": crossings,
            "table": table}


class PoleLagError(MeasureError):
    """The measured phase at p2 is not one pole's lag."""


def implied_pole(loop, frequencies, phases):
    """Second pole that a measured loop phase implies at the model's own second pole.

    The measured phase, less the model's other poles and zeros at that frequency, is taken as
    one pole's lag. Whatever the model leaves out is lumped into that pole.
    """
    if len(frequencies) != len(phases):
        raise MeasureError("the loop gain's frequency and phase columns are unequal")
    frequency = loop.wp2 / (2 * math.pi)
    measured = interpolate_log(frequencies, continuous_phase(phases), frequency)
    omega = 2 * math.pi * frequency
    others = math.degrees(-math.atan(omega / loop.wp1) - math.atan(omega / loop.wp3)
                          + math.atan(omega / loop.wz1) - math.atan(omega / loop.wz2))
    lag = others - measured
    if not 0 < lag < 90:
        raise PoleLagError(f"the measured phase leaves {lag:.1f} degrees for the second pole at {frequency:g} Hz")
    return frequency / math.tan(math.radians(lag))


def mode_figures(folder, header, netlist, cload, ab):
    os.makedirs(folder, exist_ok=True)
    fitted = blocks.extract(folder, header, netlist, cload, VREF, ab=ab)
    loop = rnmc.Loop(fitted.stages)
    transistors = transistor_loop(folder, header, netlist, cload, ab)
    table = transistors["table"]
    stages = fitted.stages
    model_ugf = loop.unity_frequency() / 1e6

    # the implied pole is a reading aid with no row on it. Where the extracted core's phase
    # at p2 holds more than one pole's lag, no single pole stands for it, so it is left out
    # and the log says why.
    try:
        implied = {"transistor_p2_mhz": implied_pole(loop, table["frequency"], table["phase"]) / 1e6}
    except PoleLagError as error:
        print(f"model: transistor_p2_mhz{'_ab' if ab else ''} not given: {error}", file=sys.stderr)
        implied = {}
    results = {
        "ugf_error_pct": abs(model_ugf - transistors["ugf_mhz"]) / transistors["ugf_mhz"] * 100,
        "model_ugf_mhz": model_ugf,
        "transistor_ugf_mhz": transistors["ugf_mhz"],
        "model_gain_db": loop.gain_db(),
        "transistor_gain_db": transistors["gain_db"],
        "model_pm_deg": loop.phase_margin(),
        "transistor_pm_deg": transistors["pm_deg"],
        "transistor_crossings": transistors["crossings"],
        "p1_hz": loop.wp1 / (2 * math.pi),
        "p2_mhz": loop.wp2 / (2 * math.pi) / 1e6,
        "p3_mhz": loop.wp3 / (2 * math.pi) / 1e6,
        "z1_mhz": loop.wz1 / (2 * math.pi) / 1e6,
        "z2_mhz": loop.wz2 / (2 * math.pi) / 1e6,
        "mirror_pole_mhz": fitted.mirror_pole / 1e6,
        "gm1_us": stages.gm1 * 1e6,
        "gm2_us": stages.gm2 * 1e6,
        "gm3_ms": stages.gm3 * 1e3,
        "gmf_us": stages.gof * 1e6,
        "gamma": loop.gamma,
        "gain1_db": 20 * math.log10(stages.gm1 / stages.go1),
        "gain2_db": 20 * math.log10(stages.gm2 / stages.go2),
        "gain3_db": 20 * math.log10(stages.gm3 / stages.go3),
        "quiescent_ua": fitted.bias["quiescent_ua"],
        "cc1_pf": stages.cc1 * 1e12,
        "cc2_pf": stages.cc2 * 1e12,
        "inner_pf": loop.inner * 1e12,
        **implied,
    }
    return results, fitted


def class_ab_name(name):
    """ugf_error_pct reads ugf_error_ab_pct; a name without a unit gets _ab at its end."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_ab_{unit}" if stem and unit in UNITS else f"{name}_ab"


def figures(folder, header, netlist, temperature):
    results, fitted = mode_figures(folder, header, netlist, CLOAD, 0)
    results["model_noise_10k_nv"] = noise.input_density(10e3, fitted, RSOURCE, temperature) * 1e9

    # class ab, its own run folder
    class_ab, fitted_ab = mode_figures(os.path.join(folder, "ab"), header, netlist, CLOAD_AB, 1)
    for name, value in class_ab.items():
        results[class_ab_name(name)] = value
    return results, {"stages": fitted.stages, "stages_ab": fitted_ab.stages}


def main():
    try:
        folder, header, netlist, temperature = spice.environment("folder", "header", "netlist", "temperature")
    except spice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        results, fits = figures(folder, header, netlist, temperature)
    except (spice.SimulationError, MeasureError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, stages in fits.items():
        with open(os.path.join(folder, name + ".json"), "w") as output:
            json.dump(dataclasses.asdict(stages), output, indent=1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
