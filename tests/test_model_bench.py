import math
import os
import types

import numpy as np
import pytest

from ophwin import measure
from ophwin import model_bench as mb

E = mb.ELECTRON


# peaks and the agreement figure

def test_peak_heights_above_the_baseline_before_each_pulse():
    t = np.arange(0.0, 40e-6, 5e-9)
    v = np.full_like(t, 0.3)
    for when, height in ((5e-6, 0.04), (20e-6, 0.36)):
        v += height * mb.three_pole(t - when, 0.4e-6)
    heights = mb.peak_heights(t, v, [5e-6, 20e-6])
    assert heights[0] == pytest.approx(0.04, rel=1e-3)
    assert heights[1] == pytest.approx(0.36, rel=2e-3)


def test_peak_error_takes_the_worst_charge_in_either_order():
    transistor = [0.040, 0.200, 0.400]
    assert mb.peak_error_pct([0.041, 0.200, 0.400], transistor) == pytest.approx(2.5)
    assert mb.peak_error_pct([0.040, 0.200, 0.388], transistor) == pytest.approx(3.0)
    assert mb.peak_error_pct([0.039, 0.200, 0.404], transistor) == pytest.approx(2.5)
    assert mb.peak_error_pct([0.040, 0.206, 0.400], transistor) == pytest.approx(3.0)


def test_peak_error_refuses_unpaired_or_empty_peaks():
    with pytest.raises(measure.MeasureError):
        mb.peak_error_pct([0.1, 0.2], [0.1])
    with pytest.raises(measure.MeasureError):
        mb.peak_error_pct([], [])
    with pytest.raises(measure.MeasureError):
        mb.peak_error_pct([0.1], [0.0])


# parameter extraction

def test_isat_from_the_weak_inversion_law():
    ut = mb.thermal_voltage(27.0)
    assert mb.isat_from_vds(ut * math.log(2.0), 27.0) == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError):
        mb.isat_from_vds(-1e-3, 27.0)


def test_fit_tau_recovers_the_pole_time():
    t = np.arange(5e-6, 13e-6, 5e-9)
    v = 0.2 * mb.three_pole(t - 5e-6, 0.42e-6)
    assert mb.fit_tau(t, v, 5e-6, 0.3e-6) == pytest.approx(0.42e-6, rel=1e-3)
    assert mb.fit_tau(t, v, 5e-6, 0.55e-6) == pytest.approx(0.42e-6, rel=1e-3)


def preamp_table(charge_e, rise_tau, ratio, vds_step, pulse=5e-6):
    t = np.arange(0.0, 25e-6, 2e-9)
    after = np.clip(t - pulse, 0.0, None)
    base = 19e-9
    current = base + ratio * charge_e * E / rise_tau * np.exp(-after / rise_tau) * (t >= pulse)
    vds = 0.02 + vds_step * (1 - np.exp(-after / rise_tau)) * (t >= pulse)
    return {"time": t, "i(vpz)": current, "v(in)": np.full_like(t, 1.28), "v(xpre.out)": 1.28 - vds}


def test_preamp_params_from_a_known_step():
    table = preamp_table(9000.0, 60e-9, 19.5, 9000.0 * E / 130e-15)
    found = mb.preamp_params(table, mb.thermal_voltage(27.0) * math.log(2.0), 27.0)
    assert found["kpz"] == pytest.approx(19.5, rel=2e-3)
    assert found["tau_pre"] == pytest.approx(60e-9, rel=0.03)
    assert found["cf"] == pytest.approx(130e-15, rel=1e-3)
    assert found["isat"] == pytest.approx(2e-9)


def test_preamp_params_refuse_a_reversed_current():
    table = preamp_table(9000.0, 60e-9, 19.5, 1e-2)
    table["i(vpz)"] = 2 * 19e-9 - table["i(vpz)"]
    with pytest.raises(measure.MeasureError):
        mb.preamp_params(table, 0.02, 27.0)


def shaper_table(gain, tau, offset, restore_rate):
    t = np.arange(0.0, 40e-6, 5e-9)
    out = 0.3 + offset + gain * mb.SHAPER_POSITIVE_E * E * mb.three_pole(t - mb.SHAPER_POSITIVE_AT, tau)
    hold = 0.6 + restore_rate * np.clip(t - mb.SHAPER_NEGATIVE_AT, 0.0, 2e-6)
    return {"time": t, "v(shaper_out)": out, "v(vbl)": np.full_like(t, 0.3), "v(xshp.hold)": hold}


def test_shaper_params_from_a_known_pulse():
    table = shaper_table(1.3e13, 0.4e-6, 0.5e-3, 500.0)
    slope = 0.15
    levels = (0.6, 0.6 - slope * math.log(mb.HOLD_CURRENTS[1] / mb.HOLD_CURRENTS[0]))
    found = mb.shaper_params(table, levels)
    assert found["shaper_gain"] == pytest.approx(1.3e13, rel=2e-3)
    assert found["tau"] == pytest.approx(0.4e-6, rel=2e-3)
    assert found["peaking"] == pytest.approx(0.8e-6, rel=0.01)
    assert found["offset"] == pytest.approx(0.5e-3, rel=1e-6)
    assert found["vslope"] == pytest.approx(slope)
    assert found["irestore"] == pytest.approx(500.0 * 10e-12, rel=0.01)


def test_shaper_params_refuse_hold_levels_in_the_wrong_order():
    table = shaper_table(1.3e13, 0.4e-6, 0.0, 500.0)
    with pytest.raises(measure.MeasureError):
        mb.shaper_params(table, (0.55, 0.6))


def triangle(up, down, vdd=1.8):
    t = np.linspace(0.0, 42e-6, 8401)
    vin = np.interp(t, [0, 2e-6, 22e-6, 42e-6], [0.49, 0.49, 0.51, 0.49])
    vth = np.full_like(t, 0.5)
    difference = vin - vth
    rising = t < 22e-6
    out = np.where(rising, difference > up, difference > down) * vdd
    return {"time": t, "v(in)": vin, "v(vth)": vth, "v(disc_l)": out, "v(disc_h)": out}


def test_discriminator_offset_and_hysteresis():
    found = mb.discriminator_params(triangle(1.2e-3, -0.4e-3), 1.8)
    assert found["offset_l"] == pytest.approx(0.4e-3, abs=2e-5)
    assert found["hyst_l"] == pytest.approx(1.6e-3, abs=2e-5)


def test_discriminator_with_swapped_trips_fails():
    with pytest.raises(measure.MeasureError):
        mb.discriminator_params(triangle(-0.4e-3, 1.2e-3), 1.8)


def test_discriminator_with_extra_edges_fails():
    table = triangle(1.2e-3, -0.4e-3)
    table["v(disc_h)"] = table["v(disc_h)"].copy()
    table["v(disc_h)"][100:110] = 1.8
    with pytest.raises(measure.MeasureError):
        mb.discriminator_params(table, 1.8)


def injector_table(step_e, return_per_us_e, sign=1.0):
    t = np.arange(0.0, 15e-6, 5e-9)
    charge = np.where(t > mb.STROBE_RISE, 15 * step_e, 0.0)
    charge -= return_per_us_e * np.clip(t - mb.STROBE_FALL, 0.0, None) * 1e6
    return {"time": t, "v(strobe)": np.zeros_like(t), "v(qinj)": sign * charge * E * 1e15}


def test_injector_step_and_return():
    found = mb.injector_params(injector_table(800.0, 17.0))
    assert found["qstep"] == pytest.approx(800.0)
    assert found["return_e"] == pytest.approx(-34.0)
    assert found["ramp"] == pytest.approx(17e6 / (800.0 / mb.PLATE_STEP))
    assert mb.injector_params(injector_table(800.0, 17.0, sign=-1.0))["qstep"] == pytest.approx(800.0)


def test_injector_without_return_fails():
    with pytest.raises(measure.MeasureError):
        mb.injector_params(injector_table(800.0, -5.0))


def test_composed_peak_of_a_prompt_charge_is_the_shaper_peak():
    t = np.arange(0.0, 25e-6, 2e-9)
    current = np.where((t >= 5e-6) & (t < 5.01e-6), 1e-12 / 10e-9, 0.0)
    response_t = np.arange(0.0, 40e-6, 2e-9)
    response = 2e-12 * 1e13 * mb.three_pole(response_t - 5e-6, 0.4e-6)
    peak = mb.composed_peak(t, current, 5e-6, response_t, response, 5e-6, 2e-12)
    assert peak == pytest.approx(10.0, rel=0.01)


def test_pole_factor_limits():
    assert mb.pole_factor(0.4e-6, 1e-10) == pytest.approx(1.0, abs=1e-3)
    assert 0.9 < mb.pole_factor(0.4e-6, 80e-9) < 0.99


# stimuli

def test_poisson_train_repeats_with_its_seed():
    first = mb.poisson_arrivals(500e3, 0.0, 2e-3, 500)
    again = mb.poisson_arrivals(500e3, 0.0, 2e-3, 500)
    other = mb.poisson_arrivals(500e3, 0.0, 2e-3, 501)
    assert np.array_equal(first, again)
    assert not np.array_equal(first[:10], other[:10])
    assert 900 < first.size < 1100
    assert np.all(np.diff(first) >= 20e-9)


def test_noise_current_scales_with_the_enc_and_stays_in_its_windows():
    windows = [(10e-6, 30e-6), (50e-6, 60e-6)]
    points = mb.noise_current(200.0, 0.4e-6, 50e-9, windows, 7)
    t = np.array([p[0] for p in points])
    i = np.array([p[1] for p in points])
    assert np.all(i[(t < 10e-6) | ((t > 30e-6) & (t < 50e-6)) | (t > 60e-6)] == 0.0)
    inside = (t > 10e-6) & (t < 30e-6)
    sigma = 200.0 * E * math.sqrt(10e-9 / mb.impulse_energy(0.4e-6, 50e-9)) / 10e-9
    assert np.std(i[inside]) == pytest.approx(sigma, rel=0.05)
    double = mb.noise_current(400.0, 0.4e-6, 50e-9, windows, 7)
    assert np.array([p[1] for p in double]) == pytest.approx(2 * i)
    with pytest.raises(measure.MeasureError):
        mb.noise_current(200.0, 0.4e-6, 50e-9, [(10e-6, 30e-6), (20e-6, 40e-6)], 7)


def test_counted_edges_follow_their_arrivals():
    t = np.arange(0.0, 100e-6, 10e-9)
    arrivals = np.array([5e-6, 25e-6, 45e-6, 47e-6, 95e-6])
    disc = np.zeros_like(t)
    for when in arrivals[[0, 1, 2, 4]]:
        disc[(t > when + 0.5e-6) & (t < when + 1.5e-6)] = 1.8
    arrived, edges = mb.counted(t, disc, arrivals, (20e-6, 90e-6), 0.5e-6, 0.9)
    assert (arrived, edges) == (3, 2)


# decks, logs and tables

def test_render_refuses_a_left_over_or_unknown_marker():
    assert mb.render("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(mb.SimulationError):
        mb.render("a @X@ @Y@", {"X": 1})
    with pytest.raises(mb.SimulationError):
        mb.render("a @X@", {"X": 1, "Z": 2})


def test_logged_value_must_be_single_and_numeric():
    assert mb.logged("x\npreamp_vds_v = 0.021\n", "preamp_vds_v") == pytest.approx(0.021)
    with pytest.raises(mb.SimulationError):
        mb.logged("nothing here", "preamp_vds_v")
    with pytest.raises(mb.SimulationError):
        mb.logged("preamp_vds_v = 1\npreamp_vds_v = 2\n", "preamp_vds_v")
    with pytest.raises(mb.SimulationError):
        mb.logged("preamp_vds_v = abc\n", "preamp_vds_v")
    with pytest.raises(mb.SimulationError):
        mb.logged("preamp_vds_v = nan\n", "preamp_vds_v")


def test_check_log_catches_a_failed_transient():
    mb.check_log("No. of Data Rows : 1283\n", "ok")
    with pytest.raises(mb.SimulationError):
        mb.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", "bad")


def fake_ngspice(monkeypatch, table_text, log_text, code=0):
    def run(command, cwd, stdout, stderr):
        deck = command[-1]
        if table_text is not None:
            with open(deck[:-3] + ".txt", "w") as handle:
                handle.write(table_text)
        stdout.write(log_text)
        return types.SimpleNamespace(returncode=code)
    monkeypatch.setattr(mb.subprocess, "run", run)


def test_run_ngspice_reads_its_table(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "time v(out)\n0 0.3\n1e-6 0.31\n2e-6 0.3\n", "done\n")
    table, _ = mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"], stop=2e-6)
    assert table["v(out)"][1] == pytest.approx(0.31)


def test_run_ngspice_fails_on_a_short_transient(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "time v(out)\n0 0.3\n1e-6 0.31\n", "done\n")
    with pytest.raises(mb.SimulationError):
        mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"], stop=2e-6)


def test_run_ngspice_fails_on_a_missing_or_garbled_table(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, None, "done\n")
    with pytest.raises(measure.MeasureError):
        mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"])
    fake_ngspice(monkeypatch, "time v(out)\n0 0.3\n1e-6 garbage\n", "done\n")
    with pytest.raises(measure.MeasureError):
        mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"])
    fake_ngspice(monkeypatch, "time v(in)\n0 0.3\n1e-6 0.3\n", "done\n")
    with pytest.raises(measure.MeasureError):
        mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"])


def test_run_ngspice_fails_on_an_exit_code_or_error_message(tmp_path, monkeypatch):
    good = "time v(out)\n0 0.3\n1e-6 0.31\n"
    fake_ngspice(monkeypatch, good, "done\n", code=1)
    with pytest.raises(mb.SimulationError):
        mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"])
    fake_ngspice(monkeypatch, good, "Error on line 12\n")
    with pytest.raises(mb.SimulationError):
        mb.run_ngspice(str(tmp_path), "deck", "* deck\n", ["v(out)"])


def test_context_needs_the_signoff_variables(tmp_path):
    with pytest.raises(mb.SimulationError):
        mb.Context({"SIGNOFF_DIR": str(tmp_path)})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"), "SIGNOFF_TEMP": "27"}
    with pytest.raises(mb.SimulationError):
        mb.Context(environ)


def test_main_exits_non_zero_without_a_run_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main(["agreement"]) == 1
    assert mb.main(["nothing"]) == 2
    assert "=" not in capsys.readouterr().out


def test_templates_fill_completely():
    for name in ("preamp", "shaper", "discriminator", "injector"):
        assert os.path.exists(os.path.join(mb.TEMPLATES, name + ".sp"))
    text = mb.render(mb.read_template("shaper.sp"), {
        "HEADER": "h", "NETLIST": "n", "DATA": "d", "POSITIVE": "1", "NEGATIVE": "2"})
    assert "@" not in text


def test_pwl_pulses_carry_their_charge():
    points = mb.pwl_pulses([1e-6, 3e-6], 9000.0)
    t = np.array([p[0] for p in points])
    i = np.array([p[1] for p in points])
    assert np.trapezoid(i, t) == pytest.approx(2 * 9000.0 * E, rel=1e-9)
    assert "PWL(" in mb.pwl_text(points)
