import csv
import os
import subprocess

import numpy as np
import pytest

from ophwin import measure, plots, scans


def raw_file(path, names, data, flags="real", points=None, cut=0):
    data = np.asarray(data, dtype="<f8")
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = data.tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(body[:len(body) - cut])


# threshold steps

def test_steps_centre_and_span():
    steps = scans.threshold_steps(0.5, 30e-3, 1e-3)
    assert steps.size == 61
    assert steps[30] == pytest.approx(0.5)
    assert steps[0] == pytest.approx(0.470)
    assert steps[-1] == pytest.approx(0.530)
    assert np.allclose(np.diff(steps), 1e-3)


def test_steps_refused():
    with pytest.raises(measure.MeasureError):
        scans.threshold_steps(0.5, 24e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        scans.threshold_steps(0.5, 0.5e-3, 1e-3)


def test_expected_centre_signs():
    # trips where the output passes the threshold plus the offset and half the hysteresis
    params = {"offset_l": -0.14e-3, "hyst_l": 0.9e-3}
    assert scans.expected_centre(0.5, params) == pytest.approx(0.5 + 0.14e-3 - 0.45e-3)
    params = {"offset_l": 2e-3, "hyst_l": 0.9e-3}
    assert scans.expected_centre(0.5, params) == pytest.approx(0.5 - 2e-3 - 0.45e-3)


# stimuli

def test_strobe_period_is_the_sequencer_minimum():
    times = scans.strobe_times(3, first=20e-6)
    assert np.allclose(np.diff(times), 34000 / 20e6)
    assert scans.STROBE_HIGH == pytest.approx(10e-6)


def test_grid_has_a_corner_at_every_noise_point():
    text = scans.grid_source([(1e-6, 1.1e-6), (2e-6, 2.1e-6)], step=20e-9)
    words = text.split("PWL(")[1].split(")")[0].replace("+", " ").split()
    times = np.array([float(word) for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    assert times.size == 1 + 2 * 6
    assert np.all(np.diff(times) > 0)
    assert np.allclose(np.diff(times[1:7]), 20e-9)
    assert np.all(values[1:7] == [0, 1, 0, 1, 0, 1])


def test_periodic_train_fills_the_frame_and_misses_its_edges():
    poisson, periodic = scans.arrival_trains(100e3, 1)
    start = scans.TRAIN_START + scans.SETTLE
    stop = start + scans.FRAME
    inside = periodic[(periodic >= start) & (periodic < stop)]
    assert inside.size == round(100e3 * scans.FRAME)
    assert np.min(np.abs(periodic - start)) == pytest.approx(5e-6)
    assert np.min(np.abs(periodic - stop)) == pytest.approx(5e-6)
    assert poisson.size == pytest.approx(100e3 * (stop - scans.TRAIN_START), rel=0.05)


def test_cover_both_ends():
    thresholds = np.arange(0.470, 0.5305, 1e-3)
    low = scans.scurve.SCurve(mu=0.480, sigma=4e-3, mu_error=0, sigma_error=0)
    high = scans.scurve.SCurve(mu=0.520, sigma=4e-3, mu_error=0, sigma_error=0)
    assert scans.scan_cover(thresholds, low) == pytest.approx(2.5)
    assert scans.scan_cover(thresholds, high) == pytest.approx(2.5)
    assert scans.scan_cover(thresholds[::-1], low) == pytest.approx(2.5)


def test_tester_scan_time():
    assert scans.tester_scan_time(15, 49, 100) == pytest.approx(124.95)


# counting

def pulses(t, starts, width):
    disc = np.zeros_like(t)
    for start in starts:
        disc[(t >= start) & (t < start + width)] = 1.8
    return disc


def test_counts_hits_and_edges():
    t = np.arange(0, 40e-6, 10e-9)
    times = [5e-6, 15e-6, 25e-6, 35e-6]
    # one edge, none, two (chatter), one just outside its window
    disc = pulses(t, [5.8e-6, 25.7e-6, 26.3e-6, 35e-6 + 3.2e-6], 0.2e-6)
    assert scans.strobe_counts(t, disc, times, 0.9, before=0.5e-6, after=3e-6) == (2, 1, 0)


def test_counts_window_opening_high():
    t = np.arange(0, 10e-6, 10e-9)
    # high from before the window into it: fired, with no edge inside
    disc = pulses(t, [4.0e-6], 1.0e-6)
    assert scans.strobe_counts(t, disc, [5e-6], 0.9, before=0.5e-6, after=3e-6) == (1, 0, 1)
    # over before the window opens
    disc = pulses(t, [4.0e-6], 0.2e-6)
    assert scans.strobe_counts(t, disc, [5e-6], 0.9, before=0.5e-6, after=3e-6) == (0, 0, 0)
    assert scans.strobe_counts(t, disc, [4.2e-6], 0.9, before=0.5e-6, after=3e-6) == (1, 0, 0)


def test_counts_refuse_a_short_record():
    t = np.arange(0, 6e-6, 10e-9)
    disc = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        scans.strobe_counts(t, disc, [5e-6], 0.9, before=0.5e-6, after=3e-6)
    with pytest.raises(measure.MeasureError):
        scans.strobe_counts(t, disc[:-1], [1e-6], 0.9)


def test_worst_drift_both_orders():
    assert scans.worst_drift([0.2e-3, -1.1e-3, 0.9e-3]) == pytest.approx(-1.1e-3)
    assert scans.worst_drift([0.9e-3, -1.1e-3, 0.2e-3][::-1]) == pytest.approx(-1.1e-3)
    assert scans.worst_drift([1.1e-3, -0.9e-3]) == pytest.approx(1.1e-3)
    assert scans.worst_drift([-0.9e-3, 1.1e-3]) == pytest.approx(1.1e-3)
    with pytest.raises(measure.MeasureError):
        scans.worst_drift([])


# tables

def test_scurve_rows_match_the_plot(tmp_path):
    rows = scans.scurve_rows(3, 2406.1, [0.1, 0.101], 100, [100, 37])
    path = tmp_path / "scurve.csv"
    scans.write_csv(path, scans.SCURVE_COLUMNS, rows)
    assert scans.SCURVE_COLUMNS == plots.SCURVE_COLUMNS
    read = plots.read_csv(str(path), plots.SCURVE_COLUMNS)
    assert [row["counts_low"] for row in read] == ["100", "37"]
    assert read[1]["threshold_v"] == "0.101000"
    assert read[0]["charge_e"] == "2406.10"


def test_scurve_rows_refused():
    with pytest.raises(measure.MeasureError):
        scans.scurve_rows(3, 2406.1, [0.1, 0.101], 100, [101, 37])
    with pytest.raises(measure.MeasureError):
        scans.scurve_rows(3, 2406.1, [0.1, 0.101], 100, [100])


def test_rate_rows_match_the_plot(tmp_path):
    rows = [scans.rate_row("poisson", 1e5, 0.01, 1003, 862, 300),
            scans.rate_row("periodic", 1e5, 0.01, 1000, 1000, 0)]
    path = tmp_path / "rate.csv"
    scans.write_csv(path, scans.RATE_COLUMNS, rows)
    assert scans.RATE_COLUMNS == plots.RATE_COLUMNS
    with open(path) as handle:
        read = list(csv.DictReader(handle))
    assert read[0] == {"arrivals": "poisson", "input_rate_hz": "100000", "frame_s": "0.01",
                       "pulses": "1003", "low_counts": "862", "high_counts": "300"}


def test_rate_rows_refused():
    with pytest.raises(measure.MeasureError):
        scans.rate_row("burst", 1e5, 0.01, 1000, 900, 0)
    with pytest.raises(measure.MeasureError):
        scans.rate_row("poisson", 1e5, 0.01, 0, 0, 0)


# simulator output

def test_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    raw_file(path, ["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    table = scans.read_raw(str(path), ["v(out)"])
    assert np.allclose(table["v(out)"], [1, 2, 3])


@pytest.mark.parametrize("problem", ["missing", "cut", "complex", "count", "no_vector", "time", "text"])
def test_raw_refused(tmp_path, problem):
    path = tmp_path / "a.raw"
    data = [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    if problem == "cut":
        raw_file(path, ["time", "v(out)"], data, cut=8)
    elif problem == "complex":
        raw_file(path, ["time", "v(out)"], data, flags="complex")
    elif problem == "count":
        raw_file(path, ["time", "v(out)"], data, points=4)
    elif problem == "time":
        raw_file(path, ["time", "v(out)"], [[0.0, 1.0], [2e-9, 2.0], [1e-9, 3.0]])
    elif problem == "text":
        path.write_text("time v(out)\n0 1\n1e-9 2\n")
    else:
        raw_file(path, ["time", "v(out)"], data)
    columns = ["v(disc)"] if problem == "no_vector" else ["v(out)"]
    name = str(tmp_path / "none.raw") if problem == "missing" else str(path)
    with pytest.raises(measure.MeasureError):
        scans.read_raw(name, columns)


def test_raw_from_ngspice(tmp_path):
    (tmp_path / "rc.sp").write_text("""rc
V1 a 0 PULSE(0 1 1u 1n 1n 1u 3u)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
set filetype=binary
tran 10n 5u
write rc.raw v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = scans.read_raw(os.path.join(tmp_path, "rc.raw"), ["v(a)", "v(b)"])
    t = table["time"]
    # the RC of 1 us charges to 1 - 1/e one time constant after the edge
    assert np.interp(2e-6, t, table["v(b)"]) == pytest.approx(1 - np.exp(-1), abs=0.01)


# settings and the speed figure

def test_jobs_and_enc():
    assert scans.jobs_from({}) == 2
    assert scans.jobs_from({"SCAN_JOBS": "4"}) == 4
    assert scans.enc_from({"SIGNOFF_CORNER": "tt"}) == pytest.approx(175.6)
    assert scans.enc_from({"SIGNOFF_CORNER": "ss_hot", "SCAN_ENC_E": "190"}) == pytest.approx(190)
    for environ in ({"SCAN_JOBS": "0"}, {"SCAN_JOBS": "two"}):
        with pytest.raises(measure.MeasureError):
            scans.jobs_from(environ)
    for environ in ({"SIGNOFF_CORNER": "ss_hot"}, {"SIGNOFF_CORNER": "tt", "SCAN_ENC_E": "x"},
                    {"SIGNOFF_CORNER": "tt", "SCAN_ENC_E": "-3"}):
        with pytest.raises(measure.MeasureError):
            scans.enc_from(environ)


def test_speed_ratio(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_cpu_s = 0.25\nlow_counts = 20\n")
    timed = tmp_path / "count.time"
    timed.write_text("239.9 3.5\n")
    figures = scans.speed_ratio(str(log), str(timed))
    assert figures["count_cpu_s"] == pytest.approx(243.4)
    assert figures["speed_ratio"] == pytest.approx(243.4 / 0.25)


@pytest.mark.parametrize("log_text, time_text", [
    ("low_counts = 20\n", "239.9 3.5\n"),
    ("model_cpu_s = 0.25\nmodel_cpu_s = 0.3\n", "239.9 3.5\n"),
    ("model_cpu_s = 0\n", "239.9 3.5\n"),
    ("model_cpu_s = 0.25\n", "Command terminated by signal 9\n"),
    ("model_cpu_s = 0.25\n", "Command exited with non-zero status 1\n239.9 3.5\n"),
    ("model_cpu_s = 0.25\n", "239.9 x\n"),
    ("model_cpu_s = 0.25\n", ""),
])
def test_speed_ratio_refused(tmp_path, log_text, time_text):
    log = tmp_path / "command.log"
    log.write_text(log_text)
    timed = tmp_path / "count.time"
    timed.write_text(time_text)
    with pytest.raises(measure.MeasureError):
        scans.speed_ratio(str(log), str(timed))
    with pytest.raises(measure.MeasureError):
        scans.speed_ratio(str(tmp_path / "none.log"), str(timed))


def test_main_refuses_unknown_arguments():
    assert scans.main(["sweep"]) == 2
    assert scans.main(["ratio", "a"]) == 2
