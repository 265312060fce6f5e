"""Input noise spectrum from 1 Hz to 10 MHz, the model's beside the transistors'.

Run by signoff as a command bench of the records configuration. It writes spectrum.txt
(frequency, model and transistor densities in V/rtHz) in its run folder.
"""

import math
import os
import sys

from model import blocks, noise, spice

RSOURCE = 1e3
POINTS = (1, 10, 100, 1e3, 1e4, 1e5, 1e6, 1e7)

# the closed-loop follower as the noise bench has it, with the core's extraction
DECK = """hoylen model: input noise of the transistors
.include {header}
.include {netlist}
.include {root}/circuits/hoylen_analog.sp

vsupply vdd 0 {{vdd}}
vrefsrc vrefs 0 0.3 ac 1
rref vrefs vref {rsource}
vhi hi 0 {{vdd}}
xdut vdd 0 0 0 0 hi 0 0 0 0 0 vref vout vout cmp hoylen_analog
rwire vout vload 0.5
cload vload 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vout) vrefsrc dec 20 1 10meg
setplot previous
wrdata transistors.txt inoise_spectrum
.endc
.end
"""


def search_noise(fitted, upper):
    """rms noise at the comparator's input while trim is high, integrated to upper in Hz.

    ngspice has no periodic noise analysis, so this is an estimate from the stages' .noise
    spectra: the open-loop stage1 node v1 (no Miller capacitors) limits the bandwidth.
    """
    frequencies = fitted.noise[1][0]
    power = 0.0
    for k in range(1, len(frequencies)):
        low, high = frequencies[k - 1], min(frequencies[k], upper)
        if high <= low:
            break
        middle = math.sqrt(low * high)
        power += noise.interpolate(*fitted.noise[1], middle) ** 2 * (high - low)
    return math.sqrt(power)


def main():
    try:
        folder, header, netlist, temperature = spice.environment("folder", "header", "netlist", "temperature")
    except spice.SimulationError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2
    try:
        fitted = blocks.extract(folder, header, netlist, "100p", 0.3)
        spice.run(DECK.format(header=header, netlist=netlist, root=os.getcwd(), rsource=RSOURCE), folder, "transistors")
        table = spice.read_table(os.path.join(folder, "transistors.txt"))
        frequencies, measured = table["frequency"], table["inoise_spectrum"]
        modelled = [noise.input_density(frequency, fitted, RSOURCE, temperature) for frequency in frequencies]

        # v1 alone while the miller capacitors are open, its noise bandwidth pi/2 times its pole
        pole = fitted.stages.go1 / (2 * math.pi * fitted.c1)
        figures = {"search_noise_uv": search_noise(fitted, math.pi / 2 * pole) * 1e6,
                   "search_pole_mhz": pole / 1e6}
        for point in POINTS:
            label = f"{point:.0e}".replace("e+0", "e").replace("e+", "e")
            figures[f"model_{label}_nv"] = noise.interpolate(frequencies, modelled, point) * 1e9
            figures[f"transistor_{label}_nv"] = noise.interpolate(frequencies, measured, point) * 1e9
    except (spice.SimulationError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "spectrum.txt"), "w") as output:
        output.write("frequency model transistor\n")
        for frequency, model_value, transistor_value in zip(frequencies, modelled, measured):
            output.write(f"{frequency:.6e} {model_value:.6e} {transistor_value:.6e}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
