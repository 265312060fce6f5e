"""Icarus reset test of the trim controller, on the RTL and on the synthesised netlist."""

import os
import sys

from logic import ROOT, RTL, BenchError, gate_netlist, kit_models, output_folder, read_figure, run_tool

BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")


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
