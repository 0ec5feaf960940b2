"""Plots OUT_PA, OUT_SH and OUT of the typical 30 fC hit (benches/gain.sp at tt,
which writes typical_wave.txt with ngspice's wrdata) into a small PNG.
Usage: plot_typical.py WAVE.txt OUT.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

data = np.loadtxt(sys.argv[1])
time_us = data[:, 0] * 1e6
fig, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
for axis, column, name in zip(axes, (1, 3, 5), ("OUT_PA", "OUT_SH", "OUT")):
    axis.plot(time_us, data[:, column], lw=1.2)
    axis.set_ylabel(f"{name} (V)")
    axis.grid(alpha=0.3)
axes[0].set_title("parcel-csa, 30 fC into 250 pF at 5 us; tt, 1.8 V, 27 C (make typical)", fontsize=9)
axes[-1].set_xlabel("time (us)")
axes[-1].set_xlim(3, 15)
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=80)
print(f"wrote {sys.argv[2]}")
