"""Merges the parallel fingers of an extracted netlist into one device each.

Magic extracts the drawn core as one instance a finger: about a thousand
MOSFETs where the schematic has thirty, which makes the channel's transients
some twenty times slower. Fingers of one model, size, gate and body whose
drain and source join the same two nets are electrically one device, so each
such group becomes one instance with m and mult set to its count (as the
schematic writes them, so the kit's mismatch scales with the total area) and
its junction areas and perimeters averaged over the group. Every other line,
the parasitic capacitors among them, is copied unchanged.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parameters(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def number(text):
    """A SPICE number with its scale suffix (1.49392k)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        sys.exit(f"merge_fingers: cannot read the number {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def merge(lines):
    groups = {}
    order = []
    body = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            body.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values or "mult" in values:
            sys.exit(f"merge_fingers: {name} already carries m or mult")
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            order.append(key)
            body.append(key)
        group = groups[key]
        junctions = [number(values.get(k, "0")) for k in ("ad", "as", "pd", "ps")]
        if drain != group["drain"]:
            junctions = [junctions[1], junctions[0], junctions[3], junctions[2]]
        group["fingers"].append(junctions)

    merged = []
    for item in body:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        count = len(group["fingers"])
        mean = [sum(f[k] for f in group["fingers"]) / count for k in range(4)]
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"ad={mean[0]:.6g} as={mean[1]:.6g} pd={mean[2]:.6g} ps={mean[3]:.6g} "
            f"w={width} l={length} m={count} mult={count}")
    return merged, sum(len(g["fingers"]) for g in groups.values()), len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no subcircuit in {sys.argv[1]}")
    merged, fingers, devices = merge(lines)
    if devices == 0:
        sys.exit(f"merge_fingers: no MOSFET in {sys.argv[1]}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {sys.argv[2]}")


main()
