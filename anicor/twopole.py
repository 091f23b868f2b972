"""The held closed loop as two poles, fitted to an AC table, and its chopping loss.

The closed loop of a two-stage Miller amplifier with feedback factor beta = 1/G (G the
noise gain, 1 + R2/R1 of the divider) is, relative to DC,

    H(f) = 1 / (1 + j f/f1 - f^2 / (f1 f2)),      f1 = beta f_u,

with f_u the open loop's unity-gain frequency and f2 its second (output) pole. The
noise gain moves f1 only: at another code c, f1(c) = f1(32) G(32) / G(c), while f2 stays.

Fit.  1/h = (1 + j f x1 - f^2 x2) / G0 with x1 = 1/f1 and x2 = 1/(f1 f2) is linear in
1/G0, x1/G0 and x2/G0: one least-squares solve over the table up to FIT_TOP, each point's
real and imaginary parts weighted by |h| (relative errors). The DC gain G0 is an unknown
of its own, so the table's first point need not be DC. Above FIT_TOP the loop's third
pole and the switches' feedthrough take over.

Loss.  As anicor.attenuation, for a square-wave chop at f_chop,

    e = 1 - (8/pi^2) sum_{k odd} Re H(k f_chop) / k^2,

summed here for many (f1, f2) at once (arrays), to the harmonic K at which the neglected
tail is below attenuation.TAIL_LIMIT for every element, plus the tail's asymptote
Re H_K K^2 sum_{k odd > K} 1/k^4 (Re H falls as 1/f^2 for one pole and for two).
f2 = inf gives the single pole, whose closed form (2 tau/Th) tanh(Th/(2 tau)) the tests
hold it to.
"""

from __future__ import annotations

import math

import numpy as np

from anicor import attenuation

FIT_TOP = 1e5             # Hz: the table up to here; e within 0.004 points of the table's at 1 to 100 kHz (note 70)
K_CAP = 400_001           # odd harmonic at most; a response that needs more is refused
_CHUNK = 2_000_000        # elements of the (points x harmonics) array per block


def response(f, f1, f2):
    """H(f) = 1 / (1 + j f/f1 - f^2/(f1 f2)); f2 = inf is one pole at f1."""
    f = np.asarray(f, dtype=float)
    return 1.0 / (1.0 + 1j * f / f1 - f * f / (f1 * f2))


def fit(freqs, h, f_top=FIT_TOP):
    """(f1, f2) of the two-pole closed loop fitted to a table (freqs ascending from well
    below f1, h complex with any gain and sign).

    1/h = p0 + j f p1 - f^2 p2 with p0 = 1/G0, p1 = x1/G0, p2 = x2/G0 (G0 the DC gain):
    real and imaginary parts of the points up to f_top, each weighted by |h| (relative
    errors), one real least-squares solve; f1 = p0/p1, f2 = p1/p2. Raises ValueError on a
    table that is not finite, not ascending, starts above f_top/300 or ends below f_top,
    or gives no pair of poles in the left half plane."""
    f = np.asarray(freqs, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 3:
        raise ValueError("freqs and h must be 1-D of equal length, at least 3 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError("table holds NaN or infinity")
    if not np.all(np.diff(f) > 0):
        raise ValueError("frequencies must be strictly ascending")
    if not f[0] <= f_top / 300.0:
        raise ValueError(f"table starts at {f[0]:g} Hz, above f_top/300 = {f_top / 300:g} Hz")
    if f[-1] < f_top:
        raise ValueError(f"table ends at {f[-1]:g} Hz, below the fit's {f_top:g} Hz")
    sel = f <= f_top
    if np.count_nonzero(sel) < 10:
        raise ValueError(f"fewer than 10 points up to {f_top:g} Hz")
    if np.any(h[sel] == 0):
        raise ValueError("response is zero in the fit band")
    fs, hs = f[sel], h[sel]
    w = np.abs(hs)
    y = 1.0 / hs
    zero = np.zeros_like(fs)
    a = np.vstack([np.column_stack([w, zero, -fs ** 2 * w]),       # Re: p0 - f^2 p2
                   np.column_stack([zero, fs * w, zero])])          # Im: f p1
    rhs = np.concatenate([y.real * w, y.imag * w])
    (p0, p1, p2), *_ = np.linalg.lstsq(a, rhs, rcond=None)
    x1, x2 = p1 / p0, p2 / p0
    if not (x1 > 0 and x2 > 0):
        raise ValueError(f"no two-pole fit: 1/f1 = {x1:.3g}, 1/(f1 f2) = {x2:.3g} "
                         "(a pole in the right half plane or a sign swapped)")
    return float(1.0 / x1), float(x1 / x2)


def _odd_inverse_fourth_tail(k_last):
    """sum_{k odd > k_last} 1/k^4 (Euler-Maclaurin, residual O(k^-7))."""
    a = k_last + 2.0
    return 1.0 / (6.0 * a ** 3) + 1.0 / (2.0 * a ** 4) + 2.0 / (3.0 * a ** 5)


def _harmonics_needed(f1, f2, f_chop):
    """Smallest odd K at which the tail bound (2/pi^2) |H_K| / K is below
    attenuation.TAIL_LIMIT for every element (|H| falls at least as 1/f beyond it)."""
    def worst(k):
        return float(np.max(attenuation.tail_bound(np.abs(response(k * f_chop, f1, f2)), k)))
    k = 1
    while worst(k) >= attenuation.TAIL_LIMIT:
        k = 2 * k + 1
        if k > K_CAP:
            raise ValueError(f"more than {K_CAP} harmonics needed")
    lo = (k - 1) // 2          # worst(lo) >= limit (or lo = 0), worst(k) < limit
    while k - lo > 2:          # bisection on odd k
        mid = (lo + k) // 2
        mid += 1 - mid % 2
        if mid >= k:
            break
        if worst(mid) < attenuation.TAIL_LIMIT:
            k = mid
        else:
            lo = mid
    return k


def loss(f1, f2, f_chop):
    """Chopping loss e = 1 - (8/pi^2) sum_{k odd} Re H(k f_chop)/k^2 of the two-pole loop,
    elementwise over f1 and f2 (broadcast), with the tail's asymptote."""
    f_chop = float(f_chop)
    if not (f_chop > 0 and math.isfinite(f_chop)):
        raise ValueError("f_chop must be positive and finite")
    f1, f2 = np.broadcast_arrays(np.asarray(f1, dtype=float), np.asarray(f2, dtype=float))
    if not (np.all(np.isfinite(f1)) and np.all(f1 > 0) and np.all(f2 > 0)
            and not np.any(np.isnan(f2))):
        raise ValueError("f1 must be positive and finite, f2 positive (inf: one pole)")
    shape = f1.shape
    a1, a2 = f1.ravel(), f2.ravel()
    k_last = _harmonics_needed(a1, a2, f_chop)
    k = np.arange(1.0, k_last + 1.0, 2.0)
    s = np.empty(a1.size)
    step = max(1, _CHUNK // k.size)
    for i in range(0, a1.size, step):
        h = response(k[None, :] * f_chop, a1[i:i + step, None], a2[i:i + step, None])
        s[i:i + step] = (np.sum(h.real / k ** 2, axis=1)
                         + h[:, -1].real * k_last ** 2 * _odd_inverse_fourth_tail(k_last))
    return (1.0 - attenuation.FOLD * s).reshape(shape)

