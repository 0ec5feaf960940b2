import math

import numpy as np
from scipy import optimize

from channel import Preamp, Shaper, preamp_transimpedance, shaper_transfer
from spice import BenchError

# BANDS OF THE FITS (Hz)
TRANSFER_BAND = (100.0, 30e6)
NOISE_BAND = (1e3, 5e6)
SHAPER_BAND = (100.0, 5e6)


def _band(f, band):
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"fewer than 10 points in {band[0]:g}..{band[1]:g} Hz")
    return keep


def _log_ratio(model, measured):
    """Real and imaginary parts of ln(model/measured): the error in nepers and radians."""
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def _check(result, what, limit=0.05):
    """A fit that did not converge, or whose rms error exceeds the limit, is unusable."""
    rms = math.sqrt(np.mean(result.fun ** 2))
    if not result.success or not np.isfinite(rms):
        raise BenchError(f"{what}: the fit did not converge ({result.message})")
    if rms > limit:
        raise BenchError(f"{what}: rms error {rms:.3f} of the fit exceeds {limit}")
    return rms


def fit_preamp(rf, measured):
    """Cf, the loop's Cin and the open-loop gain from the transimpedance.

    measured maps each detector capacitance to (f, transimpedance), complex.
    Rf is the replica's, at this corner with its tempco.
    """
    if len(measured) < 2:
        raise BenchError("the preamplifier fit needs two detector capacitances")

    def build(x):
        cf, cin, a0, f1, f2 = np.exp(x)
        return Preamp(rf=rf, cf=cf, cin=cin, cs=0.0, a0=a0, f1=f1, f2=f2)

    def residual(x):
        p = build(x)
        parts = []
        for cdet, (f, z_meas) in measured.items():
            keep = _band(f, TRANSFER_BAND)
            s = 2j * math.pi * f[keep]
            parts.append(_log_ratio(preamp_transimpedance(s, p, cdet), z_meas[keep]))
        return np.concatenate(parts)

    # Cf, Cin, A0, f1 (so that GBW is 300 MHz) and f2, each within its bounds
    start = np.log([0.5e-12, 10e-12, 1e4, 3e4, 50e6])
    bounds = (np.log([0.1e-12, 0.1e-12, 10.0, 1.0, 1e6]), np.log([5e-12, 200e-12, 1e8, 1e7, 10e9]))
    result = optimize.least_squares(residual, start, bounds=bounds, xtol=1e-12, ftol=1e-12)
    rms = _check(result, "preamplifier transfer")
    return build(result.x), rms


def _noise_terms(p, measured, cs):
    """Basis and target of the input noise fit for one Cs, in relative error."""
    rows, target = [], []
    for cdet, (f, density) in measured.items():
        keep = _band(f, NOISE_BAND)
        f, power = f[keep], density[keep] ** 2
        admittance = np.abs(1 / p.rf + 2j * math.pi * f * (cdet + cs + p.cf)) ** 2
        basis = np.column_stack([np.ones_like(f), admittance, admittance / f, admittance / f ** 2])
        rows.append(basis / power[:, None])
        target.append(np.ones_like(f))
    return np.vstack(rows), np.concatenate(target)


def _nnls(basis, target):
    scale = basis.max(axis=0)
    if np.any(scale <= 0):
        raise BenchError("a term of a noise fit has no weight")
    coeff, _ = optimize.nnls(basis / scale, target)
    coeff = coeff / scale
    return coeff, math.sqrt(np.mean((basis @ coeff - target) ** 2))


def fit_input_noise(p, measured):
    """Series white and 1/f densities, Cs, and the other parallel density at IN.

    measured maps each detector capacitance to (f, input-referred current
    density in A/sqrt(Hz), with no res_xhigh_po noise in it). The model is
    i^2 = ip2 + (ew2 + af/f + ef2/f^2) |1/Rf + s (Cdet + Cs + Cf)|^2: linear in
    ip2, ew2, af and ef2 (non-negative least squares), and Cs is searched,
    which two detector capacitances make possible. The 1/f^2 term is the
    reference's noise that VF's filter lets through.
    """
    if len(measured) < 2:
        raise BenchError("the input noise fit needs two detector capacitances")

    def error(log_cs):
        return _nnls(*_noise_terms(p, measured, math.exp(log_cs)))[1]

    search = optimize.minimize_scalar(error, bounds=(math.log(0.1e-12), math.log(200e-12)),
                                      method="bounded", options={"xatol": 1e-4})
    cs = math.exp(search.x)
    (ip2, ew2, af, ef2), rms = _nnls(*_noise_terms(p, measured, cs))
    if ew2 <= 0 or rms > 0.1 or not search.success:
        raise BenchError(f"input noise: unusable fit (white {ew2:.3g}, rms {rms:.3f})")
    return ew2, af, ef2, ip2, cs, rms


def fit_shaper(f, transfer):
    """G0, the pole-zero zero, the two shaping poles, the output pole and the op-amp's pole."""
    keep = _band(f, SHAPER_BAND)
    f, measured = f[keep], transfer[keep]

    def build(x):
        g0, tz, t1, t2, t3, t4 = np.exp(x)
        return Shaper(g0=g0, tz=tz, t1=t1, t2=t2, t3=t3, t4=t4)

    def residual(x):
        return _log_ratio(shaper_transfer(2j * math.pi * f, build(x)), measured)

    # the output pole starts near Ro Cout (50 ns), the op-amp's near 10 ns
    start = np.log([abs(measured[0]), 1e-6, 0.3e-6, 1.1e-6, 50e-9, 10e-9])
    # the zero and the slow pole trade against each other, so the search can
    # take more than the default evaluations (600 at tt with the C2 trim units)
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12,
                                    max_nfev=20000)
    rms = _check(result, "shaper transfer")
    shaper = build(result.x)
    t1, t2 = sorted((shaper.t1, shaper.t2))
    t4, t3 = sorted((shaper.t3, shaper.t4))
    return Shaper(shaper.g0, shaper.tz, t1, t2, t3, t4), rms


def fit_post_noise(sh, f, density):
    """The shaper's and buffer's own noise at OUT: shaped (referred to OUT_PA) and unshaped.

    S = |H_sh|^2 (post_w2 + post_f/f) + (out_w2 + out_f/f) / |1 + s t3|^2,
    by non-negative least squares in relative error.
    """
    keep = _band(f, NOISE_BAND)
    f, power = f[keep], density[keep] ** 2
    s = 2j * math.pi * f
    shaped = np.abs(shaper_transfer(s, sh)) ** 2
    unshaped = 1 / np.abs(1 + s * sh.t3) ** 2
    basis = np.column_stack([shaped, shaped / f, unshaped, unshaped / f]) / power[:, None]
    coeff, rms = _nnls(basis, np.ones_like(f))
    if rms > 0.2:
        raise BenchError(f"shaper noise: unusable fit (rms {rms:.3f})")
    return tuple(coeff) + (rms,)
