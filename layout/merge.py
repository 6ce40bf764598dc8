"""Magic's netlist of a drawn block with parallel kit devices merged into one with m=.

Devices whose terminals are all on one net (the dummies) are dropped, and every wiring
capacitor is kept. Resistors and well junctions are kept as drawn, because their segments are
in series or each is alone. Junction areas and perimeters are summed over a group and shared
out evenly, so each net keeps its own junction.

The only nets that no device and no port reaches in Magic's netlist are resistor bodies,
which the extraction ties to ground through 1e15 ohm. Their capacitance, almost all to the
substrate, is already in the kit's rhigh model, and as separate nets they leave an AC
solution of the loop bench ill-conditioned, so they are dropped with their capacitors and
ties.

    python3 layout/merge.py build/extracted/pamtri_cdm.spice build/extracted/pamtri_cdm.merged.spice
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
JUNCTIONS = ("ad", "pd", "as", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(source, target):
    header, footer, wiring, kept = [], [], [], []
    groups = {}
    order = {}
    reached = {"0"}
    for line in open(source):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" or fields and fields[0][0] in "Xx":
            reached.update(field for field in fields[1:] if "=" not in field)
        if not fields or not fields[0].upper().startswith("X"):
            (footer if line.startswith(".ends") else wiring if fields and fields[0][0] in "Cc"
             else header).append(line)
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        terminals = [field for field in fields[1:] if "=" not in field]
        model = terminals.pop()
        if model.startswith("cap_"):
            key = (model, tuple(terminals), params["w"], params["l"])
            groups.setdefault(key, {"count": 0, "sums": {}, "rest": ""})["count"] += 1
            continue
        if len(set(terminals)) == 1:
            continue
        if len(terminals) != 4:
            kept.append(line)
            continue
        drain, gate, source_net, body = terminals
        pair = frozenset((drain, source_net))
        first = order.setdefault((model, gate, body, pair), (drain, source_net))
        if (drain, source_net) != first:
            drain, source_net = first
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, (drain, gate, source_net, body), params["w"], params["l"])
        rest = " ".join(f"{name}={value}" for name, value in params.items()
                        if name not in JUNCTIONS + ("w", "l", "m"))
        group = groups.setdefault(key, {"count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0),
                                        "rest": rest})
        group["count"] += 1
        for name in JUNCTIONS:
            group["sums"][name] += number(params[name])

    floating = {net for line in wiring for net in line.split()[1:3]} - reached
    header = [line for line in header if not (line.startswith("R") and line.split()[1] in floating)]
    bodies = [line for line in wiring if floating & set(line.split()[1:3])]
    wiring = [line for line in wiring if line not in bodies]
    with open(target, "w") as out:
        out.writelines(header)
        for index, ((model, terminals, width, length), group) in enumerate(groups.items()):
            count = group["count"]
            fields = [f"X{index}", *terminals, model]
            fields += [f"{name}={value / count:.6g}" for name, value in group["sums"].items()]
            fields += [f"w={width}", f"l={length}", f"m={count}"] + group["rest"].split()
            out.write(" ".join(fields) + "\n")
        # kept devices are numbered on after the groups, since Magic's names may repeat theirs
        for index, line in enumerate(kept, len(groups)):
            out.write(f"X{index} " + line.split(None, 1)[1])
        out.writelines(wiring)
        out.writelines(footer)
    print(f"{target}: {len(groups)} devices, {len(kept)} kept as drawn, {len(wiring)} wiring capacitors,"
          f" {len(floating)} resistor bodies dropped with {len(bodies)} capacitors")


if __name__ == "__main__":
    merge(sys.argv[1], sys.argv[2])
