"""Merge parallel devices of an extracted netlist into multiplied instances.

Magic writes every finger and unit of the tuning array as its own instance,
over 1,600 of them, which slows every transient of the whole circuit several
times over. Devices of one model, with equal sizes and equal terminals, are
exactly parallel, so each group becomes one instance with mult and m set to
its count. A MOS finger's drain and source are exchanged where Magic wrote
them the other way round, which the device's symmetry allows. Resistors are
kept one an instance, because the kit's fixed-width resistor wrappers pass no
multiplier to the resistance. Every parasitic capacitor is kept as written.
The output is generated, and lives in build/.
"""

import argparse
import sys
from collections import OrderedDict

MOS_TERMINALS = 4


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_instance(line):
    fields = line.split()
    params = [field for field in fields[1:] if "=" in field]
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise NetlistError(f"instance without nodes and model: {line}")
    nodes, model = positional[:-1], positional[-1]
    values = OrderedDict()
    for field in params:
        name, value = field.split("=", 1)
        values[name.lower()] = value
    return fields[0], nodes, model, values


def group_key(nodes, model, values, ground):
    if "mult" in values or "m" in values:
        raise NetlistError(f"{model} already multiplied; only single devices are merged")
    nodes = list(nodes)
    if "fet" in model and len(nodes) == MOS_TERMINALS:
        drain, gate, source, body = nodes
        # the ground-side terminal is the source, whichever way round it was written
        if drain == ground or (source != ground and drain > source):
            drain, source = source, drain
            values = swap_junctions(values)
        nodes = [drain, gate, source, body]
    return (model, tuple(nodes), tuple(sorted(values.items())))


def swap_junctions(values):
    swapped = OrderedDict(values)
    for first, second in (("ad", "as"), ("pd", "ps")):
        if first in values or second in values:
            swapped[first], swapped[second] = values.get(second), values.get(first)
    return OrderedDict((name, value) for name, value in swapped.items() if value is not None)


def merge(text, ground="vss"):
    lines = logical_lines(text)
    out = []
    groups = OrderedDict()
    resistors = []
    body_at = None
    devices = 0
    for line in lines:
        head = line[:1].upper()
        if head == "X" and not line.lower().startswith(".subckt"):
            name, nodes, model, values = split_instance(line)
            devices += 1
            if body_at is None:
                body_at = len(out)
            if "__res_" in model:
                resistors.append(line)
                continue
            key = group_key(nodes, model, values, ground)
            groups.setdefault(key, []).append(name)
            continue
        if line.lower().startswith(".ends") and body_at is None:
            body_at = len(out)
        out.append(line)
    if body_at is None:
        raise NetlistError("no .subckt body found")

    merged = []
    for index, ((model, nodes, values), names) in enumerate(sorted(groups.items())):
        count = len(names)
        fields = [f"X{index}", *nodes, model, *(f"{name}={value}" for name, value in values)]
        if count > 1:
            fields += [f"mult={count}", f"m={count}"]
        merged.append(" ".join(fields))
    merged += resistors
    summary = f"* {devices} extracted devices merged into {len(merged)} instances by layout/merge_parallel.py"
    return "\n".join(out[:body_at] + [summary] + merged + out[body_at:]) + "\n", devices, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's extracted subcircuit")
    parser.add_argument("out", help="merged netlist to write")
    parser.add_argument("--ground", default="vss", help="net taken as every MOS source where it is one end")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text, devices, instances = merge(handle.read(), args.ground)
    except (OSError, NetlistError) as err:
        print(f"merge_parallel: error: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"merge_parallel: {devices} devices in {instances} instances, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
