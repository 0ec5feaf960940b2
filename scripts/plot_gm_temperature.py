"""Plots the input gm and the loop's crossover against temperature for the
constant-gm reference and for a fixed bias current, from benches/curve_temp.sp
and benches/curve_temp_fixed.sp (temp_sweep.txt each: ngspice wrdata of gm in
mS, crossover in MHz and phase margin in degrees at 250 pF, then at 10 pF,
against temperature), into a small PNG of two panels.
Usage: plot_gm_temperature.py CONSTANT_GM.txt FIXED.txt OUT.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import wrdata


def load(path):
    data = wrdata.load(path, 5, "plot_gm_temperature", "temperature and gm, crossover and phase margin "
                       "at 250 pF, crossover and phase margin at 10 pF")
    if np.any(data[:, 1:10:2][:, [0, 1, 3]] <= 0):
        sys.exit(f"plot_gm_temperature: {path}: gm and crossover must be positive")
    return data


if len(sys.argv) != 4:
    sys.exit("usage: plot_gm_temperature.py CONSTANT_GM.txt FIXED.txt OUT.png")
biasings = (("constant-gm bias", load(sys.argv[1]), "-"), ("fixed bias", load(sys.argv[2]), "--"))

fig, (gm_axis, crossover_axis) = plt.subplots(1, 2, figsize=(8, 5))
crossover_10p_axis = crossover_axis.twinx()
for name, data, style in biasings:
    temperature = data[:, 0]
    worst = min(data[:, 5].min(), data[:, 9].min())
    gm_axis.plot(temperature, data[:, 1], style, marker="o", ms=4, color="C0",
                 label=f"{name}, PM >= {worst:.1f} deg")
    crossover_axis.plot(temperature, data[:, 3], style, marker="o", ms=4, color="C1")
    crossover_10p_axis.plot(temperature, data[:, 7], style, marker="s", ms=4, color="C2")

# SHARED SCALES
# Each crossover axis spans the same ratio, so that equal slopes mean equal spreads.
ratio = max(max(data[:, column].max() / data[:, column].min() for _, data, _ in biasings) for column in (3, 7))
for axis, column in ((crossover_axis, 3), (crossover_10p_axis, 7)):
    middle = np.sqrt(min(data[:, column].min() for _, data, _ in biasings)
                     * max(data[:, column].max() for _, data, _ in biasings))
    axis.set_yscale("log")
    axis.set_ylim(middle / ratio ** 0.6, middle * ratio ** 0.6)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.3g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%.3g"))
crossover_axis.set_ylabel("crossover at 250 pF (MHz)", color="C1")
crossover_10p_axis.set_ylabel("crossover at 10 pF (MHz)", color="C2")
crossover_axis.plot([], [], "o-", ms=4, color="C1", label="250 pF at IN, left scale")
crossover_axis.plot([], [], "s-", ms=4, color="C2", label="10 pF at IN, right scale")
crossover_axis.legend(fontsize=8, loc="upper right")
gm_axis.set_ylabel("input gm (mS)")
for axis in (gm_axis, crossover_axis):
    axis.set_xlabel("temperature (C)")
    axis.grid(alpha=0.3, which="both")
gm_axis.legend(fontsize=8, loc="upper right")
fig.suptitle("parcel-csa, input gm at 250 pF and loop crossover at 250 and 10 pF; tt, 1.8 V",
             fontsize=9)
fig.tight_layout()
fig.savefig(sys.argv[-1], dpi=100)
print(f"wrote {sys.argv[-1]}")
