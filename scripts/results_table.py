"""Writes the README's table of results from a sign-off run.

Reads build/signoff/parcel/spec/values.csv (left by `signoff run` or
`signoff sim`) and prints a markdown table: one line a row of the
specification or of the project, one column a corner (the worst value where a
row has several at one corner, as with cdet or the mismatch samples). The
channel's benches simulate the preamplifier core from its extraction.
Usage: results_table.py [values.csv]"""
import csv
import re
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/parcel/spec/values.csv"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# row: (label, limit text, larger is worse)
ROWS = {
    "enc": ("ENC, 250 pF, 1 us (e)", "<= 3500", True),
    "inl": ("INL, 3-120 fC (%)", "<= 1", True),
    "pm": ("phase margin, 10 and 250 pF (deg)", ">= 50", False),
    "startup": ("start-up ratio, 10 us ramp", "0.95-1.05", None),
    "testpulse": ("test-pulse prediction error (%)", "<= 3", True),
    "power": ("supply power (mW)", "<= 4, tt", True),
    "mismatch": ("mismatch: share of 40 samples that hold", ">= 0.95, ss", False),
    "gain_tt": ("gain (mV/fC)", "spread <= 20%", None),
    "gain_ss_cold": ("gain (mV/fC)", "", None),
    "gain_ss_hot": ("gain (mV/fC)", "", None),
    "gain_ff_cold": ("gain (mV/fC)", "", None),
    "gain_ff_hot": ("gain (mV/fC)", "", None),
    "gm_temp": ("gm over -40..85 C (%), stretch", "<= 15, tt", True),
    "enc_typ": ("ENC at tt (e), stretch", "<= 2800, tt", True),
    "peaking_tt": ("C1 peaking time (ns)", "950-1050, tt", None),
    "peaking_scaled": ("C1 peaking over 1 us scaled by Rf Cf", "<= 1.05", True),
    "rf_tempco": ("C2 Rf against the kit's tempco (%)", "<= 1", True),
    "pm_open": ("F7 phase margin, IN open (deg)", ">= 50", False),
    "crossover_open": ("F8 crossover, IN open (MHz), stretch", "<= 25", True),
    "rise_250p": ("F8 OUT_PA rise, 250 pF (ns)", "<= 450", True),
    "pz_undershoot": ("F14 PZ undershoot (%)", "<= 1", True),
    "mode_change": ("F10 mode change / 1 fC response", "<= 1", True),
    "out_baseline_low": ("F12 lowest OUT baseline (V)", ">= 0.45", False),
    "out_sh_headroom": ("F12 VDD - highest OUT_SH (V)", ">= 0.15", False),
    "headroom": ("F3/F4 least saturation margin (V)", ">= 0.05", False),
    "startup_leak": ("F13 start-up leak (nA)", "<= 50", True),
    "startup_1ms": ("start-up ratio, 1 ms ramp", "0.95-1.05", None),
    "rf_noise_added": ("F15 Rf 4kT/R share (e)", ">= 300", None),
    "vref_noise": ("F5 bias and filter share (e)", "<= 300", True),
    "pair_noise": ("F6 input-pair share (e)", "", None),
    "vf_leak": ("R1 VF shift for 1 pA (mV)", "<= 10", True),
    "vref_sh_leak": ("R2 VREF_SH shift for 1 pA (mV)", "<= 10", True),
    "powerup_settle": ("R3 OUT 10 ms after power-up (mV)", "<= 1", True),
    "shaper_pm": ("R6 shaper op-amp phase margin (deg)", ">= 50", False),
    "bias_start": ("R7 bias outputs 50 us after the ramp (%)", "<= 2", True),
}

values = {}
for line in csv.DictReader(open(path)):
    corner = re.split(r"[ ,]", line["where"])[0]
    value = float(line["value"])
    key = (line["row"], corner)
    worse = ROWS.get(line["row"], ("", "", None))[2]
    if key not in values or (worse is True and value > values[key]) or (worse is False and value < values[key]):
        values[key] = value

print("| row | limit | " + " | ".join(CORNERS) + " |")
print("|---|---|" + "---|" * len(CORNERS))
gains = {}
for row, (label, limit, _) in ROWS.items():
    if row.startswith("gain_"):
        gains[row[5:]] = values.get((row, row[5:]))
        continue
    cells = [f"{values[(row, c)]:.4g}" if (row, c) in values else "" for c in CORNERS]
    if any(cells) or row == "enc":
        print(f"| {label} | {limit} | " + " | ".join(cells) + " |")
print(f"| gain at OUT (mV/fC) | spread <= 20% | " + " | ".join(f"{gains[c]:.4g}" if gains.get(c) else "" for c in CORNERS) + " |")
