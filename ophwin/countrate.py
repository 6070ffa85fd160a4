"""Dead time from a count-rate curve, output rate against input rate."""

import math
from typing import NamedTuple

import numpy as np
from scipy import optimize

from ophwin import measure

LOSS = 0.10


def paralysable(n, tau):
    return n * np.exp(-n * tau)


def non_paralysable(n, tau):
    return n / (1 + n * tau)


# input rate at which the model loses LOSS of the counts, times tau
LOSS_RATE_TAU = {
    "paralysable": -math.log(1 - LOSS),
    "non_paralysable": 1 / (1 - LOSS) - 1,
}

MODELS = {"paralysable": paralysable, "non_paralysable": non_paralysable}


class DeadTimeFit(NamedTuple):
    model: str
    tau: float
    tau_error: float
    rms: float
    loss_rate_hz: float


class CountRate(NamedTuple):
    best: DeadTimeFit
    fits: dict


def _rates(input_rates, output_rates):
    n = np.asarray(input_rates, dtype=float)
    m = np.asarray(output_rates, dtype=float)
    if n.ndim != 1 or n.shape != m.shape:
        raise measure.MeasureError(
            f"{n.size} input rates and {m.size} output rates differ in length")
    if n.size < 4:
        raise measure.MeasureError(f"a count-rate curve needs at least 4 points, not {n.size}")
    if not (np.all(np.isfinite(n)) and np.all(np.isfinite(m))):
        raise measure.MeasureError("a rate is not finite")
    if np.any(n <= 0) or np.any(m < 0):
        raise measure.MeasureError("input rates must be above zero and output rates not negative")
    if np.any(m > n):
        raise measure.MeasureError("an output rate exceeds its input rate")
    if np.unique(n).size < 2:
        raise measure.MeasureError("the curve has only one input rate")
    order = np.argsort(n, kind="stable")
    return n[order], m[order]


def fit_dead_time(input_rates, output_rates, least_loss=0.01):
    """tau of the paralysable and the non-paralysable model, and the better of the two.

    Each fit weighs the points by their relative error, and the better model is the one
    with the smaller rms relative residual. Output rates above the input rates are
    refused, so give the input rate from the pulses actually fed, not the nominal rate.
    A curve whose largest loss is under least_loss does not resolve tau and is refused.
    """
    n, m = _rates(input_rates, output_rates)
    loss = 1 - m / n
    if np.max(loss) < least_loss:
        raise measure.MeasureError(
            f"the largest count loss is {100 * np.max(loss):.3g}%, too little to resolve a dead time")
    if np.any(m == 0):
        raise measure.MeasureError("an output rate is zero")

    # start from the loss at the highest rate, seen by the non-paralysable model
    guess = float(np.max(loss / (1 - loss) / n))
    fits = {}
    for name, model in MODELS.items():
        scale = guess

        def scaled(rate, x, model=model, scale=scale):
            return model(rate, x * scale)

        try:
            found, covariance = optimize.curve_fit(scaled, n, m, p0=[1.0], sigma=m, bounds=(0, np.inf))
        except (RuntimeError, ValueError) as error:
            raise measure.MeasureError(f"the {name} fit failed: {error}") from error
        tau = float(found[0]) * scale
        if not tau > 0 or not np.isfinite(covariance[0, 0]):
            raise measure.MeasureError(f"the {name} fit gives no dead time")
        residual = (model(n, tau) - m) / m
        fits[name] = DeadTimeFit(model=name, tau=tau, tau_error=math.sqrt(covariance[0, 0]) * scale,
                                 rms=float(np.sqrt(np.mean(residual * residual))),
                                 loss_rate_hz=LOSS_RATE_TAU[name] / tau)
    best = min(fits.values(), key=lambda fit: fit.rms)
    return CountRate(best=best, fits=fits)
