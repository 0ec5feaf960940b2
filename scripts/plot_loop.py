"""Plots the preamplifier's loop gain, magnitude and phase against frequency,
from benches/curve_loop.sp (loop_10p.txt, loop_250p.txt: ngspice wrdata of |T|
in dB, the phase of T plus 180 deg, and the crossover, phase margin and cdet),
with each crossover and phase margin marked, into a small PNG.
Usage: plot_loop.py LOOP.txt [LOOP.txt ...] OUT.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import wrdata


def load(path):
    data = wrdata.load(path, 5, "plot_loop", "frequency and |T| dB, phase, crossover, phase margin, cdet")
    if np.ptp(data[:, 5:10:2], axis=0).any():
        sys.exit(f"plot_loop: {path}: the marks are not constant")
    if np.any(data[:, 0] <= 0):
        sys.exit(f"plot_loop: {path}: frequency must be positive")
    return data


if len(sys.argv) < 3:
    sys.exit("usage: plot_loop.py LOOP.txt [LOOP.txt ...] OUT.png")
loops = sorted((load(path) for path in sys.argv[1:-1]), key=lambda data: data[0, 9])

fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
for data in loops:
    frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3] - 180
    crossover, margin, cdet = data[0, 5], data[0, 7], data[0, 9]
    line, = magnitude.semilogx(frequency, gain_db, lw=1.3,
                               label=f"{cdet:g} pF at IN: crossover {crossover / 1e6:.3g} MHz, PM {margin:.1f} deg")
    color = line.get_color()
    phase.semilogx(frequency, phase_deg, lw=1.3, color=color)
    magnitude.plot(crossover, 0, "o", color=color, ms=5)
    phase.vlines(crossover, -180, margin - 180, color=color, lw=2.5, alpha=0.6)
    phase.annotate(f"PM {margin:.1f} deg", (crossover, margin - 180), xytext=(6, 4),
                   textcoords="offset points", color=color, fontsize=8)
    for axis in (magnitude, phase):
        axis.axvline(crossover, color=color, ls=":", lw=1)
magnitude.axhline(0, color="0.4", lw=0.8)
phase.axhline(-180, color="0.4", lw=0.8)
magnitude.set_ylabel("|T| (dB)")
phase.set_ylabel("phase of T (deg)")
phase.set_xlabel("frequency (Hz)")
phase.set_ylim(-225, 15)
phase.set_yticks([-180, -135, -90, -45, 0])
magnitude.set_title("parcel-csa, preamplifier loop gain, probe between OUT_PA and FB; tt, 1.8 V, 27 C",
                    fontsize=9)
magnitude.legend(fontsize=8, loc="lower left")
for axis in (magnitude, phase):
    axis.grid(alpha=0.3, which="both")
fig.tight_layout()
fig.savefig(sys.argv[-1], dpi=100)
print(f"wrote {sys.argv[-1]}")
