"""Waveform measurements shared by the benches and the model flow."""

import math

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


def phase_margins(frequency, magnitude, phase_deg):
    """Crossover frequency and phase margin at every downward unity crossing.

    The loop gain is taken as -v(return)/v(inject), so a loop with negative feedback
    starts near 0 deg and its phase margin is 180 deg plus the phase at crossover.
    """
    f = np.asarray(frequency, dtype=float)
    m = np.asarray(magnitude, dtype=float)
    p = np.asarray(phase_deg, dtype=float)
    if not (f.shape == m.shape == p.shape) or f.size < 2:
        raise MeasureError("frequency, magnitude and phase differ in length or are too short")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("frequency is not rising and positive")
    p = p - 360.0 * np.round(p[0] / 360.0)
    crossings = np.nonzero((m[:-1] >= 1.0) & (m[1:] < 1.0))[0]
    if crossings.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    found = []
    for k in crossings:
        fraction = math.log(m[k]) / (math.log(m[k]) - math.log(m[k + 1]))
        crossing = math.exp(math.log(f[k]) + fraction * (math.log(f[k + 1]) - math.log(f[k])))
        phase = p[k] + fraction * (p[k + 1] - p[k])
        found.append((crossing, 180.0 + phase))
    return found


def worst_phase_margin(frequency, magnitude, phase_deg):
    """The smallest phase margin over the unity crossings, with its frequency."""
    return min(phase_margins(frequency, magnitude, phase_deg), key=lambda item: item[1])
