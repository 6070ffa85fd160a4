"""Figures from the files that the bench decks write in their run folder.

Run as `python3 -m ophwin.post BENCH [FOLDER]`; the folder defaults to $SIGNOFF_DIR.
Each figure is printed as `name = value`, and any missing or unreadable input fails.
"""

import fnmatch
import math
import os
import re
import sys

import numpy as np

from ophwin import measure

BASELINE_VOLTS = 0.30
ELECTRON = 1.602176634e-19
CAL_CHARGE_E = 9000.0
CAL_TIME = 5e-6


def _calibration(table, output="v(shaper_out)"):
    height, delay, level = measure.pulse_amplitude(
        table["time"], table[output], CAL_TIME, 2e-6, 7e-6)
    if height <= 0:
        raise measure.MeasureError("the calibration pulse gave no positive peak")
    return height / CAL_CHARGE_E, delay, level


PREAMP_BIAS_FILTERS = ("xpbias", "xpsinkb", "xpcascb", "xrpb", "xcpb", "xnsinkd", "xrsinkd",
                       "xncascd", "xrfoldb", "xrvbn", "xcvbn", "xrvcasn", "xcvcasn")


def preamp_groups(prefix):
    """Noise groups of the preamplifier and its bias, with instance paths under prefix."""
    pre = prefix + "xpre."
    return (
        ("reset", (pre + "xmf", pre + "xmpz*")),
        ("leakage", ("rshot",)),
        ("input", (pre + "xmin",)),
        ("fold", (pre + "xmsink", pre + "xrsink", pre + "xmcasc")),
        ("bias", (prefix + "xbias.*",) + tuple(pre + name for name in PREAMP_BIAS_FILTERS)),
    )


def _devices(entries):
    """The entries whose names have no listed prefix, which are devices and not their parts."""
    devices = {}
    for name, value in entries.items():
        cuts = [k for k in range(1, len(name)) if name[k] in "._"]
        if not any(name[:k] in entries for k in cuts):
            devices[name] = value
    return devices


def device_noise(path):
    """Each device's integrated output noise from `print all` in ngspice's noise2 plot.

    A device's total is listed as onoise_total.NAME (MOS) or onoise_total_NAME (others),
    and its parts carry a further suffix, so a name with no listed prefix is a device.
    The devices must add up to onoise_total in power.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    total = None
    entries = {}
    for line in lines:
        if not line.startswith("onoise_total"):
            continue
        match = re.match(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$", line)
        if not match:
            raise measure.MeasureError(f"{path}: unparsed line: {line}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise measure.MeasureError(f"{path}: unparsed value: {line}") from error
        if not np.isfinite(value) or value < 0:
            raise measure.MeasureError(f"{path}: bad value: {line}")
        if match.group(1) is None:
            total = value
        else:
            entries[match.group(1).lower()] = value
    if total is None or not entries:
        raise measure.MeasureError(f"{path} has no onoise_total or no device")
    devices = _devices(entries)
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise measure.MeasureError(
            f"{path}: devices add up to {summed:.4g} V against onoise_total {total:.4g} V")
    return total, devices


def instance_path(device):
    """xch.xpre.xmf from m.xch.xpre.xmf.msky130_fd_pr__pfet_01v8_lvt, rshot from rshot."""
    parts = device.split(".")
    if len(parts) == 1:
        return device
    if len(parts) == 2:
        return parts[1]
    return ".".join(parts[1:-1])


def noise_groups(devices, gain, groups):
    power = {name: 0.0 for name, _ in groups}
    power["rest"] = 0.0
    for device, value in devices.items():
        path = instance_path(device)
        group = next((name for name, patterns in groups
                      if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns)), "rest")
        power[group] += value * value
    empty = [name for name, _ in groups if power[name] == 0.0]
    if empty:
        raise measure.MeasureError(f"no device noise found for {', '.join(empty)}")
    return {f"{name}_e": measure.enc_electrons(math.sqrt(value), gain)
            for name, value in power.items()}


def noise(folder):
    pulse = measure.read_table(os.path.join(folder, "pulse.txt"), ["time", "v(shaper_out)"])
    total = measure.read_table(os.path.join(folder, "noise.txt"), ["onoise_v"])
    gain, delay, _ = _calibration(pulse)
    onoise = float(total["onoise_v"][0])
    listed, devices = device_noise(os.path.join(folder, "devices.txt"))
    if abs(listed / onoise - 1) > 1e-3:
        raise measure.MeasureError(
            f"devices.txt gives {listed:.4g} V against {onoise:.4g} V in noise.txt")
    figures = {
        "gain_uv_per_e": gain * 1e6,
        "peaking_us": delay * 1e6,
        "onoise_mv": onoise * 1e3,
        "enc_e": measure.enc_electrons(onoise, gain),
    }
    figures.update(noise_groups(devices, gain, channel_groups(devices)))
    return figures


def device_spectra(table):
    """Each device's output noise density from `wrdata FILE all` in ngspice's noise1 plot.

    The columns are onoise.NAME (MOS) or onoise_NAME (others) beside onoise_spectrum, and
    a device's parts carry a further suffix, as in device_noise.
    """
    entries = {}
    for name, values in table.items():
        match = re.match(r"^onoise[._](\S+)$", name)
        if match and name != "onoise_spectrum":
            entries[match.group(1)] = values
    devices = _devices(entries)
    if not devices:
        raise measure.MeasureError("the noise spectra list no device")
    return devices


SENSE_AMPERES_PER_VOLT = 1e-9
SHAPING_TAU = 0.4e-6
PREAMP_PULSE_TIME = 1e-6


def preamp_noise(folder):
    """ENC of the preamplifier from its PZ current, shaped by a CR-(RC)^2 of 0.8 us peaking.

    The summing-node current is read at 1 V/nA. A positive charge at IN draws current out
    of the summing node, so the shaped pulse must be negative.
    """
    pulse = measure.read_table(os.path.join(folder, "pulse.txt"), ["time", "v(sense)"])
    spectra = measure.read_table(os.path.join(folder, "spectrum.txt"),
                                 ["frequency", "onoise_spectrum"])
    grid, charge = measure.shaped_charge(
        pulse["time"], pulse["v(sense)"] * SENSE_AMPERES_PER_VOLT, SHAPING_TAU)
    level = measure.baseline(grid, charge, PREAMP_PULSE_TIME - 0.5e-6, PREAMP_PULSE_TIME)
    stop = PREAMP_PULSE_TIME + 3e-6
    if grid[-1] < stop:
        raise measure.MeasureError("the pulse record ends before the shaped peak has passed")
    depth, when = measure.peak(grid, level - charge, PREAMP_PULSE_TIME, stop)
    rise, _ = measure.peak(grid, charge - level, PREAMP_PULSE_TIME, stop)
    if depth <= 0 or rise > 0.5 * depth:
        raise measure.MeasureError("the charge gave no negative pulse at the summing node")
    gain = depth / (CAL_CHARGE_E * ELECTRON)

    frequency = spectra["frequency"]
    density = spectra["onoise_spectrum"] * SENSE_AMPERES_PER_VOLT
    total = measure.shaped_noise(frequency, density, SHAPING_TAU)
    devices = {name: measure.shaped_noise(frequency, values * SENSE_AMPERES_PER_VOLT, SHAPING_TAU)
               for name, values in device_spectra(spectra).items()}
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise measure.MeasureError(
            f"the devices add up to {summed:.4g} C against {total:.4g} C in onoise_spectrum")
    per_electron = gain * ELECTRON
    figures = {
        "pz_gain": gain,
        "peaking_us": (when - PREAMP_PULSE_TIME) * 1e6,
        "enc_e": measure.enc_electrons(total, per_electron),
    }
    if extracted_cell(devices, "xpre"):
        groups = DRAWN_PREAMP_GROUPS
    else:
        groups = preamp_groups("") + (("shaper", ("xshp.*",)),)
    figures.update(noise_groups(devices, per_electron, groups))
    return figures


# An extracted preamplifier has numbered devices (xpre.x12, xpre.x0.x0 for a resistor),
# so its noise can only be taken as a whole.
DRAWN_PREAMP_GROUPS = (
    ("preamp", ("xpre.*",)),
    ("leakage", ("rshot",)),
    ("bias_generator", ("xbias.*",)),
    ("shaper", ("xshp.*",)),
)


def channel_groups(devices):
    """Noise groups of the channel: a drawn cell's devices have an extractor's number for a
    name, so a drawn preamplifier or shaper is taken as a whole; on a schematic its parts
    (reset, input device, fold; the shaper's first stage) are groups of their own."""
    if extracted_cell(devices, "xch.xpre"):
        groups = (("preamp", ("xch.xpre.*",)), ("leakage", ("rshot",)))
        bias = ("xch.xbias.*",)
    else:
        *groups, (_, bias) = preamp_groups("xch.")
        groups = tuple(groups)
    if extracted_cell(devices, "xch.xshp"):
        groups += (("shaper", ("xch.xshp.*",)),)
    else:
        groups += (("stage1", ("xch.xshp.xamp1.*",)),)
    return groups + (("bias", bias),)


def extracted_cell(devices, instance):
    """True when every device of the instance has an extractor's number for a name, false
    when none has; a mix of the two is an error."""
    paths = [instance_path(name) for name in devices]
    paths = [path for path in paths if path.startswith(instance + ".")]
    if not paths:
        raise measure.MeasureError(f"the noise listing has no device of {instance}")
    numbered = [bool(re.fullmatch(re.escape(instance) + r"(\.x\d+)+", path)) for path in paths]
    if any(numbered) and not all(numbered):
        raise measure.MeasureError(f"the devices of {instance} are partly numbered, partly named")
    return all(numbered)


def linearity(folder, first=10e-6, spacing=10e-6, count=12, step_e=1000.0):
    table = measure.read_table(os.path.join(folder, "peaks.txt"), ["time", "v(shaper_out)"])
    charges = step_e * np.arange(1, count + 1)
    heights = []
    for k in range(count):
        start = first + k * spacing
        height, _, _ = measure.pulse_amplitude(
            table["time"], table["v(shaper_out)"], start, 2e-6, 8e-6)
        heights.append(height)
    slope, _ = measure.best_line(charges, heights)
    return {
        "gain_uv_per_e": slope * 1e6,
        "inl_pct": measure.nonlinearity_percent(charges, heights, charges[-1]),
    }


def ripple(folder, start=30e-6, stop=70e-6):
    table = measure.read_table(
        os.path.join(folder, "ripple.txt"), ["time", "v(shaper_out)", "v(disc_l)"])
    gain, _, _ = _calibration(table)
    t = table["time"]
    level = measure.baseline(t, table["v(shaper_out)"], start - 5e-6, start)
    _, rippled = measure.window(t, table["v(shaper_out)"], start, stop)
    shift = np.max(np.abs(rippled - level))
    late = t >= start - 5e-6
    return {
        "shift_e": shift / gain,
        "counts": measure.rising_edges(t[late], table["v(disc_l)"][late], 0.9),
    }


def shaper_ripple(folder):
    return ripple(folder, start=20e-6, stop=40e-6)


def dispersion(folder, ramp_start=20e-6):
    names = ["time", "v(shaper_out)", "v(disc_l)", "v(disc_h)", "v(vthl)", "v(vthh)"]
    table = measure.read_table(os.path.join(folder, "ramp.txt"), names)
    gain, _, _ = _calibration(table)
    figures = {"gain_uv_per_e": gain * 1e6}
    for side, disc, threshold in (("low", "v(disc_l)", "v(vthl)"), ("high", "v(disc_h)", "v(vthh)")):
        trip = measure.first_rise(table["time"], table[disc], 0.9, ramp_start)
        level = measure.value_at(table["time"], table[threshold], trip)
        figures[f"{side}_offset_e"] = (level - BASELINE_VOLTS) / gain
    return figures


def count(folder, gate_open=25e-6, level=0.9):
    """Discriminator edges after the gate opens, which must equal the counters' reading."""
    table = measure.read_table(
        os.path.join(folder, "discriminators.txt"), ["time", "v(disc_l)", "v(disc_h)"])
    t = table["time"]
    if not t[0] < gate_open < t[-1]:
        raise measure.MeasureError("the record does not span the gate opening")
    open_gate = t >= gate_open
    figures = {}
    for side, column in (("low", "v(disc_l)"), ("high", "v(disc_h)")):
        edges = measure.rising_edges(t[open_gate], table[column][open_gate], level)
        counted = _logged_value(folder, f"{side}_counts")
        if counted != edges:
            raise measure.MeasureError(
                f"the {side} counter reads {counted:g} but its discriminator gave {edges} edges")
        figures[f"{side}_edges"] = edges
    return figures


def _run_log(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            return path, handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error


def _logged_value(folder, name):
    path, text = _run_log(folder)
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"{path} has {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"unparsed value of {name}: {found[0]}") from error


CODE_COLUMNS = ["time", "v(strobe)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]


def _strobes(folder, name, charge_column="v(xch.qinj)", plate_column="v(xch.xinj.plate)"):
    """Charges of every strobe in one run, as (code, rising-edge e, falling-edge e), and
    the plate's largest drift over the 100 us before a strobe (V), which shows whether it
    was back at rest.

    The injected charge is integrated on 1 fF, so v(xch.qinj) reads in fC. The charge of
    a strobe runs from 0.5 us before its rise to 0.1 us before its fall, and that of the
    falling edge from there to 2 us after the fall.
    """
    table = measure.read_table(os.path.join(folder, name), CODE_COLUMNS + [charge_column, plate_column])
    t = table["time"]
    strobe = table["v(strobe)"]
    high = np.max(strobe)
    if high < 1.0:
        raise measure.MeasureError(f"{name}: the strobe never rises")
    above = strobe > 0.5 * high
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    falls = np.nonzero(~above[1:] & above[:-1])[0] + 1
    if rises.size == 0 or rises.size != falls.size or np.any(falls <= rises):
        raise measure.MeasureError(f"{name}: the strobe edges do not pair up")
    charge = table[charge_column] * 1e-15 / ELECTRON
    plate = table[plate_column]
    found = []
    drift = 0.0
    for rise, fall in zip(t[rises], t[falls]):
        before = measure.value_at(t, charge, rise - 0.5e-6)
        held = measure.value_at(t, charge, fall - 0.1e-6)
        after = measure.value_at(t, charge, fall + 2e-6)
        middle = 0.5 * (rise + fall)
        code = sum(int(measure.value_at(t, table[f"v(code{bit})"], middle) > 0.5 * high) << bit
                   for bit in range(4))
        found.append((code, held - before, after - held))
        moved = measure.value_at(t, plate, rise - 0.5e-6) - measure.value_at(t, plate, max(rise - 100.5e-6, t[0]))
        drift = max(drift, abs(moved))
    return found, drift


def injector(folder, codes=16, temperatures=(0, 27, 70)):
    scan, drift = _strobes(folder, "scan.txt")
    if [code for code, _, _ in scan] != list(range(codes)):
        raise measure.MeasureError(f"the scan strobed codes {[code for code, _, _ in scan]}")
    figures = {}
    for code, rising, falling in scan:
        figures[f"code_{code}_e"] = rising
        figures[f"fall_{code}_e"] = falling
    x = np.arange(codes, dtype=float)
    y = np.array([rising for _, rising, _ in scan])
    slope, _ = measure.best_line(x, y)
    figures["step_e"] = slope
    figures["inl_e"] = abs(measure.worst_deviation(x, y))
    figures["fall_charge_e"] = max((falling for _, _, falling in scan), key=abs)

    # the second strobe of this pair comes before the plate is back at rest, by intent
    repeat, _ = _strobes(folder, "repeat.txt")
    if [code for code, _, _ in repeat] != [codes - 1, codes - 1]:
        raise measure.MeasureError(f"the repeat run strobed codes {[code for code, _, _ in repeat]}")
    figures["repeat_ratio"] = repeat[1][1] / repeat[0][1]

    steps = {}
    for temperature in temperatures:
        pair, moved = _strobes(folder, f"temperature_{temperature}.txt")
        drift = max(drift, moved)
        if [code for code, _, _ in pair] != [0, codes - 1]:
            raise measure.MeasureError(
                f"the {temperature} C run strobed codes {[code for code, _, _ in pair]}")
        steps[temperature] = (pair[1][1] - pair[0][1]) / (codes - 1)
        figures[f"step_{temperature}c_e"] = steps[temperature]
    low, middle, high = temperatures
    figures["step_tc_ppm_per_c"] = 1e6 * (steps[high] - steps[low]) / ((high - low) * steps[middle])
    figures["plate_drift_uv"] = drift * 1e6
    return figures


def injector_codes(folder, codes=16):
    """Step and INL of the injector alone, one run a code into a held input."""
    charges = []
    for code in range(codes):
        found, _ = _strobes(folder, f"code_{code}.txt", "v(qinj)", "v(xinj.plate)")
        if [strobed for strobed, _, _ in found] != [code]:
            raise measure.MeasureError(
                f"the run of code {code} strobed codes {[strobed for strobed, _, _ in found]}")
        charges.append(found[0][1])
    x = np.arange(codes, dtype=float)
    y = np.array(charges)
    figures = {f"code_{code}_e": charge for code, charge in enumerate(charges)}
    figures["step_e"], _ = measure.best_line(x, y)
    figures["inl_e"] = abs(measure.worst_deviation(x, y))
    return figures


def startup(folder, ramp_start=0.0, tolerance=0.02):
    table = measure.read_table(os.path.join(folder, "startup.txt"), ["time"])
    outputs = [name for name in table if name != "time"]
    if not outputs:
        raise measure.MeasureError("startup.txt has no bias current column")
    settle = {name: measure.settle_time(table["time"], table[name], ramp_start, tolerance)
              for name in outputs}
    return {"settle_us": max(settle.values()) * 1e6}


SHAPER_LOOPS = ("stage1", "stage2a", "stage2b", "holder", "holder_below_10", "holder_below_20")
CHARGE_TIME = 1e-6


def _loop(folder, loop):
    voltage = measure.read_table(
        os.path.join(folder, f"loop_{loop}_v.txt"), ["frequency", "tv_re", "tv_im"])
    current = measure.read_table(
        os.path.join(folder, f"loop_{loop}_i.txt"), ["frequency", "ti_re", "ti_im"])
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or not np.allclose(
            current["frequency"], frequency, rtol=1e-9, atol=0.0):
        raise measure.MeasureError(f"the two injections of loop {loop} differ in frequency")
    tv = voltage["tv_re"] + 1j * voltage["tv_im"]
    ti = current["ti_re"] + 1j * current["ti_im"]
    return frequency, measure.loop_gain(tv, ti)


def stability(folder):
    figures = {}
    margins = {}
    for loop in ("preamp", "buffer") + SHAPER_LOOPS:
        frequency, gain = _loop(folder, loop)
        crossing, margin = measure.worst_loop_margin(frequency, gain)
        margins[loop] = margin
        figures[f"{loop}_crossover_khz"] = crossing / 1e3
        figures[f"{loop}_pm_deg"] = margin
        if loop == "preamp":
            figures["preamp_closed_loop_khz"] = measure.closed_loop_bandwidth(frequency, gain) / 1e3
    figures["shaper_pm_deg"] = min(margins[loop] for loop in SHAPER_LOOPS)

    # closed-loop response to the strip charge
    table = measure.read_table(
        os.path.join(folder, "step.txt"), ["time", "v(xpre.out)", "v(xshp.out1)", "v(shaper_out)"])
    t = table["time"]
    preamp = measure.step_ringing(t, table["v(xpre.out)"], CHARGE_TIME, 1.6e-6, 6e-6)
    stage1 = measure.step_ringing(t, table["v(xshp.out1)"], CHARGE_TIME, 1.6e-6, 3.5e-6)
    shaper = measure.pulse_ringing(t, table["v(shaper_out)"], CHARGE_TIME, t[-1])
    figures.update({
        "preamp_rise_ns": preamp["rise"] * 1e9,
        "preamp_overshoot_pct": preamp["overshoot_pct"],
        "preamp_crossings": preamp["crossings"],
        "stage1_overshoot_pct": stage1["overshoot_pct"],
        "stage1_crossings": stage1["crossings"],
        "shaper_undershoot_pct": shaper["undershoot_pct"],
        "shaper_crossings": shaper["crossings"],
    })
    return figures


def overshoot(folder, pulse_time=5e-6, dip_window=10e-6):
    table = measure.read_table(os.path.join(folder, "undershoot.txt"), ["time", "v(shaper_out)"])
    t, v = table["time"], table["v(shaper_out)"]
    level = measure.baseline(t, v, pulse_time - 2e-6, pulse_time)
    _, dipped = measure.window(t, v, pulse_time, pulse_time + dip_window)
    after = t > pulse_time + dip_window
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("the record does not cover the recovery")
    dip = level - np.min(dipped)
    if dip <= 0:
        raise measure.MeasureError("the negative charge gave no dip")
    return {
        "dip_mv": dip * 1e3,
        "overshoot_pct": 100.0 * max(np.max(v[after]) - level, 0.0) / dip,
    }


BOLTZMANN_OVER_Q = 8.617333262e-5
LEAKAGE_NA = 1.0


def reset(folder):
    """Isat of the reset device from its drain-source voltage at the 1 nA leakage.

    In weak inversion I = Isat (1 - exp(-VDS / UT)), so Isat = I / (1 - exp(-VDS / UT)).
    """
    vds = _logged_value(folder, "mf_vds_mv") * 1e-3
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_TEMP is missing or not a number") from error
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    if vds <= 0:
        raise measure.MeasureError(f"Mf's drain-source voltage is {vds * 1e3:.3g} mV, not positive")
    return {"isat_na": LEAKAGE_NA / (1.0 - np.exp(-vds / thermal))}


POWERUP_PULSES = tuple(k * 250e-6 for k in range(1, 6))
POWERUP_WINDOW = 20e-6


def powerup(folder, pulses=POWERUP_PULSES, window_s=POWERUP_WINDOW, tolerance_e=100.0):
    """Baseline settling after the rails come up, and the counts of the first pulse after it.

    The baseline is the output less VBL outside the 20 us after each pulse. The gain
    comes from the last pulse, which sees the most settled baseline.
    """
    names = ["time", "v(shaper_out)", "v(disc_l)", "v(disc_h)", "v(vbl)"]
    table = measure.read_table(os.path.join(folder, "powerup.txt"), names)
    t, out = table["time"], table["v(shaper_out)"]
    height, _, _ = measure.pulse_amplitude(t, out, pulses[-1], 2e-6, 7e-6)
    if height <= 0:
        raise measure.MeasureError("the last pulse gave no positive peak")
    gain = height / CAL_CHARGE_E

    quiet = np.ones_like(t, dtype=bool)
    for start in pulses:
        quiet &= ~((t >= start) & (t < start + window_s))
    error_e = (out - table["v(vbl)"]) / gain
    outside = np.nonzero(quiet & (np.abs(error_e) > tolerance_e))[0]
    settle = float(t[outside[-1]]) if outside.size else 0.0

    later = [start for start in pulses if start >= settle and start + window_s <= t[-1]]
    if not later:
        raise measure.MeasureError(f"no whole pulse after the baseline settled at {settle * 1e6:.4g} us")
    start = later[0]
    inside = (t >= start) & (t <= start + window_s)
    return {
        "gain_uv_per_e": gain * 1e6,
        "baseline_settle_us": settle * 1e6,
        "counted_pulse_us": start * 1e6,
        "pulse_counts_low": measure.rising_edges(t[inside], table["v(disc_l)"][inside], 0.9),
        "pulse_counts_high": measure.rising_edges(t[inside], table["v(disc_h)"][inside], 0.9),
    }


BENCHES = {
    "count": count,
    "noise": noise,
    "preamp_noise": preamp_noise,
    "linearity": linearity,
    "ripple": ripple,
    "shaper_ripple": shaper_ripple,
    "dispersion": dispersion,
    "injector": injector,
    "injector_codes": injector_codes,
    "startup": startup,
    "stability": stability,
    "overshoot": overshoot,
    "reset": reset,
    "powerup": powerup,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m ophwin.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return measure.report(argv[0], lambda: BENCHES[argv[0]](folder))


if __name__ == "__main__":
    sys.exit(main())
