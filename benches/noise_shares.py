"""Post script of the noise bench: the ENC shares of the channel's blocks.

Reads what benches/noise.sp wrote in $SIGNOFF_DIR: noise_contrib.txt (ngspice's
integrated output noise of every noise generator, 1 Hz to 100 MHz) and
noise_gain.txt (the response per electron at OUT). Each generator's share of
the ENC is its rms output noise over the response per electron; shares add in
quadrature. Prints "name = number" lines that the bench's rows judge.
"""
import math
import os
import re
import sys

# Groups, by the instance path of a noise generator (first match wins).
# Paths read as in ngspice's noise2 plot: KIND.xch.BLOCK.DEVICE...
GROUPS = [
    ("rf_added_e", r"^rn_rf_"),                   # 4kT/R of Rf, added by the bench (F15)
    ("shaper_added_e", r"^rn_(rpz|rs|r2)_"),      # 4kT/R of the shaper's res_xhigh_po, added
    ("rf_model_e", r"\.xch\.xpa\.xrf\."),        # Rf as ngspice models it: heads only
    ("pair_e", r"\.xch\.xpa\.xm[12]\."),         # the input pair (both sides)
    ("vref_e", r"\.xch\.(xbias|xref)\.|\.xch\.xpa\.(xpr\d|xcvf)\."),  # bias, VREF_PA and its filter
    ("preamp_other_e", r"\.xch\.xpa\."),         # folding sinks, loads, stage 2, Rz
    ("shaper_e", r"\.xch\.xsh\."),
    ("buffer_e", r"\.xch\.xbuf\."),
    ("logic_e", r"\.xch\.xctl\."),
    ("bench_e", r"."),                           # the bench's own elements
]


def read_values(path):
    values = {}
    for line in open(path):
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    contrib = read_values(os.path.join(folder, "noise_contrib.txt"))
    per_electron = read_values(os.path.join(folder, "noise_gain.txt")).get("resp_per_e")
    if not per_electron or "onoise_total" not in contrib:
        sys.exit("noise_shares: noise_contrib.txt or noise_gain.txt is missing or incomplete")
    # ngspice names a generator onoise_total.DEVICE or onoise_total_DEVICE (its
    # models differ), and each of its mechanisms DEVICE.id, DEVICE_thermal ...
    names = [n[len("onoise_total") + 1:] for n in contrib if n.startswith(("onoise_total.", "onoise_total_"))]
    # Leaves only: a device's total is the prefix of its mechanisms.
    leaves = [n for n in names if not any(other.startswith((n + ".", n + "_")) for other in names)]
    full = {n[len("onoise_total") + 1:]: value for n, value in contrib.items() if n.startswith(("onoise_total.", "onoise_total_"))}
    squares = {group: 0.0 for group, _ in GROUPS}
    for name in leaves:
        for group, pattern in GROUPS:
            if re.search(pattern, name):
                squares[group] += full[name] ** 2
                break
    total = math.sqrt(sum(squares.values()))
    if abs(total / contrib["onoise_total"] - 1) > 0.01:
        sys.exit(f"noise_shares: the generators add up to {total:.4g} V, not onoise_total {contrib['onoise_total']:.4g} V")
    for group, _ in GROUPS:
        print(f"{group} = {math.sqrt(squares[group]) / per_electron:.1f}")


main()
