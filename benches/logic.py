"""Self-checking Icarus bench of the trim controller, with cases from the trim model."""

import argparse
import collections
import math
import os
import re
import struct
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import trim  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "hoylen_sar.sv")
SYNTH = os.path.join(ROOT, "rtl", "synth.ys")
NETLIST = os.path.join(ROOT, "build", "hoylen_sar.v")
BENCH = os.path.join(ROOT, "benches", "logic_tb.sv")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

PERIOD_NS = 1000.0
STEPS_MV = (0.32, 0.375, 0.45)
COARSE_BITS = (5, 4, 3, 2)
RESTART_EDGES = (4, 10, 14, 15, 16, 17, 18)
AB_RESTART_EDGES = (15, 16, 17, 18, 19, 20)
GOLDEN = (math.sqrt(5) - 1) / 2

Case = collections.namedtuple(
    "Case",
    "label kind reset start_mv step_mv expected en_delay_ns en_width_ns pd_at_ns pd_width_ns "
    "again_ns ab",
    defaults=(0.0, 0),
)


class BenchError(Exception):
    pass


def expected_code(start_mv, step_mv):
    return trim.search(lambda code: trim.search_error(start_mv, code, step_mv))


def threshold_trials(bit):
    """Trial codes at which the search decides this bit."""
    return [high | (1 << bit) for high in range(0, trim.CODES, 1 << (bit + 1))]


def threshold_start(trial, step_mv):
    """Start offset that puts the comparator's input at zero for this trial code.

    The tie is exact for a step that is a binary fraction (0.375 mV) and within a
    rounding error otherwise; the bench computes the same doubles either way.
    """
    return step_mv * (trim.MID - trial) + step_mv / 2


def start_offsets(step_mv):
    """(label, start) pairs: a grid over every code, the coarse thresholds, and beyond the range."""
    offsets = []
    for code in range(trim.CODES):
        fraction = ((code * 7) % 9 - 4) / 10
        offsets.append((f"grid_{code}", step_mv * (trim.MID - code + fraction)))
    for bit in COARSE_BITS:
        for trial in threshold_trials(bit):
            offsets.append((f"bit{bit}_trial{trial}", threshold_start(trial, step_mv)))
    reach = trim.trim_range(step_mv)
    for sign, name in ((1, "above"), (-1, "below")):
        for scale, start in (("edge", reach + step_mv / 2), ("half", 1.5 * reach), ("far", 40.0)):
            offsets.append((f"{name}_{scale}", sign * start))
    return offsets


def en_delay(index):
    """en rises 10 to 90 % of a period after a rising edge, spread evenly over the cases."""
    return round(PERIOD_NS * (0.1 + 0.8 * ((index * GOLDEN) % 1.0)))


def model_cases():
    """Searches with en held, alternately from reset and as a re-trim while rdy is high."""
    cases = []
    for step_mv in STEPS_MV:
        for label, start_mv in start_offsets(step_mv):
            index = len(cases)
            cases.append(Case(
                f"{label}_step{step_mv}", "search", index % 2 == 0, start_mv, step_mv,
                expected_code(start_mv, step_mv), en_delay(index), 0.0, 0.0, 0.0,
            ))
    return cases


def sequence_cases(restart_edges=RESTART_EDGES):
    """Short en, en between edges, and pd during a search, in an order that sets up each one."""
    step_mv = 0.375
    low = 2.3 * step_mv
    high = -5.6 * step_mv
    high_code = expected_code(high, step_mv)

    def search(label, start_mv, delay, width, reset=False):
        return Case(label, "search", reset, start_mv, step_mv, expected_code(start_mv, step_mv),
                    delay, width, 0.0, 0.0)

    # en is high for 2.5 periods and rises again 0.4 periods ahead of the given edge of the
    # running search, edge 0 being the first to see en
    def restart(edge):
        start_mv = 4.1 * step_mv
        return Case(f"restart_at_edge_{edge}", "restart", False, start_mv, step_mv,
                    expected_code(start_mv, step_mv), 300.0, 2500.0, 0.0, 0.0,
                    (edge + 0.3) * PERIOD_NS)

    def no_edge(label, held, delay, width, reset=False):
        return Case(label, "no_edge", reset, low, step_mv, held, delay, width, 0.0, 0.0)

    return [
        search("trimmed_first", low, 400.0, 0.0, reset=True),
        search("short_one_edge_600ns", high, 700.0, 600.0),
        search("short_one_edge_2ns", low, 999.0, 2.0),
        search("short_one_edge_1900ns", high, 50.0, 1900.0),
        search("short_two_edges_1500ns", low, 900.0, 1500.0),
        search("short_two_edges_1800ns", high, 500.0, 1800.0),
        no_edge("no_edge_600ns", high_code, 200.0, 600.0),
        no_edge("no_edge_980ns", high_code, 10.0, 980.0),
        no_edge("no_edge_after_reset", trim.MID, 300.0, 500.0, reset=True),
        search("after_no_edge", low, 300.0, 0.0),
        Case("pd_abort_short_en", "pd_abort", False, high, step_mv, trim.MID,
             300.0, 1500.0, 8300.0, 2000.0),
        search("after_pd_abort", high, 600.0, 0.0),
        Case("pd_abort_long_en", "pd_abort", False, low, step_mv, trim.MID,
             800.0, 5000.0, 12600.0, 400.0),
        Case("pd_restart_en_held", "pd_restart", False, high, step_mv, high_code,
             250.0, 0.0, 9300.0, 400.0),
        search("after_pd_restart", low, 450.0, 0.0),
    ] + [restart(edge) for edge in restart_edges]


def class_ab_cases():
    """The same searches at ab = 1, which changes only while pd is high, and back to ab = 0."""
    step_mv = 0.375
    high = -5.6 * step_mv
    low = 2.3 * step_mv

    # the first search runs at ab = 0 and pd falls on the new mode with en still high
    cases = [Case("ab_pd_restart_from_class_a", "pd_restart", False, high, step_mv,
                  expected_code(high, step_mv), 250.0, 0.0, 9300.0, 400.0, 0.0, 1)]

    for index, (label, start_mv) in enumerate(start_offsets(step_mv)):
        cases.append(Case(
            f"ab_{label}", "search", index % 2 == 0, start_mv, step_mv,
            expected_code(start_mv, step_mv), en_delay(index + 1), 0.0, 0.0, 0.0, 0.0, 1,
        ))
    cases += [case._replace(label=f"ab_{case.label}", ab=1)
              for case in sequence_cases(AB_RESTART_EDGES)]

    cases.append(Case("class_a_after_ab", "search", True, low, step_mv,
                      expected_code(low, step_mv), 600.0, 0.0, 0.0, 0.0))
    return cases


def build_cases():
    return model_cases() + sequence_cases() + class_ab_cases()


def double_bits(value):
    return "%016x" % struct.unpack(">Q", struct.pack(">d", value))[0]


def case_line(case):
    return (
        f"{case.label} {case.kind} {int(case.reset)} {double_bits(case.start_mv)} "
        f"{double_bits(case.step_mv)} {case.expected} {case.en_delay_ns:.3f} "
        f"{case.en_width_ns:.3f} {case.pd_at_ns:.3f} {case.pd_width_ns:.3f} {case.again_ns:.3f} "
        f"{int(case.ab)}\n"
    )


def read_figure(text, name):
    """The single integer printed as 'name = N' in a bench's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, expected once")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]!r} is not a count")
    return int(found[0])


def parse_summary(text, case_count):
    """Failure count of a finished run, which must have read every case."""
    cases = read_figure(text, "cases")
    if cases != case_count:
        raise BenchError(f"the bench ran {cases} cases of {case_count}")
    return read_figure(text, "failures")


def output_folder(name):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", name)
    os.makedirs(folder, exist_ok=True)
    return folder


def run_tool(command, log_path):
    """Runs one tool, keeps its output in log_path, and fails on a non-zero exit."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    with open(log_path, "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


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


def netlist_file(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    return path


def gate_netlist(path=None):
    """The synthesised netlist, which must be newer than the RTL and the synthesis script."""
    path = path or NETLIST
    if not os.path.exists(path):
        raise BenchError(f"{path}: no such file, run make netlists")
    for source in (RTL, SYNTH):
        if os.path.getmtime(path) < os.path.getmtime(source):
            raise BenchError(f"{path} is older than {os.path.basename(source)}, run make netlists")
    return path


def simulate(folder, name, sources, case_path, case_count):
    """Failure count and output of one run of the bench on the given design files."""
    image = os.path.join(folder, f"logic_{name}.vvp")
    run_tool(["iverilog", "-g2012", "-o", image, BENCH, *sources],
             os.path.join(folder, f"logic_{name}_compile.log"))
    output = run_tool(["vvp", "-n", image, f"+cases={case_path}"],
                      os.path.join(folder, f"logic_{name}_sim.log"))
    return parse_summary(output, case_count), output


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Icarus logic bench of the trim controller")
    parser.add_argument("--netlist", help="run on this gate netlist alone, such as the routed one")
    parser.add_argument("--name", default="netlist", help="name of the --netlist run")
    parser.add_argument("--out", help="output folder, by default $SIGNOFF_DIR or build/logic")
    options = parser.parse_args(arguments)
    if not re.fullmatch(r"\w+", options.name):
        raise BenchError(f"run name {options.name!r} is not a word")

    folder = options.out or output_folder("logic")
    os.makedirs(folder, exist_ok=True)
    cases = build_cases()
    case_path = os.path.join(folder, "logic_cases.txt")
    with open(case_path, "w") as case_file:
        case_file.writelines(case_line(case) for case in cases)

    if options.netlist:
        runs = {options.name: [netlist_file(options.netlist)] + kit_models(folder)}
    else:
        runs = {"rtl": [RTL], "gates": [gate_netlist()] + kit_models(folder)}

    failures = {}
    for name, sources in runs.items():
        failures[name], output = simulate(folder, name, sources, case_path, len(cases))
        for line in output.splitlines():
            if line.startswith("case "):
                print(f"{name}: {line}")

    print(f"cases = {len(cases)}")
    for name, count in failures.items():
        print(f"failures_{name} = {count}")
    print(f"failures = {sum(failures.values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
