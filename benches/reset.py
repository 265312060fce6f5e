"""Icarus reset test of the trim controller, on the RTL and on the synthesised netlist."""

import os
import re
import sys

from logic import ROOT, RTL, BenchError, output_folder, read_figure, run_tool

BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
NETLIST = os.path.join(ROOT, "build", "hoylen_sar.v")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def functional_models(text):
    """The kit's cell models without specify blocks, each delayed_ net replaced by its pin.

    Icarus stops at the models' ifnone edge paths, and without the timing checks the
    delayed_ nets that feed the flops would be left undriven.
    """
    if "module sg13g2_dfrbpq_1" not in text:
        raise BenchError("the cell models hold no sg13g2_dfrbpq_1")
    text = re.sub(r"(?s)\bspecify\b.*?\bendspecify\b", "", text)
    return re.sub(r"\bdelayed_(\w+)", r"\1", text)


def kit_models(folder):
    """Paths of the cell models and UDPs, rewritten into the folder."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    source = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells, primitives = (os.path.join(source, name) for name in CELL_MODELS)
    for path in (cells, primitives):
        if not os.path.exists(path):
            raise BenchError(f"{path}: no such file")
    rewritten = os.path.join(folder, "sg13g2_stdcell_functional.v")
    with open(cells) as original, open(rewritten, "w") as functional:
        functional.write(functional_models(original.read()))
    return [rewritten, primitives]


def gate_netlist():
    if not os.path.exists(NETLIST):
        raise BenchError(f"{NETLIST}: no such file, run make netlists")
    if os.path.getmtime(NETLIST) < os.path.getmtime(RTL):
        raise BenchError(f"{NETLIST} is older than the RTL, run make netlists")
    return NETLIST


def simulate(folder, name, sources, defines=()):
    image = os.path.join(folder, f"reset_{name}.vvp")
    command = ["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-o", image, BENCH]
    run_tool(command + list(sources), os.path.join(folder, f"reset_{name}_compile.log"))
    output = run_tool(["vvp", "-n", image], os.path.join(folder, f"reset_{name}_sim.log"))
    figures = {key: read_figure(output, key) for key in ("samples", "unknown_outputs", "stuck_states")}
    if figures["samples"] == 0:
        raise BenchError(f"the {name} run took no samples")
    for line in output.splitlines():
        if line.startswith(("unknown output", "step ")):
            print(f"{name}: {line}")
    return figures


def main():
    folder = output_folder("reset")
    rtl = simulate(folder, "rtl", [RTL])
    gates = simulate(folder, "gates", [gate_netlist()] + kit_models(folder), defines=["GATES"])

    # a spare step value that does not return to idle counts as an unknown output too
    stuck = rtl["stuck_states"] + gates["stuck_states"]
    print(f"unknown_outputs_rtl = {rtl['unknown_outputs']}")
    print(f"unknown_outputs_gates = {gates['unknown_outputs']}")
    print(f"stuck_states = {stuck}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs'] + stuck}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
