import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def instances(path, subckt):
    """The instance lines of one subcircuit, continuations joined and whitespace folded, in order."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == subckt:
            inside, header = True, True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and words[0] == "+":
            if not header:
                lines[-1] += " " + " ".join(words[1:])
        elif inside:
            header = False
            lines.append(" ".join(words))
    sys.exit(f"wiring check: no subcircuit {subckt} in {path}")


# The fixed-bias bench channel must be the product's channel without its reference
product = instances(ROOT / "cells/parcel_channel.spice", "parcel_channel_open")
fixed = instances(ROOT / "benches/inc/fixed_bias.inc", "parcel_channel_fixed")
reference = [line for line in product if re.search(r"\scgm_ref$", line)]
if len(reference) != 1 or not product:
    sys.exit("wiring check: FAILED, parcel_channel_open has no single cgm_ref instance")
expected = [line for line in product if line not in reference]
if fixed != expected:
    sys.exit(f"wiring check: FAILED, parcel_channel_fixed has {fixed}, expected {expected}")
print(f"wiring check: parcel_channel_fixed is parcel_channel_open's {len(expected)} blocks without cgm_ref")
