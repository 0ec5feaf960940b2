import math
import sys

from runs import load_all
from spice import BenchError


def main(folder):
    try:
        records = load_all(folder)
    except BenchError as error:
        print(f"model report: {error}", file=sys.stderr)
        return 1

    print("| corner | ENC model (e) | ENC transistors (e) | error (%) | gain error (%) "
          "| white (nV/rtHz) | 1/f at 1 kHz (nV/rtHz) | Cs (pF) | Cf (pF) | Rf (MOhm) | GBW (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for record in records:
        ch = record["channel"]
        p, n = ch.preamp, ch.noise
        error = 100 * (record["enc_model_e"] / record["enc_transistors_e"] - 1)
        gain_error = 100 * (record["gain_model_v_per_e"] / record["gain_transistors_v_per_e"] - 1)
        print(f"| {record['corner']} | {record['enc_model_e']:.0f} | {record['enc_transistors_e']:.0f} "
              f"| {error:+.2f} | {gain_error:+.2f} | {1e9 * math.sqrt(n.ew2):.3f} "
              f"| {1e9 * math.sqrt(n.af / 1e3):.2f} | {1e12 * p.cs:.2f} | {1e12 * p.cf:.3f} "
              f"| {1e-6 * p.rf:.3f} | {1e-6 * p.a0 * p.f1:.0f} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: report.py RUN_FOLDER (holding CORNER/model.json)", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
