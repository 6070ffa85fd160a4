"""Waveform measurements shared by the benches and the model flow."""

import math
import sys

import numpy as np

class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_table(path, columns=None):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Column names are lower-cased, since ngspice keeps the deck's spelling of nodes.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data rows")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = dict(zip(names, data.T))
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path} has no column {name}")
    return table


def window(t, v, start, stop):
    """The samples of v with start <= t <= stop, at least two of them."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start} and {stop} s")
    return t[inside], v[inside]


def baseline(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    tw, vw = window(t, v, start, stop)
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


def peak(t, v, start, stop):
    """Largest value over [start, stop] and its time, refined by a parabola."""
    tw, vw = window(t, v, start, stop)
    index = int(np.argmax(vw))
    if 0 < index < len(vw) - 1:
        t0, t1, t2 = tw[index - 1:index + 2]
        v0, v1, v2 = vw[index - 1:index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0:
            top = -b / (2 * a)
            if t0 <= top <= t2:
                c = v1 - a * t1 * t1 - b * t1
                return float(a * top * top + b * top + c), float(top)
    return float(vw[index]), float(tw[index])


def pulse_amplitude(t, v, pulse_time, base_window, peak_window):
    """Peak height above the baseline taken just before the pulse, and the peak's delay."""
    level = baseline(t, v, pulse_time - base_window, pulse_time)
    top, when = peak(t, v, pulse_time, pulse_time + peak_window)
    return top - level, when - pulse_time, level


def best_line(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs two or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def worst_deviation(x, y):
    """Deviation from the best line with the largest magnitude, sign kept."""
    slope, intercept = best_line(x, y)
    residual = np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)
    return float(residual[int(np.argmax(np.abs(residual)))])


def nonlinearity_percent(x, y, full_scale):
    """Worst deviation from the best line in percent of the line's value at full_scale."""
    slope, intercept = best_line(x, y)
    reference = slope * full_scale + intercept
    if reference == 0:
        raise MeasureError("the best line is zero at full scale")
    return 100.0 * abs(worst_deviation(x, y)) / abs(reference)


def rising_edges(t, v, threshold):
    """Number of upward crossings of threshold."""
    v = np.asarray(v, dtype=float)
    if v.size < 2:
        raise MeasureError("too few points to count edges")
    above = v > threshold
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def enc_electrons(noise_rms_volts, gain_volts_per_electron):
    """Equivalent noise charge from the output rms noise and the peak gain."""
    if not (math.isfinite(noise_rms_volts) and math.isfinite(gain_volts_per_electron)):
        raise MeasureError("noise or gain is not finite")
    if noise_rms_volts < 0 or gain_volts_per_electron <= 0:
        raise MeasureError("noise must be positive and the gain above zero")
    return noise_rms_volts / gain_volts_per_electron


def first_rise(t, v, threshold, after):
    """Time at which v first rises through threshold after the given time, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > threshold
    crossings = np.nonzero(above[1:] & ~above[:-1] & (t[1:] > after))[0]
    if crossings.size == 0:
        raise MeasureError(f"no rise through {threshold} after {after} s")
    k = int(crossings[0])
    fraction = (threshold - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def value_at(t, v, when):
    """v interpolated at a time inside the record."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when} s lies outside the record")
    return float(np.interp(when, t, np.asarray(v, dtype=float)))


def settle_time(t, v, start, tolerance):
    """Time after start from which v stays within tolerance (a fraction) of its last value.

    The settled stretch must cover the last tenth of the record at least.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    final = v[-1]
    if final == 0:
        raise MeasureError("the final value is zero")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if t[-1] - t[last + 1] < 0.1 * (t[-1] - t[0]):
        raise MeasureError("the record ends before the value has settled for a tenth of it")
    return float(max(t[last + 1] - start, 0.0))


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain at a joint from a voltage and a current injection (Middlebrook, Tian).

    A 0 V source runs from the loop's return node to its gate port. With an AC voltage on
    it, Tv = -v(return)/v(gate). With an AC current into the return node,
    Ti = i(return side)/i(gate side), the currents that the joint sends either way.
    Neither run opens the loop, and T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size < 2:
        raise MeasureError("the two injections differ in length or are too short")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("an injection ratio is not finite")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 vanishes")
    return (tv * ti - 1.0) / denominator


def loop_margins(frequency, loop, least_gain=10.0):
    """Crossover frequency and phase margin at every downward unity crossing of a complex loop gain.

    The loop gain is taken with the sign of -v(return)/v(gate), so negative feedback has a
    phase between -180 and 0 deg at the bottom of the sweep and where the magnitude falls
    through unity, and the margin is 180 deg plus the phase there. A reversed injection
    turns the phase by 180 deg, and a current injected on the gate side of the joint reads
    a gain near 2 at low frequency, so either fails here. The loop must exceed least_gain
    at the lowest frequency.
    """
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(loop, dtype=complex)
    if f.shape != t.shape or f.size < 2:
        raise MeasureError("frequency and loop gain differ in length or are too short")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("frequency is not rising and positive")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("the loop gain is not finite or is zero")
    if abs(t[0]) <= least_gain:
        raise MeasureError(f"the loop gain is {abs(t[0]):.3g} at {f[0]:.3g} Hz, not above {least_gain:g}")
    start = math.degrees(np.angle(t[0]))
    if start > 1.0:
        raise MeasureError(
            f"the loop gain leads by {start:.1f} deg at {f[0]:.3g} Hz, so the feedback is not"
            " negative; an injection is reversed")
    m = np.abs(t)
    falls = np.nonzero((m[:-1] >= 1.0) & (m[1:] < 1.0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    found = []
    for k in falls:
        fraction = math.log(m[k]) / (math.log(m[k]) - math.log(m[k + 1]))
        crossing = math.exp(math.log(f[k]) + fraction * (math.log(f[k + 1]) - math.log(f[k])))
        turn = np.angle(t[k + 1] / t[k])
        phase = math.degrees(np.angle(t[k] * np.exp(1j * fraction * turn)))
        if phase > 0:
            raise MeasureError(
                f"the loop gain leads by {phase:.1f} deg at its unity crossing near {crossing:.4g} Hz;"
                " an injection is reversed or on the wrong side of the joint")
        found.append((crossing, 180.0 + phase))
    return found


def worst_loop_margin(frequency, loop, least_gain=10.0):
    """The smallest phase margin over the unity crossings, with its frequency."""
    return min(loop_margins(frequency, loop, least_gain), key=lambda item: item[1])


def closed_loop_bandwidth(frequency, loop):
    """Frequency at which |T / (1 + T)| first falls through 1/sqrt(2)."""
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(loop, dtype=complex)
    if f.shape != t.shape or f.size < 2:
        raise MeasureError("frequency and loop gain differ in length or are too short")
    closed = np.abs(t / (1.0 + t))
    level = 1.0 / math.sqrt(2.0)
    below = np.nonzero((closed[:-1] >= level) & (closed[1:] < level))[0]
    if below.size == 0:
        raise MeasureError("the closed loop never falls 3 dB")
    k = int(below[0])
    fraction = (closed[k] - level) / (closed[k] - closed[k + 1])
    return float(math.exp(math.log(f[k]) + fraction * (math.log(f[k + 1]) - math.log(f[k]))))


def decay_fit(t, v, start, fit_from, fit_to):
    """Fits level + amplitude * exp(-(t - start) / tau) to v over [fit_from, fit_to].

    Returns (level, amplitude, tau). The time constant is searched on a logarithmic grid
    and refined, with the level and amplitude solved by least squares at each step.
    """
    tw, vw = window(t, v, fit_from, fit_to)
    if tw.size < 4:
        raise MeasureError("too few points to fit a decay")
    x = tw - start
    span = tw[-1] - tw[0]

    def solve(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, vw, rcond=None)
        residual = vw - basis @ coefficients
        return float(residual @ residual), coefficients

    grid = np.geomspace(0.05 * span, 200.0 * span, 200)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, grid.size - 1)])
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        first = high - golden * (high - low)
        second = low + golden * (high - low)
        if solve(math.exp(first))[0] < solve(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    _, (level, amplitude) = solve(tau)
    return float(level), float(amplitude), tau


def crossings(x, band):
    """Sign changes of x, counting only excursions beyond +-band on either side."""
    x = np.asarray(x, dtype=float)
    if band <= 0:
        raise MeasureError("the band must be above zero")
    side = 0
    count = 0
    for value in x:
        if value > band:
            if side < 0:
                count += 1
            side = 1
        elif value < -band:
            if side > 0:
                count += 1
            side = -1
    return count


def step_ringing(t, v, start, settled_from, stop, band=0.01):
    """Overshoot and ringing of a step that decays slowly afterwards.

    The level before the step is the mean of the record up to start. The slow decay is
    fitted from settled_from to stop and extended back to the step. The overshoot is the
    largest excursion beyond that curve, in % of the fitted step, the ringing is the number
    of times v crosses the curve by more than band of the step, and the rise runs from 10%
    to 90% of the way to the curve.
    """
    base = baseline(t, v, t[0], start)
    level, amplitude, tau = decay_fit(t, v, start, settled_from, stop)
    step = level + amplitude - base
    if step == 0:
        raise MeasureError("the fitted step is zero")
    tw, vw = window(t, v, start, stop)
    residual = (vw - (level + amplitude * np.exp(-(tw - start) / tau))) * math.copysign(1.0, step)
    early = tw <= settled_from
    overshoot = max(float(np.max(residual[early])), 0.0)
    progress = 1.0 + residual / abs(step)
    return {
        "step": step,
        "tau": tau,
        "rise": first_rise(tw, progress, 0.9, start) - first_rise(tw, progress, 0.1, start),
        "overshoot_pct": 100.0 * overshoot / abs(step),
        "crossings": crossings(residual, band * abs(step)),
    }


def pulse_ringing(t, v, start, stop, band=0.01):
    """Undershoot and baseline crossings of a unipolar pulse after its peak.

    The baseline is the mean of the record up to start. The undershoot is the largest
    excursion to the far side of the baseline after the peak, in % of the peak height, and
    the crossings are those of the baseline by more than band of the height.
    """
    base = baseline(t, v, t[0], start)
    tw, vw = window(t, v, start, stop)
    index = int(np.argmax(np.abs(vw - base)))
    height = vw[index] - base
    if height == 0:
        raise MeasureError("the pulse has no height")
    after = (vw[index:] - base) * math.copysign(1.0, height)
    return {
        "height": height,
        "peak_time": tw[index] - start,
        "undershoot_pct": 100.0 * max(-float(np.min(after)), 0.0) / abs(height),
        "crossings": crossings(after, band * abs(height)),
    }


def shaped_charge(t, current, tau, step=None):
    """A current through three real poles at tau, scaled so that a short pulse of charge Q peaks at Q.

    On the preamplifier's PZ current, which is its step already differentiated, the three
    poles are the CR-(RC)^2 of that step. The record is resampled on a uniform grid
    (tau / 400 unless given), and each pole is solved exactly for a straight line between
    samples. The poles start at rest on the first sample. Returns the grid and the shaped
    charge in coulomb.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and current differ in length or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("the current record is not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time is not monotonic")
    if not tau > 0:
        raise MeasureError("the time constant must be above zero")
    step = tau / 400.0 if step is None else step
    grid = np.arange(t[0], t[-1] + 0.5 * step, step)
    grid = grid[grid <= t[-1]]
    signal = np.interp(grid, t, current)
    decay = math.exp(-step / tau)
    lag = tau * (1.0 - decay) / step
    for _ in range(3):
        state = np.empty_like(signal)
        state[0] = signal[0]
        for k in range(1, signal.size):
            state[k] = (decay * state[k - 1] + (1.0 - decay) * signal[k - 1]
                        + (1.0 - lag) * (signal[k] - signal[k - 1]))
        signal = state
    return grid, signal * tau * math.e ** 2 / 2.0


def shaped_noise(frequency, density, tau):
    """Rms charge (C) of a one-sided current noise density (A/rtHz) after the poles of shaped_charge.

    The density is integrated over its own frequency range on a logarithmic axis.
    """
    f = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.ndim != 1 or f.size < 2:
        raise MeasureError("frequency and noise density differ in length or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise MeasureError("the noise density is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not rising and positive")
    if np.any(density < 0):
        raise MeasureError("the noise density is negative")
    if not tau > 0:
        raise MeasureError("the time constant must be above zero")
    scale = tau * math.e ** 2 / 2.0
    weight = scale * scale / (1.0 + (2.0 * math.pi * f * tau) ** 2) ** 3
    power = np.trapezoid(density * density * weight * f, np.log(f))
    return float(math.sqrt(power))


def report(label, action, errors=(MeasureError,)):
    """Prints the figures that action returns, one `name = value` a line; 1 on a failure."""
    try:
        figures = action()
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
