"""Threshold-scan S-curves, the gain line through them, and peaking time."""

import math
from typing import NamedTuple

import numpy as np
from scipy import optimize, special

from ophwin import measure


class SCurve(NamedTuple):
    mu: float
    sigma: float
    mu_error: float
    sigma_error: float


class GainLine(NamedTuple):
    gain: float
    offset: float
    noise_e: float
    worst_deviation: float


def _scan(thresholds, counts, strobes):
    """Checked scan as float arrays, sorted by threshold."""
    x = np.asarray(thresholds, dtype=float)
    k = np.asarray(counts, dtype=float)
    if x.ndim != 1 or k.ndim != 1:
        raise measure.MeasureError("thresholds and counts must be one-dimensional")
    n = np.broadcast_to(np.asarray(strobes, dtype=float), x.shape) if np.ndim(strobes) == 0 \
        else np.asarray(strobes, dtype=float)
    if not x.size == k.size == n.size:
        raise measure.MeasureError(
            f"{x.size} thresholds, {k.size} counts and {n.size} strobe numbers differ in length")
    if x.size < 4:
        raise measure.MeasureError(f"an S-curve needs at least 4 points, not {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(k)) and np.all(np.isfinite(n))):
        raise measure.MeasureError("a threshold, count or strobe number is not finite")
    if np.any(k < 0) or np.any(k != np.round(k)):
        raise measure.MeasureError("counts must be whole numbers of zero or more")
    if np.any(n <= 0) or np.any(n != np.round(n)):
        raise measure.MeasureError("strobe numbers must be whole and above zero")
    if np.any(k > n):
        raise measure.MeasureError("a count exceeds its number of strobes")
    order = np.argsort(x, kind="stable")
    return x[order], k[order], n[order]


def _fraction(x, mu, sigma):
    return 0.5 * special.erfc((x - mu) / (math.sqrt(2.0) * sigma))


def fit_scurve(thresholds, counts, strobes):
    """mu and sigma of an S-curve whose count falls as the threshold rises.

    The fit maximises the binomial likelihood of the counts, and the errors come from its
    Fisher information. Thresholds may come in any order, since they are sorted first.
    strobes is one number for the scan or one per point. At least two points must lie
    strictly inside the transition, because a bare step from full to zero leaves sigma
    unresolved.
    """
    x, k, n = _scan(thresholds, counts, strobes)
    inside = (k > 0) & (k < n)
    if np.all(k == 0) or np.all(k == n):
        raise measure.MeasureError("the scan shows no transition: every count is zero or full")
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two points lie inside the transition")
    fraction = k / n
    if np.polyfit(x - x.mean(), fraction, 1)[0] >= 0:
        raise measure.MeasureError("the counts rise with the threshold")

    # start values from the partial points
    middle = x[inside]
    centre = float(np.average(middle, weights=n[inside] * fraction[inside] * (1 - fraction[inside])))
    spread = max(float(np.ptp(middle)) / 2, float(np.min(np.diff(np.unique(x)))) / 2)

    # Fit in units of the start spread, and sigma as its logarithm, so that the
    # optimiser sees numbers near one whatever the threshold's unit.
    u = (x - centre) / spread

    def cost(p):
        q = np.clip(_fraction(u, p[0], math.exp(p[1])), 1e-300, 1 - 1e-16)
        return -float(np.sum(k * np.log(q) + (n - k) * np.log1p(-q)))

    result = optimize.minimize(cost, [0.0, 0.0], method="Nelder-Mead",
                               options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 4000})
    if not result.success:
        raise measure.MeasureError(f"the S-curve fit did not converge: {result.message}")
    mu_u, sigma_u = float(result.x[0]), math.exp(float(result.x[1]))

    # Fisher information of the binomial counts
    z = (u - mu_u) / sigma_u
    density = np.exp(-0.5 * z * z) / (math.sqrt(2 * math.pi) * sigma_u)
    q = np.clip(_fraction(u, mu_u, sigma_u), 1e-12, 1 - 1e-12)
    weight = n / (q * (1 - q))
    d_mu = density
    d_sigma = density * z
    information = np.array([[np.sum(weight * d_mu * d_mu), np.sum(weight * d_mu * d_sigma)],
                            [np.sum(weight * d_mu * d_sigma), np.sum(weight * d_sigma * d_sigma)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError as error:
        raise measure.MeasureError("the S-curve fit leaves mu and sigma unresolved") from error
    return SCurve(mu=centre + spread * mu_u, sigma=spread * sigma_u,
                  mu_error=spread * math.sqrt(covariance[0, 0]),
                  sigma_error=spread * math.sqrt(covariance[1, 1]))


def fit_gain(charges_e, mus, sigmas):
    """Gain (V/e) and offset (V at zero charge) of the line mu = offset + gain * charge.

    noise_e is the rms of the codes' sigmas over the gain, and worst_deviation the
    line's largest deviation in volts, sign kept.
    """
    q = np.asarray(charges_e, dtype=float)
    mu = np.asarray(mus, dtype=float)
    sigma = np.asarray(sigmas, dtype=float)
    if q.ndim != 1 or not q.size == mu.size == sigma.size:
        raise measure.MeasureError(
            f"{q.size} charges, {mu.size} mus and {sigma.size} sigmas differ in length")
    if q.size < 3:
        raise measure.MeasureError(f"a gain line needs at least 3 codes, not {q.size}")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(mu)) and np.all(np.isfinite(sigma))):
        raise measure.MeasureError("a charge, mu or sigma is not finite")
    if np.unique(q).size != q.size:
        raise measure.MeasureError("two codes have the same charge")
    if np.any(sigma <= 0):
        raise measure.MeasureError("every sigma must be above zero")
    gain, offset = measure.best_line(q, mu)
    if gain <= 0:
        raise measure.MeasureError(f"mu falls with charge (gain {gain:.4g} V/e)")
    return GainLine(gain=gain, offset=offset,
                    noise_e=float(np.sqrt(np.mean(sigma * sigma))) / gain,
                    worst_deviation=measure.worst_deviation(q, mu))


def peaking_time(time, voltage, start):
    """Time from the charge's arrival at start to the pulse's maximum.

    The baseline is the mean before start, and the maximum is refined by a parabola
    through the three highest samples. A maximum on the record's last sample means
    the pulse was still rising, which is refused.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(voltage, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise measure.MeasureError("time and voltage differ in shape")
    if t.size < 5 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("the record is too short or has a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time does not rise from sample to sample")
    if not t[0] < start < t[-1]:
        raise measure.MeasureError(f"start {start:.4g} s lies outside the record")
    before = t < start
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError("fewer than two samples before start for the baseline")
    level = float(np.mean(v[before]))
    scatter = float(np.std(v[before]))

    after = t >= start
    index = int(np.argmax(v[after]))
    if index == np.count_nonzero(after) - 1:
        raise measure.MeasureError("the pulse is still rising at the end of the record")
    top, when = measure.peak(t, v, start, t[-1])
    height = top - level
    if height <= 0 or height <= 10 * scatter:
        raise measure.MeasureError(
            f"the pulse never rises above the baseline ({height:.3g} against {scatter:.3g} rms)")
    return when - start
