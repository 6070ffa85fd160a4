import math

import numpy as np
import pytest
from scipy import special

from ophwin import scurve

MU = 0.4
SIGMA = 7e-3
STROBES = 1000
THRESHOLDS = np.linspace(0.36, 0.44, 33)
TAU = 0.4e-6
GAIN = 40e-6


def counts(thresholds, mu, sigma, strobes, seed):
    fraction = 0.5 * special.erfc((thresholds - mu) / (math.sqrt(2) * sigma))
    return np.random.default_rng(seed).binomial(strobes, fraction)


@pytest.mark.parametrize("sigma", [SIGMA, 2 * SIGMA])
def test_scurve_gives_mu_and_sigma(sigma):
    thresholds = np.linspace(MU - 6 * sigma, MU + 6 * sigma, 33)
    found = scurve.fit_scurve(thresholds, counts(thresholds, MU, sigma, STROBES, 1), STROBES)
    assert found.mu == pytest.approx(MU, abs=0.05 * sigma)
    assert found.sigma == pytest.approx(sigma, rel=0.05)
    assert 0 < found.mu_error < 0.05 * sigma
    assert 0 < found.sigma_error < 0.05 * sigma


def test_scurve_errors_match_the_scatter():
    fits = [scurve.fit_scurve(THRESHOLDS, counts(THRESHOLDS, MU, SIGMA, 200, seed), 200)
            for seed in range(40)]
    mus = np.array([fit.mu for fit in fits])
    sigmas = np.array([fit.sigma for fit in fits])
    assert np.std(mus) == pytest.approx(np.mean([fit.mu_error for fit in fits]), rel=0.35)
    assert np.std(sigmas) == pytest.approx(np.mean([fit.sigma_error for fit in fits]), rel=0.35)


def test_scurve_takes_shuffled_thresholds_and_strobes_per_point():
    scanned = counts(THRESHOLDS, MU, SIGMA, STROBES, 2)
    ordered = scurve.fit_scurve(THRESHOLDS, scanned, STROBES)
    order = np.random.default_rng(3).permutation(THRESHOLDS.size)
    shuffled = scurve.fit_scurve(THRESHOLDS[order], scanned[order], np.full(THRESHOLDS.size, STROBES))
    assert shuffled.mu == pytest.approx(ordered.mu, abs=1e-7)
    assert shuffled.sigma == pytest.approx(ordered.sigma, rel=1e-4)


def test_scurve_in_another_unit():
    electrons = (THRESHOLDS - 0.3) / GAIN
    found = scurve.fit_scurve(electrons, counts(THRESHOLDS, MU, SIGMA, STROBES, 4), STROBES)
    assert found.mu == pytest.approx((MU - 0.3) / GAIN, abs=10)
    assert found.sigma == pytest.approx(SIGMA / GAIN, rel=0.05)


def test_scurve_refuses_a_rising_curve():
    scanned = counts(THRESHOLDS, MU, SIGMA, STROBES, 5)
    with pytest.raises(ValueError, match="rise"):
        scurve.fit_scurve(THRESHOLDS, scanned[::-1], STROBES)


def test_scurve_refuses_garbled_scans():
    scanned = counts(THRESHOLDS, MU, SIGMA, STROBES, 6)
    cases = [
        (THRESHOLDS[:-1], scanned, STROBES),
        (THRESHOLDS, scanned, np.full(5, STROBES)),
        (THRESHOLDS[:3], scanned[:3], STROBES),
        (np.where(np.arange(33) == 7, np.nan, THRESHOLDS), scanned, STROBES),
        (THRESHOLDS, np.where(np.arange(33) == 7, -1, scanned), STROBES),
        (THRESHOLDS, np.where(np.arange(33) == 7, STROBES + 1, scanned), STROBES),
        (THRESHOLDS, scanned + 0.5, STROBES),
        (THRESHOLDS, scanned, 0),
        (THRESHOLDS, np.zeros(33), STROBES),
        (THRESHOLDS, np.full(33, STROBES), STROBES),
        (THRESHOLDS, np.where(THRESHOLDS < MU, STROBES, 0), STROBES),
        (THRESHOLDS, np.where(THRESHOLDS < MU, STROBES, np.where(THRESHOLDS == MU, 500, 0)), STROBES),
    ]
    for thresholds, scanned_counts, strobes in cases:
        with pytest.raises(ValueError):
            scurve.fit_scurve(thresholds, scanned_counts, strobes)


CHARGES = 750.0 * np.arange(1, 16)
NOISE_E = np.linspace(150, 210, 15)
OFFSET = 0.302


def test_gain_line_gives_gain_offset_and_noise():
    mus = OFFSET + GAIN * CHARGES
    line = scurve.fit_gain(CHARGES, mus, GAIN * NOISE_E)
    assert line.gain == pytest.approx(GAIN, rel=1e-9)
    assert line.offset == pytest.approx(OFFSET, abs=1e-12)
    assert line.noise_e == pytest.approx(math.sqrt(np.mean(NOISE_E ** 2)), rel=1e-9)
    assert line.worst_deviation == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("early, late", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_gain_line_worst_deviation_in_both_orders(early, late):
    mus = OFFSET + GAIN * CHARGES
    mus[1] += early
    mus[11] += late
    slope, intercept = np.polyfit(CHARGES, mus, 1)
    residual = mus - (slope * CHARGES + intercept)
    expected = residual[np.argmax(np.abs(residual))]
    line = scurve.fit_gain(CHARGES, mus, GAIN * NOISE_E)
    assert line.worst_deviation == pytest.approx(expected, rel=1e-9)
    assert np.sign(line.worst_deviation) == np.sign(max(early, late, key=abs))
    reversed_line = scurve.fit_gain(CHARGES[::-1], mus[::-1], GAIN * NOISE_E[::-1])
    assert reversed_line.worst_deviation == pytest.approx(expected, rel=1e-9)


def test_gain_line_refuses_garbled_codes():
    mus = OFFSET + GAIN * CHARGES
    sigmas = GAIN * NOISE_E
    cases = [
        (CHARGES[:-1], mus, sigmas),
        (CHARGES[:2], mus[:2], sigmas[:2]),
        (CHARGES, np.where(np.arange(15) == 4, np.nan, mus), sigmas),
        (CHARGES, mus, np.where(np.arange(15) == 4, 0.0, sigmas)),
        (np.full(15, 750.0), mus, sigmas),
        (CHARGES, mus[::-1], sigmas),
    ]
    for charges, code_mus, code_sigmas in cases:
        with pytest.raises(ValueError):
            scurve.fit_gain(charges, code_mus, code_sigmas)


def shaped(t, start, height):
    x = np.clip((t - start) / TAU, 0, None)
    return height / (2 * math.exp(-2)) * x * x / 2 * np.exp(-x)


@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_peaking_time_of_a_shaped_pulse(tau):
    t = np.arange(0, 15e-6, 20e-9)
    start = 5.003e-6
    x = np.clip((t - start) / tau, 0, None)
    v = 0.3 + 0.36 * x * x / 2 * np.exp(-x)
    assert scurve.peaking_time(t, v, start) == pytest.approx(2 * tau, rel=5e-3)


def test_peaking_time_refuses_a_pulse_that_never_rises():
    t = np.arange(0, 15e-6, 20e-9)
    cases = [
        (t, np.full(t.size, 0.3), 5e-6),
        (t, 0.3 - shaped(t, 5e-6, 0.36), 5e-6),
        (t, 0.3 + shaped(t, 5e-6, 0.36), 16e-6),
        (t, 0.3 + shaped(t, 5e-6, 0.36), -1e-6),
        (t, 0.3 + shaped(t, 5e-6, 0.36), t[0]),
        (t[t < 5.4e-6], 0.3 + shaped(t[t < 5.4e-6], 5e-6, 0.36), 5e-6),
        (t[:-1], 0.3 + shaped(t, 5e-6, 0.36), 5e-6),
        (t[::-1], 0.3 + shaped(t, 5e-6, 0.36), 5e-6),
    ]
    for time, voltage, start in cases:
        with pytest.raises(ValueError):
            scurve.peaking_time(time, voltage, start)
