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
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(frequency, loop, gate_capacitance=1e-12, return_resistance=1e6):
    """Tv and Ti that a joint between a capacitive gate and a resistive return would give.

    With Za the gate's impedance and Zb the return's, the forward gain G sees
    T = G Za / (Za + Zb), Tv = G + Zb / Za and Ti = (G + 1) Za / Zb.
    """
    ratio = 2j * np.pi * frequency * gate_capacitance * return_resistance
    forward = loop * (1 + ratio)
    return forward + ratio, (forward + 1) / ratio


FC = 786151.0
TWO_POLE_MARGIN = 180 - math.degrees(math.atan(FC / 1e3)) - math.degrees(math.atan(FC / 1e6))


def test_loop_gain_of_a_two_pole_loop_from_both_injections():
    f = np.logspace(0, 9, 2000)
    loop = two_pole_loop(f, 1000.0, 1e3, 1e6)
    tv, ti = injections(f, loop)
    assert np.allclose(measure.loop_gain(tv, ti), loop, rtol=1e-9)
    # the voltage injection alone reads the gate's loading as extra gain
    assert abs(tv[-1]) > 10 * abs(loop[-1])
    crossing, margin = measure.worst_loop_margin(f, measure.loop_gain(tv, ti))
    assert crossing == pytest.approx(FC, rel=1e-2)
    assert margin == pytest.approx(TWO_POLE_MARGIN, abs=0.5)


def test_loop_gain_catches_a_reversed_or_misplaced_injection():
    f = np.logspace(0, 9, 2000)
    tv, ti = injections(f, two_pole_loop(f, 1000.0, 1e3, 1e6))
    cases = {
        "both signs reversed": (-tv, -ti),
        "voltage ratio inverted": (1 / tv, ti),
        "current into the gate side": (tv, -1 / ti - 2),
    }
    for name, (voltage, current) in cases.items():
        with pytest.raises(measure.MeasureError):
            measure.worst_loop_margin(f, measure.loop_gain(voltage, current))
            pytest.fail(name)


def test_loop_gain_refuses_unequal_or_broken_data():
    with pytest.raises(measure.MeasureError):
        measure.loop_gain(np.ones(5), np.ones(4))
    with pytest.raises(measure.MeasureError):
        measure.loop_gain(np.array([1.0, np.nan]), np.ones(2))


def test_loop_margin_ignores_phase_wrapping_at_low_frequency():
    # the holder's integrator and a second pole take the shaper loops near -180 deg at 1 Hz
    f = np.logspace(0, 9, 2000)
    loop = two_pole_loop(f, 1000.0, 1e3, 1e6) * (1 + 30 / (1j * f)) ** 2
    assert np.degrees(np.angle(loop[0])) < -170
    crossing, margin = measure.worst_loop_margin(f, loop)
    assert crossing == pytest.approx(FC, rel=1e-2)
    assert margin == pytest.approx(TWO_POLE_MARGIN, abs=0.5)


def test_worst_of_two_crossings_in_either_order():
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.2, 0.1])
    phase_a = np.array([-110.0, -110.0, -125.0, -125.0, -160.0, -170.0])
    phase_b = np.array([-125.0, -125.0, -110.0, -110.0, -160.0, -170.0])
    loop_a = magnitude * np.exp(1j * np.radians(phase_a))
    loop_b = magnitude * np.exp(1j * np.radians(phase_b))
    assert measure.worst_loop_margin(f, loop_a, 1.5) == pytest.approx((math.sqrt(12), 55.0))
    assert measure.worst_loop_margin(f, loop_b, 1.5) == pytest.approx((math.sqrt(2), 55.0))
    with pytest.raises(measure.MeasureError):
        measure.worst_loop_margin(f, loop_a)


def test_loop_margin_needs_gain_and_a_crossing():
    f = np.logspace(0, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.worst_loop_margin(f, np.full(10, 0.5 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.worst_loop_margin(f, np.full(10, 50.0 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.worst_loop_margin(f[::-1], two_pole_loop(f, 1000.0, 1.0, 10.0))


def test_closed_loop_bandwidth_of_an_integrator():
    f = np.logspace(3, 9, 600)
    loop = 2e6 / (1j * f)
    assert measure.closed_loop_bandwidth(f, loop) == pytest.approx(2e6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop_bandwidth(f, np.full(f.size, 100.0 + 0j))


def second_order_step(t, start, step, damping, natural, decay):
    """A step through a second-order loop, followed by a slow exponential decay."""
    x = np.clip(t - start, 0, None)
    ringing = math.sqrt(1 - damping ** 2)
    settle = 1 - np.exp(-damping * natural * x) * (
        np.cos(natural * ringing * x) + damping / ringing * np.sin(natural * ringing * x))
    return step * settle * np.exp(-x / decay)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_ringing_of_damped_and_ringing_loops(sign):
    t = np.linspace(0, 6e-6, 60001)
    natural = 2 * np.pi * 5e6
    calm = measure.step_ringing(
        t, 1.2 + second_order_step(t, 1e-6, sign * 0.015, 0.9, natural, 2.7e-6), 1e-6, 1.6e-6, 6e-6)
    assert calm["step"] == pytest.approx(sign * 0.015, rel=1e-3)
    assert calm["tau"] == pytest.approx(2.7e-6, rel=1e-3)
    assert calm["overshoot_pct"] < 0.3
    assert calm["crossings"] <= 1
    # 10-90% rise of a damping of 0.9 is about 2.9 / natural
    assert calm["rise"] == pytest.approx(2.9 / natural, rel=0.1)
    damping = 0.3
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    ringing = measure.step_ringing(
        t, 1.2 + second_order_step(t, 1e-6, sign * 0.015, damping, natural, 2.7e-6), 1e-6, 1.6e-6, 6e-6)
    assert ringing["overshoot_pct"] == pytest.approx(expected, rel=0.05)
    assert ringing["crossings"] >= 4


def test_pulse_ringing_of_a_clean_and_an_undershooting_pulse(pulse):
    t, v = pulse
    clean = measure.pulse_ringing(t, v, 2e-6, 10e-6)
    assert clean["height"] == pytest.approx(2 * math.exp(-2), rel=1e-4)
    assert clean["undershoot_pct"] == 0.0
    assert clean["crossings"] == 0
    dip = np.where(t > 4e-6, -0.02 * np.sin(np.pi * np.clip(t - 4e-6, 0, 4e-6) / 4e-6), 0.0)
    dipped = measure.pulse_ringing(t, v + dip, 2e-6, 10e-6)
    assert dipped["undershoot_pct"] > 3.0
    assert dipped["crossings"] == 1
    assert measure.pulse_ringing(t, 0.6 - v + dip, 2e-6, 10e-6)["crossings"] == 0


def test_crossings_need_the_band():
    x = np.array([1.0, -0.05, 0.05, -1.0, 1.0])
    assert measure.crossings(x, 0.1) == 2
    assert measure.crossings(x, 0.01) == 4
    with pytest.raises(measure.MeasureError):
        measure.crossings(x, 0.0)


def charge_pulse(t, start, charge, width=10e-9):
    return np.where((t >= start) & (t < start + width), charge / width, 0.0)


def test_shaped_charge_peaks_at_the_charge_after_two_time_constants():
    t = np.unique(np.concatenate([np.linspace(0, 6e-6, 3001), [1e-6, 1.01e-6]]))
    current = 5e-9 + charge_pulse(t, 1e-6, -2e-15)
    grid, charge = measure.shaped_charge(t, current, TAU)
    rest = 5e-9 * TAU * math.e ** 2 / 2
    assert charge[0] == pytest.approx(rest, rel=1e-9)
    assert np.min(charge) - rest == pytest.approx(-2e-15, rel=2e-3)
    assert grid[np.argmin(charge)] - 1e-6 == pytest.approx(2 * TAU + 5e-9, abs=3e-9)


def test_shaped_charge_follows_the_time_constant():
    t = np.linspace(0, 6e-6, 6001)
    current = charge_pulse(t, 1e-6, 1e-15)
    grid, charge = measure.shaped_charge(t, current, 2 * TAU)
    assert grid[np.argmax(charge)] - 1e-6 == pytest.approx(4 * TAU + 5e-9, abs=3e-9)
    assert np.max(charge) == pytest.approx(1e-15, rel=2e-3)


def test_shaped_charge_refuses_broken_records():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.shaped_charge(t, np.zeros(10), TAU)
    with pytest.raises(measure.MeasureError):
        measure.shaped_charge(t[::-1], np.zeros(11), TAU)
    with pytest.raises(measure.MeasureError):
        measure.shaped_charge(t, np.full(11, np.nan), TAU)
    with pytest.raises(measure.MeasureError):
        measure.shaped_charge(t, np.zeros(11), 0.0)


def test_shaped_noise_of_a_white_density():
    # the three poles pass 3 / (32 tau) of bandwidth, and the gain is tau e^2 / 2
    f = np.logspace(2, 8, 121)
    density = np.full_like(f, 1e-13)
    expected = 1e-13 * TAU * math.e ** 2 / 2 * math.sqrt(3 / (32 * TAU))
    assert measure.shaped_noise(f, density, TAU) == pytest.approx(expected, rel=5e-3)
    assert measure.shaped_noise(f, 2 * density, TAU) == pytest.approx(2 * expected, rel=5e-3)
    assert measure.shaped_noise(f, density, 2 * TAU) == pytest.approx(
        expected * math.sqrt(2), rel=5e-3)


def test_shaped_noise_refuses_broken_spectra():
    f = np.logspace(2, 8, 121)
    density = np.full_like(f, 1e-13)
    with pytest.raises(measure.MeasureError):
        measure.shaped_noise(f[::-1], density, TAU)
    with pytest.raises(measure.MeasureError):
        measure.shaped_noise(f, -density, TAU)
    with pytest.raises(measure.MeasureError):
        measure.shaped_noise(f, density[:-1], TAU)
    with pytest.raises(measure.MeasureError):
        measure.shaped_noise(np.concatenate([[0.0], f[1:]]), density, TAU)
