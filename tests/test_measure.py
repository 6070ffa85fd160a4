import math

import numpy as np
import pytest

from ophwin import measure

TAU = 0.4e-6


def shaped(t, start, amplitude):
    """CR-(RC)^2 response to a step: amplitude * x^2/2 * exp(-x), x = (t - start)/tau."""
    x = np.clip((t - start) / TAU, 0, None)
    return amplitude * x * x / 2 * np.exp(-x)


@pytest.fixture
def pulse():
    t = np.linspace(0, 10e-6, 20001)
    return t, 0.3 + shaped(t, 2e-6, 1.0)


def test_pulse_amplitude_and_peaking_time(pulse):
    t, v = pulse
    height, delay, level = measure.pulse_amplitude(t, v, 2e-6, 1e-6, 5e-6)
    assert height == pytest.approx(2 * math.exp(-2), rel=1e-4)
    assert delay == pytest.approx(2 * TAU, rel=1e-3)
    assert level == pytest.approx(0.3, abs=1e-9)


def test_negative_pulse_has_no_height(pulse):
    t, v = pulse
    height, _, _ = measure.pulse_amplitude(t, 0.6 - v, 2e-6, 1e-6, 5e-6)
    assert height == pytest.approx(0.0, abs=1e-6)


def test_best_line_and_worst_deviation_in_both_orders():
    x = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    y = 2.0 * x + 1.0
    assert measure.best_line(x, y) == pytest.approx((2.0, 1.0))
    up = y.copy()
    up[2] += 0.5
    down = y.copy()
    down[2] -= 0.5
    assert measure.worst_deviation(x, up) > 0
    assert measure.worst_deviation(x, down) < 0
    assert measure.worst_deviation(x[::-1], up[::-1]) == pytest.approx(measure.worst_deviation(x, up))
    # residual shapes that the best line leaves untouched
    tilt = np.array([1.0, -2.0, 0.0, 2.0, -1.0])
    bow = np.array([1.0, -4.0, 6.0, -4.0, 1.0])
    early = y + 0.1 * tilt + 0.05 * bow
    late = y - 0.1 * tilt + 0.05 * bow
    assert measure.worst_deviation(x, early) == pytest.approx(-0.4)
    assert measure.worst_deviation(x, late) == pytest.approx(-0.4)
    assert measure.worst_deviation(x, y + 0.1 * bow) == pytest.approx(0.6)


def test_nonlinearity_percent_of_full_scale():
    x = np.array([1000.0, 4000.0, 8000.0, 12000.0])
    y = 40e-6 * x
    y[3] *= 0.97
    inl = measure.nonlinearity_percent(x, y, 12000.0)
    assert 1.0 < inl < 3.0
    assert measure.nonlinearity_percent(x, 40e-6 * x, 12000.0) == pytest.approx(0.0, abs=1e-9)


def test_rising_edges_count_only_upward_crossings():
    t = np.linspace(0, 9.5, 951)
    square = (np.floor(t) % 2 == 1).astype(float)
    assert measure.rising_edges(t, square, 0.5) == 5
    assert measure.rising_edges(t, 1.0 - square, 0.5) == 4
    assert measure.rising_edges(t, np.linspace(1, 0, 951), 0.5) == 0


def test_enc_from_noise_and_gain():
    assert measure.enc_electrons(8e-3, 40e-6) == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(8e-3, -40e-6)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(float("nan"), 40e-6)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(out)\n0 0.3\n1e-6 0.4\n")
    table = measure.read_table(good, ["time", "v(out)"])
    assert table["v(out)"][1] == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        measure.read_table(good, ["v(missing)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 0.3\n1e-6 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(out)\n0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)


def test_window_refuses_too_few_points(pulse):
    t, v = pulse
    with pytest.raises(measure.MeasureError):
        measure.baseline(t, v, 20e-6, 30e-6)


def test_first_rise_and_value_at():
    t = np.linspace(0, 10, 1001)
    ramp = t.copy()
    assert measure.first_rise(t, ramp, 2.5, 0) == pytest.approx(2.5)
    assert measure.value_at(t, 2 * t, 2.5) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(t, 10 - ramp, 2.5, 0)
    with pytest.raises(measure.MeasureError):
        measure.value_at(t, t, 11.0)


def test_settle_time_from_either_side():
    t = np.linspace(0, 100e-6, 10001)
    rising = 1e-6 * (1 - np.exp(-t / 5e-6))
    falling = 1e-6 * (1 + np.exp(-t / 5e-6))
    expected = 5e-6 * math.log(50)
    assert measure.settle_time(t, rising, 0, 0.02) == pytest.approx(expected, rel=1e-2)
    assert measure.settle_time(t, falling, 0, 0.02) == pytest.approx(expected, rel=1e-2)
    assert measure.settle_time(t, rising, 10e-6, 0.02) == pytest.approx(expected - 10e-6, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.where(t < t[-1], 1.0, 2.0), 0, 0.02)


def two_pole_loop(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(0, 9, 2000)
    magnitude, phase = two_pole_loop(f, 1000.0, 1e3, 1e6)
    crossing, margin = measure.worst_phase_margin(f, magnitude, phase)
    # analytic: |L| = 1 near 0.786 MHz, margin = 180 - atan(fc/1k) - atan(fc/1M)
    fc = 786151.0
    expected = 180 - math.degrees(math.atan(fc / 1e3)) - math.degrees(math.atan(fc / 1e6))
    assert crossing == pytest.approx(fc, rel=1e-2)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_ignores_a_full_turn_of_offset():
    f = np.logspace(0, 9, 2000)
    magnitude, phase = two_pole_loop(f, 1000.0, 1e3, 1e6)
    assert measure.worst_phase_margin(f, magnitude, phase + 360)[1] == pytest.approx(
        measure.worst_phase_margin(f, magnitude, phase)[1])


def test_worst_of_two_crossings_in_either_order():
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.2, 0.1])
    phase_a = np.array([-110.0, -110.0, -125.0, -125.0, -160.0, -170.0])
    phase_b = np.array([-125.0, -125.0, -110.0, -110.0, -160.0, -170.0])
    assert measure.worst_phase_margin(f, magnitude, phase_a) == pytest.approx((math.sqrt(12), 55.0))
    assert measure.worst_phase_margin(f, magnitude, phase_b) == pytest.approx((math.sqrt(2), 55.0))


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.worst_phase_margin(f, np.full(10, 0.5), np.zeros(10))
