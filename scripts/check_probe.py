"""Reads the log of tests/loop_probe.sp and fails unless the loop-gain probe
matches the closed-form loop gain to 1e-6 over the whole sweep."""
import re
import sys

text = open(sys.argv[1]).read()
match = re.search(r"^probe_error\s*=\s*(\S+)", text, re.M)
if not match:
    sys.exit("loop probe check: no probe_error in the log (the deck did not run)")
error = float(match[1])
print(f"loop probe check: largest relative error of T = {error:.3g}")
if not error < 1e-6:
    sys.exit("loop probe check: FAILED")
