import math

import numpy as np
import pytest

from ophwin import countrate

TAU = 1.2e-6
RATES = np.geomspace(1e4, 6e5, 12)


@pytest.mark.parametrize("model, other", [("paralysable", "non_paralysable"),
                                          ("non_paralysable", "paralysable")])
@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_dead_time_picks_the_model_it_was_made_with(model, other, tau):
    output = countrate.MODELS[model](RATES, tau)
    found = countrate.fit_dead_time(RATES, output)
    assert found.best.model == model
    assert found.best.tau == pytest.approx(tau, rel=1e-4)
    assert found.fits[other].rms > 100 * found.fits[model].rms
    assert found.fits[other].tau != pytest.approx(tau, rel=0.02)


def test_loss_rate_loses_ten_percent():
    for model, curve in countrate.MODELS.items():
        found = countrate.fit_dead_time(RATES, curve(RATES, TAU))
        rate = found.fits[model].loss_rate_hz
        assert curve(rate, TAU) / rate == pytest.approx(0.9, rel=1e-4)
    assert countrate.fit_dead_time(RATES, countrate.paralysable(RATES, TAU)).best.loss_rate_hz \
        == pytest.approx(-math.log(0.9) / TAU, rel=1e-4)


@pytest.mark.parametrize("model", sorted(countrate.MODELS))
def test_dead_time_from_counted_frames(model):
    frame = 10e-3
    rng = np.random.default_rng(7)
    pulses = rng.poisson(RATES * frame)
    fed = pulses / frame
    counted = rng.binomial(pulses, countrate.MODELS[model](fed, TAU) / fed)
    found = countrate.fit_dead_time(fed, counted / frame)
    assert found.best.model == model
    assert found.best.tau == pytest.approx(TAU, rel=0.03)
    assert 0 < found.best.tau_error < 0.03 * TAU


def test_dead_time_takes_rates_in_any_order():
    output = countrate.paralysable(RATES, TAU)
    order = np.random.default_rng(8).permutation(RATES.size)
    assert countrate.fit_dead_time(RATES[order], output[order]).best.tau == pytest.approx(TAU, rel=1e-4)


def test_dead_time_refuses_garbled_curves():
    output = countrate.paralysable(RATES, TAU)
    cases = [
        (RATES[:-1], output),
        (RATES[:3], output[:3]),
        (RATES, np.where(np.arange(12) == 3, np.nan, output)),
        (np.where(np.arange(12) == 3, -RATES, RATES), output),
        (RATES, np.where(np.arange(12) == 3, -1.0, output)),
        (RATES, np.where(np.arange(12) == 3, 1.1 * RATES, output)),
        (RATES, np.where(np.arange(12) == 3, 0.0, output)),
        (RATES, RATES),
        (np.full(12, 1e5), np.full(12, 8e4)),
    ]
    for rates, outputs in cases:
        with pytest.raises(ValueError):
            countrate.fit_dead_time(rates, outputs)
