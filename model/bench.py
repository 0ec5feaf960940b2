import json
import math
import os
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


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def simulate(env):
    """The block benches and the transistors' ENC at this corner."""
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    preamp_dir = os.path.join(folder, "preamp")
    shaper_dir = os.path.join(folder, "shaper")
    enc_dir = os.path.join(folder, "enc")

    outputs = ["preamp_op.txt"]
    for name in FIT_CDET:
        outputs += [f"transimpedance_{name}.txt", f"input_noise_{name}.txt"]
    run(PREAMP_DECK, header, netlist, preamp_dir, expect=outputs)
    operating = read_values(os.path.join(preamp_dir, "preamp_op.txt"), ["rf_ohm", "out_pa_v"])

    run(SHAPER_DECK, header, netlist, shaper_dir, params={"vpa_dc": operating["out_pa_v"]},
        expect=["shaper_op.txt", "shaper_transfer.txt", "shaper_noise.txt"])

    log = run(ENC_DECK, header, netlist, enc_dir, expect=["noise_gain.txt"])
    log_path = os.path.join(enc_dir, "enc_log.txt")
    with open(log_path, "w") as handle:
        handle.write(log)
    transistors = read_values(log_path, ["enc_e"])["enc_e"]
    per_electron = read_values(os.path.join(enc_dir, "noise_gain.txt"), ["resp_per_e"])["resp_per_e"]
    return preamp_dir, shaper_dir, operating, transistors, per_electron


def build_model(preamp_dir, shaper_dir, operating, temp_c):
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

    resistors = read_values(os.path.join(shaper_dir, "shaper_op.txt"), ["rpz_ohm", "rs_ohm", "r2_ohm"])
    f, (out,) = read_table(os.path.join(shaper_dir, "shaper_transfer.txt"), 1, True)
    shaper, shaper_rms = fit_shaper(f, out)
    f, (density,) = read_table(os.path.join(shaper_dir, "shaper_noise.txt"), 1, False)
    post_w2, post_f, out_w2, out_f, post_rms = fit_post_noise(shaper, f, density)

    noise = Noise(ew2=ew2, af=af, ef2=ef2, ip2=ip2, post_w2=post_w2, post_f=post_f,
                  out_w2=out_w2, out_f=out_f, rpz=resistors["rpz_ohm"], rs=resistors["rs_ohm"],
                  r2=resistors["r2_ohm"], temp_c=temp_c)
    fits = {"transfer_rms": transfer_rms, "noise_rms": noise_rms,
            "shaper_rms": shaper_rms, "post_rms": post_rms}
    return Channel(preamp, shaper, noise, CDET), fits


def main():
    try:
        env = environment()
        temp_c = float(env["SIGNOFF_TEMP"])
        preamp_dir, shaper_dir, operating, enc_transistors, per_electron = simulate(env)
        channel, fits = build_model(preamp_dir, shaper_dir, operating, temp_c)
        enc_model = enc_electrons(channel)
        gain_model, peak_time = response_per_electron(channel)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    record = {"corner": env["SIGNOFF_CORNER"], "temp_c": temp_c, "channel": channel.as_dict(),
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
    }
    figures.update({name.replace("_rms", "_fit_rms_pct"): 100 * value for name, value in fits.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
