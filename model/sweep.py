import csv
import dataclasses
import sys

from channel import TERMS, enc_electrons, response_per_electron
from runs import load_all, worst
from spice import BenchError

import numpy as np  # noqa: E402  (after channel, which keeps BLAS to one thread)
from scipy import optimize  # noqa: E402

# From 0.35 us: with the trim's fixed preamplifier, 500 pF cannot peak under 0.28 us at tt.
PEAKING_US = [0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0]
CDET_PF = [10, 20, 50, 100, 150, 250, 350, 500]
SWEEP_CDET_PF = [10, 100, 250, 500]     # the peaking sweep's curves


def with_peaking(ch, peaking):
    """The channel with its two shaping poles scaled together so that OUT peaks at peaking (s)."""
    def scaled(k):
        shaper = dataclasses.replace(ch.shaper, t1=k * ch.shaper.t1, t2=k * ch.shaper.t2)
        return dataclasses.replace(ch, shaper=shaper)

    def miss(log_k):
        return response_per_electron(scaled(np.exp(log_k)))[1] - peaking

    log_k = optimize.brentq(miss, np.log(0.02), np.log(20.0), xtol=1e-4)
    return scaled(np.exp(log_k))


def enc_row(label, corner, ch):
    gain, peak = response_per_electron(ch)
    row = {"curve": label, "corner": corner, "cdet_pf": round(1e12 * ch.cdet, 3),
           "peaking_us": round(1e6 * peak, 4), "enc_e": round(enc_electrons(ch, gain=gain), 1)}
    for term in TERMS:
        row[term + "_e"] = round(enc_electrons(ch, terms=(term,), gain=gain), 1)
    return row


def sweep(record):
    corner, built = record["corner"], record["channel"]
    rows = []
    for cdet in SWEEP_CDET_PF:
        at_cdet = dataclasses.replace(built, cdet=cdet * 1e-12)
        for peaking in PEAKING_US:
            rows.append(enc_row("peaking", corner, with_peaking(at_cdet, peaking * 1e-6)))
    for cdet in CDET_PF:
        rows.append(enc_row("cdet", corner, dataclasses.replace(built, cdet=cdet * 1e-12)))
    point = enc_row("transistors", corner, built)
    point["enc_e"] = round(record["enc_transistors_e"], 1)
    for term in TERMS:
        point[term + "_e"] = ""
    rows.append(point)
    return rows


def plot(rows, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    styles = dict(zip(corners, ["-", "--"]))
    colours = dict(zip(SWEEP_CDET_PF, ["C0", "C1", "C2", "C3"]))
    for corner in corners:
        style = styles[corner]
        for cdet in SWEEP_CDET_PF:
            curve = [r for r in rows if r["curve"] == "peaking" and r["corner"] == corner
                     and r["cdet_pf"] == cdet]
            left.plot([r["peaking_us"] for r in curve], [r["enc_e"] for r in curve], style,
                      color=colours[cdet], label=f"{corner}, {cdet} pF")
        point = [r for r in rows if r["curve"] == "transistors" and r["corner"] == corner][0]
        curve = [r for r in rows if r["curve"] == "cdet" and r["corner"] == corner]
        right.plot([r["cdet_pf"] for r in curve], [r["enc_e"] for r in curve], style, color="k",
                   label=f"{corner}, shaper as built ({point['peaking_us']:.2f} us at 250 pF)")
        for axis, x in ((left, point["peaking_us"]), (right, point["cdet_pf"])):
            axis.plot(x, point["enc_e"], "ko", markerfacecolor="none")
    left.plot([], [], "ko", markerfacecolor="none", label="transistors, 250 pF")
    left.set_xscale("log")
    left.set_xticks(PEAKING_US)
    left.set_xticklabels([f"{value:g}" for value in PEAKING_US])
    left.minorticks_off()
    left.set_xlabel("peaking time (us)")
    left.set_ylabel("ENC (e rms)")
    left.set_title("model, against peaking time")
    right.set_xlabel("detector capacitance (pF)")
    right.set_title("model, against detector capacitance")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
        axis.axhline(3500, color="red", linewidth=0.8)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(folder, table_path, plot_path):
    try:
        records = load_all(folder)
        typical = [r for r in records if r["corner"] == "tt"][0]
        worst_record = worst(records)
        chosen = [typical] if worst_record is typical else [typical, worst_record]
        rows = []
        for record in chosen:
            rows += sweep(record)
    except (BenchError, ValueError) as error:
        print(f"enc-sweep: {error}", file=sys.stderr)
        return 1

    with open(table_path, "w", newline="") as handle:
        handle.write(f"# written by `make enc-sweep` (model/sweep.py) from the model bench's runs in {folder}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, [record["corner"] for record in chosen], plot_path)
    print(f"enc-sweep: tt and the worst corner, {worst_record['corner']}; "
          f"{len(rows)} points in {table_path}, plot {plot_path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: sweep.py RUN_FOLDER TABLE.csv PLOT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
