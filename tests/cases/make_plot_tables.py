"""Writes the synthetic scan tables scurve.csv and rate.csv in this folder, for the plot tests."""

import math
import os
import sys

import numpy as np
from scipy import special

GAIN = 40e-6
OFFSET = 0.302
NOISE_E = 180.0
STEP_E = 750.0
CODES = (4, 8, 12)
STROBES = 200

TAU = 0.9e-6
FRAME = 2e-3
RATES = (2e4, 5e4, 1e5, 2e5, 3e5, 4e5, 6e5, 8e5, 1e6)


def scurve_rows(rng):
    sigma = NOISE_E * GAIN
    for code in CODES:
        charge = STEP_E * code
        mu = OFFSET + GAIN * charge
        for threshold in mu + sigma * np.linspace(-4, 4, 21):
            fraction = 0.5 * special.erfc((threshold - mu) / (math.sqrt(2) * sigma))
            yield [code, f"{charge:.1f}", f"{threshold:.6f}", STROBES, rng.binomial(STROBES, fraction)]


def rate_rows(rng):
    for rate in RATES:
        pulses = int(rng.poisson(rate * FRAME))
        fed = pulses / FRAME
        counts = int(rng.binomial(pulses, math.exp(-fed * TAU)))
        yield ["poisson", f"{rate:.1f}", FRAME, pulses, counts, int(rng.binomial(counts, 0.3))]
    for rate in RATES:
        pulses = round(rate * FRAME)
        counts = pulses if 1 / rate > TAU else pulses // math.ceil(TAU * rate)
        yield ["periodic", f"{rate:.1f}", FRAME, pulses, counts, counts // 3]


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(str(value) for value in row) + "\n")


def main(folder=os.path.dirname(os.path.abspath(__file__))):
    rng = np.random.default_rng(2026)
    write(os.path.join(folder, "scurve.csv"),
          ["code", "charge_e", "threshold_v", "strobes", "counts_low"], scurve_rows(rng))
    write(os.path.join(folder, "rate.csv"),
          ["arrivals", "input_rate_hz", "frame_s", "pulses", "low_counts", "high_counts"], rate_rows(rng))


if __name__ == "__main__":
    main(*sys.argv[1:])
