"""Merges the finger-by-finger MOS of an extracted netlist into one device per parallel group.

Magic extracts every finger of a multi-finger device as a transistor of its own, which made the
extracted core 273 transistors against 48 in the schematic and took each carrier sample 2.4 times
as long. Fingers that share drain, gate, source (in either order), bulk, model and length are
one device of summed width with ng fingers, as the schematic writes it. Junction areas and
perimeters are summed on the matching side, and every capacitor and resistor is kept as it is.

Usage: python3 tools/merge_fingers.py EXTRACTED MERGED
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"merge_fingers: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in params:
                raise SystemExit(f"merge_fingers: {name} has no {key}")
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "l": params["l"], "w": 0.0, "ng": 0,
                           "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0,
                           "extra": {k: v for k, v in params.items() if k not in ("w", "l", "as", "ad", "ps", "pd", "ng", "m")}}
            out.append(key)
        group = groups[key]
        fingers = int(params.get("ng", "1")) * int(params.get("m", "1"))
        group["w"] += value(params["w"]) * int(params.get("m", "1"))
        group["ng"] += fingers
        same = drain == group["drain"]
        group["ad"] += value(params["ad" if same else "as"])
        group["as"] += value(params["as" if same else "ad"])
        group["pd"] += value(params["pd" if same else "ps"])
        group["ps"] += value(params["ps" if same else "pd"])
    merged = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
            merged.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                          f"{group['model']} w={group['w'] * 1e6:.4g}u l={group['l']} ng={group['ng']} "
                          f"as={group['as'] * 1e12:.5g}p ad={group['ad'] * 1e12:.5g}p "
                          f"ps={group['ps'] * 1e6:.5g}u pd={group['pd'] * 1e6:.5g}u {extra}".rstrip())
        else:
            merged.append(item)
    return merged, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: {argv[1]} holds no subcircuit")
    merged, devices = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers merged by tools/merge_fingers.py ({devices} MOS)\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
