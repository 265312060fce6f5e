"""Magic's extraction of a cell with the fingers of each device merged into one instance.

python3 layout/merge_fingers.py EXTRACTED OUTPUT writes the subcircuit of EXTRACTED to
OUTPUT with every set of kit MOS that share gate, bulk, length and the pair of drain and
source nets merged into one device of the summed width, finger count and junction areas.
Capacitors and every other line are kept as they are.
"""

import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not found or found.group(2).lower() not in SCALE:
        raise MergeError(f"{text}: not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def device(fields):
    """(drain, gate, source, bulk, model, {parameter: text}) of one instance line."""
    if len(fields) < 6:
        raise MergeError(f"{' '.join(fields)}: too few fields")
    parameters = {}
    for field in fields[6:]:
        name, separator, value = field.partition("=")
        if not separator or not value:
            raise MergeError(f"{' '.join(fields)}: {field} is no parameter")
        parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"{' '.join(fields)}: no {name}")
    return fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """The subcircuit's lines with parallel devices merged, and the counts before and after."""
    groups, order, kept = {}, [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MODELS:
            drain, gate, source, bulk, model, parameters = device(fields)
            key = (model, gate, bulk, parameters["l"], frozenset((drain, source)))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, parameters))
        else:
            kept.append(line)
    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, length, _ = key
        members = groups[key]
        drain, source, first = members[0]
        sums = {}
        for name in SUMMED:
            present = [name in parameters for _, _, parameters in members]
            if any(present) and not all(present):
                raise MergeError(f"{name} is given for some fingers of {model} on {gate} and not others")
            if all(present):
                sums[name] = sum(number(parameters[name]) for _, _, parameters in members)
        fingers = sum(int(number(parameters.get("ng", "1"))) for _, _, parameters in members)
        text = " ".join(f"{name}={sums[name]:.6g}" for name in SUMMED if name in sums)
        extra = " ".join(f"{name}={value}" for name, value in first.items()
                         if name not in SUMMED + ("l", "ng"))
        merged.append(f"Xfinger{index} {drain} {gate} {source} {bulk} {model} {text} l={length} ng={fingers} {extra}".rstrip())
    return merged + kept, sum(len(members) for members in groups.values()), len(order)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, output = arguments
    try:
        try:
            text = open(source).read()
        except OSError as error:
            raise MergeError(f"{source}: {error.strerror}")
        lines = text.splitlines()
        starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
        ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise MergeError(f"{source}: expected one subcircuit")
        if any(line.startswith("+") for line in lines):
            raise MergeError(f"{source}: continuation lines are not read")
        body, before, after = lines[starts[0] + 1:ends[0]], lines[:starts[0] + 1], lines[ends[0]:]
        merged, count, left = merge(body)
        if left == 0:
            raise MergeError(f"{source}: no kit MOS in the subcircuit")
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as file:
        file.write("* fingers merged by layout/merge_fingers.py\n")
        file.write("\n".join(before + merged + after) + "\n")
    print(f"merge_fingers: {count} devices in {left}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
