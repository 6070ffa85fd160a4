"""Block runs that give the Verilog-A model its parameters, and the model's own benches.

Run as `python3 -m ophwin.model_bench {agreement|rate}` inside a signoff command bench,
which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from ophwin import measure

ELECTRON = 1.602176634e-19
BOLTZMANN_OVER_Q = 8.617333262e-5
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "benches", "model")
SOURCE = os.path.join(ROOT, "model", "ophwin_channel.va")

LEAKAGE = 1e-9
PREAMP_CHARGE_E = 9000.0
PREAMP_PULSE = 5e-6
SHAPER_POSITIVE_E = 20 * 6000.0
SHAPER_NEGATIVE_E = 20 * 3000.0
SHAPER_POSITIVE_AT = 5e-6
SHAPER_NEGATIVE_AT = 20e-6
HOLD_CURRENTS = (29e-9, 39e-9)
STROBE_RISE = 2e-6
STROBE_FALL = 12e-6
INJECTOR_CODE = 15
PLATE_STEP = 0.012
AGREEMENT_CHARGES_E = (1000.0, 4000.0, 7000.0, 9500.0, 12000.0)
AGREEMENT_FIRST = 5e-6
AGREEMENT_SPACING = 10e-6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURES = re.compile(
    r"(timestep too small|singular matrix|simulation\(s\) aborted|"
    r"no such vector|error on line|could not find|unknown (sub)?circuit|"
    r"fatal|cannot open|simulation interrupted|no simulations run|"
    r"gmin stepping failed.*\n.*source stepping failed)",
    re.IGNORECASE)


class SimulationError(measure.MeasureError):
    """An ngspice run that failed or left no usable output."""


# decks and runs

def render(template, values):
    """The template with every @NAME@ replaced; a name left over or unused is an error."""
    text = template
    for name, value in values.items():
        marker = f"@{name}@"
        if marker not in text:
            raise SimulationError(f"the template has no {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"the deck still holds {', '.join(sorted(set(left)))}")
    return text


def read_template(name):
    path = os.path.join(TEMPLATES, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error


def check_log(text, name):
    """Raises on the messages with which ngspice reports a failed analysis."""
    found = FAILURES.search(text)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}'")


def run_batch(folder, name, deck, output_path):
    """Writes NAME.sp in folder, runs ngspice on it and returns its log.

    A stale output file is removed first, and a non-zero exit or a failure message in the
    log raises.
    """
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    if os.path.exists(output_path):
        os.remove(output_path)
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(text, name)
    return text


def run_ngspice(folder, name, deck, columns, stop=None):
    """Writes NAME.sp in folder, runs it, and returns its NAME.txt table.

    The run fails on a non-zero exit, a failure message in the log, a missing or garbled
    table, or a transient that ended before stop.
    """
    data_path = os.path.join(folder, name + ".txt")
    text = run_batch(folder, name, deck, data_path)
    table = measure.read_table(data_path, ["time"] + list(columns))
    if stop is not None and table["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at {table['time'][-1]:.4g} s")
    return table, text


def logged(text, name):
    """The one `name = value` line that a deck echoed."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"the log has {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise SimulationError(f"unparsed value of {name}: {found[0]}") from error
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


class Context:
    """Paths and corner of one signoff run."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = environ["SIGNOFF_DIR"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.temperature = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set") from error
        except ValueError as error:
            raise SimulationError("SIGNOFF_TEMP is not a number") from error
        for path in (self.folder, self.header, self.netlist):
            if not os.path.exists(path):
                raise SimulationError(f"{path} does not exist")
        self._osdi = None

    @property
    def osdi(self):
        if self._osdi is None:
            self._osdi = compile_model(self.folder)
        return self._osdi

    def block(self, name, values):
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, DATA=name + ".txt")
        return render(read_template(name + ".sp"), values)


# measurements

def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


def isat_from_vds(vds, temperature_c, current=LEAKAGE):
    """Isat of a weak-inversion device carrying current at vds: I = Isat (1 - exp(-VDS / UT))."""
    if not vds > 0:
        raise measure.MeasureError(f"the reset device's drain-source voltage is {vds:.4g} V")
    return current / (1.0 - math.exp(-vds / thermal_voltage(temperature_c)))


def cumulative(t, v):
    """Running trapezoidal integral of v over t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    steps = 0.5 * (v[1:] + v[:-1]) * np.diff(t)
    return np.concatenate(([0.0], np.cumsum(steps)))


def crossing_time(t, v, level):
    """First time at which v reaches level, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = np.nonzero(v >= level)[0]
    if above.size == 0:
        raise measure.MeasureError(f"the waveform never reaches {level:.4g}")
    k = int(above[0])
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def pulse_charge(t, current, start, stop, base_window=2e-6):
    """Charge of a current pulse over [start, stop] less the baseline current before it,
    with the running charge, for the rise time."""
    base = measure.baseline(t, current, start - base_window, start - 0.1e-6)
    tw, iw = measure.window(t, current, start, stop)
    running = cumulative(tw, iw - base)
    return float(running[-1]), tw, running


def preamp_params(table, vds, temperature_c, charge_e=PREAMP_CHARGE_E, pulse_time=PREAMP_PULSE):
    """Reset Isat, pole-zero charge ratio, the preamplifier's rise and Cf.

    The ratio counts the summing-node charge of the first 4 us, which the shaper's peak
    sees; the rise is the 10 to 90% time of that charge, taken as one real pole.
    """
    t = table["time"]
    charge = charge_e * ELECTRON
    pz_current = table["i(vpz)"]
    total, tw, running = pulse_charge(t, pz_current, pulse_time, pulse_time + 4e-6)
    if total <= 0:
        raise measure.MeasureError("the pole-zero network gave no charge")
    rise = crossing_time(tw, running, 0.9 * total) - crossing_time(tw, running, 0.1 * total)
    vds_wave = table["v(in)"] - table["v(xpre.out)"]
    step = (measure.baseline(t, vds_wave, pulse_time + 0.8e-6, pulse_time + 1.0e-6)
            - measure.baseline(t, vds_wave, pulse_time - 2e-6, pulse_time))
    if step <= 0:
        raise measure.MeasureError("the preamplifier output did not step")
    return {
        "isat": isat_from_vds(vds, temperature_c),
        "kpz": total / charge,
        "tau_pre": rise / math.log(9.0),
        "cf": charge / step,
    }


def three_pole(t, tau):
    """Response of three equal real poles to a unit charge, peak-normalised."""
    x = np.clip(np.asarray(t, dtype=float), 0.0, None) / tau
    return x * x * np.exp(2.0 - x) / 4.0


def fit_tau(t, v, start, guess, points=61):
    """The pole time of three equal poles whose shape best matches the pulse v(t - start),
    peak-normalised, from the start to where it falls under 20% of its peak."""
    height = np.max(v)
    if height <= 0:
        raise measure.MeasureError("no positive pulse to fit")
    normalised = v / height
    top = int(np.argmax(normalised))
    after = np.nonzero(normalised[top:] < 0.2)[0]
    if after.size == 0:
        raise measure.MeasureError("the pulse does not fall back under 20% of its peak")
    end = top + int(after[0])
    tw = t[:end] - start
    vw = normalised[:end]
    best = None
    scales = np.linspace(0.5, 2.0, points)
    for scale in scales:
        tau = guess * scale
        error = float(np.sum((three_pole(tw, tau) - vw) ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    step = guess * (scales[1] - scales[0])
    low, high = best[1] - step, best[1] + step
    for _ in range(40):
        third = (high - low) / 3
        a, b = low + third, high - third
        if np.sum((three_pole(tw, a) - vw) ** 2) < np.sum((three_pole(tw, b) - vw) ** 2):
            high = b
        else:
            low = a
    return 0.5 * (low + high)


def shaper_params(table, hold_levels, positive_e=SHAPER_POSITIVE_E, negative_e=SHAPER_NEGATIVE_E,
                  positive_at=SHAPER_POSITIVE_AT, negative_at=SHAPER_NEGATIVE_AT,
                  hold_currents=HOLD_CURRENTS, chold=10e-12):
    """Peak gain per summing-node charge, pole time, rest offset, holder slope and the
    restore branch's largest current."""
    t = table["time"]
    out = table["v(shaper_out)"] - table["v(vbl)"]
    offset = measure.baseline(t, out, positive_at - 2e-6, positive_at)
    height, delay, _ = measure.pulse_amplitude(t, out, positive_at, 2e-6, 8e-6)
    if height <= 0:
        raise measure.MeasureError("the shaper gave no positive peak")
    tw, vw = measure.window(t, out - offset, positive_at, positive_at + 8e-6)
    tau = fit_tau(tw, vw, positive_at, delay / 2)
    low, high = hold_levels
    if not low > high:
        raise measure.MeasureError("more holder current did not lower the hold node")
    slope = (low - high) / math.log(hold_currents[1] / hold_currents[0])
    hold = table["v(xshp.hold)"]
    th, vh = measure.window(t, hold, negative_at, negative_at + 3e-6)
    rate = float(np.max(np.gradient(vh, th)))
    if rate <= 0:
        raise measure.MeasureError("the hold node did not rise after the negative charge")
    return {
        "shaper_gain": height / (positive_e * ELECTRON),
        "tau": tau,
        "offset": offset,
        "vslope": slope,
        "irestore": rate * chold,
        "peaking": delay,
    }


def trip_points(t, vin, vth, out, level):
    """Input less threshold where out first rises through level, and where it next falls."""
    high = np.asarray(out) > level
    rises = np.nonzero(high[1:] & ~high[:-1])[0]
    falls = np.nonzero(~high[1:] & high[:-1])[0]
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise measure.MeasureError(f"the discriminator gave {rises.size} rising and "
                                   f"{falls.size} falling edges, not one each")
    difference = np.asarray(vin) - np.asarray(vth)
    up = float(np.interp(level, [out[rises[0]], out[rises[0] + 1]],
                         [difference[rises[0]], difference[rises[0] + 1]]))
    down = float(np.interp(level, [out[falls[0] + 1], out[falls[0]]],
                           [difference[falls[0] + 1], difference[falls[0]]]))
    return up, down


def discriminator_params(table, vdd):
    figures = {}
    for side, column in (("l", "v(disc_l)"), ("h", "v(disc_h)")):
        up, down = trip_points(table["time"], table["v(in)"], table["v(vth)"], table[column],
                               0.5 * vdd)
        if up <= down:
            raise measure.MeasureError(f"the {side} discriminator shows no hysteresis")
        figures[f"offset_{side}"] = 0.5 * (up + down)
        figures[f"hyst_{side}"] = up - down
    return figures


def injector_params(table, code=INJECTOR_CODE, rise=STROBE_RISE, fall=STROBE_FALL,
                    plate_step=PLATE_STEP):
    """Charge per code step from a held strobe, and the plate's return as a ramp in V/s.

    The charge on 1 fF reads in fC. Its slope over the 2 us after the fall is the
    return current, which is the ramp times the injection capacitance.
    """
    t = table["time"]
    charge = table["v(qinj)"] * 1e-15 / ELECTRON
    before = measure.value_at(t, charge, rise - 0.5e-6)
    held = measure.value_at(t, charge, fall - 0.1e-6)
    after = measure.value_at(t, charge, fall + 2e-6)
    injected = abs(held - before)
    if injected <= 0:
        raise measure.MeasureError("the strobe injected no charge")
    returned = (after - held) * math.copysign(1.0, held - before)
    if returned >= 0:
        raise measure.MeasureError("no return charge followed the strobe")
    qstep = injected / code
    return {
        "qstep": qstep,
        "ramp": -returned / 2e-6 / (qstep / plate_step),
        "return_e": returned,
    }


def composed_peak(pz_t, pz_current, pz_start, shaper_t, shaper_out, shaper_start, shaper_charge,
                  step=2e-9, span=16e-6, lead=2e-6):
    """Peak of the preamplifier's summing-node current (per coulomb at the strip) passed
    through the shaper's measured response to a summing-node charge, in volts per coulomb.

    Both waveforms are taken less their baseline over the lead before their pulse.
    """
    grid = np.arange(0.0, span, step)
    current = np.interp(pz_start - lead + grid, pz_t, pz_current)
    current = current - measure.baseline(pz_t, pz_current, pz_start - lead, pz_start - 0.1e-6)
    response = np.interp(shaper_start - lead + grid, shaper_t, shaper_out)
    response = response - measure.baseline(shaper_t, shaper_out, shaper_start - lead,
                                           shaper_start - 0.1e-6)
    response[grid < lead - 0.1e-6] = 0.0
    output = np.convolve(current, response / shaper_charge)[:grid.size] * step
    return float(np.max(output))


def lagged(values, step, tau_pre):
    """values behind one real pole of tau_pre, sampled every step."""
    decay = math.exp(-step / tau_pre)
    output = np.empty_like(values)
    state = 0.0
    for k, value in enumerate(values):
        state = decay * state + (1.0 - decay) * value
        output[k] = state
    return output


def strip_response(tau, tau_pre, points=4000):
    """The model's response to a strip charge, three equal poles behind the preamplifier's
    pole, relative to the peak of the three poles alone, with its time step."""
    step = (12 * tau + 12 * tau_pre) / points
    grid = np.arange(points) * step
    return lagged(three_pole(grid, tau), step, tau_pre), step


def pole_factor(tau, tau_pre):
    """Peak of three equal poles behind one more real pole, over that of the three alone."""
    response, _ = strip_response(tau, tau_pre)
    return float(np.max(response))


def peak_heights(t, v, times, base_window=2e-6, peak_window=8e-6):
    return [measure.pulse_amplitude(t, v, when, base_window, peak_window)[0] for when in times]


def peak_error_pct(model, transistor):
    """Worst |model - transistor| / transistor over the charges, in percent."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise measure.MeasureError("the model and transistor peaks do not pair up")
    if np.any(transistor <= 0):
        raise measure.MeasureError("a transistor peak is not positive")
    return float(np.max(np.abs(model - transistor) / transistor) * 100.0)


# stimuli

def pulse_sources(name, node, charges, times, width=10e-9):
    """PULSE current sources of width seconds into node, one a charge."""
    lines = []
    for k, (charge, when) in enumerate(zip(charges, times)):
        amplitude = f"{{{charge:.6g}*electron/{width:.6g}}}"
        flat = width - 1e-9
        lines.append(f"I{name}{k} 0 {node} PULSE(0 {amplitude} {when:.9g} 1n 1n {flat:.6g} 1)")
    return "\n".join(lines)


def pwl_pulses(times, charge_e, width=10e-9, edge=1e-9):
    """PWL points of rectangular current pulses, each of charge_e electrons."""
    amplitude = charge_e * ELECTRON / width
    points = [(0.0, 0.0)]
    for when in times:
        points += [(when, 0.0), (when + edge, amplitude), (when + width, amplitude),
                   (when + width + edge, 0.0)]
    return points


def pwl_text(points, per_line=4):
    words = [f"{t:.10g} {v:.6g}" for t, v in points]
    lines = [" ".join(words[k:k + per_line]) for k in range(0, len(words), per_line)]
    return "PWL(\n+ " + "\n+ ".join(lines) + ")"


def poisson_arrivals(rate, start, stop, seed, dead=20e-9):
    """Arrival times of a Poisson train from a fixed seed.

    Arrivals closer than dead seconds are merged into one, because the 10 ns pulses
    would otherwise overlap into one larger charge.
    """
    generator = np.random.default_rng(seed)
    times = []
    now = start
    while True:
        now += generator.exponential(1.0 / rate)
        if now >= stop:
            break
        if times and now - times[-1] < dead:
            continue
        times.append(now)
    return np.array(times)


def impulse_energy(tau, tau_pre):
    """Integral of the squared strip-to-output response, peak-normalised, in seconds."""
    response, step = strip_response(tau, tau_pre)
    response = response / np.max(response)
    return float(np.sum(response ** 2) * step)


def noise_current(enc_e, tau, tau_pre, windows, seed, step=10e-9):
    """PWL points of a white input current whose output noise is enc_e times the gain.

    Each point carries an independent charge of sigma = ENC q sqrt(step / E), where E is
    the energy of the peak-normalised response, so the output variance is ENC^2 times the
    squared peak gain. The current is zero outside the windows, so a scan only pays for
    10 ns points around each strobe. The output reaches its full noise about 5 tau after
    a window opens.
    """
    if enc_e <= 0 or step <= 0:
        raise measure.MeasureError("the ENC and the step must be positive")
    sigma = enc_e * ELECTRON * math.sqrt(step / impulse_energy(tau, tau_pre)) / step
    generator = np.random.default_rng(seed)
    points = [(0.0, 0.0)]
    for start, stop in sorted(windows):
        if stop <= start or start < points[-1][0]:
            raise measure.MeasureError(f"window {start:g} to {stop:g} s overlaps or is empty")
        times = np.arange(start + step, stop, step)
        values = generator.normal(0.0, sigma, times.size)
        points.append((start, 0.0))
        points.extend(zip(times.tolist(), values.tolist()))
        points.append((stop, 0.0))
    return points


def write_pwl_file(path, points):
    """Writes points as the two-column file that an ngspice filesource reads."""
    with open(path, "w") as handle:
        for t, v in points:
            handle.write(f"{t:.10g} {v:.6g}\n")


def noise_source(name, path, node):
    """An XSPICE filesource that drives the current of a noise_current() file into node."""
    return (f"A{name} [%id(0 {node})] {name}_source\n"
            f".model {name}_source filesource (file=\"{path}\" amploffset=[0] amplscale=[1]"
            " timeoffset=0 timescale=1 timerelative=false amplstep=false)")


def model_gain(params):
    """Peak output per strip electron of the model with these parameters, in V."""
    return (params["kpz"] * params["shaper_gain"] * ELECTRON
            * pole_factor(params["tau"], params["tau_pre"]))


# model instances

MODEL_DEFAULTS = {"vdd": 1.8, "ileak": LEAKAGE}


def model_card(name, params):
    words = " ".join(f"{key}={value:.8g}" for key, value in sorted(params.items()))
    return f".model {name} ophwin_channel_model {words}"


def model_instance(name, card, nodes):
    return f"N{name} {' '.join(nodes)} {card}"


def compile_model(folder):
    """Compiles the model into the run folder and returns the library's path.

    Each run compiles its own copy, because a tree copied for a planted fault keeps
    neither the build folder's library nor its timestamps.
    """
    path = os.path.join(folder, "ophwin_channel.osdi")
    log_path = os.path.join(folder, "openvaf.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["openvaf", SOURCE, "-o", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(path):
        raise SimulationError(f"openvaf failed on {SOURCE}, see {log_path}")
    return path


def model_deck(osdi, instances, cards, sources, stop, saved, data, vthl=1.5, vthh=1.5,
               step=5e-9, maxstep=20e-9):
    return render(read_template("model.sp"), {
        "OSDI": osdi,
        "INSTANCES": "\n".join(cards + instances),
        "VTHL": f"{vthl:.8g}",
        "VTHH": f"{vthh:.8g}",
        "SOURCES": sources,
        "STEP": f"{step:.6g}",
        "STOP": f"{stop:.9g}",
        "MAXSTEP": f"{maxstep:.6g}",
        "DATA": data,
        "SAVED": " ".join(saved),
    })


CHANNEL_NODES = ["IN", "STROBE", "CODE3", "CODE2", "CODE1", "CODE0", "VTHL", "VTHH", "VBL",
                 "OUT", "DISC_L", "DISC_H", "0"]


def nodes_with_suffix(suffix):
    shared = {"STROBE", "CODE3", "CODE2", "CODE1", "CODE0", "VTHL", "VTHH", "VBL", "0"}
    return [node if node in shared else node + suffix for node in CHANNEL_NODES]


# block runs

def block_parameters(context):
    """Runs the four block decks at the corner and returns the model's parameters."""
    folder = context.folder
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    deck = context.block("preamp", {"CHARGE": f"{PREAMP_CHARGE_E:g}"})
    preamp_table, log = run_ngspice(folder, "preamp", deck, ["v(in)", "v(xpre.out)", "i(vpz)"],
                                    stop=25e-6)
    preamp = preamp_params(preamp_table, logged(log, "preamp_vds_v"), context.temperature)

    deck = context.block("shaper", {"POSITIVE": f"{SHAPER_POSITIVE_E:g}",
                                    "NEGATIVE": f"{SHAPER_NEGATIVE_E:g}"})
    table, log = run_ngspice(folder, "shaper", deck, ["v(shaper_out)", "v(vbl)", "v(xshp.hold)"],
                             stop=40e-6)
    levels = (logged(log, "hold_at_rest_v"), logged(log, "hold_at_more_current_v"))
    shaper = shaper_params(table, levels)

    # The pole-zero ratio is set so that the model's peak is that of the two block runs
    # combined, because the network's early charge runs 1% above its 4 us total.
    strip_peak = composed_peak(
        preamp_table["time"], preamp_table["i(vpz)"], PREAMP_PULSE, table["time"],
        table["v(shaper_out)"] - table["v(vbl)"], SHAPER_POSITIVE_AT, SHAPER_POSITIVE_E * ELECTRON)
    strip_peak /= PREAMP_CHARGE_E * ELECTRON
    preamp["kpz_charge"] = preamp["kpz"]
    factor = pole_factor(shaper["tau"], preamp["tau_pre"])
    preamp["kpz"] = strip_peak / (shaper["shaper_gain"] * factor)

    deck = context.block("discriminator", {})
    table, _ = run_ngspice(folder, "discriminator", deck,
                           ["v(in)", "v(vth)", "v(disc_l)", "v(disc_h)"], stop=42e-6)
    discriminator = discriminator_params(table, vdd)

    deck = context.block("injector", {})
    table, _ = run_ngspice(folder, "injector", deck, ["v(strobe)", "v(qinj)"], stop=15e-6)
    injector = injector_params(table)

    params = dict(MODEL_DEFAULTS, vdd=vdd)
    params.update({key: preamp[key] for key in ("isat", "kpz", "tau_pre", "cf")})
    for key in ("shaper_gain", "tau", "offset", "vslope", "irestore"):
        params[key] = shaper[key]
    params.update(discriminator)
    params.update({key: injector[key] for key in ("qstep", "ramp")})
    extra = {"peaking": shaper["peaking"], "return_e": injector["return_e"],
             "kpz_charge": preamp["kpz_charge"], "strip_peak": strip_peak}
    return params, extra


def parameter_figures(params, extra):
    return {
        "isat_na": params["isat"] * 1e9,
        "cf_ff": params["cf"] * 1e15,
        "kpz": params["kpz"],
        "kpz_charge": extra["kpz_charge"],
        "block_gain_uv_per_e": extra["strip_peak"] * ELECTRON * 1e6,
        "tau_pre_ns": params["tau_pre"] * 1e9,
        "shaper_gain_uv_per_e": params["shaper_gain"] * ELECTRON * 1e6,
        "tau_us": params["tau"] * 1e6,
        "shaper_peaking_us": extra["peaking"] * 1e6,
        "offset_mv": params["offset"] * 1e3,
        "vslope_mv": params["vslope"] * 1e3,
        "irestore_na": params["irestore"] * 1e9,
        "offset_l_mv": params["offset_l"] * 1e3,
        "offset_h_mv": params["offset_h"] * 1e3,
        "hyst_l_mv": params["hyst_l"] * 1e3,
        "hyst_h_mv": params["hyst_h"] * 1e3,
        "qstep_e": params["qstep"],
        "plate_ramp_v_per_ms": params["ramp"] * 1e-3,
        "return_2us_e": extra["return_e"],
    }


# benches

def agreement(context):
    params, extra = block_parameters(context)
    figures = parameter_figures(params, extra)
    charges = AGREEMENT_CHARGES_E
    times = [AGREEMENT_FIRST + k * AGREEMENT_SPACING for k in range(len(charges))]
    stop = times[-1] + AGREEMENT_SPACING

    sources = pulse_sources("q", "IN", charges, times)
    deck = context.block("channel", {"ROOT": ROOT, "SOURCES": sources, "STOP": f"{stop:.9g}"})
    table, _ = run_ngspice(context.folder, "channel", deck, ["v(shaper_out)"], stop=stop)
    transistor = peak_heights(table["time"], table["v(shaper_out)"], times)

    card = model_card("channel_model", params)
    instance = model_instance("1", "channel_model", CHANNEL_NODES)
    sources = pulse_sources("q", "IN", charges, times) + "\nIleak 0 IN 1n"
    deck = model_deck(context.osdi, [instance], [card], sources, stop, ["v(out)"], "model.txt")
    table, _ = run_ngspice(context.folder, "model", deck, ["v(out)"], stop=stop)
    model = peak_heights(table["time"], table["v(out)"], times)

    figures["gain_uv_per_e"] = model[-2] / charges[-2] * 1e6
    figures["transistor_gain_uv_per_e"] = transistor[-2] / charges[-2] * 1e6
    figures["peak_error_pct"] = peak_error_pct(model, transistor)
    return figures


RATE = 500e3
RATE_CHARGE_E = 9000.0
RATE_THRESHOLD_E = 5000.0
RATE_TRAIN_START = 20e-6
RATE_FRAME = (0.5e-3, 2.5e-3)
RATE_SEED = 500
CALIBRATION_AT = 10e-6
NOISE_CHECK_ENC_E = 175.6
NOISE_CHECK_WINDOW = (5e-6, 205e-6)
NOISE_CHECK_FROM = 10e-6
NOISE_SEED = 175


def calibrate(context, card):
    """Rest level, gain and threshold delay of the model from one rate-size pulse."""
    stop = CALIBRATION_AT + 10e-6
    sources = pulse_sources("q", "IN", [RATE_CHARGE_E], [CALIBRATION_AT]) + "\nIleak 0 IN 1n"
    instance = model_instance("1", "channel_model", CHANNEL_NODES)
    deck = model_deck(context.osdi, [instance], [card], sources, stop, ["v(out)"],
                      "calibration.txt")
    table, _ = run_ngspice(context.folder, "calibration", deck, ["v(out)"], stop=stop)
    t = table["time"]
    height, _, rest = measure.pulse_amplitude(t, table["v(out)"], CALIBRATION_AT, 2e-6, 8e-6)
    if height <= 0:
        raise measure.MeasureError("the model gave no calibration peak")
    gain = height / RATE_CHARGE_E
    threshold = rest + RATE_THRESHOLD_E * gain
    delay = measure.first_rise(t, table["v(out)"], threshold, CALIBRATION_AT) - CALIBRATION_AT
    return threshold, gain, delay


def counted(t, disc, arrivals, frame, delay, level):
    """Arrivals inside the frame and the discriminator's rising edges that follow them."""
    start, stop = frame
    inside = (t >= start + delay) & (t <= stop + delay)
    edges = measure.rising_edges(t[inside], disc[inside], level)
    arrived = int(np.count_nonzero((arrivals >= start) & (arrivals < stop)))
    return arrived, edges


def rate(context):
    params, extra = block_parameters(context)
    figures = parameter_figures(params, extra)
    card = model_card("channel_model", params)
    threshold, gain, delay = calibrate(context, card)
    figures["gain_uv_per_e"] = gain * 1e6
    figures["threshold_mv"] = threshold * 1e3

    stop = RATE_FRAME[1] + 5e-6
    poisson = poisson_arrivals(RATE, RATE_TRAIN_START, RATE_FRAME[1], RATE_SEED)
    # The periodic train is offset by half a period, so no arrival falls on a frame edge.
    periodic = np.arange(RATE_TRAIN_START + 0.5 / RATE, RATE_FRAME[1], 1.0 / RATE)
    sources = "\n".join([
        "Ipoisson 0 IN_P " + pwl_text(pwl_pulses(poisson, RATE_CHARGE_E)),
        "Iperiodic 0 IN_R " + pwl_text(pwl_pulses(periodic, RATE_CHARGE_E)),
        "Ileak_p 0 IN_P 1n",
        "Ileak_r 0 IN_R 1n",
    ])
    instances = [model_instance("p", "channel_model", nodes_with_suffix("_P")),
                 model_instance("r", "channel_model", nodes_with_suffix("_R"))]
    saved = ["v(disc_l_p)", "v(disc_l_r)", "v(out_p)"]
    deck = model_deck(context.osdi, instances, [card], sources, stop, saved, "rate.txt",
                      vthl=threshold, maxstep=50e-9)
    table, _ = run_ngspice(context.folder, "rate", deck, saved, stop=stop)
    t = table["time"]
    level = 0.5 * params["vdd"]
    arrived, edges = counted(t, table["v(disc_l_p)"], poisson, RATE_FRAME, delay, level)
    figures["arrivals"] = arrived
    figures["low_counts"] = edges
    figures["lost_low_counts"] = arrived - edges
    arrived, edges = counted(t, table["v(disc_l_r)"], periodic, RATE_FRAME, delay, level)
    figures["periodic_arrivals"] = arrived
    figures["periodic_lost_low_counts"] = arrived - edges

    figures.update(noise_check(context, card, params))
    return figures


def noise_check(context, card, params, enc_e=NOISE_CHECK_ENC_E):
    """Output rms of the model driven by the seeded noise current, over ENC times the gain."""
    points = noise_current(enc_e, params["tau"], params["tau_pre"], [NOISE_CHECK_WINDOW],
                           NOISE_SEED)
    path = os.path.join(context.folder, "noise_current.txt")
    write_pwl_file(path, points)
    stop = NOISE_CHECK_WINDOW[1]
    sources = "Ileak 0 IN 1n\n" + noise_source("noise", path, "IN")
    instance = model_instance("1", "channel_model", CHANNEL_NODES)
    deck = model_deck(context.osdi, [instance], [card], sources, stop, ["v(out)"], "noise.txt",
                      step=10e-9, maxstep=10e-9)
    table, _ = run_ngspice(context.folder, "noise", deck, ["v(out)"], stop=stop)
    settled = NOISE_CHECK_WINDOW[0] + NOISE_CHECK_FROM
    tw, vw = measure.window(table["time"], table["v(out)"], settled, stop)
    mean = np.trapezoid(vw, tw) / (tw[-1] - tw[0])
    rms = math.sqrt(np.trapezoid((vw - mean) ** 2, tw) / (tw[-1] - tw[0]))
    expected = enc_e * model_gain(params)
    return {"noise_rms_uv": rms * 1e6, "noise_expected_uv": expected * 1e6,
            "noise_rms_ratio": rms / expected}


BENCHES = {"agreement": agreement, "rate": rate}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ophwin.model_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return measure.report(f"model_bench {argv[0]}", lambda: BENCHES[argv[0]](Context()))


if __name__ == "__main__":
    sys.exit(main())
