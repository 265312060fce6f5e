"""Model bench: block runs, the model fitted to them, and the transistors' loop gain.

Run by signoff as a command bench at each corner. It prints the model's loop figures beside
those of the transistors, and ugf_error_pct, the model's unity-gain frequency against theirs.
"""

import dataclasses
import json
import math
import os
import sys

from benches.measure import MeasureError, loop_margin
from model import blocks, noise, rnmc, spice

CLOAD = "100p"
VREF = 0.3
RSOURCE = 1e3

# the buffer as the ac bench has it, with the core's extraction from the netlist
LOOP_DECK = """hoylen model: loop gain of the transistors
.include {header}
.include {netlist}
.include {root}/circuits/hoylen_analog.sp
.param cload={cload} vref={vref}

vsupply vdd 0 {{vdd}}
vrefsrc vref 0 {{vref}}
vhi hi 0 {{vdd}}
xdut vdd 0 0 0 0 hi 0 0 0 0 0 vref vfb vout cmp hoylen_analog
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


def transistor_loop(folder, header, netlist):
    deck = LOOP_DECK.format(header=header, netlist=netlist, root=os.getcwd(), cload=CLOAD, vref=VREF)
    spice.run(deck, folder, "loop")
    table = spice.read_table(os.path.join(folder, "loop.txt"))
    gain, unity, margin, crossings = loop_margin(table["frequency"], table["mag"], table["phase"])
    return {"gain_db": gain, "ugf_mhz": unity / 1e6, "pm_deg": margin, "crossings": crossings}


def figures(folder, header, netlist, temperature):
    fitted = blocks.extract(folder, header, netlist, CLOAD, VREF)
    loop = rnmc.Loop(fitted.stages)
    transistors = transistor_loop(folder, header, netlist)
    stages = fitted.stages
    model_ugf = loop.unity_frequency() / 1e6
    density = noise.input_density(10e3, fitted, RSOURCE, temperature)
    return {
        "ugf_error_pct": abs(model_ugf - transistors["ugf_mhz"]) / transistors["ugf_mhz"] * 100,
        "model_ugf_mhz": model_ugf,
        "transistor_ugf_mhz": transistors["ugf_mhz"],
        "model_gain_db": loop.gain_db(),
        "transistor_gain_db": transistors["gain_db"],
        "model_pm_deg": loop.phase_margin(),
        "transistor_pm_deg": transistors["pm_deg"],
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
        "cc1_pf": stages.cc1 * 1e12,
        "cc2_pf": stages.cc2 * 1e12,
        "model_noise_10k_nv": density * 1e9,
        "stages": stages,
    }


def main():
    try:
        folder, header, netlist, temperature = spice.environment("folder", "header", "netlist", "temperature")
    except spice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        results = figures(folder, header, netlist, temperature)
    except (spice.SimulationError, MeasureError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "stages.json"), "w") as output:
        json.dump(dataclasses.asdict(results.pop("stages")), output, indent=1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
