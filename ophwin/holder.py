"""The holder's detector trip margin over the mismatch samples of one holder_trip run.

Run as `python3 -m ophwin.holder trip FOLDER [COUNT]` on a `signoff sim --out` folder.
"""

import math
import os
import re
import sys

from ophwin import measure

FIGURE = "trip_less_rest_mv"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(path, name=FIGURE):
    """The one value printed as `name = number` in a run log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    values = []
    for line in lines:
        if not re.match(rf"^\s*{re.escape(name)}\s*=", line):
            continue
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", line)
        if not match:
            raise measure.MeasureError(f"{path}: unparsed line: {line}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {name} printed {len(values)} times, not once")
    if not math.isfinite(values[0]):
        raise measure.MeasureError(f"{path}: {name} is not finite")
    return values[0]


def sample_values(folder, bench="holder_trip", name=FIGURE):
    """Each sample's figure, keyed by its run folder's name, in sample order."""
    bench_folder = os.path.join(folder, "spec", bench)
    try:
        entries = os.listdir(bench_folder)
    except OSError as error:
        raise measure.MeasureError(f"cannot list {bench_folder}: {error}") from error
    samples = sorted((int(SAMPLE_FOLDER.match(entry)["number"]), entry)
                     for entry in entries if SAMPLE_FOLDER.match(entry))
    if not samples:
        raise measure.MeasureError(f"{bench_folder} holds no sample runs")
    return {entry: read_figure(os.path.join(bench_folder, entry, "run.log"), name)
            for _, entry in samples}


def summary(values):
    """The least margin and its sample, the mean and the sample sigma."""
    if len(values) < 2:
        raise measure.MeasureError(f"{len(values)} samples, at least 2 are needed")
    worst = min(values, key=values.get)
    mean = sum(values.values()) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (len(values) - 1))
    return {
        "samples": len(values),
        "worst_sample": int(SAMPLE_FOLDER.match(worst)["number"]),
        f"worst_{FIGURE}": values[worst],
        f"mean_{FIGURE}": mean,
        f"sigma_{FIGURE}": sigma,
        "mean_less_3sigma_mv": mean - 3 * sigma,
        "tripped_at_rest": sum(1 for value in values.values() if value <= 0),
    }


def trip(folder, count=None):
    values = sample_values(folder)
    if count is not None and len(values) != count:
        raise measure.MeasureError(f"{folder}: {len(values)} samples, {count} expected")
    figures = {f"{FIGURE}.{entry}": value for entry, value in values.items()}
    figures.update(summary(values))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3) or argv[0] != "trip":
        print("usage: python3 -m ophwin.holder trip FOLDER [COUNT]", file=sys.stderr)
        return 2
    return measure.report("trip", lambda: trip(argv[1], int(argv[2]) if len(argv) == 3 else None),
                          errors=(measure.MeasureError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
