import math

import numpy as np
import pytest

from ophwin import measure, post

TAU = 0.4e-6
GAIN = 40e-6


def shaped(t, start, height):
    x = np.clip((t - start) / TAU, 0, None)
    return height / (2 * math.exp(-2)) * x * x / 2 * np.exp(-x)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# output noise of each device in volts, at 40 uV/e: 100, 80, 70, 40, 30, 20, 30 and 10 e
DEVICE_VOLTS = {
    "m.xch.xpre.xmf.msky130_fd_pr__pfet_01v8_lvt": 4.0e-3,
    "rshot": 3.2e-3,
    "m.xch.xpre.xmin.msky130_fd_pr__pfet_01v8_lvt": 2.8e-3,
    "m.xch.xpre.xmsink.msky130_fd_pr__nfet_01v8": 1.6e-3,
    "m.xch.xshp.xamp1.xm1.msky130_fd_pr__nfet_01v8": 1.2e-3,
    "r.xch.xbias.xrcore.rbody": 0.8e-3,
    "m.xch.xpre.xbinp.msky130_fd_pr__nfet_01v8_lvt": 1.2e-3,
    "m.xch.xpre.xmpz1.msky130_fd_pr__pfet_01v8_lvt": 0.4e-3,
}
DEVICE_TOTAL = math.sqrt(sum(v * v for v in DEVICE_VOLTS.values()))


def device_listing(devices, total):
    lines = [f"inoise_total = {total / 7:.10e}", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        if name.startswith("m."):
            lines.append(f"onoise_total.{name} = {value:.10e}")
            lines.append(f"onoise_total.{name}.id = {0.8 * value:.10e}")
            lines.append(f"onoise_total.{name}.1overf = {0.6 * value:.10e}")
        else:
            lines.append(f"onoise_total_{name} = {value:.10e}")
            lines.append(f"onoise_total_{name}_thermal = {value:.10e}")
            lines.append(f"onoise_total_{name}_1overf = 0.0000000000e+00")
    return "\n".join(lines) + "\n"


def noise_folder(path, devices=None, total=None):
    devices = DEVICE_VOLTS if devices is None else devices
    total = DEVICE_TOTAL if total is None else total
    t = np.linspace(0, 15e-6, 15001)
    write(path / "pulse.txt", {"time": t, "v(shaper_out)": 0.3 + shaped(t, 5e-6, 9000 * GAIN)})
    write(path / "noise.txt", {"onoise_v": np.array([total])})
    (path / "devices.txt").write_text(device_listing(devices, total))


def test_noise_gives_enc_gain_and_peaking(tmp_path):
    noise_folder(tmp_path)
    figures = post.noise(str(tmp_path))
    assert figures["gain_uv_per_e"] == pytest.approx(40.0, rel=1e-3)
    assert figures["peaking_us"] == pytest.approx(0.8, rel=1e-2)
    assert figures["enc_e"] == pytest.approx(DEVICE_TOTAL / GAIN, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_noise_groups_in_electrons(tmp_path, reverse):
    devices = dict(reversed(list(DEVICE_VOLTS.items()))) if reverse else DEVICE_VOLTS
    noise_folder(tmp_path, devices)
    figures = post.noise(str(tmp_path))
    expected = {"reset_e": math.hypot(100, 10), "leakage_e": 80, "input_e": 70, "fold_e": 40,
                "stage1_e": 30, "bias_e": 20, "rest_e": 30}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-3), name
    powers = sum(figures[name] ** 2 for name in expected)
    assert math.sqrt(powers) == pytest.approx(figures["enc_e"], rel=1e-3)


DRAWN_DEVICE_VOLTS = {
    "m.xch.xpre.x2.msky130_fd_pr__pfet_01v8_lvt": 4.0e-3,
    "rshot": 3.2e-3,
    "m.xch.xpre.x7.msky130_fd_pr__pfet_01v8_lvt": 2.8e-3,
    "m.xch.xshp.xamp1.xm1.msky130_fd_pr__nfet_01v8": 1.2e-3,
    "r.xch.xbias.xrcore.rbody": 0.8e-3,
    "m.xch.xshp.xmh1.msky130_fd_pr__pfet_01v8": 0.6e-3,
}


# both drawn cells: the shaper's devices are numbered as well
DRAWN_SHAPER_VOLTS = {
    "m.xch.xpre.x2.msky130_fd_pr__pfet_01v8_lvt": 4.0e-3,
    "rshot": 3.2e-3,
    "m.xch.xpre.x7.msky130_fd_pr__pfet_01v8_lvt": 2.8e-3,
    "m.xch.xshp.x15.msky130_fd_pr__nfet_01v8": 1.2e-3,
    "r.xch.xshp.x3.x0.rbody": 0.5e-3,
    "r.xch.xbias.xrcore.rbody": 0.8e-3,
    "m.xch.xdisl.xm1.msky130_fd_pr__nfet_01v8": 0.6e-3,
}

# each drawn case: its devices, the groups it must give and the group it must not
DRAWN_CASES = {
    "preamplifier": (DRAWN_DEVICE_VOLTS,
                     {"preamp_e": math.hypot(100, 70), "leakage_e": 80, "stage1_e": 30,
                      "bias_e": 20, "rest_e": 15},
                     "reset_e"),
    "shaper": (DRAWN_SHAPER_VOLTS,
               {"preamp_e": math.hypot(100, 70), "leakage_e": 80, "shaper_e": 32.5,
                "bias_e": 20, "rest_e": 15},
               "stage1_e"),
}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", sorted(DRAWN_CASES))
def test_noise_takes_a_drawn_cell_whole(tmp_path, case, reverse):
    devices, expected, absent = DRAWN_CASES[case]
    devices = dict(reversed(list(devices.items()))) if reverse else devices
    noise_folder(tmp_path, devices, math.sqrt(sum(v * v for v in devices.values())))
    figures = post.noise(str(tmp_path))
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-3), name
    assert absent not in figures


@pytest.mark.parametrize("devices, named", [
    (DRAWN_DEVICE_VOLTS, "m.xch.xpre.xmf.msky130_fd_pr__pfet_01v8_lvt"),
    (DRAWN_SHAPER_VOLTS, "m.xch.xshp.xamp1.xm1.msky130_fd_pr__nfet_01v8"),
])
def test_noise_refuses_a_half_named_cell(tmp_path, devices, named):
    devices = dict(devices)
    devices[named] = 1e-3
    noise_folder(tmp_path, devices, math.sqrt(sum(v * v for v in devices.values())))
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))


def test_noise_fails_without_a_group(tmp_path):
    devices = {k: v for k, v in DEVICE_VOLTS.items() if "xamp1" not in k}
    noise_folder(tmp_path, devices, math.sqrt(sum(v * v for v in devices.values())))
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))


def test_noise_fails_on_a_garbled_or_short_listing(tmp_path):
    noise_folder(tmp_path)
    text = (tmp_path / "devices.txt").read_text()
    (tmp_path / "devices.txt").write_text(text.replace("onoise_total_rshot = 3.2", "onoise_total_rshot = x3.2"))
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))
    short = "\n".join(line for line in text.splitlines() if "xmin" not in line) + "\n"
    (tmp_path / "devices.txt").write_text(short)
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))
    (tmp_path / "devices.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))


def test_noise_fails_without_its_noise_file(tmp_path):
    t = np.linspace(0, 15e-6, 1501)
    write(tmp_path / "pulse.txt", {"time": t, "v(shaper_out)": 0.3 + shaped(t, 5e-6, 0.36)})
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))
    assert post.main(["noise", str(tmp_path)]) == 1


def test_noise_refuses_an_inverted_pulse(tmp_path):
    noise_folder(tmp_path)
    t = np.linspace(0, 15e-6, 15001)
    write(tmp_path / "pulse.txt", {"time": t, "v(shaper_out)": 0.3 - shaped(t, 5e-6, 0.36)})
    with pytest.raises(measure.MeasureError):
        post.noise(str(tmp_path))


def peaks_record(compression):
    t = np.linspace(0, 130e-6, 65001)
    v = np.full_like(t, 0.3)
    for k in range(12):
        charge = 1000.0 * (k + 1)
        height = GAIN * charge * (1 - compression * (charge / 12000.0) ** 2)
        v += shaped(t, 10e-6 + k * 10e-6, height)
    return {"time": t, "v(shaper_out)": v}


def test_linearity_of_straight_and_bent_peaks(tmp_path):
    write(tmp_path / "peaks.txt", peaks_record(0.0))
    straight = post.linearity(str(tmp_path))
    assert straight["inl_pct"] < 0.05
    assert straight["gain_uv_per_e"] == pytest.approx(40.0, rel=1e-3)
    write(tmp_path / "peaks.txt", peaks_record(0.05))
    bent = post.linearity(str(tmp_path))
    assert 0.5 < bent["inl_pct"] < 3.0


def test_ripple_shift_and_counts(tmp_path):
    t = np.linspace(0, 80e-6, 80001)
    out = 0.3 + shaped(t, 5e-6, 9000 * GAIN)
    ripple = np.where((t > 30e-6) & (t < 70e-6), 2e-3 * np.sign(np.sin(2 * np.pi * 1e6 * t)), 0.0)
    disc = np.where((t > 40e-6) & (t < 40.5e-6), 1.8, 0.0) + np.where((t > 50e-6) & (t < 50.5e-6), 1.8, 0.0)
    write(tmp_path / "ripple.txt", {"time": t, "v(shaper_out)": out + ripple, "v(disc_l)": disc})
    figures = post.ripple(str(tmp_path))
    assert figures["shift_e"] == pytest.approx(2e-3 / GAIN, rel=1e-2)
    assert figures["counts"] == 2


def test_dispersion_offsets_with_both_signs(tmp_path):
    t = np.linspace(0, 125e-6, 12501)
    out = 0.3 + shaped(t, 5e-6, 9000 * GAIN)
    ramp = np.where(t < 20e-6, 1.5, 0.325 - 0.5e3 * (t - 20e-6))
    low_trip = 0.3 + 40 * GAIN
    high_trip = 0.3 - 60 * GAIN
    write(tmp_path / "ramp.txt", {
        "time": t,
        "v(shaper_out)": out,
        "v(disc_l)": np.where((t > 20e-6) & (ramp < low_trip), 1.8, 0.0),
        "v(disc_h)": np.where((t > 20e-6) & (ramp < high_trip), 1.8, 0.0),
        "v(vthl)": ramp,
        "v(vthh)": ramp,
    })
    figures = post.dispersion(str(tmp_path))
    assert figures["low_offset_e"] == pytest.approx(40, abs=2)
    assert figures["high_offset_e"] == pytest.approx(-60, abs=2)


ELECTRON = 1.602176634e-19


def injector_run(codes, rises, charges, falls, level=1.8, plate_tail=0.0):
    """A run as the injector deck writes it: strobes of 10 us, code lines, the charge
    integrated in fC and the plate voltage."""
    t = np.unique(np.concatenate([
        np.linspace(0, rises[-1] + 20e-6, 4001),
        np.concatenate([rise + np.array([-0.6e-6, -0.5e-6, 0, 1e-9, 10.001e-6, 10.002e-6, 12e-6, 12.1e-6])
                        for rise in rises])]))
    strobe = np.zeros_like(t)
    lines = np.zeros((4, t.size))
    charge = np.full_like(t, -1.16)
    plate = np.zeros_like(t)
    for code, rise, rising, falling in zip(codes, rises, charges, falls):
        strobe[(t > rise) & (t <= rise + 10.001e-6)] = level
        held = (t > rise - 300e-6) & (t <= rise + 15e-6)
        for bit in range(4):
            lines[bit][held] = level * ((code >> bit) & 1)
        charge += np.where(t > rise, rising * ELECTRON * 1e15, 0.0)
        charge += np.where(t > rise + 10.002e-6, falling * ELECTRON * 1e15, 0.0)
        plate += np.where(t > rise, plate_tail * np.exp(-np.clip(t - rise, 0, None) / 100e-6), 0.0)
    return {"time": t, "v(strobe)": strobe, "v(code0)": lines[0], "v(code1)": lines[1],
            "v(code2)": lines[2], "v(code3)": lines[3], "v(xch.qinj)": charge, "v(xch.xinj.plate)": plate}


def write_injector(folder, step=750.0, bow=0.0, steps=(690.0, 750.0, 850.0), order=None):
    codes = list(range(16)) if order is None else order
    rises = [2e-6 + k * 2.5e-3 for k in range(len(codes))]
    charges = [step * code + bow * code * (15 - code) for code in codes]
    falls = [-5.0 - 2.0 * code for code in codes]
    write(folder / "scan.txt", injector_run(codes, rises, charges, falls))
    write(folder / "repeat.txt", injector_run(
        [15, 15], [2e-6, 1.702e-3], [15 * step, 15 * step * 0.995], [-35.0, -35.0], plate_tail=1e-3))
    for temperature, value in zip((0, 27, 70), steps):
        write(folder / f"temperature_{temperature}.txt", injector_run(
            [0, 15], [2e-6, 1.002e-3], [3.0, 3.0 + 15 * value], [-5.0, -35.0]))


def test_injector_codes_line_repeat_and_temperature(tmp_path):
    write_injector(tmp_path, bow=2.0)
    figures = post.injector(str(tmp_path))
    assert figures["code_0_e"] == pytest.approx(0.0, abs=1e-3)
    assert figures["code_15_e"] == pytest.approx(11250.0, abs=1e-3)
    assert figures["fall_15_e"] == pytest.approx(-35.0, abs=1e-3)
    assert figures["fall_charge_e"] == pytest.approx(-35.0, abs=1e-3)
    assert figures["step_e"] == pytest.approx(750.0, abs=1e-3)
    # a bow of 2 e * k (15 - k) sits 112.5 e above the line's ends at the middle codes
    assert 50.0 < figures["inl_e"] < 120.0
    assert figures["repeat_ratio"] == pytest.approx(0.995, abs=1e-6)
    assert figures["step_0c_e"] == pytest.approx(690.0, abs=1e-3)
    assert figures["step_70c_e"] == pytest.approx(850.0, abs=1e-3)
    assert figures["step_tc_ppm_per_c"] == pytest.approx(1e6 * 160.0 / (70 * 750.0), rel=1e-6)
    assert figures["plate_drift_uv"] < 1e-3
    write_injector(tmp_path, steps=(850.0, 750.0, 690.0))
    assert post.injector(str(tmp_path))["step_tc_ppm_per_c"] == pytest.approx(
        -1e6 * 160.0 / (70 * 750.0), rel=1e-6)


def test_injector_refuses_a_wrong_scan_or_a_missing_run(tmp_path):
    write_injector(tmp_path, order=[0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 11, 10, 12, 13, 14, 15])
    with pytest.raises(measure.MeasureError):
        post.injector(str(tmp_path))
    write_injector(tmp_path, order=list(range(15)))
    with pytest.raises(measure.MeasureError):
        post.injector(str(tmp_path))
    write_injector(tmp_path)
    (tmp_path / "temperature_70.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.injector(str(tmp_path))
    write_injector(tmp_path)
    text = (tmp_path / "scan.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "scan.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.injector(str(tmp_path))
    assert post.main(["injector", str(tmp_path)]) == 1


def test_startup_takes_the_slowest_output_in_either_column(tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    fast = 10e-6 * (1 - np.exp(-t / 2e-6))
    slow = 20e-6 * (1 - np.exp(-t / 6e-6))
    expected = 6e-6 * math.log(50) * 1e6
    write(tmp_path / "startup.txt", {"time": t, "i(a)": fast, "i(b)": slow})
    assert post.startup(str(tmp_path))["settle_us"] == pytest.approx(expected, rel=1e-2)
    write(tmp_path / "startup.txt", {"time": t, "i(a)": slow, "i(b)": fast})
    assert post.startup(str(tmp_path))["settle_us"] == pytest.approx(expected, rel=1e-2)


def test_main_refuses_an_unknown_bench_and_no_folder(monkeypatch):
    assert post.main(["nothing"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise"]) == 2


def write_loop(folder, loop, gain, first, second, gate_capacitance=1e-12, return_resistance=1e6):
    """Both injection files of a two-pole loop seen at a gate-and-return joint."""
    f = np.logspace(0, 9, 721)
    s = 2j * np.pi * f
    loop_gain = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    ratio = s * gate_capacitance * return_resistance
    forward = loop_gain * (1 + ratio)
    tv = forward + ratio
    ti = (forward + 1) / ratio
    write(folder / f"loop_{loop}_v.txt", {"frequency": f, "tv_re": tv.real, "tv_im": tv.imag})
    write(folder / f"loop_{loop}_i.txt", {"frequency": f, "ti_re": ti.real, "ti_im": ti.imag})


def write_step(folder):
    t = np.linspace(0, 9e-6, 9001)
    x = np.clip(t - 1e-6, 0, None)
    natural = 2 * np.pi * 5e6
    damping = 0.5
    ringing = math.sqrt(1 - damping ** 2)
    settle = 1 - np.exp(-damping * natural * x) * (
        np.cos(natural * ringing * x) + damping / ringing * np.sin(natural * ringing * x))
    preamp = 1.26 - 0.015 * settle * np.exp(-x / 2.7e-6)
    stage1 = 0.9 + 0.07 * settle * np.exp(-x / 0.4e-6)
    write(folder / "step.txt", {"time": t, "v(xpre.out)": preamp, "v(xshp.out1)": stage1,
                                "v(shaper_out)": 0.3 + shaped(t, 1e-6, 0.36)})


@pytest.mark.parametrize("worst_first", [False, True])
def test_stability_takes_the_worst_shaper_loop(tmp_path, worst_first):
    shaper = ["stage1", "stage2a", "stage2b", "holder", "holder_below_10", "holder_below_20"]
    order = ["preamp"] + (shaper[::-1] if worst_first else shaper)
    # second poles from 10 MHz down: the last shaper loop in the order has the least margin
    for index, loop in enumerate(order):
        write_loop(tmp_path, loop, 1000.0, 1e3, 1e7 / 2 ** index)
    # the buffer's loop has the least margin of all and counts in no other figure
    write_loop(tmp_path, "buffer", 1000.0, 1e3, 1e7 / 2 ** 8)
    write_step(tmp_path)
    figures = post.stability(str(tmp_path))

    def margin(second):
        low, high = 1e3, 1e9
        for _ in range(100):
            fc = math.sqrt(low * high)
            if 1000.0 / math.hypot(1, fc / 1e3) / math.hypot(1, fc / second) > 1:
                low = fc
            else:
                high = fc
        return fc, 180 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / second))

    fc_preamp, pm_preamp = margin(1e7)
    fc_worst, pm_worst = margin(1e7 / 2 ** 6)
    fc_buffer, pm_buffer = margin(1e7 / 2 ** 8)
    assert figures["preamp_pm_deg"] == pytest.approx(pm_preamp, abs=0.3)
    assert figures["preamp_crossover_khz"] == pytest.approx(fc_preamp / 1e3, rel=1e-2)
    assert figures["buffer_pm_deg"] == pytest.approx(pm_buffer, abs=0.3)
    assert figures["buffer_crossover_khz"] == pytest.approx(fc_buffer / 1e3, rel=1e-2)
    assert figures["shaper_pm_deg"] == pytest.approx(pm_worst, abs=0.3)
    assert figures[f"{order[-1]}_crossover_khz"] == pytest.approx(fc_worst / 1e3, rel=1e-2)
    assert figures["preamp_overshoot_pct"] == pytest.approx(16.3, abs=1.0)
    assert figures["preamp_crossings"] >= 2
    assert figures["stage1_overshoot_pct"] == pytest.approx(16.3 * math.exp(-0.1e-6 / 0.4e-6), abs=3.0)
    assert figures["shaper_undershoot_pct"] == 0.0
    assert figures["shaper_crossings"] == 0
    (tmp_path / "loop_holder_below_20_i.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))
    write_loop(tmp_path, "holder_below_20", 1000.0, 1e3, 1e7 / 2 ** 6)
    post.stability(str(tmp_path))
    (tmp_path / "loop_buffer_v.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_stability_refuses_reversed_or_mismatched_injections(tmp_path):
    for loop in ["preamp", "buffer", "stage1", "stage2a", "stage2b", "holder", "holder_below_10", "holder_below_20"]:
        write_loop(tmp_path, loop, 1000.0, 1e3, 1e7)
    write_step(tmp_path)
    post.stability(str(tmp_path))
    table = measure.read_table(str(tmp_path / "loop_stage2a_v.txt"))
    write(tmp_path / "loop_stage2a_v.txt", {"frequency": table["frequency"],
                                            "tv_re": -table["tv_re"], "tv_im": -table["tv_im"]})
    table = measure.read_table(str(tmp_path / "loop_stage2a_i.txt"))
    write(tmp_path / "loop_stage2a_i.txt", {"frequency": table["frequency"],
                                            "ti_re": -table["ti_re"], "ti_im": -table["ti_im"]})
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))
    write_loop(tmp_path, "stage2a", 1000.0, 1e3, 1e7)
    table = measure.read_table(str(tmp_path / "loop_stage2a_i.txt"))
    write(tmp_path / "loop_stage2a_i.txt", {"frequency": table["frequency"] * 1.01,
                                            "ti_re": table["ti_re"], "ti_im": table["ti_im"]})
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))
    write_loop(tmp_path, "stage2a", 1000.0, 1e3, 1e7)
    (tmp_path / "step.txt").write_text("time v(xpre.out)\n0 1.2\n")
    with pytest.raises(measure.MeasureError):
        post.stability(str(tmp_path))


def test_overshoot_of_a_dip_and_its_recovery(tmp_path):
    t = np.linspace(0, 80e-6, 8001)
    dip = -shaped(t, 5e-6, 0.12)
    recovery = np.where(t > 20e-6, 0.006 * np.exp(-(t - 20e-6) / 20e-6) * (1 - np.exp(-(t - 20e-6) / 2e-6)), 0.0)
    write(tmp_path / "undershoot.txt", {"time": t, "v(shaper_out)": 0.3 + dip + recovery})
    figures = post.overshoot(str(tmp_path))
    assert figures["dip_mv"] == pytest.approx(120.0, rel=1e-3)
    assert 3.0 < figures["overshoot_pct"] < 5.0
    write(tmp_path / "undershoot.txt", {"time": t, "v(shaper_out)": 0.3 - dip})
    with pytest.raises(measure.MeasureError):
        post.overshoot(str(tmp_path))


def test_reset_isat_from_the_drain_voltage(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    thermal = 8.617333262e-5 * 300.15
    vds_mv = -thermal * math.log(1 - 1 / 2.0) * 1e3
    (tmp_path / "run.log").write_text(f"mf_vds_mv = {vds_mv}\n")
    assert post.reset(str(tmp_path))["isat_na"] == pytest.approx(2.0, rel=1e-6)
    (tmp_path / "run.log").write_text(f"mf_vds_mv = {-vds_mv}\n")
    with pytest.raises(measure.MeasureError):
        post.reset(str(tmp_path))
    (tmp_path / "run.log").write_text("mf_vds_mv = \n")
    with pytest.raises(measure.MeasureError):
        post.reset(str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP")
    (tmp_path / "run.log").write_text(f"mf_vds_mv = {vds_mv}\n")
    with pytest.raises(measure.MeasureError):
        post.reset(str(tmp_path))


def discriminator_record(path, low_times, high_times, width=1e-6):
    t = np.linspace(0, 130e-6, 26001)
    low = np.zeros_like(t)
    high = np.zeros_like(t)
    for start in low_times:
        low[(t >= start) & (t < start + width)] = 1.8
    for start in high_times:
        high[(t >= start) & (t < start + width)] = 1.8
    write(path / "discriminators.txt", {"time": t, "v(disc_l)": low, "v(disc_h)": high})


def test_count_takes_edges_after_the_gate(tmp_path):
    discriminator_record(tmp_path, [10e-6, 30e-6, 40e-6, 50e-6], [35e-6, 45e-6])
    (tmp_path / "run.log").write_text("low_counts = 3\nhigh_counts = 2\n")
    assert post.count(str(tmp_path)) == {"low_edges": 3, "high_edges": 2}


def test_count_fails_when_a_counter_disagrees(tmp_path):
    discriminator_record(tmp_path, [30e-6, 40e-6, 50e-6], [35e-6, 45e-6])
    (tmp_path / "run.log").write_text("low_counts = 2\nhigh_counts = 2\n")
    with pytest.raises(measure.MeasureError):
        post.count(str(tmp_path))
    assert post.main(["count", str(tmp_path)]) == 1


def test_count_fails_when_the_counters_are_swapped(tmp_path):
    discriminator_record(tmp_path, [30e-6, 40e-6, 50e-6], [35e-6, 45e-6])
    (tmp_path / "run.log").write_text("low_counts = 2\nhigh_counts = 3\n")
    with pytest.raises(measure.MeasureError):
        post.count(str(tmp_path))


def test_count_fails_without_a_counter_reading(tmp_path):
    discriminator_record(tmp_path, [30e-6], [35e-6])
    (tmp_path / "run.log").write_text("low_counts = 1\nhigh_counts = x\n")
    with pytest.raises(measure.MeasureError):
        post.count(str(tmp_path))
    (tmp_path / "run.log").write_text("low_counts = 1\n")
    with pytest.raises(measure.MeasureError):
        post.count(str(tmp_path))


def test_count_fails_without_the_waveform(tmp_path):
    (tmp_path / "run.log").write_text("low_counts = 1\nhigh_counts = 1\n")
    assert post.main(["count", str(tmp_path)]) == 1


# preamplifier alone: the summing-node current at 1 V/nA, and white device densities that
# give 100, 80, 60, 35, 40, 30 and 20 e through the shaping
SHAPING = TAU * math.e ** 2 / 2 * math.sqrt(3 / (32 * TAU))
PREAMP_DEVICES = {
    "onoise.m.xpre.xmf.msky130_fd_pr__pfet_01v8_lvt": 100,
    "onoise_rshot": 80,
    "onoise.m.xpre.xmin.msky130_fd_pr__pfet_01v8_lvt": 60,
    "onoise_r.xpre.xrsink.rbody": 35,
    "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": 40,
    "onoise.m.xshp.xamp1.xm1.msky130_fd_pr__nfet_01v8": 30,
    "onoise.m.xpre.xbinp.msky130_fd_pr__nfet_01v8_lvt": 20,
}


def preamp_folder(path, sign=-1.0, devices=None, total_scale=1.0):
    devices = PREAMP_DEVICES if devices is None else devices
    t = np.unique(np.concatenate([np.linspace(0, 5e-6, 2501), [1e-6, 1.01e-6]]))
    pulse = np.where((t >= 1e-6) & (t < 1.01e-6), 20 * 9000 * ELECTRON / 10e-9, 0.0)
    write(path / "pulse.txt", {"time": t, "v(sense)": (-19e-9 + sign * pulse) * 1e9})
    f = np.logspace(2, 8, 121)
    volts = {name: np.full_like(f, electrons * 20 * ELECTRON / SHAPING * 1e9)
             for name, electrons in devices.items()}
    columns = {"frequency": f, "inoise_spectrum": np.ones_like(f)}
    for name, value in volts.items():
        columns[name] = value
        suffix = ".id" if name.startswith("onoise.m.") else "_thermal"
        columns[name + suffix] = value
    total = np.sqrt(sum(value ** 2 for value in volts.values())) * total_scale
    columns["onoise_spectrum"] = total
    write(path / "spectrum.txt", columns)


@pytest.mark.parametrize("reverse", [False, True])
def test_preamp_noise_weights_the_summing_node_current(tmp_path, reverse):
    devices = dict(reversed(list(PREAMP_DEVICES.items()))) if reverse else None
    preamp_folder(tmp_path, devices=devices)
    figures = post.preamp_noise(str(tmp_path))
    assert figures["pz_gain"] == pytest.approx(20.0, rel=3e-3)
    assert figures["peaking_us"] == pytest.approx(0.805, abs=0.005)
    assert figures["enc_e"] == pytest.approx(
        math.sqrt(sum(value**2 for value in PREAMP_DEVICES.values())), rel=6e-3)
    expected = {"reset_e": 100, "leakage_e": 80, "input_e": 60, "fold_e": 35, "bias_e": 40,
                "shaper_e": 30, "rest_e": 20}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=6e-3), name


# the same amounts from an extracted preamplifier, whose devices are numbered
DRAWN_PREAMP_DEVICES = {
    "onoise.m.xpre.x2.msky130_fd_pr__pfet_01v8_lvt": 100,
    "onoise_rshot": 80,
    "onoise.m.xpre.x19.msky130_fd_pr__pfet_01v8_lvt": 60,
    "onoise_r.xpre.x0.x0.rbody": 35,
    "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": 40,
    "onoise.m.xshp.xamp1.xm1.msky130_fd_pr__nfet_01v8": 30,
    "onoise.m.xinj.xm1.msky130_fd_pr__nfet_01v8": 20,
}


@pytest.mark.parametrize("reverse", [False, True])
def test_preamp_noise_takes_an_extracted_preamplifier_whole(tmp_path, reverse):
    items = list(DRAWN_PREAMP_DEVICES.items())
    preamp_folder(tmp_path, devices=dict(reversed(items) if reverse else items))
    figures = post.preamp_noise(str(tmp_path))
    assert figures["enc_e"] == pytest.approx(
        math.sqrt(sum(value**2 for value in DRAWN_PREAMP_DEVICES.values())), rel=6e-3)
    expected = {"preamp_e": math.sqrt(100**2 + 60**2 + 35**2), "leakage_e": 80,
                "bias_generator_e": 40, "shaper_e": 30, "rest_e": 20}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=6e-3), name
    assert "reset_e" not in figures


def test_preamp_noise_refuses_a_half_named_preamplifier(tmp_path):
    devices = dict(DRAWN_PREAMP_DEVICES)
    devices["onoise.m.xpre.xmf.msky130_fd_pr__pfet_01v8_lvt"] = 10
    preamp_folder(tmp_path, devices=devices)
    with pytest.raises(measure.MeasureError):
        post.preamp_noise(str(tmp_path))


def test_preamp_noise_refuses_spectra_without_the_preamplifier(tmp_path):
    devices = {name: value for name, value in PREAMP_DEVICES.items() if "xpre" not in name}
    preamp_folder(tmp_path, devices=devices)
    with pytest.raises(measure.MeasureError):
        post.preamp_noise(str(tmp_path))


def test_preamp_noise_refuses_a_pulse_of_the_wrong_sign(tmp_path):
    preamp_folder(tmp_path, sign=1.0)
    with pytest.raises(measure.MeasureError):
        post.preamp_noise(str(tmp_path))


def test_preamp_noise_refuses_devices_that_miss_the_total(tmp_path):
    preamp_folder(tmp_path, total_scale=1.1)
    with pytest.raises(measure.MeasureError):
        post.preamp_noise(str(tmp_path))


def test_preamp_noise_refuses_missing_or_garbled_files(tmp_path):
    preamp_folder(tmp_path)
    text = (tmp_path / "spectrum.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "spectrum.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.preamp_noise(str(tmp_path))
    preamp_folder(tmp_path)
    (tmp_path / "pulse.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.preamp_noise(str(tmp_path))
    assert post.main(["preamp_noise", str(tmp_path)]) == 1


def test_shaper_ripple_takes_its_own_window(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    out = 0.3 + shaped(t, 5e-6, 9000 * GAIN)
    ripple = np.where((t > 20e-6) & (t < 40e-6), 3e-3 * np.sign(np.sin(2 * np.pi * 1e6 * t)), 0.0)
    ripple[(t > 20e-6) & (t < 20.3e-6)] = -6e-3
    write(tmp_path / "ripple.txt", {"time": t, "v(shaper_out)": out + ripple, "v(disc_l)": np.zeros_like(t)})
    figures = post.shaper_ripple(str(tmp_path))
    assert figures["shift_e"] == pytest.approx(6e-3 / GAIN, rel=1e-2)
    assert figures["counts"] == 0


def write_codes(folder, step=750.0, bow=0.0, codes=None):
    for code in range(16) if codes is None else codes:
        run = injector_run([code], [2e-6], [step * code + bow * code * (15 - code)], [-5.0 - 2.0 * code])
        run["v(qinj)"] = run.pop("v(xch.qinj)")
        run["v(xinj.plate)"] = run.pop("v(xch.xinj.plate)")
        write(folder / f"code_{code}.txt", run)


@pytest.mark.parametrize("bow", [2.0, -3.0])
def test_injector_codes_step_and_line(tmp_path, bow):
    write_codes(tmp_path, bow=bow)
    figures = post.injector_codes(str(tmp_path))
    assert figures["code_15_e"] == pytest.approx(11250.0, abs=1e-3)
    assert figures["step_e"] == pytest.approx(750.0, abs=1e-3)
    # a bow b k (15 - k) against its best line: the ends sit 0.4 * 56 b off it
    residual = bow * np.arange(16) * (15 - np.arange(16))
    x = np.arange(16.0)
    line = np.polyval(np.polyfit(x, residual, 1), x)
    assert figures["inl_e"] == pytest.approx(np.max(np.abs(residual - line)), rel=1e-6)
    write_codes(tmp_path)
    assert post.injector_codes(str(tmp_path))["inl_e"] == pytest.approx(0.0, abs=1e-4)


def test_injector_codes_refuse_a_wrong_or_missing_code(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "code_7.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.injector_codes(str(tmp_path))
    write_codes(tmp_path, codes=[7])
    (tmp_path / "code_7.txt").rename(tmp_path / "code_6.txt")
    write_codes(tmp_path, codes=[7])
    with pytest.raises(measure.MeasureError):
        post.injector_codes(str(tmp_path))
    assert post.main(["injector_codes", str(tmp_path)]) == 1


def powerup_record(offset, tau, disc_h_extra=False):
    t = np.linspace(0, 1.4e-3, 28001)
    out = 0.3 + offset * np.exp(-t / tau)
    for start in post.POWERUP_PULSES:
        out = out + shaped(t, start, 9000 * GAIN)
    above_low = np.zeros_like(t, dtype=bool)
    above_high = np.zeros_like(t, dtype=bool)
    for start in post.POWERUP_PULSES:
        pulse = shaped(t, start, 9000 * GAIN)
        above_low |= pulse > 2000 * GAIN
        above_high |= pulse > 6000 * GAIN
    if disc_h_extra:
        above_high |= (t > 502e-6) & (t < 503e-6)
    return {
        "time": t,
        "v(shaper_out)": out,
        "v(disc_l)": np.where(above_low, 1.8, 0.0),
        "v(disc_h)": np.where(above_high, 1.8, 0.0),
        "v(vbl)": np.full_like(t, 0.3),
    }


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_powerup_settles_where_the_offset_falls_under_100_e(tmp_path, sign):
    write(tmp_path / "powerup.txt", powerup_record(sign * 0.02, 200e-6))
    figures = post.powerup(str(tmp_path))
    assert figures["gain_uv_per_e"] == pytest.approx(40.0, rel=1e-3)
    assert figures["baseline_settle_us"] == pytest.approx(200 * math.log(5), rel=1e-2)
    assert figures["counted_pulse_us"] == pytest.approx(500.0)
    assert figures["pulse_counts_low"] == 1
    assert figures["pulse_counts_high"] == 1


def test_powerup_counts_a_second_edge_and_skips_the_pulse_windows(tmp_path):
    write(tmp_path / "powerup.txt", powerup_record(0.02, 100e-6, disc_h_extra=True))
    figures = post.powerup(str(tmp_path))
    assert figures["baseline_settle_us"] == pytest.approx(100 * math.log(5), rel=1e-2)
    assert figures["counted_pulse_us"] == pytest.approx(250.0)
    assert figures["pulse_counts_high"] == 1
    write(tmp_path / "powerup.txt", powerup_record(0.02, 200e-6, disc_h_extra=True))
    assert post.powerup(str(tmp_path))["pulse_counts_high"] == 2


def test_powerup_takes_the_last_excursion_in_either_order(tmp_path):
    early_high = powerup_record(0.0, 1e-4)
    early_high["v(shaper_out)"] = early_high["v(shaper_out)"] + np.where(
        (early_high["time"] > 100e-6) & (early_high["time"] < 110e-6), 0.01, 0.0) + np.where(
        (early_high["time"] > 300e-6) & (early_high["time"] < 310e-6), -0.01, 0.0)
    write(tmp_path / "powerup.txt", early_high)
    assert post.powerup(str(tmp_path))["baseline_settle_us"] == pytest.approx(310.0, abs=0.1)
    early_low = powerup_record(0.0, 1e-4)
    early_low["v(shaper_out)"] = early_low["v(shaper_out)"] + np.where(
        (early_low["time"] > 100e-6) & (early_low["time"] < 110e-6), -0.01, 0.0) + np.where(
        (early_low["time"] > 300e-6) & (early_low["time"] < 310e-6), 0.01, 0.0)
    write(tmp_path / "powerup.txt", early_low)
    assert post.powerup(str(tmp_path))["baseline_settle_us"] == pytest.approx(310.0, abs=0.1)


def test_powerup_fails_without_a_settled_pulse_or_a_column(tmp_path):
    write(tmp_path / "powerup.txt", powerup_record(0.2, 1e-3))
    with pytest.raises(measure.MeasureError):
        post.powerup(str(tmp_path))
    record = powerup_record(0.02, 100e-6)
    del record["v(vbl)"]
    write(tmp_path / "powerup.txt", record)
    with pytest.raises(measure.MeasureError):
        post.powerup(str(tmp_path))
    (tmp_path / "powerup.txt").write_text("time v(shaper_out)\n0 0.3 0.1\n")
    with pytest.raises(measure.MeasureError):
        post.powerup(str(tmp_path))
