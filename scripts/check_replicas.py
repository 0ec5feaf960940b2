"""Keeps the noise bench's res_xhigh_po replicas equal to the cells.

benches/inc/xhigh_noise.inc adds the body noise that ngspice leaves out of
res_xhigh_po (F15), one replica for each res_xhigh_po of the channel, by the
name rep_<tag>, and the model's block benches (benches/model/) read each one's
R from a replica too. This check reads every res_xhigh_po in cells/*.spice and
each set of replicas, and fails unless both hold the same multiset of (w, l,
mult). It prints one line a set, and exits 1 on a mismatch or when either side
has none."""
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^x\S*\s.*sky130_fd_pr__res_xhigh_po\b(.*)$", re.I)


def sizes(paths):
    found = collections.Counter()
    for path in paths:
        for line in path.read_text().splitlines():
            match = DEVICE.match(line.strip())
            if match:
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match[1]))
                found[(float(params["w"]), float(params["l"]), int(params.get("mult", params.get("m", 1))))] += 1
    return found


cells = sizes(sorted((ROOT / "cells").glob("*.spice")))
for label, paths in (("the noise bench's", [ROOT / "benches/inc/xhigh_noise.inc"]),
                     ("the model's block benches'", sorted((ROOT / "benches/model").glob("*.sp")))):
    replicas = sizes(paths)
    if not cells or not replicas:
        sys.exit(f"replica check: no res_xhigh_po found in the cells or in {label} replicas")
    if cells != replicas:
        sys.exit(f"replica check: FAILED, cells have {dict(cells)}, {label} replicas {dict(replicas)}")
    print(f"replica check: {label} {sum(replicas.values())} res_xhigh_po replicas match the cells")
