import dataclasses
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

from channel import (ELECTRON, Channel, Noise, Preamp, Shaper, enc2_flicker_series,  # noqa: E402
                     enc2_parallel, enc2_white_series, enc_electrons, preamp_transimpedance,
                     response_per_electron)
from fit import fit_input_noise, fit_preamp  # noqa: E402
from runs import load, worst  # noqa: E402
from spice import BenchError, read_table, read_values  # noqa: E402

import numpy as np  # noqa: E402

results = []


def check(name, passed, detail=""):
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  {name}{'' if passed else ': ' + detail}")


def fails(call):
    try:
        call()
    except (BenchError, ValueError):
        return True
    return False


# IDEAL CR-RC AGAINST ITS CLOSED FORMS
# An ideal amplifier, Rf Cf cancelled by the zero, tau1 = tau2 = 1 us and a
# negligible output pole; temp_c = -273.15 silences Rf. 2 % catches a factor
# of 2 in any density or a wrong power of tau or C.
TAU, C_TOTAL = 1e-6, 250e-12


def ideal(ew2=0.0, af=0.0, ip2=0.0):
    preamp = Preamp(rf=1e12, cf=0.5e-12, cin=0.0, cs=0.0, a0=0.0, f1=1.0, f2=1.0)
    shaper = Shaper(g0=1e-3, tz=preamp.rf * preamp.cf, t1=TAU, t2=TAU, t3=1e-12, t4=1e-12)
    noise = Noise(ew2=ew2, af=af, ef2=0.0, ip2=ip2, post_w2=0.0, post_f=0.0, out_w2=0.0, out_f=0.0,
                  rpz=0.0, rs=0.0, r2=0.0, temp_c=-273.15)
    return Channel(preamp, shaper, noise, C_TOTAL - preamp.cf)


gain, peak = response_per_electron(ideal())
want = 1e12 * 1e-3 / TAU / math.e * ELECTRON
check("CR-RC: peak Q Rf G0 / (e tau) at tau", abs(gain / want - 1) < 0.005 and abs(peak / TAU - 1) < 0.01,
      f"gain {gain:.4g} against {want:.4g}, peak at {peak:.4g} s")
for name, channel, closed in (
        ("white series", ideal(ew2=1e-18), enc2_white_series(1e-18, C_TOTAL, TAU)),
        ("1/f series", ideal(af=1e-13), enc2_flicker_series(1e-13, C_TOTAL)),
        ("parallel", ideal(ip2=1e-26), enc2_parallel(1e-26, TAU))):
    model = enc_electrons(channel)
    exact = math.sqrt(closed) / ELECTRON
    check(f"CR-RC: {name} ENC within 2 % of its closed form", abs(model / exact - 1) < 0.02,
          f"{model:.1f} e against {exact:.1f} e")

# FITS ON SPECTRA OF KNOWN PARAMETERS
truth = Preamp(rf=2e6, cf=0.52e-12, cin=8e-12, cs=9e-12, a0=8e4, f1=3.7e3, f2=60e6)
f = np.logspace(2, 8, 121)
s = 2j * math.pi * f
transfer = {c: (f, preamp_transimpedance(s, truth, c)) for c in (250e-12, 10e-12)}
for label, order in (("250 pF first", transfer), ("10 pF first", dict(reversed(list(transfer.items()))))):
    fitted, _ = fit_preamp(truth.rf, order)
    errors = [abs(getattr(fitted, k) / getattr(truth, k) - 1) for k in ("cf", "cin", "f2")]
    gbw = abs(fitted.a0 * fitted.f1 / (truth.a0 * truth.f1) - 1)
    check(f"preamplifier fit recovers Cf, Cin, f2 and GBW within 1 % ({label})", max(errors + [gbw]) < 0.01,
          f"{fitted}")

ew2, af, ef2, ip2 = (1.6e-9) ** 2, 1.2e-13, 4e-10, (2e-14) ** 2
noise = {}
for c in (10e-12, 250e-12):
    admittance = np.abs(1 / truth.rf + s * (c + truth.cs + truth.cf)) ** 2
    noise[c] = (f, np.sqrt(ip2 + (ew2 + af / f + ef2 / f ** 2) * admittance))
got = fit_input_noise(truth, noise)
errors = [abs(got[0] / ew2 - 1), abs(got[1] / af - 1), abs(got[4] / truth.cs - 1)]
check("input noise fit recovers white, 1/f and Cs within 2 %", max(errors) < 0.02,
      f"white {got[0]:.4g}, 1/f {got[1]:.4g}, Cs {got[4]:.4g}")
doubled = {c: (f, density * math.sqrt(2)) for c, (f, density) in noise.items()}
check("input noise fit follows a doubled density", abs(fit_input_noise(truth, doubled)[0] / (2 * ew2) - 1) < 0.02)

# WORST CORNER, BOTH ORDERS
low = {"corner": "tt", "enc_transistors_e": 2740.0}
high = {"corner": "ff_hot", "enc_transistors_e": 3289.0}
check("worst corner is the higher ENC, either order",
      worst([low, high])["corner"] == "ff_hot" and worst([high, low])["corner"] == "ff_hot")
check("worst corner of nothing fails", fails(lambda: worst([])))

# BENCH OUTPUTS THAT MUST FAIL
frequency, (column,) = read_table(CASES / "good_table.txt", 1, True)
check("a well-formed table reads", len(frequency) == 12 and abs(column[0] - (0.999001 - 0.1j)) < 1e-6)
for name, why in (("garbled_table.txt", "text in a column"), ("short_row_table.txt", "a short row"),
                  ("nan_table.txt", "NaN"), ("falling_table.txt", "frequency falling"),
                  ("short_table.txt", "too few rows"), ("absent_table.txt", "no file")):
    check(f"table with {why} fails", fails(lambda: read_table(CASES / name, 1, True)))
check("complex table read as two vectors fails", fails(lambda: read_table(CASES / "good_table.txt", 2, True)))
check("operating point reads", read_values(CASES / "operating_point.txt", ["rf_ohm", "out_pa_v"])["rf_ohm"] == 1.992485e6)
check("operating point without a value fails",
      fails(lambda: read_values(CASES / "operating_point_missing.txt", ["rf_ohm", "out_pa_v"])))
check("truncated model record fails", fails(lambda: load(CASES / "garbled_run", "tt")))
check("model record without parameters fails", fails(lambda: load(CASES / "bad_channel", "tt")))
check("missing model record fails", fails(lambda: load(CASES, "ff_cold")))

bench = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True,
                       env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
check("model bench outside signoff exits non-zero with no figure",
      bench.returncode != 0 and " = " not in bench.stdout, f"exit {bench.returncode}")

with tempfile.TemporaryDirectory() as folder:
    for sub in ("preamp", "shaper"):
        os.makedirs(os.path.join(folder, sub))
    import bench as model_bench
    check("model fit with no bench output fails",
          fails(lambda: model_bench.build_model(os.path.join(folder, "preamp"), os.path.join(folder, "shaper"),
                                                {"rf_ohm": 2e6, "out_pa_v": 0.24}, 27.0)))

passed = sum(results)
print(f"model checks: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
