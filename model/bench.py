import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from channel import Channel, Noise, enc_electrons, response_per_electron  # noqa: E402
from fit import fit_input_noise, fit_post_noise, fit_preamp, fit_shaper  # noqa: E402
from spice import BenchError, read_table, read_values, run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PREAMP_DECK = os.path.join(ROOT, "benches", "model", "preamp_fit.sp")
SHAPER_DECK = os.path.join(ROOT, "benches", "model", "shaper_fit.sp")
ENC_DECK = os.path.join(ROOT, "benches", "noise.sp")

# the preamplifier fit's two detector capacitances, as the deck names its files
FIT_CDET = {"250p": 250e-12, "10p": 10e-12}
CDET = 250e-12

# the trim code as the ENC deck's search prints it, two's complement on TRIM4..TRIM0
TRIM_CODE = re.compile(r"^\s*trim_code\s*=(.*)$", re.IGNORECASE)
TRIM_RANGE = (-16, 15)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def read_trim_code(path):
    """The code that the ENC deck's own trim search chose, from its log ("trim_code = N")."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        printed = [match[1].strip() for match in map(TRIM_CODE.match, handle) if match]
    if not printed:
        raise BenchError(f"{path}: no trim_code")
    codes = set()
    for text in printed:
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}: trim_code {text!r} is not a number")
        if not value.is_integer() or not TRIM_RANGE[0] <= value <= TRIM_RANGE[1]:
            raise BenchError(f"{path}: trim_code {text} is not a code from {TRIM_RANGE[0]} to {TRIM_RANGE[1]}")
        codes.add(int(value))
    if len(codes) > 1:
        raise BenchError(f"{path}: trim_code printed as {sorted(codes)}")
    return codes.pop()


def trim_pins(code):
    """The fixture's trim_b0..trim_b4 for a code (TRIM4 its sign)."""
    word = code % 32
    return {f"trim_b{bit}": (word >> bit) & 1 for bit in range(5)}


def read_at_code(path, names, code):
    """Named values of a fit bench, which must also print the code that its TRIM pins carried."""
    values = read_values(path, names + ["trim_code"])
    if values["trim_code"] != code:
        raise BenchError(f"{path}: the TRIM pins carried {values['trim_code']:g}, not the chosen code {code}")
    return values


def simulate(env):
    """The transistors' ENC at this corner, then the block benches at the code its search chose."""
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    preamp_dir = os.path.join(folder, "preamp")
    shaper_dir = os.path.join(folder, "shaper")
    enc_dir = os.path.join(folder, "enc")

    # ENC and trim code
    log = run(ENC_DECK, header, netlist, enc_dir, expect=["noise_gain.txt"])
    log_path = os.path.join(enc_dir, "enc_log.txt")
    with open(log_path, "w") as handle:
        handle.write(log)
    code = read_trim_code(log_path)
    transistors = read_values(log_path, ["enc_e"])["enc_e"]
    per_electron = read_values(os.path.join(enc_dir, "noise_gain.txt"), ["resp_per_e"])["resp_per_e"]

    # block benches at that code
    pins = trim_pins(code)
    outputs = ["preamp_op.txt"]
    for name in FIT_CDET:
        outputs += [f"transimpedance_{name}.txt", f"input_noise_{name}.txt"]
    run(PREAMP_DECK, header, netlist, preamp_dir, params=pins, expect=outputs)
    operating = read_at_code(os.path.join(preamp_dir, "preamp_op.txt"), ["rf_ohm", "out_pa_v"], code)

    run(SHAPER_DECK, header, netlist, shaper_dir, params={**pins, "vpa_dc": operating["out_pa_v"]},
        expect=["shaper_op.txt", "shaper_transfer.txt", "shaper_noise.txt"])
    return preamp_dir, shaper_dir, operating, code, transistors, per_electron


def build_model(preamp_dir, shaper_dir, operating, code, temp_c):
    """Fits the model's parameters to the block benches and returns the channel at 250 pF."""
    transfer, input_noise = {}, {}
    for name, cdet in FIT_CDET.items():
        f, (out_pa,) = read_table(os.path.join(preamp_dir, f"transimpedance_{name}.txt"), 1, True)
        # iin draws current out of IN; the model's transimpedance is for current into IN
        transfer[cdet] = (f, -out_pa)
        f, (density,) = read_table(os.path.join(preamp_dir, f"input_noise_{name}.txt"), 1, False)
        input_noise[cdet] = (f, density)

    preamp, transfer_rms = fit_preamp(operating["rf_ohm"], transfer)
    ew2, af, ef2, ip2, cs, noise_rms = fit_input_noise(preamp, input_noise)
    preamp.cs = cs

    network = read_at_code(os.path.join(shaper_dir, "shaper_op.txt"),
                           ["rpz_ohm", "rs_ohm", "r2_ohm", "cpz_f", "cx_f"], code)
    f, (out,) = read_table(os.path.join(shaper_dir, "shaper_transfer.txt"), 1, True)
    shaper, shaper_rms = fit_shaper(f, out)
    f, (density,) = read_table(os.path.join(shaper_dir, "shaper_noise.txt"), 1, False)
    post_w2, post_f, out_w2, out_f, post_rms = fit_post_noise(shaper, f, density)

    noise = Noise(ew2=ew2, af=af, ef2=ef2, ip2=ip2, post_w2=post_w2, post_f=post_f,
                  out_w2=out_w2, out_f=out_f, rpz=network["rpz_ohm"], rs=network["rs_ohm"],
                  r2=network["r2_ohm"], cpz=network["cpz_f"], cx=network["cx_f"], temp_c=temp_c)
    fits = {"transfer_rms": transfer_rms, "noise_rms": noise_rms,
            "shaper_rms": shaper_rms, "post_rms": post_rms}
    return Channel(preamp, shaper, noise, CDET), fits


def main():
    try:
        env = environment()
        temp_c = float(env["SIGNOFF_TEMP"])
        preamp_dir, shaper_dir, operating, code, enc_transistors, per_electron = simulate(env)
        channel, fits = build_model(preamp_dir, shaper_dir, operating, code, temp_c)
        enc_model = enc_electrons(channel)
        gain_model, peak_time = response_per_electron(channel)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    record = {"corner": env["SIGNOFF_CORNER"], "temp_c": temp_c, "trim_code": code,
              "channel": channel.as_dict(),
              "fits": fits, "enc_model_e": enc_model, "enc_transistors_e": enc_transistors,
              "gain_model_v_per_e": gain_model, "gain_transistors_v_per_e": per_electron}
    with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=float)

    p, n = channel.preamp, channel.noise
    figures = {
        "enc_error_pct": 100 * abs(enc_model / enc_transistors - 1),
        "enc_model_e": enc_model,
        "enc_transistors_e": enc_transistors,
        "gain_error_pct": 100 * (gain_model / per_electron - 1),
        "trim_code": code,
        "peaking_ns": 1e9 * peak_time,
        "white_nv": 1e9 * math.sqrt(n.ew2),
        "flicker_nv_1khz": 1e9 * math.sqrt(n.af / 1e3),
        "reference_nv_1khz": 1e9 * math.sqrt(n.ef2) / 1e3,
        "cf_pf": 1e12 * p.cf,
        "cin_pf": 1e12 * p.cin,
        "cs_pf": 1e12 * p.cs,
        "rf_mohm": 1e-6 * p.rf,
        "gbw_mhz": 1e-6 * p.a0 * p.f1,
        "tau1_ns": 1e9 * channel.shaper.t1,
        "tau2_ns": 1e9 * channel.shaper.t2,
        "cx_pf": 1e12 * n.cx,
        "r2_kohm": 1e-3 * n.r2,
    }
    figures.update({name.replace("_rms", "_fit_rms_pct"): 100 * value for name, value in fits.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
