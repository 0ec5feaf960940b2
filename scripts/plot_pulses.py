"""Plots OUT against time for the detector pulses of benches/curve_pulses.sp
(pulse_3fc.txt, pulse_30fc.txt, pulse_120fc.txt: ngspice wrdata of OUT against
its baseline in mV, and the charge in fC) into a small PNG.
Usage: plot_pulses.py PULSE.txt [PULSE.txt ...] OUT.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import wrdata


def load(path):
    data = wrdata.load(path, 2, "plot_pulses", "time, OUT in mV, time, charge in fC")
    if np.ptp(data[:, 3]) != 0:
        sys.exit(f"plot_pulses: {path}: the charge is not constant")
    return data


if len(sys.argv) < 3:
    sys.exit("usage: plot_pulses.py PULSE.txt [PULSE.txt ...] OUT.png")
pulses = sorted((load(path) for path in sys.argv[1:-1]), key=lambda data: data[0, 3])

fig, axis = plt.subplots(figsize=(8, 5))
for data in pulses:
    axis.plot(data[:, 0] * 1e6, data[:, 1], lw=1.3, label=f"{data[0, 3]:g} fC")
axis.set_xlim(4, 16)
axis.set_xlabel("time (us)")
axis.set_ylabel("OUT - baseline (mV)")
axis.set_title("parcel-csa, detector pulses into 250 pF at 5 us, 10 pF on OUT; tt, 1.8 V, 27 C",
               fontsize=9)
axis.grid(alpha=0.3)
axis.legend(loc="lower right")
fig.tight_layout()
fig.savefig(sys.argv[-1], dpi=100)
print(f"wrote {sys.argv[-1]}")
