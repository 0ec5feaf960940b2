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

from channel import (BOLTZMANN, ELECTRON, KELVIN, Channel, Noise, Preamp, Shaper,  # noqa: E402
                     enc2_flicker_series, enc2_parallel, enc2_white_series, enc_electrons,
                     output_noise_density, preamp_transimpedance, response_per_electron)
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
                  rpz=0.0, rs=0.0, r2=0.0, cpz=0.0, cx=0.0, temp_c=-273.15)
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


# SHAPER RESISTORS AGAINST A NODAL SOLVE OF THE INPUT NETWORK
# OUT_PA, Rs, X (Cx to ground), Rpz || Cpz, SUM, and R2 || C2 to OUT_SH around
# an ideal op-amp, at the trim's ends and at code 0. The noise currents of Rs,
# Rpz and R2 are solved at OUT_SH each on its own and add in power.
def network_noise(f, rs, rpz, cpz, cx, r2, c2, temp_c):
    s = 2j * math.pi * f
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    y_pz = 1 / rpz + s * cpz
    y_x = 1 / rs + s * cx + y_pz
    z_2 = r2 / (1 + s * r2 * c2)
    from_rs = y_pz / y_x * z_2
    from_rpz = (1 - y_pz / y_x) * z_2
    return four_kt * (np.abs(from_rs) ** 2 / rs + np.abs(from_rpz) ** 2 / rpz + np.abs(z_2) ** 2 / r2)


f = np.logspace(2, 7, 51)
for k, cx in ((0.55, 0.0), (1.0, 16.5e-12), (1.75, 43.9e-12)):
    rs, rpz, cpz, c2 = 9.83e3, 49.7e3, 20.1e-12, 9.24e-12
    r2 = k * 119e3
    shaper = Shaper(g0=r2 / (rs + rpz), tz=rpz * cpz, t1=rs * rpz / (rs + rpz) * (cpz + cx), t2=r2 * c2,
                    t3=1e-15, t4=1e-15)
    noise = Noise(ew2=0.0, af=0.0, ef2=0.0, ip2=0.0, post_w2=0.0, post_f=0.0, out_w2=0.0, out_f=0.0,
                  rpz=rpz, rs=rs, r2=r2, cpz=cpz, cx=cx, temp_c=27.0)
    channel = Channel(ideal().preamp, shaper, noise, 250e-12)
    model = output_noise_density(f, channel, ("shaper",))
    solved = network_noise(f, rs, rpz, cpz, cx, r2, c2, 27.0)
    error = np.max(np.abs(model / solved - 1))
    check(f"Rs's, Rpz's and R2's 4kT/R at OUT against the network, k {k}", error < 1e-6,
          f"largest error {error:.3g}")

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

# TRIM CODE FROM THE ENC DECK'S LOG
import bench as model_bench  # noqa: E402

check("trim code reads from the ENC log", model_bench.read_trim_code(CASES / "enc_log.txt") == -5)
check("ENC log without a trim code fails", fails(lambda: model_bench.read_trim_code(CASES / "enc_log_no_code.txt")))
check("ENC log with a garbled trim code fails",
      fails(lambda: model_bench.read_trim_code(CASES / "enc_log_garbled_code.txt")))
pins = {code: model_bench.trim_pins(code) for code in range(-16, 16)}
check("trim pins carry each code in two's complement",
      all(sum(pins[code][f"trim_b{bit}"] << bit for bit in range(4)) - 16 * pins[code]["trim_b4"] == code
          for code in pins))

with tempfile.TemporaryDirectory() as folder:
    for sub in ("preamp", "shaper"):
        os.makedirs(os.path.join(folder, sub))
    check("model fit with no bench output fails",
          fails(lambda: model_bench.build_model(os.path.join(folder, "preamp"), os.path.join(folder, "shaper"),
                                                {"rf_ohm": 2e6, "out_pa_v": 0.24}, 0, 27.0)))

passed = sum(results)
print(f"model checks: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
