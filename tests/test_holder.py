import math

import pytest

from ophwin import holder, measure


def write_run(folder, sample, text, corner="tt"):
    run = folder / "spec" / "holder_trip" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def figure(value):
    return f"rest_mv = 300.1\ntrip_mv = 316.3\ntrip_less_rest_mv = {value}\n"


def runs(folder, values):
    for number, value in enumerate(values, start=10001):
        write_run(folder, number, figure(value))


# known answer: deviations -4, 0 and +4 mV give a sample sigma of exactly 4 mV
def test_summary_known_answer(tmp_path):
    runs(tmp_path, [16.0, 12.0, 20.0])
    figures = holder.trip(str(tmp_path), 3)
    assert figures["samples"] == 3
    assert figures["worst_trip_less_rest_mv"] == pytest.approx(12.0)
    assert figures["worst_sample"] == 10002
    assert figures["mean_trip_less_rest_mv"] == pytest.approx(16.0)
    assert figures["sigma_trip_less_rest_mv"] == pytest.approx(4.0)
    assert figures["mean_less_3sigma_mv"] == pytest.approx(4.0)
    assert figures["tripped_at_rest"] == 0
    assert figures["trip_less_rest_mv.tt_sample_10001"] == pytest.approx(16.0)


@pytest.mark.parametrize("values, worst_sample", [([9.5, 17.0], 10001), ([17.0, 9.5], 10002)])
def test_worst_in_both_orders(tmp_path, values, worst_sample):
    runs(tmp_path, values)
    figures = holder.trip(str(tmp_path))
    assert figures["worst_trip_less_rest_mv"] == pytest.approx(9.5)
    assert figures["worst_sample"] == worst_sample


# a negative margin is a channel tripped at rest, and is the worst
def test_negative_margin_is_worst_and_counted(tmp_path):
    runs(tmp_path, [-2.0, 11.0, 3.0])
    figures = holder.trip(str(tmp_path))
    assert figures["worst_trip_less_rest_mv"] == pytest.approx(-2.0)
    assert figures["tripped_at_rest"] == 1


# samples are ordered by number, not by name
def test_sample_order(tmp_path):
    write_run(tmp_path, 10010, figure(5.0))
    write_run(tmp_path, 10002, figure(7.0))
    values = holder.sample_values(str(tmp_path))
    assert list(values) == ["tt_sample_10002", "tt_sample_10010"]


def test_exponent_and_sign(tmp_path):
    write_run(tmp_path, 10001, "trip_less_rest_mv = -1.5e+01\n")
    write_run(tmp_path, 10002, "trip_less_rest_mv = 2e1\n")
    values = holder.sample_values(str(tmp_path))
    assert values == {"tt_sample_10001": -15.0, "tt_sample_10002": 20.0}


@pytest.mark.parametrize("text", [
    "trip_less_rest_mv = abc\n",
    "trip_less_rest_mv = \n",
    "trip_less_rest_mv = nan\n",
    "trip_less_rest_mv = 12.0 mV\n",
    "rest_mv = 300.1\n",
    "trip_less_rest_mv = 12.0\ntrip_less_rest_mv = 13.0\n",
    "",
])
def test_garbled_log_raises(tmp_path, text):
    write_run(tmp_path, 10001, figure(12.0))
    write_run(tmp_path, 10002, text)
    with pytest.raises(measure.MeasureError):
        holder.trip(str(tmp_path))


def test_missing_log_raises(tmp_path):
    write_run(tmp_path, 10001, figure(12.0))
    (tmp_path / "spec" / "holder_trip" / "tt_sample_10002").mkdir()
    with pytest.raises(measure.MeasureError):
        holder.trip(str(tmp_path))


def test_missing_folder_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        holder.trip(str(tmp_path / "absent"))


def test_no_samples_raises(tmp_path):
    (tmp_path / "spec" / "holder_trip" / "tt").mkdir(parents=True)
    with pytest.raises(measure.MeasureError):
        holder.trip(str(tmp_path))


def test_one_sample_raises(tmp_path):
    runs(tmp_path, [12.0])
    with pytest.raises(measure.MeasureError):
        holder.trip(str(tmp_path))


def test_count_mismatch_raises(tmp_path):
    runs(tmp_path, [12.0, 14.0])
    with pytest.raises(measure.MeasureError):
        holder.trip(str(tmp_path), 30)


def test_main_prints_and_fails(tmp_path, capsys):
    runs(tmp_path, [16.0, 12.0, 20.0])
    assert holder.main(["trip", str(tmp_path), "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "worst_trip_less_rest_mv = 12" in lines
    assert "sigma_trip_less_rest_mv = 4" in lines
    assert holder.main(["trip", str(tmp_path), "30"]) == 1
    assert holder.main(["trip", str(tmp_path / "absent")]) == 1
    assert holder.main(["trip", str(tmp_path), "thirty"]) == 1
    assert holder.main(["count", str(tmp_path)]) == 2
    assert holder.main([]) == 2
    assert math.isfinite(holder.read_figure(
        tmp_path / "spec" / "holder_trip" / "tt_sample_10001" / "run.log"))
