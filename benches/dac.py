"""Trim DAC over all 64 codes, as the closed-loop error that each code leaves.

Run by signoff as a command bench of the records configuration, at each corner and
mismatch sample. The buffer is the trim bench's, with the core's extraction from the
netlist, and a dc sweep of one source steps the code bits through every code. It writes
dac_codes.txt (code, vout - vref in mV) in its run folder and prints the end-point step,
the range and the largest DNL and INL.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import spice, trim  # noqa: E402

DECK = """hoylen dac: closed-loop error at every held code
.include {header}
.include {netlist}
.include {root}/circuits/hoylen_analog.sp

vsupply vdd 0 {{vdd}}
vrefsrc vrefs 0 0.3
rref vrefs vref 1k

* code bits from one swept source, each through 100 ohm
vcode code 0 0
{bits}
xdut vdd 0 0 0 0 b5 b4 b3 b2 b1 b0 vref vload vout cmp hoylen_analog
rwire vout vload 0.5
cload vload 0 100p

.control
set num_threads=1
set strict_errorhandling
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let error_mv = (v(vout) - v(vref))*1e3
wrdata dac.txt error_mv
.endc
.end
"""

BIT = """bbit{bit} bit{bit} 0 v = {{vdd}}*(floor(v(code)/{weight} + 1e-3) - 2*floor(v(code)/{double} + 1e-3))
rbit{bit} bit{bit} b{bit} 100
"""

RAILED_MV = 50


def deck(header, netlist):
    bits = "".join(BIT.format(bit=bit, weight=1 << bit, double=2 << bit) for bit in range(trim.BITS))
    return DECK.format(header=header, netlist=netlist, root=ROOT, bits=bits)


def linearity(errors):
    """End-point step, range and the largest DNL and INL in steps, from errors in mV by code."""
    if len(errors) != trim.CODES:
        raise ValueError(f"{len(errors)} codes, expected {trim.CODES}")
    railed = [code for code, error in enumerate(errors) if abs(error) > RAILED_MV]
    if railed:
        raise ValueError(f"the loop did not close at code {railed[0]}")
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
        folder, header, netlist = spice.environment("folder", "header", "netlist")
    except spice.SimulationError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 2
    try:
        spice.run(deck(header, netlist), folder, "dac")
        table = spice.read_table(os.path.join(folder, "dac.txt"))
        codes = [round(value) for value in table["v-sweep"]]
        if codes != list(range(trim.CODES)):
            raise ValueError("the sweep did not give codes 0 to 63 in order")
        errors = table["error_mv"]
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
