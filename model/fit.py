# ------------------------------------------------------------------------------
# fit.py    Rational fits of the transistor chain's AC transfers
# ------------------------------------------------------------------------------

import numpy as np


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Rational fit
# ------------------------------------------------------------------------------

def fit_rational(freq, h, num_order, den_order, iterations=8, scale=2 * np.pi * 10e6):
    """Fit h(s) = N(s) / D(s) with D(0) = 1 and relative error weighting.

    Linearised least squares on h D - N, reweighted by 1 / |h D_previous|
    (Sanathanan-Koerner). s is scaled by `scale` inside the solve, because the
    coefficients span many decades. Returns (num, den), lowest order first.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise FitError("frequency and response differ in length")
    unknowns = num_order + 1 + den_order
    if len(freq) < unknowns + 2:
        raise FitError(f"{len(freq)} points for {unknowns} coefficients")
    if not np.all(np.isfinite(h)) or np.any(h == 0) or np.any(freq <= 0):
        raise FitError("response holds zeros, non-finite values or non-positive frequencies")

    s = 2j * np.pi * freq / scale
    den_previous = np.ones_like(s)
    for _ in range(iterations):
        weight = 1.0 / np.abs(h * den_previous)
        columns = [s ** i for i in range(num_order + 1)]
        columns += [-h * s ** j for j in range(1, den_order + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = h * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        rhs = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(stacked, rhs, rcond=None)
        num = solution[:num_order + 1]
        den = np.concatenate([[1.0], solution[num_order + 1:]])
        den_previous = np.polyval(den[::-1], s)

    num = np.array([c / scale ** i for i, c in enumerate(num)])
    den = np.array([c / scale ** j for j, c in enumerate(den)])
    return num, den


def response(num, den, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return np.polyval(np.asarray(num)[::-1], s) / np.polyval(np.asarray(den)[::-1], s)


def worst_error(num, den, freq, h):
    """Largest relative deviation of the fit from the data, in per cent."""
    return float(np.max(np.abs(response(num, den, freq) / np.asarray(h) - 1.0)) * 100)


def band(freq, h, low, high):
    freq = np.asarray(freq, dtype=float)
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 10:
        raise FitError(f"fewer than 10 points between {low:g} and {high:g} Hz")
    return freq[keep], np.asarray(h)[keep]


# ------------------------------------------------------------------------------
# TIA1: pre per anode current = r1 / (1 + a1 s + a2 s^2)
# ------------------------------------------------------------------------------
# The bands stop where the sections stop being second or third order. The
# pulse has little energy above 10 MHz, so the peak depends on the fit below.

def fit_tia1(freq, z, low=10e3, high=30e6):
    freq, z = band(freq, z, low, high)
    num, den = fit_rational(freq, z, 0, 2)
    r1, a1, a2 = num[0], den[1], den[2]
    if r1 <= 0:
        raise FitError(f"TIA1 transimpedance {r1:g} Ohm is not positive")
    if a1 <= 0 or a2 < 0:
        raise FitError(f"TIA1 denominator 1 + {a1:g} s + {a2:g} s^2 is not stable")
    return {"r1": r1, "a1": a1, "a2": a2, "error": worst_error(num, den, freq, z)}


# ------------------------------------------------------------------------------
# TIA2: out per current into pzo = -r2 / ((1 + s t2)(1 + b1 s + b2 s^2))
# ------------------------------------------------------------------------------

def split_cubic(den):
    """Split 1 + d1 s + d2 s^2 + d3 s^3 into (1 + s t2)(1 + b1 s + b2 s^2).

    t2 is the slowest real pole. The rest gives b1 and b2, real whether its
    roots are a complex pair or two real poles. Where R2 C2 and the loop
    merge into a complex pair, the one real pole left is a fast one, so t2
    is then not R2 C2; t2 + b1, the section's first moment, still follows it.
    """
    d0, d1, d2, d3 = den
    if d3 <= 0:
        raise FitError("cubic denominator has no third-order term")
    roots = np.roots([d3, d2, d1, d0])
    if np.any(roots.real >= 0):
        raise FitError(f"denominator has a pole in the right half-plane: {roots}")
    real = [r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r)]
    if not real:
        raise FitError("denominator has no real pole")
    slowest = max(real)
    t2 = -1.0 / slowest
    others = list(roots)
    others.pop(int(np.argmin(np.abs(roots - slowest))))
    p1, p2 = others
    b2 = (1.0 / (p1 * p2)).real
    b1 = (-(p1 + p2) / (p1 * p2)).real
    return t2, b1, b2


def fit_tia2(freq, z, low=10e3, high=15e6):
    freq, z = band(freq, z, low, high)
    num, den = fit_rational(freq, z, 0, 3)
    if num[0] >= 0:
        raise FitError(f"TIA2 transimpedance at DC is {num[0]:g} Ohm, not negative")
    t2, b1, b2 = split_cubic(den)
    if b1 < 0 or b2 < 0:
        raise FitError(f"TIA2 loop 1 + {b1:g} s + {b2:g} s^2 is not stable")
    return {"r2": -num[0], "t2": t2, "b1": b1, "b2": b2, "delay": den[1],
            "d1": den[1], "d2": den[2], "error": worst_error(num, den, freq, z)}


# ------------------------------------------------------------------------------
# Pole-zero pair: current into pzo per pre = (1 + s tz) / Rpz
# ------------------------------------------------------------------------------

def fit_pole_zero(freq, y, rpz, low=10e3, high=10e6):
    freq, y = band(freq, y, low, high)
    num, den = fit_rational(freq, y, 1, 0)
    if num[0] <= 0:
        raise FitError(f"pole-zero conductance at DC is {num[0]:g} S, not positive")
    tz = num[1] / num[0]
    if tz <= 0:
        raise FitError(f"pole-zero time constant {tz:g} s is not positive")
    return {"tz": tz, "cpz": tz / rpz, "r_ac": 1.0 / num[0],
            "error": worst_error(num, den, freq, y)}
