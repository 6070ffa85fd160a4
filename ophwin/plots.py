"""The datasheet's plots, from run folders and the model's scan tables."""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np
from scipy import special

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from ophwin import countrate, measure, scurve  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
DRAWN_CELLS = ("ophwin_preamp", "ophwin_shaper", "ophwin_injector")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_cold": "tab:green"}
FIGURE_INCHES = (6.0, 4.0)
DPI = 100

LINEARITY_FIRST = 10e-6
LINEARITY_SPACING = 10e-6
LINEARITY_STEP_E = 1000.0

NOISE_LABELS = {
    "preamp_e": "preamplifier",
    "reset_e": "reset",
    "input_e": "input device",
    "fold_e": "fold",
    "leakage_e": "leakage shot",
    "stage1_e": "shaper stage 1",
    "shaper_e": "shaper",
    "bias_e": "bias",
    "bias_generator_e": "bias",
    "rest_e": "rest",
}

NOT_GROUPS = ("enc_e", "gain_uv_per_e")

SCURVE_COLUMNS = ["code", "charge_e", "threshold_v", "strobes", "counts_low"]
RATE_COLUMNS = ["arrivals", "input_rate_hz", "frame_s", "pulses", "low_counts", "high_counts"]


class PlotError(Exception):
    """An input that is missing or cannot be read."""


# run folders

def corner_folders(runs, bench, corners):
    """One folder for each corner, from run folders that are either a bench's corner
    folder (with run.log in it) or a `signoff sim --out` or `signoff run` folder that
    holds spec/BENCH/CORNER. Runs of other benches are passed over."""
    found = {}
    for run in runs:
        if not os.path.isdir(run):
            raise PlotError(f"no run folder {run}")
        if os.path.isfile(os.path.join(run, "run.log")):
            folder = os.path.normpath(run)
            places = {}
            if os.path.basename(os.path.dirname(folder)) == bench:
                places[os.path.basename(folder)] = folder
        elif os.path.isdir(os.path.join(run, "spec")):
            spec = os.path.join(run, "spec", bench)
            places = {corner: os.path.join(spec, corner) for corner in corners
                      if os.path.isdir(os.path.join(spec, corner))}
        else:
            raise PlotError(f"{run} is not a run folder: it has neither run.log nor spec/")
        for corner, folder in places.items():
            if corner in found:
                raise PlotError(f"two runs of {bench} at {corner}: {found[corner]} and {folder}")
            found[corner] = folder
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"no {bench} run at {', '.join(missing)} in {' '.join(runs)}")
    return {corner: found[corner] for corner in corners}


def view(folders):
    """Extracted or schematic, from the headers of the drawn cells in each run's netlist."""
    views = set()
    for folder in folders.values():
        path = os.path.join(folder, "cells.spice")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error}") from error
        extracted = [bool(re.search(rf"^\* {cell}, extracted by the project$", text, re.M))
                     for cell in DRAWN_CELLS]
        views.add("extracted" if all(extracted) else "schematic" if not any(extracted) else "mixed")
    if len(views) != 1 or "mixed" in views:
        raise PlotError(f"the runs mix extracted and schematic cells: {sorted(views)}")
    return views.pop()


def shown(path):
    """A path as the caption gives it, relative when it lies under the working folder."""
    relative = os.path.relpath(path)
    return os.path.abspath(path) if relative.startswith("..") else relative


def caption(folders, bench):
    where = os.path.commonpath([os.path.abspath(folder) for folder in folders.values()])
    return f"{view(folders).capitalize()}, {bench} bench at {', '.join(folders)}, runs in {shown(where)}"


def printed_figures(folder):
    """The `name = value` lines that the bench's post-processing printed into post.log."""
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise PlotError(f"{path}: unparsed line: {line}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise PlotError(f"{path}: unparsed value: {line}") from error
    if not figures:
        raise PlotError(f"{path} has no figures")
    return figures


# figure helpers

def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=rows > 1,
                                   squeeze=False)
    return figure, axes[:, 0]


def finish(figure, output, title, source):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, source, ha="center", va="bottom", fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)


def style(axis):
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.tick_params(labelsize=8)


# plots from the benches

def pulse_plot(runs, output, corners=CORNERS, charge_e=9000.0):
    folders = corner_folders(runs, "linearity", corners)
    start = LINEARITY_FIRST + (charge_e / LINEARITY_STEP_E - 1) * LINEARITY_SPACING
    figure, (axis,) = new_figure()
    pulses = {}
    for corner, folder in folders.items():
        table = measure.read_table(os.path.join(folder, "peaks.txt"), ["time", "v(shaper_out)"])
        t, v = measure.window(table["time"], table["v(shaper_out)"], start - 2e-6, start + 9e-6)
        level = measure.baseline(t, v, start - 2e-6, start)
        height = np.max(v) - level
        peaking = scurve.peaking_time(t, v, start)
        pulses[corner] = (height, peaking)
        axis.plot((t - start) * 1e6, (v - level) * 1e3, color=COLOURS.get(corner),
                  linewidth=1.2, label=f"{corner}: {height * 1e3:.0f} mV, {peaking * 1e6:.2f} us")
    style(axis)
    axis.set_xlim(-1, 8)
    axis.set_xlabel("time after the charge (us)", fontsize=9)
    axis.set_ylabel("SHAPER_OUT above baseline (mV)", fontsize=9)
    axis.legend(fontsize=8, title="peak, peaking time", title_fontsize=8)
    finish(figure, output, f"Shaper pulse for {charge_e:,.0f} e at {len(folders)} corners",
           caption(folders, "linearity"))
    return pulses


def noise_plot(runs, output, corners=CORNERS):
    folders = corner_folders(runs, "noise", corners)
    figures = {corner: printed_figures(folder) for corner, folder in folders.items()}
    groups = []
    for printed in figures.values():
        if "enc_e" not in printed:
            raise PlotError("a noise run printed no enc_e")
        groups += [name for name in printed
                   if name.endswith("_e") and name not in NOT_GROUPS and name not in groups]
    if not groups:
        raise PlotError("the noise runs printed no block's noise")

    # the groups must add up to the total in power, or a figure was taken for a group
    for corner, printed in figures.items():
        missing = [name for name in groups if name not in printed]
        if missing:
            raise PlotError(f"the noise run at {corner} has no {', '.join(missing)}")
        summed = math.sqrt(sum(printed[name] ** 2 for name in groups))
        if abs(summed / printed["enc_e"] - 1) > 0.01:
            raise PlotError(f"the groups at {corner} add up to {summed:.4g} e, "
                            f"not enc_e = {printed['enc_e']:.4g} e")

    figure, (axis,) = new_figure()
    width = 0.8 / len(folders)
    positions = np.arange(len(groups))
    for k, (corner, printed) in enumerate(figures.items()):
        axis.bar(positions + (k - (len(folders) - 1) / 2) * width,
                 [printed[name] for name in groups], width, color=COLOURS.get(corner),
                 label=f"{corner}: {printed['enc_e']:.0f} e total")
    style(axis)
    axis.set_xticks(positions, [NOISE_LABELS.get(name, name[:-2]) for name in groups], fontsize=8)
    axis.set_ylabel("ENC (e rms)", fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, output, "Noise of each block, 3 pF and 1 nA, .noise through the shaper",
           caption(folders, "noise"))
    return {corner: {name: printed[name] for name in groups} for corner, printed in figures.items()}


def injector_plot(runs, output, corners=CORNERS):
    folders = corner_folders(runs, "injector", corners)
    figure, (charge_axis, deviation_axis) = new_figure(rows=2)
    steps = {}
    for corner, folder in folders.items():
        printed = printed_figures(folder)
        codes = sorted(int(match.group(1)) for name in printed
                       if (match := re.fullmatch(r"code_(\d+)_e", name)))
        if len(codes) < 2 or codes != list(range(len(codes))):
            raise PlotError(f"the injector run at {corner} printed codes {codes}")
        x = np.array(codes, dtype=float)
        y = np.array([printed[f"code_{code}_e"] for code in codes])
        slope, intercept = measure.best_line(x, y)
        steps[corner] = slope
        colour = COLOURS.get(corner)
        charge_axis.plot(x, y / 1e3, "o", color=colour, markersize=3.5)
        charge_axis.plot(x, (slope * x + intercept) / 1e3, color=colour, linewidth=0.9,
                         label=f"{corner}: {slope:.1f} e a step")
        deviation_axis.plot(x, y - (slope * x + intercept), "o-", color=colour, markersize=3,
                            linewidth=0.8)
    for axis in (charge_axis, deviation_axis):
        style(axis)
    charge_axis.set_ylabel("charge (ke)", fontsize=9)
    charge_axis.legend(fontsize=8)
    deviation_axis.set_ylabel("from its line (e)", fontsize=9)
    deviation_axis.set_xlabel("code", fontsize=9)
    finish(figure, output, "Injector charge per code and its best line", caption(folders, "injector"))
    return steps


# plots from the model's scans

def read_csv(path, columns):
    """Rows of a scan table with exactly the given columns, as a list of dicts of strings."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != columns:
                raise PlotError(f"{path} has columns {reader.fieldnames}, not {columns}")
            rows = list(reader)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not rows:
        raise PlotError(f"{path} has no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None or value == "" for value in row.values()):
            raise PlotError(f"{path}: line {number} does not match the header")
    return rows


def numbers(path, rows, name):
    try:
        values = np.array([float(row[name]) for row in rows])
    except ValueError as error:
        raise PlotError(f"{path}: a value of {name} is not a number: {error}") from error
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: a value of {name} is not finite")
    return values


def scurve_plot(path, output, source):
    rows = read_csv(path, SCURVE_COLUMNS)
    code = numbers(path, rows, "code")
    charge = numbers(path, rows, "charge_e")
    threshold = numbers(path, rows, "threshold_v")
    strobes = numbers(path, rows, "strobes")
    counts = numbers(path, rows, "counts_low")

    figure, (axis,) = new_figure()
    fits = []
    for value in np.unique(code):
        rows_of_code = code == value
        charges = np.unique(charge[rows_of_code])
        if charges.size != 1:
            raise PlotError(f"{path}: code {value:g} has more than one charge")
        try:
            fit = scurve.fit_scurve(threshold[rows_of_code], counts[rows_of_code], strobes[rows_of_code])
        except measure.MeasureError as error:
            raise PlotError(f"{path}: code {value:g}: {error}") from error
        fits.append((charges[0], fit))
        order = np.argsort(threshold[rows_of_code])
        x = threshold[rows_of_code][order]
        axis.plot(x * 1e3, (counts[rows_of_code] / strobes[rows_of_code])[order], ".",
                  markersize=3, color="tab:blue")
        smooth = np.linspace(x[0], x[-1], 200)
        axis.plot(smooth * 1e3, 0.5 * special.erfc((smooth - fit.mu) / (math.sqrt(2) * fit.sigma)),
                  color="tab:red", linewidth=0.9)
    style(axis)
    axis.set_xlabel("low threshold (mV)", fontsize=9)
    axis.set_ylabel("counts / strobes", fontsize=9)
    title = "S-curves of the low threshold with their erfc fits"
    if len(fits) >= 3:
        line = scurve.fit_gain([q for q, _ in fits], [fit.mu for _, fit in fits],
                               [fit.sigma for _, fit in fits])
        title += (f"\ngain {line.gain * 1e6:.2f} uV/e, offset {line.offset * 1e3:.1f} mV, "
                  f"noise {line.noise_e:.0f} e rms")
    else:
        q, fit = fits[0]
        title += f"\n{q:,.0f} e: mu {fit.mu * 1e3:.2f} mV, sigma {fit.sigma * 1e3:.2f} mV"
    finish(figure, output, title, f"{source}, {shown(path)}")
    return fits


def rate_plot(path, output, source):
    rows = read_csv(path, RATE_COLUMNS)
    arrivals = np.array([str(row["arrivals"]) for row in rows])
    unknown = sorted(set(arrivals.tolist()) - {"periodic", "poisson"})
    if unknown:
        raise PlotError(f"{path}: unknown arrivals {unknown}")
    frame = numbers(path, rows, "frame_s")
    pulses = numbers(path, rows, "pulses")
    counts = numbers(path, rows, "low_counts")
    if np.any(frame <= 0):
        raise PlotError(f"{path}: a frame is not above zero")
    fed = pulses / frame
    counted = counts / frame
    random = arrivals == "poisson"
    if np.count_nonzero(random) == 0:
        raise PlotError(f"{path} has no poisson rows for the dead-time fit")
    fitted = countrate.fit_dead_time(fed[random], counted[random])

    figure, (axis,) = new_figure()
    top = float(np.max(fed)) * 1.05
    axis.plot([0, top / 1e3], [0, top / 1e3], color="0.6", linewidth=0.8, label="no loss")
    for kind, marker, colour in (("poisson", "o", "tab:blue"), ("periodic", "s", "tab:purple")):
        chosen = arrivals == kind
        if np.any(chosen):
            axis.plot(fed[chosen] / 1e3, counted[chosen] / 1e3, marker, color=colour,
                      markersize=3.5, label=f"{kind} arrivals")
    smooth = np.linspace(0, top, 300)
    for name, line_style in (("paralysable", "-"), ("non_paralysable", "--")):
        fit = fitted.fits[name]
        axis.plot(smooth / 1e3, countrate.MODELS[name](smooth, fit.tau) / 1e3, line_style,
                  color="tab:red", linewidth=0.9,
                  label=f"{name.replace('_', '-')}: tau {fit.tau * 1e6:.2f} us, rms {100 * fit.rms:.1f}%")
    axis.axvline(fitted.best.loss_rate_hz / 1e3, color="tab:orange", linewidth=0.8, linestyle=":",
                 label=f"10% lost at {fitted.best.loss_rate_hz / 1e3:.0f} kHz")
    style(axis)
    axis.set_xlabel("input rate (kHz)", fontsize=9)
    axis.set_ylabel("low-threshold count rate (kHz)", fontsize=9)
    axis.legend(fontsize=7)
    finish(figure, output,
           f"Count rate against input rate, {fitted.best.model.replace('_', '-')} fits best",
           f"{source}, {shown(path)}")
    return fitted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ophwin.plots")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind, about in (("pulse", "shaper pulse at each corner, from linearity runs"),
                        ("noise", "noise of each block at each corner, from noise runs"),
                        ("injector", "injector charge per code at each corner, from injector runs")):
        sub = kinds.add_parser(kind, help=about)
        sub.add_argument("output")
        sub.add_argument("runs", nargs="+")
        sub.add_argument("--corners", default=",".join(CORNERS))
    for kind, about in (("scurve", "S-curves from a scan table"),
                        ("rate", "count-rate curve from a sweep table")):
        sub = kinds.add_parser(kind, help=about)
        sub.add_argument("output")
        sub.add_argument("table")
        sub.add_argument("--source", default="Model", help="what made the table (model, schematic)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        if arguments.kind in ("pulse", "noise", "injector"):
            corners = tuple(corner for corner in arguments.corners.split(",") if corner)
            plot = {"pulse": pulse_plot, "noise": noise_plot, "injector": injector_plot}[arguments.kind]
            plot(arguments.runs, arguments.output, corners)
        elif arguments.kind == "scurve":
            scurve_plot(arguments.table, arguments.output, arguments.source)
        else:
            rate_plot(arguments.table, arguments.output, arguments.source)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots {arguments.kind}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
