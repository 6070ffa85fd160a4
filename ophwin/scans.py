"""Threshold scans, count-rate sweeps and the speed figure of the channel's Verilog-A model.

Run as `python3 -m ophwin.scans {scurve|rate|rate-point|speed}` inside a signoff command
bench, or `python3 -m ophwin.scans ratio MODEL_LOG COUNT_TIME` for the speed ratio.
"""

import concurrent.futures
import csv
import os
import re
import resource
import sys

import numpy as np

from ophwin import countrate, measure, scurve
from ophwin import model_bench as bench

ELECTRON = bench.ELECTRON
CLOCK = 20e6
LEAKAGE = 1e-9
VBL = 0.3

# S-curve scan
CODES = tuple(range(1, 16))
STROBES = 100
STROBE_PERIOD = 34000 / CLOCK
STROBE_HIGH = 200 / CLOCK
FIRST_STROBE = 20e-6
HALF_SPAN = 30e-3
THRESHOLD_STEP = 1e-3
NOISE_STEP = 20e-9
NOISE_BEFORE = 2.5e-6
NOISE_AFTER = 3e-6
COUNT_BEFORE = 0.5e-6
SCAN_SEED = 10000
ENC_E = {"tt": 175.6}
PEAKING_CHARGE_E = 9000.0

# count-rate sweep
RATES = (10e3, 20e3, 50e3, 100e3, 200e3, 300e3, 500e3, 1e6)
RATE_CHARGE_E = 9000.0
LOW_E = 5000.0
HIGH_E = 9040.0
TRAIN_START = 20e-6
SETTLE = 2e-3
FRAME = 10e-3
RATE_SEED = 700
POINT_RATE = 500e3

# count bench stimulus
COUNT_CAL_E = 9000.0
COUNT_LOW_E = 8450.0
COUNT_HIGH_E = 9540.0

SCURVE_COLUMNS = ["code", "charge_e", "threshold_v", "strobes", "counts_low"]
RATE_COLUMNS = ["arrivals", "input_rate_hz", "frame_s", "pulses", "low_counts", "high_counts"]

DECK_HEAD = """ophwin model scan: {title}
.control
pre_osdi {osdi}
.endc

{card}
{body}

.param electron = 1.602176634e-19
Vvbl VBL 0 {vbl}
Vhigh LOGIC_HIGH 0 {vdd}
{sources}
"""

DECK_TRAN = """
.control
set num_threads=1
set filetype=binary
tran {step} {stop:.9g} 0 {maxstep}
write {data} {saved}
.endc
.end
"""


class ScanError(measure.MeasureError):
    """A scan whose simulation or output cannot give its figures."""


# raw files

def read_raw(path, columns=None):
    """Reads an ngspice binary raw file of real vectors into a dict of arrays."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ScanError(f"{path} is not a binary raw file")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ScanError(f"{path}: the header gives no variable or point count") from error
    if fields.get("Flags") != "real":
        raise ScanError(f"{path}: flags '{fields.get('Flags')}' are not real")
    if len(names) != count or points < 2:
        raise ScanError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ScanError(f"{path}: {len(body)} bytes of data for {count} x {points} values")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ScanError(f"{path}: a value is not finite")
    table = dict(zip(names, data.T))
    for name in columns or []:
        if name not in table:
            raise ScanError(f"{path} has no vector {name}")
    if np.any(np.diff(table[names[0]]) <= 0):
        raise ScanError(f"{path}: time does not rise")
    return table


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, deck, columns, stop):
    """Runs one deck in its own folder and returns its raw vectors and the CPU it took.

    The CPU counts every child reaped meanwhile, so it holds only when runs do not overlap.
    """
    os.makedirs(folder, exist_ok=True)
    raw_path = os.path.join(folder, name + ".raw")
    before = children_cpu()
    bench.run_batch(folder, name, deck, raw_path)
    cpu = children_cpu() - before
    table = read_raw(raw_path, columns)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise ScanError(f"{name}: the transient stopped at {table['time'][-1]:.4g} s")
    return table, cpu


def deck(title, osdi, card, body, sources, stop, saved, data, vdd, step=10e-9, maxstep=10e-6):
    head = DECK_HEAD.format(title=title, osdi=osdi, card=card, body="\n".join(body),
                            sources="\n".join(sources), vdd=f"{vdd:.6g}", vbl=VBL)
    return head + DECK_TRAN.format(step=f"{step:.6g}", stop=stop, maxstep=f"{maxstep:.6g}",
                                   data=data, saved=" ".join(saved))


def channel(suffix, code, threshold_node, card="channel_model"):
    """One model instance with its own input, output and discriminators, its code tied off."""
    bits = ["LOGIC_HIGH" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0)]
    nodes = [f"IN_{suffix}", "STROBE"] + bits + [threshold_node, "VTHH", "VBL", f"OUT_{suffix}",
                                                 f"DISC_L_{suffix}", f"DISC_H_{suffix}", "0"]
    return bench.model_instance(suffix, card, nodes)


# stimuli

def strobe_times(count, first=FIRST_STROBE, period=STROBE_PERIOD):
    return first + period * np.arange(count)


def strobe_source(times, vdd, high=STROBE_HIGH, edge=1e-9):
    points = [(0.0, 0.0)]
    for when in times:
        points += [(when, 0.0), (when + edge, vdd), (when + high, vdd), (when + high + edge, 0.0)]
    return "Vstrobe STROBE 0 " + bench.pwl_text(points)


def noise_windows(times, before=NOISE_BEFORE, after=NOISE_AFTER):
    return [(when - before, when + after) for when in times]


def grid_source(windows, step=NOISE_STEP):
    """A dummy source with a corner at every noise point.

    A filesource sets no breakpoints, so with a long maximum step the solver would stride
    over the noise. The corners make it land on every point inside the windows and still
    take long steps between strobes.
    """
    points = [(0.0, 0.0)]
    for start, stop in windows:
        for k, when in enumerate(np.arange(start, stop + 0.5 * step, step)):
            points.append((float(when), float(k % 2)))
    return "Vgrid GRID 0 " + bench.pwl_text(points, per_line=8) + "\nRgrid GRID 0 1k"


def threshold_steps(centre, half_span=HALF_SPAN, step=THRESHOLD_STEP):
    """Thresholds in equal steps over centre +- half_span, centre included."""
    if not (step > 0 and half_span >= step):
        raise ScanError(f"a step of {step:g} V cannot span +-{half_span:g} V")
    count = int(round(half_span / step))
    return centre + step * np.arange(-count, count + 1)


def expected_centre(peak, params):
    """Threshold at which the low discriminator just trips on a pulse of this peak level."""
    return peak - params["offset_l"] - 0.5 * params["hyst_l"]


# counting

def strobe_counts(t, disc, times, level, before=COUNT_BEFORE, after=NOISE_AFTER):
    """Strobes that fire the discriminator in their window, the edges beyond the first in
    a window, and the windows that open with it already high.

    A strobe fires when its window holds a rising edge or opens high. Near the baseline the
    noise alone holds the discriminator high at times, and a pulse that arrives then gives no
    edge of its own, although a counter gated over the whole burst would have counted the
    earlier one. A chattering pulse gives more than one edge, which the counts keep.
    """
    t = np.asarray(t, dtype=float)
    disc = np.asarray(disc, dtype=float)
    if t.ndim != 1 or t.shape != disc.shape or t.size < 2:
        raise ScanError("time and discriminator records differ or are too short")
    above = disc > level
    rises = np.concatenate(([0], np.cumsum(above[1:] & ~above[:-1])))
    fired = extra = opened_high = 0
    for when in times:
        low, high = np.searchsorted(t, [when - before, when + after], side="left")
        if high - low < 2 or t[0] > when - before or t[-1] < when + after:
            raise ScanError(f"the record does not cover the strobe at {when:.6g} s")
        found = int(rises[high - 1] - rises[low])
        fired += found > 0 or bool(above[low])
        extra += max(found - 1, 0)
        opened_high += bool(above[low])
    return fired, extra, opened_high


def scurve_rows(code, charge_e, thresholds, strobes, counts):
    if len(thresholds) != len(counts):
        raise ScanError(f"{len(thresholds)} thresholds and {len(counts)} counts")
    rows = []
    for threshold, count in zip(thresholds, counts):
        if not 0 <= count <= strobes:
            raise ScanError(f"{count} counts from {strobes} strobes")
        rows.append({"code": code, "charge_e": f"{charge_e:.2f}", "threshold_v": f"{threshold:.6f}",
                     "strobes": strobes, "counts_low": count})
    return rows


def rate_row(arrivals, rate, frame, pulses, low, high):
    if arrivals not in ("periodic", "poisson"):
        raise ScanError(f"unknown arrivals {arrivals}")
    if pulses <= 0 or low < 0 or high < 0:
        raise ScanError(f"{pulses} pulses, {low} low and {high} high counts")
    return {"arrivals": arrivals, "input_rate_hz": f"{rate:.6g}", "frame_s": f"{frame:.6g}",
            "pulses": pulses, "low_counts": low, "high_counts": high}


def worst_drift(values):
    """The drift of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ScanError("no drifts to compare")
    return max(values, key=abs)


def tester_scan_time(codes, steps, strobes, period=STROBE_PERIOD):
    """Time a tester spends on the scan, one burst of strobes at every code and step."""
    return codes * steps * strobes * period


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def run_all(jobs, tasks):
    """Runs the callables, at most jobs at a time, and returns their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), tasks))


def jobs_from(environ):
    text = environ.get("SCAN_JOBS", "2")
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise ScanError(f"SCAN_JOBS is '{text}', not a whole number above zero")
    return int(text)


def enc_from(environ):
    corner = environ.get("SIGNOFF_CORNER", "")
    text = environ.get("SCAN_ENC_E")
    if text is None:
        if corner not in ENC_E:
            raise ScanError(f"no ENC is known at corner '{corner}': set SCAN_ENC_E")
        return ENC_E[corner]
    try:
        value = float(text)
    except ValueError as error:
        raise ScanError(f"SCAN_ENC_E is '{text}'") from error
    if not value > 0:
        raise ScanError("SCAN_ENC_E must be above zero")
    return value


# S-curve scan

def calibration(context, params, card):
    """Noiseless peaks of every code through the injector, and one strip pulse."""
    vdd = params["vdd"]
    stop = FIRST_STROBE + 10e-6
    body = [channel(f"C{code}", code, "VTHH") for code in CODES]
    body.append(channel("Q", 0, "VTHH"))
    sources = [strobe_source([FIRST_STROBE], vdd), "Vthh VTHH 0 1.5"]
    sources += [f"Ileak_c{code} 0 IN_C{code} {LEAKAGE:g}" for code in CODES]
    sources.append(f"Ileak_q 0 IN_Q {LEAKAGE:g}")
    sources.append(bench.pulse_sources("q", "IN_Q", [PEAKING_CHARGE_E], [FIRST_STROBE]))
    saved = [f"v(out_c{code})" for code in CODES] + ["v(out_q)"]
    text = deck("noiseless calibration", context.osdi, card, body, sources, stop, saved,
                "calibration.raw", vdd, step=5e-9, maxstep=20e-9)
    table, _ = simulate(context.folder, "calibration", text, saved, stop)
    t = table["time"]
    peaks = {}
    for code in CODES:
        height, _, rest = measure.pulse_amplitude(t, table[f"v(out_c{code})"], FIRST_STROBE, 5e-6, 8e-6)
        if height <= 0:
            raise ScanError(f"code {code} gave no pulse")
        peaks[code] = rest + height
    height, _, _ = measure.pulse_amplitude(t, table["v(out_q)"], FIRST_STROBE, 5e-6, 8e-6)
    peaking = scurve.peaking_time(t, table["v(out_q)"], FIRST_STROBE)
    return peaks, height / PEAKING_CHARGE_E, peaking


def scan_code(context, params, card, code, centre, enc_e):
    """Counts of the low discriminator over the threshold steps for one code."""
    vdd = params["vdd"]
    folder = os.path.join(context.folder, f"code_{code:02d}")
    os.makedirs(folder, exist_ok=True)
    times = strobe_times(STROBES)
    windows = noise_windows(times)
    thresholds = threshold_steps(centre)
    stop = times[-1] + STROBE_PERIOD
    body, sources = [], [strobe_source(times, vdd), grid_source(windows), "Vthh VTHH 0 1.5"]
    for k, threshold in enumerate(thresholds):
        path = os.path.join(folder, f"noise_{k:02d}.txt")
        seed = SCAN_SEED + 100 * code + k
        bench.write_pwl_file(path, bench.noise_current(enc_e, params["tau"], params["tau_pre"],
                                                       windows, seed, step=NOISE_STEP))
        body.append(channel(f"S{k}", code, f"VTHL_{k}"))
        sources += [f"Vthl_{k} VTHL_{k} 0 {threshold:.6f}",
                    f"Ileak_{k} 0 IN_S{k} {LEAKAGE:g}",
                    bench.noise_source(f"noise{k}", path, f"IN_S{k}")]
    saved = [f"v(disc_l_s{k})" for k in range(len(thresholds))]
    text = deck(f"code {code}, {len(thresholds)} thresholds, {STROBES} strobes", context.osdi,
                card, body, sources, stop, saved, "scan.raw", vdd)
    table, _ = simulate(folder, "scan", text, saved, stop)
    results = [strobe_counts(table["time"], table[name], times, 0.5 * vdd) for name in saved]

    # The raw file holds the discriminator record of every step, near 100 MB a code,
    # so it is removed once counted.
    os.remove(os.path.join(folder, "scan.raw"))
    for k in range(len(thresholds)):
        os.remove(os.path.join(folder, f"noise_{k:02d}.txt"))
    fired = [count for count, _, _ in results]
    return thresholds, fired, sum(extra for _, extra, _ in results), sum(high for _, _, high in results)


def scan_cover(thresholds, fit):
    """Distance from mu to the nearer end of the scan, in sigma."""
    return min(fit.mu - np.min(thresholds), np.max(thresholds) - fit.mu) / fit.sigma


def scurve_bench(context, environ=None):
    environ = os.environ if environ is None else environ
    enc_e = enc_from(environ)
    jobs = jobs_from(environ)
    params, _ = bench.block_parameters(context)
    card = bench.model_card("channel_model", params)
    peaks, gain, peaking = calibration(context, params, card)

    figures = {"enc_e": enc_e, "strobes": STROBES, "steps": 2 * round(HALF_SPAN / THRESHOLD_STEP) + 1,
               "qstep_e": params["qstep"], "model_gain_uv_per_e": bench.model_gain(params) * 1e6,
               "pulse_gain_uv_per_e": gain * 1e6, "peaking_us": peaking * 1e6}
    tasks = [lambda code=code: scan_code(context, params, card, code,
                                         expected_centre(peaks[code], params), enc_e)
             for code in CODES]
    before = children_cpu()
    results = run_all(jobs, tasks)
    cpu = children_cpu() - before

    rows, charges, mus, sigmas, covers = [], [], [], [], []
    extra_edges = opened_high = 0
    for code, (thresholds, counts, extra_count, high_count) in zip(CODES, results):
        charge = code * params["qstep"]
        rows += scurve_rows(code, charge, thresholds, STROBES, counts)
        fit = scurve.fit_scurve(thresholds, counts, STROBES)
        covers.append((scan_cover(thresholds, fit), code))
        charges.append(charge)
        mus.append(fit.mu)
        sigmas.append(fit.sigma)
        extra_edges += extra_count
        opened_high += high_count
        figures[f"code_{code}_mu_mv"] = fit.mu * 1e3
        figures[f"code_{code}_sigma_mv"] = fit.sigma * 1e3
    write_csv(os.path.join(context.folder, "scurve.csv"), SCURVE_COLUMNS, rows)
    cover, code = min(covers)
    if cover < 3:
        raise ScanError(f"code {code}: the scan reaches only {cover:.2f} sigma beyond mu")
    figures["least_cover_sigma"] = cover

    line = scurve.fit_gain(charges, mus, sigmas)
    figures["gain_uv_per_e"] = line.gain * 1e6
    figures["offset_mv"] = line.offset * 1e3
    figures["offset_above_vbl_mv"] = (line.offset - VBL) * 1e3
    figures["noise_e"] = line.noise_e
    figures["worst_deviation_mv"] = line.worst_deviation * 1e3
    figures["extra_edges"] = extra_edges
    figures["opened_high"] = opened_high
    figures["scan_cpu_s"] = cpu
    figures["tester_scan_s"] = tester_scan_time(len(CODES), figures["steps"], STROBES)
    return figures


# count-rate sweep

def arrival_trains(rate, seed):
    """Poisson and periodic arrivals from TRAIN_START to the end of the frame.

    The periodic train is offset by half a period, so no arrival falls on a frame edge.
    """
    stop = TRAIN_START + SETTLE + FRAME
    poisson = bench.poisson_arrivals(rate, TRAIN_START, stop, seed)
    periodic = np.arange(TRAIN_START + 0.5 / rate, stop, 1.0 / rate)
    return poisson, periodic


def thresholds_from_gain(context, card):
    if bench.RATE_THRESHOLD_E != LOW_E or bench.RATE_CHARGE_E != RATE_CHARGE_E:
        raise ScanError("the calibration's charge or threshold differs from the sweep's")
    low, gain, delay = bench.calibrate(context, card)
    rest = low - LOW_E * gain
    return low, rest + HIGH_E * gain, gain, delay


def sweep_rate(context, params, card, rate, seed, thresholds, delay, kinds=("poisson", "periodic")):
    """Counts of both discriminators for the trains of one rate, one instance each."""
    vdd = params["vdd"]
    low, high = thresholds
    folder = os.path.join(context.folder, f"rate_{rate / 1e3:g}k")
    poisson, periodic = arrival_trains(rate, seed)
    trains = {"poisson": poisson, "periodic": periodic}
    frame = (TRAIN_START + SETTLE, TRAIN_START + SETTLE + FRAME)
    stop = frame[1] + 5e-6
    body, sources, saved = [], [f"Vthl VTHL 0 {low:.6f}", f"Vthh VTHH 0 {high:.6f}",
                                "Vstrobe STROBE 0 0"], []
    for kind in kinds:
        tag = kind[:3].upper()
        body.append(channel(tag, 0, "VTHL"))
        sources += [f"I{tag} 0 IN_{tag} " + bench.pwl_text(bench.pwl_pulses(trains[kind], RATE_CHARGE_E)),
                    f"Ileak_{tag} 0 IN_{tag} {LEAKAGE:g}"]
        saved += [f"v(disc_l_{tag.lower()})", f"v(disc_h_{tag.lower()})", f"v(n{tag.lower()}#hold)"]
    text = deck(f"{rate / 1e3:g} kHz of {RATE_CHARGE_E:.0f} e", context.osdi, card, body, sources,
                stop, saved, "rate.raw", vdd, step=5e-9, maxstep=50e-9)
    table, cpu = simulate(folder, "rate", text, saved, stop)
    t = table["time"]
    rows, drifts = [], {}
    for kind in kinds:
        tag = kind[:3].lower()
        pulses, low_counts = bench.counted(t, table[f"v(disc_l_{tag})"], trains[kind], frame, delay, 0.5 * vdd)
        _, high_counts = bench.counted(t, table[f"v(disc_h_{tag})"], trains[kind], frame, delay, 0.5 * vdd)
        rows.append(rate_row(kind, rate, FRAME, pulses, low_counts, high_counts))
        hold = table[f"v(n{tag}#hold)"]
        drifts[kind] = measure.value_at(t, hold, frame[1]) - measure.value_at(t, hold, frame[0])
    os.remove(os.path.join(folder, "rate.raw"))
    return rows, drifts, cpu


def rate_bench(context, environ=None):
    environ = os.environ if environ is None else environ
    jobs = jobs_from(environ)
    params, _ = bench.block_parameters(context)
    card = bench.model_card("channel_model", params)
    low, high, gain, delay = thresholds_from_gain(context, card)
    figures = {"gain_uv_per_e": gain * 1e6, "threshold_low_mv": low * 1e3,
               "threshold_high_mv": high * 1e3, "isat_na": params["isat"] * 1e9,
               "settle_ms": SETTLE * 1e3, "frame_ms": FRAME * 1e3}
    tasks = [lambda rate=rate, seed=RATE_SEED + k: sweep_rate(context, params, card, rate, seed,
                                                              (low, high), delay)
             for k, rate in enumerate(RATES)]
    before = children_cpu()
    results = run_all(jobs, tasks)
    cpu = children_cpu() - before

    rows, drifts_of_rates = [], []
    for rate, (rate_rows, drifts, _) in zip(RATES, results):
        rows += rate_rows
        drifts_of_rates.append(drifts["periodic"])
        for row in rate_rows:
            name = f"{row['arrivals']}_{rate / 1e3:g}k"
            figures[f"{name}_pulses"] = row["pulses"]
            figures[f"{name}_low"] = row["low_counts"]
            figures[f"{name}_high"] = row["high_counts"]
    write_csv(os.path.join(context.folder, "rate.csv"), RATE_COLUMNS, rows)

    random = [row for row in rows if row["arrivals"] == "poisson"]
    fed = [row["pulses"] / FRAME for row in random]
    counted_rates = [row["low_counts"] / FRAME for row in random]
    fitted = countrate.fit_dead_time(fed, counted_rates)
    figures["periodic_hold_drift_mv"] = worst_drift(drifts_of_rates) * 1e3
    figures["paralysable_tau_us"] = fitted.fits["paralysable"].tau * 1e6
    figures["paralysable_rms_pct"] = fitted.fits["paralysable"].rms * 100
    figures["non_paralysable_tau_us"] = fitted.fits["non_paralysable"].tau * 1e6
    figures["non_paralysable_rms_pct"] = fitted.fits["non_paralysable"].rms * 100
    figures["best_is_paralysable"] = int(fitted.best.model == "paralysable")
    figures["loss_10pct_rate_khz"] = fitted.best.loss_rate_hz / 1e3
    figures["sweep_cpu_s"] = cpu
    return figures


def rate_point_bench(context, environ=None):
    """The periodic train at 500 kHz alone, for the corners with the lowest Isat."""
    params, _ = bench.block_parameters(context)
    card = bench.model_card("channel_model", params)
    low, high, gain, delay = thresholds_from_gain(context, card)
    rows, drifts, cpu = sweep_rate(context, params, card, POINT_RATE, RATE_SEED, (low, high), delay,
                                   kinds=("periodic",))
    row = rows[0]
    return {"isat_na": params["isat"] * 1e9, "gain_uv_per_e": gain * 1e6,
            "input_na": (RATE_CHARGE_E * ELECTRON * POINT_RATE + LEAKAGE) * 1e9,
            "pulses": row["pulses"], "low_counts": row["low_counts"],
            "high_counts": row["high_counts"], "hold_drift_mv": drifts["periodic"] * 1e3,
            "sweep_cpu_s": cpu}


# speed against the transistor count bench

SPEED_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 130u
wrdata speed.txt v(disc_l) v(disc_h)
.endc
.end
"""


def speed_bench(context, environ=None):
    """The count bench's stimulus on the model alone, with the CPU of its ngspice run.

    The thresholds come from a separate calibration run, because ngspice reports a
    stopped and resumed transient as interrupted. The timed run still holds the
    calibration pulse at 5 us.
    """
    params, _ = bench.block_parameters(context)
    card = bench.model_card("channel_model", params)
    low, high, _, _ = thresholds_from_gain(context, card)
    width = 10e-9
    sources = [
        f"Ical 0 IN PULSE(0 {{{COUNT_CAL_E:g}*electron/{width:g}}} 5u 1n 1n {width - 1e-9:g} 1)",
        f"Ilow 0 IN PULSE(0 {{{COUNT_LOW_E:g}*electron/{width:g}}} 30u 1n 1n {width - 1e-9:g} 10u)",
        f"Ihigh 0 IN PULSE(0 {{{COUNT_HIGH_E:g}*electron/{width:g}}} 35u 1n 1n {width - 1e-9:g} 10u)",
        f"Ileak 0 IN {LEAKAGE:g}",
        f"Vthl VTHL 0 {low:.6f}",
        f"Vthh VTHH 0 {high:.6f}",
        "Vstrobe STROBE 0 0",
    ]
    nodes = ["IN", "STROBE", "0", "0", "0", "0", "VTHL", "VTHH", "VBL", "OUT", "DISC_L", "DISC_H", "0"]
    text = DECK_HEAD.format(title="count stimulus", osdi=context.osdi, card=card,
                       body=bench.model_instance("1", "channel_model", nodes), vdd=f"{params['vdd']:.6g}",
                       sources="\n".join(sources), vbl=VBL)
    text += SPEED_CONTROL
    before = children_cpu()
    table, _ = bench.run_ngspice(context.folder, "speed", text, ["v(disc_l)", "v(disc_h)"], stop=130e-6)
    cpu = children_cpu() - before
    t = table["time"]
    gate = t >= 25e-6
    level = 0.5 * params["vdd"]
    return {"model_cpu_s": cpu,
            "low_counts": measure.rising_edges(t[gate], table["v(disc_l)"][gate], level),
            "high_counts": measure.rising_edges(t[gate], table["v(disc_h)"][gate], level)}


def read_time(path):
    """User plus system seconds from a `/usr/bin/time -f "%U %S"` file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error}") from error
    if not lines or len(lines[-1]) != 2:
        raise ScanError(f"{path} does not end in a line of user and system seconds")
    if any(line[0] == "Command" for line in lines):
        raise ScanError(f"{path}: the timed command failed: {' '.join(lines[0])}")
    try:
        user, system = (float(word) for word in lines[-1])
    except ValueError as error:
        raise ScanError(f"{path}: unparsed times {lines[-1]}") from error
    if not (user >= 0 and system >= 0 and user + system > 0):
        raise ScanError(f"{path}: no CPU time")
    return user + system


def speed_ratio(model_log, count_time):
    try:
        with open(model_log) as handle:
            text = handle.read()
    except OSError as error:
        raise ScanError(f"cannot read {model_log}: {error}") from error
    model = bench.logged(text, "model_cpu_s")
    if not model > 0:
        raise ScanError(f"{model_log}: the model took no CPU time")
    transistor = read_time(count_time)
    return {"model_cpu_s": model, "count_cpu_s": transistor, "speed_ratio": transistor / model}


BENCHES = {"scurve": scurve_bench, "rate": rate_bench, "rate-point": rate_point_bench,
           "speed": speed_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "ratio":
        return measure.report("scans ratio", lambda: speed_ratio(argv[1], argv[2]))
    if len(argv) == 1 and argv[0] in BENCHES:
        return measure.report(f"scans {argv[0]}", lambda: BENCHES[argv[0]](bench.Context()))
    print(f"usage: python3 -m ophwin.scans {{{'|'.join(BENCHES)}}}\n"
          "       python3 -m ophwin.scans ratio MODEL_LOG COUNT_TIME", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
