"""Keeps the noise bench's res_xhigh_po replicas equal to the cells.

benches/inc/xhigh_noise.inc adds the body noise that ngspice leaves out of
res_xhigh_po (F15), one replica for each res_xhigh_po of the channel, by the
name rep_<tag>. This check reads every res_xhigh_po in cells/*.spice and the
replicas, and fails unless both hold the same multiset of (w, l, mult). It
prints one line, and exits 1 on a mismatch or when either side has none."""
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
replicas = sizes([ROOT / "benches/inc/xhigh_noise.inc"])
if not cells or not replicas:
    sys.exit("replica check: no res_xhigh_po found in the cells or in the replicas")
if cells != replicas:
    sys.exit(f"replica check: FAILED, cells have {dict(cells)}, the noise bench's replicas {dict(replicas)}")
print(f"replica check: the noise bench's {sum(replicas.values())} res_xhigh_po replicas match the cells")
