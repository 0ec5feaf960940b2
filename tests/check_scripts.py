"""Checks of the project's own measurement scripts on cases with known answers.

noise_shares.py sorts a small netlist's noise generators into their shares,
and must fail on a missing file or on generators that do not add up to the
total. merge_fingers.py merges parallel fingers, written in either order, and
must fail on a netlist with nothing to merge. Each datasheet plot script must
draw a good data file and refuse a missing or a garbled one, and so must the
datasheet's reader of the trim sweep. Prints one line a case, then the
count of cases passed and failed; exits 1 if any failed.
"""
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
results = []


def run(script, args=(), env=None):
    return subprocess.run([sys.executable, str(ROOT / script), *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def check(name, passed, detail=""):
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  {name}{'' if passed else ': ' + detail}")


def figures(text):
    out = {}
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        if value:
            out[key] = float(value)
    return out


# NOISE SHARES
shares = run("benches/noise_shares.py", env={"SIGNOFF_DIR": str(CASES / "noise_shares")})
got = figures(shares.stdout)
want = {"pair_e": 2.5, "preamp_other_e": 5.5, "rf_added_e": 2.5, "rf_model_e": 0.5, "shaper_e": 1.0, "vref_e": 0.0}
check("noise_shares: shares of a known netlist", shares.returncode == 0 and all(abs(got.get(k, -1) - v) < 1e-6 for k, v in want.items()),
      f"exit {shares.returncode}, {got}")

with tempfile.TemporaryDirectory() as folder:
    for name in ("run.sp", "noise_contrib.txt", "noise_gain.txt"):
        shutil.copy(CASES / "noise_shares" / name, folder)
    missing = run("benches/noise_shares.py", env={"SIGNOFF_DIR": folder})
    check("noise_shares: a missing netlist fails", missing.returncode != 0, "exited 0")

    shutil.copy(CASES / "noise_shares" / "cells.spice", folder)
    contrib = pathlib.Path(folder, "noise_contrib.txt")
    contrib.write_text(contrib.read_text().replace("1.32664991614e+01", "2.6532998e+01"))
    garbled = run("benches/noise_shares.py", env={"SIGNOFF_DIR": folder})
    check("noise_shares: generators that miss the total fail", garbled.returncode != 0, "exited 0")

# MERGE FINGERS
with tempfile.TemporaryDirectory() as folder:
    merged_path = os.path.join(folder, "merged.spice")
    merged = run("scripts/merge_fingers.py", (str(CASES / "merge_fingers" / "extracted.spice"), merged_path))
    lines = pathlib.Path(merged_path).read_text().splitlines() if merged.returncode == 0 else []
    device = [line for line in lines if line.startswith("X0 ")]
    # X1 is reversed: its ad=6, as=2 count as as=6, ad=2; X2's ad is 1k
    expected = "X0 D G S B sky130_fd_pr__nfet_01v8 ad=334.667 as=4.66667 pd=10 ps=23.3333 w=20 l=0.5 m=3 mult=3"
    check("merge_fingers: three fingers, one reversed, become one device", device == [expected], f"{device}")
    check("merge_fingers: a device on other nets stays apart", any(line.startswith("X3 OUT G S B") and "m=1 mult=1" in line for line in lines), f"{lines}")
    check("merge_fingers: other lines are kept", "C0 D S 1.5f" in lines and any(line.startswith("X4 D OUT") for line in lines), f"{lines}")
    nothing = run("scripts/merge_fingers.py", (str(CASES / "merge_fingers" / "no_mos.spice"), merged_path))
    check("merge_fingers: a netlist with no MOSFET fails", nothing.returncode != 0, "exited 0")

# DATASHEET PLOTS
# Each plot script draws a good data file and refuses a missing or a garbled
# one. The good files are written here in ngspice's wrdata layout: a CR-RC
# pulse of 66 mV at 1 us, a one-pole loop gain, and gm and crossover falling
# 1 % every 10 C.
def pulse_rows():
    rows = []
    for k in range(101):
        t = k * 0.2e-6
        x = max(t - 5e-6, 0.0) / 1e-6
        rows.append([t, -66.0 * x * math.exp(1 - x), t, 30.0])
    return rows


def loop_rows():
    rows = []
    for k in range(31):
        f = 10 ** (k * 0.25)
        gain = 10 ** (92 / 20) / math.hypot(1, f / 1e3)
        phase = 180 - math.degrees(math.atan(f / 1e3))
        rows.append([f, 20 * math.log10(gain), f, phase, f, 0.62e6, f, 75.6, f, 250.0])
    return rows


def temp_rows():
    rows = []
    for temp in (-40, -20, 0, 27, 45, 65, 85):
        scale = 1 - 0.001 * (temp - 27)
        rows.append([temp, 10.06 * scale, temp, 0.624 * scale, temp, 75.6, temp, 7.86 * scale, temp, 80.1])
    return rows


def write(path, rows):
    pathlib.Path(path).write_text("".join(" ".join(f"{v:.10e}" for v in row) + "\n" for row in rows))


for script, rows in (("scripts/plot_pulses.py", pulse_rows()), ("scripts/plot_loop.py", loop_rows()),
                     ("scripts/plot_gm_temperature.py", temp_rows())):
    name = pathlib.Path(script).stem
    with tempfile.TemporaryDirectory() as folder:
        good, bad, png = (os.path.join(folder, n) for n in ("good.txt", "bad.txt", "plot.png"))
        write(good, rows)
        garbled = [list(row) for row in rows]
        garbled[3][1] = float("nan")
        write(bad, garbled)
        extra = [good] if "gm_temperature" in script else []
        drawn = run(script, [good, *extra, png])
        check(f"{name}: a good data file is drawn",
              drawn.returncode == 0 and os.path.exists(png) and os.path.getsize(png) > 1000,
              f"exit {drawn.returncode}: {drawn.stderr.strip()}")
        missing = run(script, [os.path.join(folder, "absent.txt"), *extra, png])
        check(f"{name}: a missing data file fails", missing.returncode != 0, "exited 0")
        broken = run(script, [bad, *extra, png])
        check(f"{name}: a data file with a NaN fails", broken.returncode != 0, "exited 0")
        short = [row[:-2] for row in rows]
        write(bad, short)
        cut = run(script, [bad, *extra, png])
        check(f"{name}: a data file with short rows fails", cut.returncode != 0, "exited 0")

# TRIM SWEEP READER
# The datasheet reads the trim sweep's wrdata: the code, then each of four
# vectors behind its own copy of the code.
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


def sweep_rows():
    return [[code, 1000 + 20 * code, code, 2.2, code, 0.59, code, 1.28] for code in range(-16, 16)]


def read_sweep(path):
    try:
        return datasheet.read_trim_sweep(path)
    except datasheet.RunError as error:
        return str(error)


with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "trimsweep.txt")
    write(path, sweep_rows())
    sweep = read_sweep(path)
    check("datasheet: a good trim sweep is read", isinstance(sweep, dict) and sorted(sweep) == list(range(-16, 16))
          and sweep[-16] == (680.0, 2.2, 0.59, 1.28), f"{sweep}")
    check("datasheet: a missing trim sweep fails", isinstance(read_sweep(os.path.join(folder, "absent.txt")), str),
          "read")
    garbled = sweep_rows()
    garbled[5][3] = float("nan")
    write(path, garbled)
    check("datasheet: a trim sweep with a NaN fails", isinstance(read_sweep(path), str), "read")
    write(path, sweep_rows()[:-1])
    check("datasheet: a trim sweep without code 15 fails", isinstance(read_sweep(path), str), "read")
    write(path, [row[:-2] for row in sweep_rows()])
    check("datasheet: a trim sweep with short rows fails", isinstance(read_sweep(path), str), "read")

passed = sum(results)
print(f"script checks: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
