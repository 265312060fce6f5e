"""Trim DAC over all 64 codes, referred to the input by the model's gm1.

Run by signoff as a command bench of the records configuration. The DAC is simulated on
its own with ia and ib held at the closed-loop levels of v1 and d1, trim low as in closed
loop, and each code's differential current is divided by gm1 from the block runs.
"""

import os
import sys

from model import blocks, spice, trim

DECK = """hoylen model: trim dac over every code
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
xbias vdd 0 0 vbn vbp hoylen_bias
xdac vdd 0 0 0 vbp b5 b4 b3 b2 b1 b0 ia ib hoylen_trimdac
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vholda ia 0 {v1}
vholdb ib 0 {d1}

.control
set num_threads=1
set strict_errorhandling
{codes}
.endc
.end
"""

CODE = """alter vb5 dc = {b5}
alter vb4 dc = {b4}
alter vb3 dc = {b3}
alter vb2 dc = {b2}
alter vb1 dc = {b1}
alter vb0 dc = {b0}
op
let sunk = i(vholdb) - i(vholda)
echo "code{code} = $&sunk"
"""


def deck(header, netlist, v1, d1, supply):
    steps = []
    for code in range(trim.CODES):
        bits = {f"b{bit}": supply if code >> bit & 1 else 0 for bit in range(trim.BITS)}
        steps.append(CODE.format(code=code, **bits))
    return DECK.format(header=header, netlist=netlist, v1=v1, d1=d1, codes="".join(steps))


def linearity(errors):
    """End-point step, range and the largest DNL and INL in steps, from errors in mV by code."""
    step = (errors[-1] - errors[0]) / (len(errors) - 1)
    if step <= 0:
        raise ValueError("the error does not rise with the code")
    dnl = [(errors[k] - errors[k - 1]) / step - 1 for k in range(1, len(errors))]
    inl = [(errors[k] - errors[0]) / step - k for k in range(len(errors))]
    return {
        "step_mv": step,
        "range_mv": (errors[-1] - errors[0]) / 2 + step / 2,
        "dnl_max_lsb": max(abs(value) for value in dnl),
        "inl_max_lsb": max(abs(value) for value in inl),
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"dac: {missing} is not set or not a number", file=sys.stderr)
        return 2
    try:
        fitted = blocks.extract(folder, header, netlist, "100p", 0.3)
        log = spice.run(deck(header, netlist, fitted.bias["v1_v"], fitted.bias["d1_v"], supply), folder, "dac")
        currents = spice.read_values(log, [f"code{code}" for code in range(trim.CODES)])
        middle = currents[f"code{trim.MID}"]
        errors = [(currents[f"code{code}"] - middle) / fitted.stages.gm1 * 1e3 for code in range(trim.CODES)]
        figures = linearity(errors)
    except (spice.SimulationError, ValueError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "dac_codes.txt"), "w") as table:
        table.write("code error_mv\n")
        for code, error in enumerate(errors):
            table.write(f"{code} {error:.6f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
