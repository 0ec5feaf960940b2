import math
import os
from dataclasses import dataclass, asdict

# one thread a process: the model's matrices are small, and BLAS threads only contend
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy import integrate, signal  # noqa: E402

BOLTZMANN = 1.380649e-23        # J/K
ELECTRON = 1.602176634e-19      # C
KELVIN = 273.15
US = 1e-6                       # time unit of the polynomials, so their coefficients stay near 1


@dataclass
class Preamp:
    rf: float           # feedback resistor (ohm)
    cf: float           # feedback capacitor (F)
    cin: float          # capacitance at IN that the loop sees besides Cdet and Cf (F)
    cs: float           # capacitance that the series noise drives besides Cdet and Cf (F)
    a0: float           # open-loop DC gain; 0 for an ideal amplifier
    f1: float           # dominant pole (Hz)
    f2: float           # second pole (Hz)


@dataclass
class Shaper:
    g0: float           # DC gain magnitude from OUT_PA to OUT
    tz: float           # pole-zero zero, Rpz Cpz (s)
    t1: float           # CR pole, (Rs || Rpz)(Cpz + Cx) (s)
    t2: float           # RC pole, R2 C2 (s)
    t3: float           # output pole, the buffer's Ro into 10 pF (s)
    t4: float           # the shaper op-amp's own closed-loop pole (s)


@dataclass
class Noise:
    ew2: float          # series white density at the preamp's input (V^2/Hz)
    af: float           # series 1/f coefficient: density af/f (V^2)
    ef2: float          # series 1/f^2 coefficient, the filtered reference on VF: density ef2/f^2 (V^2 Hz)
    ip2: float          # parallel density at IN besides Rf (A^2/Hz)
    post_w2: float      # shaper and buffer: white density referred to OUT_PA (V^2/Hz)
    post_f: float       # shaper and buffer: 1/f coefficient referred to OUT_PA (V^2)
    out_w2: float       # buffer and its bias: white density at OUT behind the output pole (V^2/Hz)
    out_f: float        # buffer and its bias: 1/f coefficient at OUT (V^2)
    rpz: float          # a res_xhigh_po, for its 4kT/R (ohm); 0 leaves the term out
    r2: float           # the same for R2's body at the trim code (fixed part and segments in the string)
    rs: float           # a res_xhigh_po, for its 4kT/R and the network's transfer (ohm)
    cpz: float          # Cpz, across Rpz (F)
    cx: float           # trim capacitance from X to ground at the trim code (F)
    temp_c: float       # for 4kT


@dataclass
class Channel:
    preamp: Preamp
    shaper: Shaper
    noise: Noise
    cdet: float         # detector capacitance (F)

    def as_dict(self):
        return asdict(self)

    @staticmethod
    def from_dict(data):
        return Channel(Preamp(**data["preamp"]), Shaper(**data["shaper"]),
                       Noise(**data["noise"]), data["cdet"])


# TRANSFER FUNCTIONS (s in rad/s)

def feedback_impedance(s, p):
    """Zf = Rf / (1 + s Rf Cf)."""
    return p.rf / (1 + s * p.rf * p.cf)


def open_loop_gain(s, p):
    """A(s) = A0 / ((1 + s/w1)(1 + s/w2)); None for an ideal amplifier."""
    if p.a0 <= 0:
        return None
    return p.a0 / ((1 + s / (2 * math.pi * p.f1)) * (1 + s / (2 * math.pi * p.f2)))


def preamp_transimpedance(s, p, cdet):
    """OUT_PA per current into IN: -Zf / (1 + (1 + Zf s C)/A), C = Cdet + Cin."""
    zf = feedback_impedance(s, p)
    a = open_loop_gain(s, p)
    if a is None:
        return -zf
    return -zf / (1 + (1 + zf * s * (cdet + p.cin)) / a)


def shaper_transfer(s, sh):
    """OUT per OUT_PA: -G0 (1 + s tz) / ((1 + s t1)(1 + s t2)(1 + s t3)(1 + s t4))."""
    poles = (1 + s * sh.t1) * (1 + s * sh.t2) * (1 + s * sh.t3) * (1 + s * sh.t4)
    return -sh.g0 * (1 + s * sh.tz) / poles


def channel_transfer(s, ch):
    """OUT per current into IN."""
    return preamp_transimpedance(s, ch.preamp, ch.cdet) * shaper_transfer(s, ch.shaper)


# THE SAME AS POLYNOMIALS IN s*US, FOR THE TIME RESPONSE

def _poly_first_order(tau):
    return np.array([tau / US, 1.0])


def channel_polynomials(ch):
    p, sh = ch.preamp, ch.shaper
    n_z, d_z = np.array([p.rf]), _poly_first_order(p.rf * p.cf)
    c_total = ch.cdet + p.cin
    if p.a0 <= 0:
        num, den = -n_z, d_z
    else:
        n_a = np.array([p.a0])
        d_a = np.polymul(_poly_first_order(1 / (2 * math.pi * p.f1)),
                         _poly_first_order(1 / (2 * math.pi * p.f2)))
        # -Zf A / (A + 1 + Zf s C) with Zf = n_z/d_z and A = n_a/d_a
        num = -np.polymul(n_z, n_a)
        s_nz_c = np.polymul(np.array([c_total / US, 0.0]), n_z)
        den = np.polyadd(np.polyadd(np.polymul(n_a, d_z), np.polymul(d_a, d_z)),
                         np.polymul(s_nz_c, d_a))
    num = np.polymul(num, -sh.g0 * _poly_first_order(sh.tz))
    for tau in (sh.t1, sh.t2, sh.t3, sh.t4):
        den = np.polymul(den, _poly_first_order(tau))
    return num, den


def pulse_response(ch, charge, width=10e-9, duration=20e-6, step=5e-9):
    """OUT's excursion for a rectangular current pulse carrying charge into IN."""
    num, den = channel_polynomials(ch)
    system = signal.lti(num, den)
    time = np.arange(0.0, duration, step)
    current = np.where(time < width, charge / width, 0.0)
    # zero-order hold, so that the pulse carries exactly its charge
    _, out, _ = signal.lsim(system, current, time / US, interp=False)
    return time, out


def response_per_electron(ch):
    """Largest excursion of OUT from its baseline per electron (V), and the time of it.

    The extreme between samples comes from the parabola through the three
    samples around it.
    """
    charge = 1e-15
    time, out = pulse_response(ch, charge)
    out = np.abs(out)
    k = int(np.argmax(out))
    if k == 0 or k == len(out) - 1:
        raise ValueError("the pulse response has no extreme inside its window")
    before, peak, after = out[k - 1], out[k], out[k + 1]
    bend = before - 2 * peak + after
    shift = 0.5 * (before - after) / bend if bend < 0 else 0.0
    top = peak - 0.25 * (before - after) * shift
    step = time[1] - time[0]
    return top * ELECTRON / charge, time[k] + shift * step


# NOISE DENSITIES AT OUT (V^2/Hz)

TERMS = ("series_white", "series_flicker", "reference", "parallel", "shaper")


def output_noise_density(f, ch, terms=TERMS):
    p, sh, n = ch.preamp, ch.shaper, ch.noise
    s = 2j * math.pi * f
    four_kt = 4 * BOLTZMANN * (n.temp_c + KELVIN)
    total = np.zeros_like(f)

    # at IN: the series sources as the current they drive into Cdet, Cf, Rf
    # and the input pair (Cs: its whole Cgs, since the pair's tail holds still
    # for its own noise), then Rf and the other parallel sources
    series = np.zeros_like(f)
    if "series_white" in terms:
        series = series + n.ew2
    if "series_flicker" in terms:
        series = series + n.af / f
    if "reference" in terms:
        series = series + n.ef2 / f ** 2
    at_input = series * np.abs(1 / p.rf + s * (ch.cdet + p.cs + p.cf)) ** 2
    if "parallel" in terms:
        at_input = at_input + four_kt / p.rf + n.ip2
    total = total + np.abs(channel_transfer(s, ch)) ** 2 * at_input

    # shaper and buffer: their transistors referred to OUT_PA, Rs's 4kT R in
    # series with OUT_PA, and the 4kT/R of Rpz and R2. The input network runs OUT_PA, Rs, X (Cx to
    # ground), Rpz || Cpz, SUM. Rpz's current through Zpz is a voltage in
    # series with Zpz, which Rs and Cx on X refer to OUT_PA as (1 + s Rs Cx).
    # R2's current into SUM is referred to OUT_PA through the network's
    # impedance, Rs + Zpz (1 + s Rs Cx). Zpz takes the bench's Cpz, because
    # the fitted tz trades against t2. The buffer sits behind the output pole
    # only.
    if "shaper" in terms:
        z_pz = n.rpz / (1 + s * n.rpz * n.cpz)
        at_x = 1 + s * n.rs * n.cx
        at_shaper = n.post_w2 + n.post_f / f + four_kt * n.rs
        if n.rpz > 0:
            at_shaper = at_shaper + four_kt / n.rpz * np.abs(z_pz * at_x) ** 2
        if n.r2 > 0:
            at_shaper = at_shaper + four_kt / n.r2 * np.abs(n.rs + z_pz * at_x) ** 2
        total = total + np.abs(shaper_transfer(s, sh)) ** 2 * at_shaper
        total = total + (n.out_w2 + n.out_f / f) / np.abs(1 + s * sh.t3) ** 2
    return total


def frequency_grid(low=1.0, high=100e6, per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * per_decade) + 1)


def enc_electrons(ch, terms=TERMS, gain=None, low=1.0, high=100e6):
    """rms output noise over low..high, over the response per electron (computed if not given)."""
    f = frequency_grid(low, high)
    total = integrate.trapezoid(output_noise_density(f, ch, terms), f)
    if gain is None:
        gain, _ = response_per_electron(ch)
    return math.sqrt(total) / gain


# CLOSED FORMS FOR AN IDEAL CR-RC (tau1 = tau2 = tau), charge in C^2

def enc2_white_series(ew2, c_total, tau):
    return (math.e ** 2 / 8) * ew2 * c_total ** 2 / tau


def enc2_flicker_series(af, c_total):
    return (math.e ** 2 / 2) * af * c_total ** 2


def enc2_parallel(ip2, tau):
    return (math.e ** 2 / 8) * ip2 * tau
