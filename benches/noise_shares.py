"""ENC shares of the noise bench, sorted by block and by device kind.

Post script of benches/noise.sp. Reads, in $SIGNOFF_DIR, noise_contrib.txt
(ngspice's integrated output noise of every generator, 1 Hz to 100 MHz),
noise_gain.txt (the response per electron at OUT), and the netlists of the
run (run.sp and cells.spice). A generator is placed by the cell that holds it
and by its own nets, never by its instance name, so the shares stay right
when an extracted netlist renumbers the devices. Shares add in quadrature and
are printed as "name = electrons".
"""
import math
import os
import re
import sys

KIT = "sky130_fd_pr__"
BLOCK_GROUPS = {
    "cgm_ref": "vref_e",
    "bias_dist": "vref_e",
    "input_filter": "vref_e",
    "preamp_core": "preamp_other_e",
    "shaper": "shaper_e",
    "buffer": "buffer_e",
    "test_ctrl": "logic_e",
}
GROUPS = ["rf_added_e", "shaper_added_e", "rf_model_e", "pair_e", "vref_e",
          "preamp_other_e", "shaper_e", "buffer_e", "logic_e", "bench_e"]


def read_values(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                values[match[1].lower()] = float(match[2])
    return values


def read_netlists(paths):
    """Subcircuits as {name: (ports, {instance: (master, nodes)})}; the top level is ''."""
    lines = []
    for path in paths:
        with open(path) as handle:
            for raw in handle:
                line = raw.rstrip("\n")
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
    cells = {"": ([], {})}
    current = ""
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], {})
        elif head == ".ends":
            current = ""
        elif head[0] in "xmrc":
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            master = nodes.pop() if head[0] in "xm" else head[0]
            cells[current][1].setdefault(head, (master, nodes))
    return cells


def resolve(cells, path):
    """The chain of (instance, master, nodes) from the top level down a dotted path."""
    chain = []
    cell = ""
    for name in path:
        entry = cells.get(cell, ([], {}))[1].get(name)
        if entry is None:
            break
        chain.append((name, entry[0], entry[1]))
        cell = entry[0]
    return chain


def classify(cells, generator):
    if generator.startswith("rn_rf_"):
        return "rf_added_e"
    if re.match(r"rn_(rpz|rs|r2)_", generator):
        return "shaper_added_e"
    # KIND.inst.inst...DEVICE[.mechanism]: drop the kind letter and the kit's inner names
    parts = [p for p in generator.split(".")[1:] if not p.startswith(("m" + KIT, "rbody", "rhead", "rend"))]
    chain = resolve(cells, parts)
    blocks = [(i, master, nodes) for i, (name, master, nodes) in enumerate(chain) if master in BLOCK_GROUPS]
    if not blocks:
        return "bench_e"
    index, block, _ = blocks[-1]
    if block == "preamp_core" and index + 1 < len(chain):
        _, master, nodes = chain[index + 1]
        ports = cells[block][0]
        if master.startswith(KIT + "res_xhigh_po"):
            return "rf_model_e"
        if master == KIT + "pfet_01v8" and len(nodes) >= 2:
            gate = nodes[1]
            if gate in ("in", "vref_pa") and gate in ports:
                return "pair_e"
    return BLOCK_GROUPS[block]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    needed = [os.path.join(folder, name) for name in ("noise_contrib.txt", "noise_gain.txt", "run.sp", "cells.spice")]
    missing = [path for path in needed if not os.path.isfile(path)]
    if missing:
        sys.exit(f"noise_shares: missing {', '.join(missing)}")
    contrib = read_values(needed[0])
    per_electron = read_values(needed[1]).get("resp_per_e")
    if not per_electron or per_electron <= 0 or "onoise_total" not in contrib:
        sys.exit("noise_shares: noise_contrib.txt or noise_gain.txt is incomplete")
    cells = read_netlists(needed[2:])

    # ngspice names a generator onoise_total.DEVICE or onoise_total_DEVICE, and
    # each of its mechanisms DEVICE.id, DEVICE_thermal and so on: keep the leaves
    prefix = len("onoise_total") + 1
    full = {name[prefix:]: value for name, value in contrib.items() if name.startswith(("onoise_total.", "onoise_total_"))}
    leaves = [n for n in full if not any(other.startswith((n + ".", n + "_")) for other in full)]
    squares = dict.fromkeys(GROUPS, 0.0)
    for name in leaves:
        squares[classify(cells, name)] += full[name] ** 2

    total = math.sqrt(sum(squares.values()))
    if abs(total / contrib["onoise_total"] - 1) > 0.01:
        sys.exit(f"noise_shares: the generators add up to {total:.4g} V, not onoise_total {contrib['onoise_total']:.4g} V")
    if squares["pair_e"] == 0 or squares["rf_added_e"] == 0:
        sys.exit("noise_shares: no input pair or no added Rf noise found in the netlist")
    for group in GROUPS:
        print(f"{group} = {math.sqrt(squares[group]) / per_electron:.1f}")


main()
