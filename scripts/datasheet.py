import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

from runs import load_all  # noqa: E402
from spice import BenchError, read_printed  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MARK_BEGIN = "<!-- results: written by make datasheet (scripts/datasheet.py); do not edit -->"
MARK_END = "<!-- end of results -->"

# README's table: row, label, limit text, and whether a larger value is worse
README_ROWS = [
    ("enc", "ENC, 250 pF, 1 us (e)", "<= 3500", True),
    ("enc_peaking", "peaking time, trimmed (ns)", "950-1050", None),
    ("model", "model against transistors, ENC (%)", "<= 10", True),
    ("inl", "INL, 3-120 fC (%)", "<= 1", True),
    ("pm", "phase margin, 10 and 250 pF (deg)", ">= 50", False),
    ("startup", "start-up ratio, 10 us ramp", "0.95-1.05", None),
    ("testpulse", "test-pulse prediction error (%)", "<= 3", True),
    ("power", "supply power (mW)", "<= 4, tt", True),
    ("mismatch", "mismatch: share of 40 samples that hold", ">= 0.95, ss", False),
    ("gain", "gain at OUT (mV/fC)", "spread <= 20%", None),
    ("gm_temp", "gm over -40..85 C (%), stretch", "<= 15, tt", True),
    ("enc_typ", "ENC at tt (e), stretch", "<= 2800, tt", True),
    ("logic_bench", "logic bench failures", "0", True),
    ("logic_reset", "X or Z outputs after reset", "0", True),
    ("flow_violations", "routed test_ctrl violations", "0", True),
    ("flow_slack_slow", "slack, slow Liberty, 5% derate (ns)", ">= 0", False),
    ("flow_slack_fast", "slack, fast Liberty, 5% derate (ns)", ">= 0", False),
    ("model_gain", "model against transistors, gain (%)", "-5 to 5", None),
    ("rf_tempco", "C2 Rf against the kit's tempco (%)", "<= 1", True),
    ("pm_open", "F7 phase margin, IN open (deg)", ">= 50", False),
    ("crossover_open", "F8 crossover, IN open (MHz), stretch", "<= 25", True),
    ("rise_250p", "F8 OUT_PA rise, 250 pF (ns)", "<= 450", True),
    ("pz_undershoot", "F14 PZ undershoot (%)", "<= 1", True),
    ("mode_change", "F10 mode change / 1 fC response", "<= 1", True),
    ("out_baseline_low", "F12 lowest OUT baseline (V)", ">= 0.45", False),
    ("out_sh_headroom", "F12 VDD - highest OUT_SH (V)", ">= 0.15", False),
    ("headroom", "F3/F4 least saturation margin (V)", ">= 0.05", False),
    ("startup_leak", "F13 start-up leak (nA)", "<= 50", True),
    ("startup_1ms", "start-up ratio, 1 ms ramp", "0.95-1.05", None),
    ("rf_noise_added", "F15 Rf 4kT/R share (e)", ">= 300", None),
    ("vref_noise", "F5 bias and filter share (e)", "<= 300", True),
    ("pair_noise", "F6 input-pair share (e)", "", None),
    ("vf_leak", "R1 VF shift for 1 pA (mV)", "<= 10", True),
    ("vref_sh_leak", "R2 VREF_SH shift for 1 pA (mV)", "<= 10", True),
    ("powerup_settle", "R3 OUT 10 ms after power-up (mV)", "<= 1", True),
    ("shaper_pm", "R6 shaper op-amp phase margin (deg)", ">= 50", False),
    ("bias_start", "R7 bias outputs 50 us after the ramp (%)", "<= 2", True),
    ("trim_code", "R9 trim code chosen, stretch", "", None),
    ("trim_monotonic", "T2 peaking rises with the code (1 = yes)", ">= 1, tt", False),
    ("trim_step", "T2 largest peaking step between codes (%)", "<= 3, tt", True),
    ("trim_span_low", "T2 peaking at code -16 (ns), stretch", "tt", None),
    ("trim_span_high", "T2 peaking at code 15 (ns), stretch", "tt", None),
    ("trim_gain_flat", "R17 gain at any code against code 0 (%)", "<= 3, tt", True),
    ("trim_out_baseline", "T1 lowest OUT baseline, every code (V)", ">= 0.45, tt", False),
    ("trim_outsh_headroom", "T1 VDD - highest OUT_SH, every code (V)", ">= 0.15, tt", False),
    ("pins_pulldown", "R13/T5 pull-down current, pin at VDD (uA)", "<= 1", True),
    ("pins_open_high", "R13/T5 undriven pin states read high", "0", True),
    ("pins_open_mode", "R13 undriven pin states in test mode", "0", True),
    ("pins_open_gain", "R13/T5 gain, pins undriven against low (%)", "<= 0.5", True),
    ("pins_open_baseline", "R13/T5 OUT baseline, pins undriven against low (mV)", "<= 1", True),
    ("divider_follows", "R19 OUT_SH less VT, no leak (mV), stretch", "", None),
    ("gain_codes_taken", "R18 gain codes -12..-8 with a real state", ">= 5, ss_hot", False),
    ("state_check_planted_op", "R18 planted false state caught, op (1 = yes)", ">= 1, tt", False),
    ("state_check_planted_tran", "R18 planted false state caught, transient (1 = yes)", ">= 1, tt", False),
    ("state_check_real_op", "R18 real state passed, op (1 = yes)", ">= 1, tt", False),
    ("state_check_real_tran", "R18 real state passed, transient (1 = yes)", ">= 1, tt", False),
    ("idle_rest", "R20 OUT over 300 ms idle against its operating point (mV)", "<= 1, tt ss_hot ff_hot", True),
    ("code_change_settle", "R20 OUT within 1 mV after a code change, test mode (ms)", "<= 100, tt ss_cold", True),
    ("code_change_pulse", "R20 30 fC pulse 1 ms after a code change (%)", "<= 2, tt ss_cold", True),
    ("code_change_pulse_headroom", "R20 VDD - OUT_SH at those pulses (V)", ">= 0.05, tt ss_cold", False),
    ("code_change_detector_mode", "R20 OUT 100 ms after a change, detector mode (mV), stretch", "tt ss_cold", True),
]
WORSE = {row: worse for row, _, _, worse in README_ROWS}

# the gain's rows, one a corner, which the table shows as one row "gain"
GAIN_ROWS = {f"gain_{corner}" for corner in CORNERS}

# rows whose figures are codes or counts
COUNTED_ROWS = {"trim_code", "trim_monotonic", "pins_open_high", "pins_open_mode", "gain_codes_taken",
                "state_check_planted_op", "state_check_planted_tran", "state_check_real_op",
                "state_check_real_tran"}

# the trim sweep's vectors, in the order of its wrdata
SWEEP_VECTORS = ["tpeak_ns", "gain_mv_per_fc", "out_v", "out_sh_v"]
TRIM_CODES = range(-16, 16)
TAU1_US, TAU2_US = 0.30, 1.10
C2_PF, C2_SHARE_BELOW, C2_SHARE_ABOVE = 9.22, 0.28, 0.08
LIMITS = "signoff/parcel.limits.toml"

# what a sign-off run of the channel reads from the tree
RUN_INPUTS = ["cells", "benches", "model", "rtl", "flow", "layout", "signoff", "tests/faults", "Makefile",
              "scripts/merge_fingers.py"]


class RunError(Exception):
    pass


# READING THE RUN

def read_values(path):
    """values.csv as {(row, corner): value}, the worst where a row has several at one corner."""
    if not os.path.isfile(path):
        raise RunError(f"missing {path}: run make test first")
    values = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                continue
            corner = re.split(r"[ ,]", line["where"])[0]
            row = "gain" if line["row"] in GAIN_ROWS else line["row"]
            key = (row, corner)
            worse = WORSE.get(row)
            if key not in values or (worse is True and value > values[key]) \
                    or (worse is False and value < values[key]):
                values[key] = value
    if not values:
        raise RunError(f"{path} holds no figure")
    return values


def bench_figure(run, bench, corner, name, log="run.log"):
    figures = read_printed(os.path.join(run, "spec", bench, corner, log))
    if name not in figures:
        raise RunError(f"{bench} at {corner} printed no {name}")
    return figures[name]


def figure(values, row, corner):
    if (row, corner) not in values:
        raise RunError(f"no figure of row {row} at {corner} in the run")
    return values[(row, corner)]


def read_trim_sweep(path):
    """The trim sweep's wrdata as {code: (peaking ns, gain mV/fC, OUT V, OUT_SH V)}.

    Each row holds the code, then each vector behind its own copy of the code.
    Every code from -16 to 15 must be there, in order, with finite values and a
    positive peaking and gain.
    """
    if not os.path.isfile(path):
        raise RunError(f"missing {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                fields = [float(word) for word in line.split()]
            except ValueError:
                raise RunError(f"{path}:{number}: not a number")
            if len(fields) != 2 * len(SWEEP_VECTORS) or not all(math.isfinite(field) for field in fields):
                raise RunError(f"{path}:{number}: expected {2 * len(SWEEP_VECTORS)} finite numbers")
            if any(fields[k] != fields[0] for k in range(2, len(fields), 2)):
                raise RunError(f"{path}:{number}: the code columns differ")
            rows.append(fields)
    codes = [row[0] for row in rows]
    if codes != [float(code) for code in TRIM_CODES]:
        raise RunError(f"{path}: the codes are not -16 to 15 in order")
    if any(row[1] <= 0 or row[3] <= 0 for row in rows):
        raise RunError(f"{path}: a peaking time or gain is not positive")
    return {int(row[0]): tuple(row[1::2]) for row in rows}


def pole_scale(code):
    return 1 + (0.028125 if code < 0 else 0.05) * code


def day_of(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


def run_name(run):
    """The run's day and HEAD, marked dirty only where a file that the run reads has changed.

    The documents and this generator may change after the run without voiding its commit.
    """
    day = day_of(os.path.join(run, "spec", "values.csv"))
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        return f"the sign-off run of {day} in an unversioned tree"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *RUN_INPUTS], capture_output=True, text=True)
    if changed.returncode != 0:
        raise RunError(f"git status failed: {changed.stderr.strip()}")
    dirty = "-dirty" if changed.stdout.strip() else ""
    return f"the sign-off run of {day} at commit {head.stdout.strip()}{dirty}"


# FORMATTING

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def spread(values, row):
    found = [values[(row, c)] for c in CORNERS if (row, c) in values]
    if not found:
        raise RunError(f"no figure of row {row} in the run")
    return min(found), values.get((row, "tt")), max(found)


def count(value):
    return "" if value is None else f"{value:.0f}"


def results_table(values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for row, label, limit, _ in README_ROWS:
        shown = count if row in COUNTED_ROWS else number
        if row.startswith("logic") or row.startswith("flow"):
            cells = [shown(values.get((row, "tt"))), "", "", "", ""]
        else:
            cells = [shown(values.get((row, c))) for c in CORNERS]
        if not any(cells):
            raise RunError(f"no figure of row {row} in the run")
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# THE DATASHEET

def characteristics(run, values, models):
    rows = []

    def add(parameter, condition, low, typical, high, unit, source):
        rows.append(f"| {parameter} | {condition} | {number(low)} | {number(typical)} | {number(high)} "
                    f"| {unit} | {source} |")

    low, typ, high = spread(values, "enc")
    add("ENC", "250 pF, 1 us peaking, trimmed code", low, typ, high, "e rms", "ext. core")
    enc_model = [models[c]["enc_model_e"] for c in CORNERS]
    add("ENC, model", "250 pF, block benches at the same corner and code", min(enc_model),
        models["tt"]["enc_model_e"], max(enc_model), "e rms", "model")
    errors = [abs(models[c]["enc_model_e"] / models[c]["enc_transistors_e"] - 1) * 100 for c in CORNERS]
    add("model against transistors, ENC", "every corner", None, errors[0], max(errors), "%", "model")
    low, typ, high = spread(values, "gain")
    add("charge gain at OUT", "30 fC into 250 pF, trimmed code", low, typ, high, "mV/fC", "ext. core")
    low, typ, high = spread(values, "enc_peaking")
    add("peaking time", "30 fC into 250 pF, trimmed code", low, typ, high, "ns", "ext. core")
    low, typ, high = spread(values, "rise_250p")
    add("OUT_PA rise, 10 to 90 %", "250 pF", low, typ, high, "ns", "ext. core")
    low, typ, high = spread(values, "inl")
    add("integral nonlinearity", "3 to 120 fC, of the 120 fC response", None, typ, high, "%", "ext. core")
    out_120 = bench_figure(run, "curve_pulses", "tt", "out_120fc_mv")
    add("response to 120 fC", "250 pF", None, out_120, None, "mV", "ext. core")
    low, typ, high = spread(values, "out_baseline_low")
    add("OUT baseline", "-10 to +10 nA at IN", low, typ, high, "V", "ext. core")
    low, typ, high = spread(values, "pm")
    add("phase margin", "10 and 250 pF at IN", low, typ, high, "deg", "ext. core")
    low, typ, high = spread(values, "pm_open")
    add("phase margin", "IN open (1 pF)", low, typ, None, "deg", "ext. core")
    low, typ, high = spread(values, "testpulse")
    add("test-pulse prediction error", "3 to 120 fC, one calibration at 30 fC", None, typ, high, "%", "ext. core")
    add("supply power", "idle, tt", None, values[("power", "tt")], None, "mW", "ext. core")
    low, typ, high = spread(values, "pins_pulldown")
    add("pull-down current, TEST_EN and each TRIM pin", "pin at VDD", low, typ, high, "uA", "ext. core")
    add("input gm over -40 to 85 C", "tt, constant-gm reference", None, values[("gm_temp", "tt")], None,
        "%", "ext. core")
    add("input gm over -40 to 85 C", "tt, fixed bias current (bench)", None,
        bench_figure(run, "curve_temp_fixed", "tt", "gm_spread_pct"), None, "%", "ext. core")
    add("crossover over -40 to 85 C", "250 pF, constant-gm reference", None,
        bench_figure(run, "curve_temp", "tt", "fc250_spread_pct"), None, "%", "ext. core")
    add("crossover over -40 to 85 C", "250 pF, fixed bias current (bench)", None,
        bench_figure(run, "curve_temp_fixed", "tt", "fc250_spread_pct"), None, "%", "ext. core")
    holds = [values[("mismatch", c)] for c in ("ss_cold", "ss_hot")]
    add("mismatch yield", "40 samples, ss, 1.62 V, -40 and 85 C", min(holds), None, max(holds),
        "share", "ext. core")
    low, typ, high = spread(values, "startup")
    add("reference start-up, IREF ratio", "10 us supply ramp", low, typ, high, "", "ext. core")
    low, typ, high = spread(values, "powerup_settle")
    add("OUT 10 ms after power-up", "10 us supply ramp", None, typ, high, "mV", "ext. core")
    add("test logic bench failures", "every input sequence", None, values[("logic_bench", "tt")], None,
        "", "RTL")
    add("routed test logic slack", "slow and fast Liberty, 5 % derate",
        min(values[("flow_slack_slow", "tt")], values[("flow_slack_fast", "tt")]), None, None, "ns", "routed")
    return "\n".join(rows)


def model_table(models):
    lines = ["| corner | ENC model (e) | ENC transistors (e) | white (nV/rtHz) | 1/f at 1 kHz (nV/rtHz) "
             "| Cs (pF) | Cf (pF) | Rf (MOhm) | GBW (MHz) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        record = models[corner]
        preamp, noise = record["channel"].preamp, record["channel"].noise
        lines.append(f"| {corner} | {record['enc_model_e']:.0f} | {record['enc_transistors_e']:.0f} "
                     f"| {1e9 * math.sqrt(noise.ew2):.2f} | {1e9 * math.sqrt(noise.af / 1e3):.1f} "
                     f"| {1e12 * preamp.cs:.1f} | {1e12 * preamp.cf:.3f} | {1e-6 * preamp.rf:.2f} "
                     f"| {1e-6 * preamp.a0 * preamp.f1:.0f} |")
    return "\n".join(lines)


def trim_table(sweep):
    lines = ["| code | TRIM4..TRIM0 | k | tau1 (us) | tau2 (us) | C2 (pF) | peaking at tt (ns) "
             "| gain at tt (mV/fC) |",
             "|---|---|---|---|---|---|---|---|"]
    for code in TRIM_CODES:
        scale = pole_scale(code)
        tpeak, gain = sweep[code][0], sweep[code][1]
        lines.append(f"| {code} | {code & 31:05b} | {scale:.4g} | {TAU1_US * scale:.3f} | {TAU2_US * scale:.3f} "
                     f"| {c2_pf(scale):.2f} | {tpeak:.0f} | {gain:.3g} |")
    return "\n".join(lines)


def c2_pf(scale):
    """C2 as drawn at the pole scale k: its share of the trim on each side of code 0."""
    share = C2_SHARE_BELOW if scale < 1 else C2_SHARE_ABOVE
    return C2_PF * (1 + share * (scale - 1))


def trim_sentence(values, sweep):
    gains = [sweep[code][1] for code in TRIM_CODES]
    rises = "rises at every step" if figure(values, "trim_monotonic", "tt") >= 1 else "does not rise at every step"
    text = (f"At tt the peaking {rises} of the code, by at most {figure(values, 'trim_step', 'tt'):.2f} % "
            f"a step, from {sweep[-16][0]:.0f} ns at code -16 to {sweep[15][0]:.0f} ns at code 15. "
            f"Over all 32 codes the gain stays within {min(gains):.3g} to {max(gains):.3g} mV/fC, within "
            f"{figure(values, 'trim_gain_flat', 'tt'):.2f} % of code 0's, OUT's "
            f"baseline at or above {figure(values, 'trim_out_baseline', 'tt'):.3f} V and the highest OUT_SH "
            f"baseline {figure(values, 'trim_outsh_headroom', 'tt'):.3f} V below VDD (trimsweep bench).")
    return textwrap.fill(text, 78)


def locked_limits(row):
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    found = [spec for spec in specs if spec.get("name") == row]
    if not found or "min" not in found[0] or "max" not in found[0]:
        raise RunError(f"{LIMITS} gives no min and max for {row}")
    return found[0]["min"], found[0]["max"]


def peaking_sentence(values):
    low, high = locked_limits("enc_peaking")
    outside = [corner for corner in CORNERS if not low <= figure(values, "enc_peaking", corner) <= high]
    if not outside:
        return f"Every corner's peaking lies within the enc_peaking row's {low} to {high} ns."
    return f"At {', '.join(outside)} the gain bench's search ended outside the enc_peaking row's {low} to {high} ns."


def corner_codes(values):
    lines = ["| corner | code | k | peaking (ns) | gain (mV/fC) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        code = figure(values, "trim_code", corner)
        if code != round(code) or round(code) not in TRIM_CODES:
            raise RunError(f"trim code {code} at {corner} is not a code from -16 to 15")
        code = int(round(code))
        lines.append(f"| {corner} | {code} | {pole_scale(code):.4g} | {figure(values, 'enc_peaking', corner):.0f} "
                     f"| {figure(values, 'gain', corner):.3g} |")
    return "\n".join(lines)


def change_paragraph(values):
    """The wait after a code change, from the codechange bench (rows code_change_*)."""
    settle = [figure(values, "code_change_settle", c) for c in ("tt", "ss_cold")]
    pulse = max(figure(values, "code_change_pulse", c) for c in ("tt", "ss_cold"))
    margin = min(figure(values, "code_change_pulse_headroom", c) for c in ("tt", "ss_cold"))
    left = [figure(values, "code_change_detector_mode", c) for c in ("tt", "ss_cold")]
    text = (
        "TEST_EN high closes VREF_SH's bypass, so VREF_SH follows the VREF_SH "
        "divider's tap as soon as the code moves it, and the divider draws its "
        "current from its own copy of VREF_PA, so a code change leaves VREF_PA and "
        "VF where they are. After a step of five codes either way, OUT is within "
        f"1 mV of the new code's operating point after {1000 * settle[0]:.0f} us at tt "
        f"and {1000 * settle[1]:.0f} us at ss_cold, and a 30 fC pulse 1 ms after the change "
        f"reads within {pulse:.2g} % of the same pulse from the new code's operating "
        f"point, with OUT_SH at least {margin:.2f} V under VDD (codechange bench). "
        "Wait 1 ms after each code change before the next pulse. With TEST_EN "
        "low, VREF_SH follows the tap only through its filter (2.4 to 6.5 GOhm on "
        "30.6 pF, which slews at about 0.2 V/s when the tap steps down): 100 ms "
        f"after a change OUT is still {left[0]:.0f} mV (tt) and {left[1]:.0f} mV "
        "(ss_cold) from its new level. Change the code in test mode only."
    )
    return textwrap.fill(text, 78)


def pins_sentence(values):
    low, typ, high = spread(values, "pins_pulldown")
    states = sum(figure(values, row, corner) for row in ("pins_open_high", "pins_open_mode") for corner in CORNERS)
    if states == 0:
        held = "reads low, so an undriven channel is in detector mode at code 0"
    else:
        held = f"does not always read low ({states:.0f} states read high or in test mode over the corners)"
    text = (f"TEST_EN and each TRIM pin have an internal pull-down to VSS, which draws at most {high:.2f} uA "
            f"from a pin driven to VDD ({typ:.2f} uA at tt). A pin left open, held at VDD/2 through 1 GOhm "
            f"or released from VDD or VDD/2 {held}. With the pins undriven, the gain moves by at most "
            f"{spread(values, 'pins_open_gain')[2]:.2g} % and the OUT baseline "
            f"by at most {spread(values, 'pins_open_baseline')[2]:.2g} mV against the pins driven low "
            f"(openpins bench, every corner).")
    return textwrap.fill(text, 78)


def pending_rows():
    rows = []
    with open("signoff/pending") as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition("  ")
                rows.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(rows) if rows else "- none"


def margin_sentence(run):
    constant = bench_figure(run, "curve_temp", "tt", "pm_min_deg")
    fixed = bench_figure(run, "curve_temp_fixed", "tt", "pm_min_deg")
    text = (f"The worst phase margin over temperature is {constant:.1f} deg with the reference and "
            f"{fixed:.1f} deg with the fixed current")
    if fixed >= constant - 2:
        text += ", so what the reference buys at tt is a steady crossover and rise time rather than margin"
    return textwrap.fill(text + ".", 78)


def core_sentence(run):
    path = os.path.join(os.path.dirname(run), "preamp_core", "report.json")
    if not os.path.isfile(path):
        raise RunError(f"missing {path}: the drawn core's sign-off run")
    with open(path) as handle:
        report = json.load(handle)
    checks = report["checks"]
    states = ", ".join(f"{name} {checks[name]['status']}" for name in ("drc", "lvs", "pex", "spec"))
    day = day_of(path)
    return (f"The sign-off run of signoff/preamp_core.toml of {day} ended "
            f"SIGNOFF {report['verdict']} ({states}).")


def datasheet(run, values, models, name):
    tt = models["tt"]
    sweep = read_trim_sweep(os.path.join(run, "spec", "trimsweep", "tt", "trimsweep.txt"))
    return f"""# parcel-csa datasheet

<!-- written by make datasheet (scripts/datasheet.py) from the run's values; do not edit -->

parcel-csa is a charge-sensitive readout channel for one wire of a wire-plane
detector, in SKY130 (sky130A) on one supply of 1.62 to 1.98 V. It takes 3 to
120 fC of electrons from a detector of up to 250 pF and gives a pulse of
1 us peaking into 10 pF, which falls for signal. A five-bit trim of the
shaper's two poles sets the peaking, and the integrator finds its code with
the detector connected. A constant-gm reference biases the input pair, so the
input transconductance and the loop's crossover follow temperature far less
than with a fixed bias current. A production tester drives a test mode
through two pins.

Every figure below comes from {name} (signoff/parcel.toml, in
{run}), unless it says otherwise. "ext. core" marks the channel
simulated with the preamplifier core from its extracted layout and the other
blocks from their schematics (the sign-off tool labels such runs "schematic"),
"model" the Python noise model fitted at each corner, "RTL" the Icarus bench
of rtl/test_ctrl.sv and "routed" the OpenROAD flow's routed netlist. Minimum
and maximum are over the five corners (tt 1.8 V 27 C; ss 1.62 V at -40 and
85 C with high R and C; ff 1.98 V at -40 and 85 C with low R and C), and
typical is tt. Every figure that depends on the shaping is taken at the trim
code that the bench's own calibration search chose at that corner (Test mode
and calibration).

## Block diagram

```
 TEST_EN ───[pull-down]─┬─► test_ctrl ─TR0..TR8, TC0..TC8─► shaper poles, bias_dist divider
 TRIM4..0 ─[pull-downs]─┘         │ PARK, MON_EN
 TEST_IN ──────────┬─[nFET pull-down to VSS while PARK]
                 Cinj 100 fF
                   │
 IN ─(Cdet)────────┴─► preamp_core ─OUT_PA──► shaper ─OUT_SH─► buffer ─► OUT (10 pF)
            Cf 0.5p ∥ Rf 2M, IN to OUT_PA     PZ + CR-RC        nFET follower
                                              trimmed poles
                  VF, VBPF ▲
                 input_filter ◄─ POR
                           ▲
 cgm_ref ─IREF─► bias_dist ─VBP VBPC VBN VBNC VREF_PA VREF_SH POR─► all blocks; IMON ◄ 1:100
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IN | input | detector wire; electrons are signal |
| OUT | output | shaped pulse into 10 pF, falls for signal |
| TEST_EN | input | 1 selects test mode: TEST_IN drives Cinj, the bias monitor is steered to IMON; pulled down |
| TEST_IN | input | tester step into the 100 fF injection capacitor; held at VSS while TEST_EN is 0 |
| IMON | output | 1/100 of the preamplifier's tail current, into a tester held at 0.9 V |
| TRIM4..TRIM0 | input | shaper trim code, two's complement (TRIM4 the sign), 0 nominal; pulled down |

{pins_sentence(values)}

## Operating conditions

| parameter | minimum | maximum | unit |
|---|---|---|---|
| supply | 1.62 | 1.98 | V |
| supply ramp, 0 V to VDD | | 1 | ms |
| temperature | -40 | 85 | C |
| detector capacitance | 10 | 250 | pF |
| input charge | 3 | 120 | fC |
| load on OUT | | 10 | pF |

## Electrical characteristics

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
{characteristics(run, values, models)}

![OUT for 3, 30 and 120 fC](pulses.png)

OUT for 3, 30 and 120 fC into 250 pF at tt (curve_pulses bench, ext. core;
scripts/plot_pulses.py).

## Noise

The ENC is taken from .noise of the whole channel at OUT, integrated from 1 Hz
to 100 MHz, over the response per electron of the same deck; res_xhigh_po's
body noise, which ngspice leaves out, is added as 4kT/R. The model takes its
parameters from block benches at each corner (the preamplifier's
transimpedance and input noise at 10 and 250 pF, the shaper's transfer and
noise, Rf and the shaper's resistors from replicas with the kit's tempco),
and integrates its densities through its own transfer function. At tt it
gives {tt['enc_model_e']:.0f} e against the transistors' {tt['enc_transistors_e']:.0f} e.

{model_table(models)}

![ENC against peaking time and detector capacitance](enc_sweep.png)

ENC from the model at tt and at the worst corner, with the transistors' 250 pF
points (model/sweep.py, which writes the table doc/enc_sweep.csv too). The
peaking sweep scales the shaper's two poles together, so the preamplifier's
rise and the output poles stay as built.

## Loop and temperature

![loop gain at 10 and 250 pF](loop_gain.png)

Loop gain of the preamplifier, broken between OUT_PA and FB (Middlebrook), at
tt with 10 and 250 pF at IN (curve_loop bench, scripts/plot_loop.py).

![gm and crossover against temperature](gm_temperature.png)

Input gm and loop crossover at 250 pF against temperature at tt, for the
channel and for the same channel fed from a fixed bias current equal to the
reference's at 27 C, which the bench puts in place of cgm_ref (curve_temp and
curve_temp_fixed benches, scripts/plot_gm_temperature.py). The constant-gm reference holds gm within
{values[('gm_temp', 'tt')]:.1f} % from -40 to 85 C, where the fixed current lets it move by
{bench_figure(run, 'curve_temp_fixed', 'tt', 'gm_spread_pct'):.1f} %.
{margin_sentence(run)}

## Test mode and calibration

### Shaper trim

TRIM4..TRIM0 set a two's-complement code c from -16 to 15, and code 0 (every
pin low) is the nominal setting. The code scales both shaping poles by k,
which is 1 + 0.028125 c below code 0 (down to 0.55) and 1 + 0.05 c from code 0
up (up to 1.75). tau1 = (Rs || Rpz)(Cpz + Cx) grows with switched MIM units
Cx, and tau2 = R2 C2 with switched MIM units of C2 and switched segments of
R2, whose switches test_ctrl decodes from the code. The pole-zero zero stays
on Rpz Cpz = Rf Cf. Part of the peaking (the preamplifier's rise at 250 pF,
the shaper's op-amp and the output pole) does not scale with k, so the
peaking changes by a smaller ratio than k, and at a fixed C2 the peak per fC
would grow with k. C2 therefore grows with k too, as 1 + 0.28 (k - 1) below
code 0 and 1 + 0.08 (k - 1) from code 0 up, and R2 takes the rest of tau2.
These steps flatten the gain over the codes at tt. They are not set to
cancel the MIM corner, because silicon's R and C do not vary together as the
corner models do. The shaper's DC gain R2/(Rs + Rpz) moves with the code,
and bias_dist's VREF_SH divider, a copy of the shaper's resistor string
switched by the same code, follows it to hold OUT's baseline.

The table gives tau1, tau2 and C2 as drawn (tau1 and tau2 are k times 0.30
and 1.10 us, and move with the corner's R and C), and the peaking and gain at
tt from the trimsweep bench, a 30 fC detector pulse into 250 pF at each code.

{trim_table(sweep)}

{trim_sentence(values, sweep)}

### Calibration

The code is found in the system, with the detector connected, from the
channel's response at OUT. The production tester cannot set it, because the
preamplifier rises much faster with the tester's 10 pF fixture than with the
250 pF detector. The integrator drives TRIM4..TRIM0 from a register and
calibrates as follows:

1. Raise TEST_EN and keep it high until the code is kept. Set code 0 and
   inject 30 fC into IN with the detector connected, as a detector pulse or
   as a test pulse through Cinj by the protocol below.
2. Read the peaking time, from the start of the pulse to OUT's extreme.
3. Step to the code whose k should give 1 us, taking three quarters of the
   measured peaking per unit of k as the slope, and measure again.
4. Take at most two secant steps on k through the two codes nearest 1 us,
   measuring at each.
5. Keep the code whose peaking is nearest 1 us.

{change_paragraph(values)}

Every bench whose figure depends on the shaping runs this search with a
detector pulse. The gain bench chose these codes:

{corner_codes(values)}

{textwrap.fill(peaking_sentence(values), 78)}

### Test mode

With TEST_EN low, PARK holds TEST_IN's end of Cinj at VSS and the monitor's
current is steered to VSS. With TEST_EN high, the tester holds TEST_IN at 0 V,
ramps it to its 1.2 V idle over at least 20 us, waits at least 30 us, steps it
down by Q/100 fF (30 mV to 1.2 V) with a 10 ns edge through 50 ohm, and ramps
it back. The fixture puts 10 pF on IN in place of the detector. One
calibration at 30 fC gives the ratio of the detector response to the test
response, and that ratio times the test response then predicts the detector
response from 3 to 120 fC within {spread(values, 'testpulse')[2]:.2f} % at
every corner. IMON carries 1/100 of the preamplifier's tail current while
TEST_EN is high, and VREF_SH's filter is bypassed, which holds VREF_SH on the
divider's tap.

## Power-up

The reference starts on a 10 us supply ramp at every corner (start-up ratio
{spread(values, 'startup')[0]:.3f} to {spread(values, 'startup')[2]:.3f}). A power-on timer in bias_dist
bypasses the VF and VREF_SH filters, and OUT is
within {spread(values, 'powerup_settle')[2]:.2f} mV of its operating point 10 ms after the ramp.
This figure is for a 10 us ramp. The bypass ends 2.3 to 3.3 ms after the
reference starts, so the supply must reach its level within 1 ms. On a
slower ramp VF and VREF_SH settle through their GOhm filters over seconds,
and OUT's baseline is off until they have settled.

## Drawn core

![the drawn core](preamp_core_layout.png)

The preamplifier core with its feedback and injection network, drawn by
layout/preamp_core.py: common-centroid input pair with dummies and guard
rings (picture by layout/plot_layout.py). {core_sentence(run)}

## Known limits

These items stand in signoff/pending.

{pending_rows()}
"""


def main(run, sheet_path, readme_path):
    try:
        values = read_values(os.path.join(run, "spec", "values.csv"))
        models = {record["corner"]: record for record in load_all(os.path.join(run, "spec", "model"))}
        name = run_name(run)
        sheet = datasheet(run, values, models, name)
        table = results_table(values)
    except (RunError, BenchError, KeyError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    with open(sheet_path, "w") as handle:
        handle.write(sheet)
    with open(readme_path) as handle:
        readme = handle.read()
    if MARK_BEGIN not in readme or MARK_END not in readme:
        print(f"datasheet: {readme_path} has no results markers", file=sys.stderr)
        return 1
    before, rest = readme.split(MARK_BEGIN, 1)
    _, after = rest.split(MARK_END, 1)
    gain = [values[("gain", c)] for c in CORNERS]
    spread_pct = 100 * max(abs(g / gain[0] - 1) for g in gain[1:])
    block = (f"{MARK_BEGIN}\nFrom {name} (signoff/parcel.toml), with the preamplifier core\n"
             f"simulated from its extraction. Gain spread over the corners: {spread_pct:.1f} %\n"
             f"(limit 20 %).\n\n{table}\n{MARK_END}")
    with open(readme_path, "w") as handle:
        handle.write(before + block + after)
    print(f"datasheet: {sheet_path} and the table in {readme_path}, from {name}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: datasheet.py RUN_FOLDER DATASHEET.md README.md", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
