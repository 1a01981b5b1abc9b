"""Merge the extracted MOS fingers of a cell back into one multi-finger device per group.

Magic writes every finger as its own transistor, and the bank's 155 switch fingers then dominate the oscillator's
run time. Fingers that share gate, bulk, length and their two channel nets become one
device with the summed width, ng set to their count, and the summed junction areas and perimeters on each
side. The kit's model wrapper takes explicit areas as totals, so the junctions stay as extracted. Every other
line, the capacitors among them, is copied unchanged.
"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(line):
    """Name, nets, model and parameters of one MOS instance line."""
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        params[key] = value
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not line[:1] in "Xx" or fields[5] not in MOS:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse(line)
        if "ng" in params or "m" in params or "nf" in params:
            raise ValueError(f"finger already merged or multiplied: {line}")
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0, "rest": {}}
            order.append(key)
            kept.append(key)
        group = groups[key]

        # areas follow the net, whichever end Magic called the drain
        same = drain == group["drain"]
        group["ad"] += number(params["ad" if same else "as"])
        group["pd"] += number(params["pd" if same else "ps"])
        group["as"] += number(params["as" if same else "ad"])
        group["ps"] += number(params["ps" if same else "pd"])
        group["w"] += number(params["w"])
        group["ng"] += 1
        rest = {k: v for k, v in params.items() if k not in ("w", "l", "ad", "pd", "as", "ps")}
        if group["ng"] > 1 and rest != group["rest"]:
            raise ValueError(f"fingers of {group['name']} differ in {rest} and {group['rest']}")
        group["rest"] = rest

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length = item
        extra = " ".join(f"{k}={v}" for k, v in group["rest"].items())
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={group['w']:.6g} l={length} ng={group['ng']} ad={group['ad']:.6g} pd={group['pd']:.6g} "
                   f"as={group['as']:.6g} ps={group['ps']:.6g} {extra}".rstrip())
    return out, len(order)


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source}: continuation lines are not read here")
    merged, count = merge(lines)
    if count == 0:
        sys.exit(f"{source}: no MOS fingers found")
    with open(target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {source}, {count} merged devices\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
