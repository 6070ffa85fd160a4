import importlib.util
import math
import os
import struct

import numpy as np
import pytest

from ophwin import plots, scurve

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCURVE_CSV = os.path.join(CASES, "scurve.csv")
RATE_CSV = os.path.join(CASES, "rate.csv")
TAU = 0.4e-6
GAIN = 40e-6


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def check_png(path):
    assert png_size(path) == (600, 400)
    assert os.path.getsize(path) < 80_000


def test_scurve_plot_of_the_synthetic_table(tmp_path):
    output = tmp_path / "scurve.png"
    fits = plots.scurve_plot(SCURVE_CSV, str(output), "Synthetic test table")
    check_png(output)
    line = scurve.fit_gain([q for q, _ in fits], [fit.mu for _, fit in fits],
                           [fit.sigma for _, fit in fits])
    assert [q for q, _ in fits] == [3000.0, 6000.0, 9000.0]
    assert line.gain == pytest.approx(40e-6, rel=0.01)
    assert line.offset == pytest.approx(0.302, abs=1e-3)
    assert line.noise_e == pytest.approx(180, rel=0.1)


def test_rate_plot_of_the_synthetic_table(tmp_path):
    output = tmp_path / "rate.png"
    fitted = plots.rate_plot(RATE_CSV, str(output), "Synthetic test table")
    check_png(output)
    assert fitted.best.model == "paralysable"
    assert fitted.best.tau == pytest.approx(0.9e-6, rel=0.1)


def test_the_generator_writes_tables_that_plot(tmp_path):
    spec = importlib.util.spec_from_file_location("make_plot_tables", os.path.join(CASES, "make_plot_tables.py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(str(tmp_path))
    for name in ("scurve.csv", "rate.csv"):
        with open(tmp_path / name) as written, open(os.path.join(CASES, name)) as committed:
            assert written.readline() == committed.readline()
    assert plots.main(["scurve", str(tmp_path / "s.png"), str(tmp_path / "scurve.csv")]) == 0
    assert plots.main(["rate", str(tmp_path / "r.png"), str(tmp_path / "rate.csv")]) == 0


def garble(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("kind, source, old, new", [
    ("scurve", SCURVE_CSV, "counts_low", "counts"),
    ("scurve", SCURVE_CSV, "\n4,3000.0,", "\n4,3000.0,oops,"),
    ("scurve", SCURVE_CSV, ",200,", ",,"),
    ("scurve", SCURVE_CSV, ",200,", ",x,"),
    ("rate", RATE_CSV, "arrivals", "arrival"),
    ("rate", RATE_CSV, "poisson", "bursts"),
    ("rate", RATE_CSV, ",0.002,", ",0,"),
    ("rate", RATE_CSV, "\npoisson,20000.0,0.002,43,", "\npoisson,20000.0,0.002,43"),
])
def test_plots_fail_on_a_garbled_table(tmp_path, capsys, kind, source, old, new):
    path = garble(tmp_path, source, old, new)
    assert plots.main([kind, str(tmp_path / "out.png"), path]) == 1
    assert f"plots {kind}:" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_rate_plot_needs_poisson_rows(tmp_path, capsys):
    with open(RATE_CSV) as handle:
        lines = [line for line in handle if not line.startswith("poisson")]
    path = tmp_path / "rate.csv"
    path.write_text("".join(lines))
    assert plots.main(["rate", str(tmp_path / "out.png"), str(path)]) == 1
    assert "poisson" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["scurve", "rate"])
def test_plots_fail_on_a_missing_table(tmp_path, capsys, kind):
    missing = str(tmp_path / "build" / "none.csv")
    assert plots.main([kind, str(tmp_path / "out.png"), missing]) == 1
    assert missing in capsys.readouterr().err


# run folders in the layout that signoff leaves: OUT/spec/BENCH/CORNER

EXTRACTED = "".join(f"* {cell}, extracted by the project\n* {cell}\n" for cell in plots.DRAWN_CELLS)
SCHEMATIC = "".join(f"* {cell}\n" for cell in plots.DRAWN_CELLS)


def corner_folder(root, bench, corner, cells=EXTRACTED):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    (folder / "cells.spice").write_text(cells)
    return folder


def shaped(t, start, height, tau=TAU):
    x = np.clip((t - start) / tau, 0, None)
    return height / (2 * math.exp(-2)) * x * x / 2 * np.exp(-x)


# corner: gain in V/e and shaping tau
CORNER_PULSES = {"tt": (40e-6, TAU), "ss_hot": (36e-6, 1.3 * TAU), "ss_cold": (35e-6, 1.2 * TAU),
                 "ff_cold": (45e-6, 0.85 * TAU)}


def linearity_runs(root, corners=plots.CORNERS, cells=EXTRACTED):
    t = np.arange(0, 130e-6, 20e-9)
    for corner in corners:
        gain, tau = CORNER_PULSES[corner]
        v = 0.3 + sum(shaped(t, 10e-6 * k, 1000 * k * gain, tau) for k in range(1, 13))
        folder = corner_folder(root, "linearity", corner, cells)
        rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, v))
        (folder / "peaks.txt").write_text("time v(SHAPER_OUT)\n" + rows + "\n")


def test_pulse_plot_of_each_corner(tmp_path):
    linearity_runs(tmp_path / "run")
    output = tmp_path / "pulse.png"
    pulses = plots.pulse_plot([str(tmp_path / "run")], str(output))
    check_png(output)
    assert list(pulses) == list(plots.CORNERS)
    for corner, (height, peaking) in pulses.items():
        gain, tau = CORNER_PULSES[corner]
        assert height == pytest.approx(9000 * gain, rel=2e-3), corner
        assert peaking == pytest.approx(2 * tau, rel=2e-2), corner


def test_pulse_plot_takes_one_folder_a_corner(tmp_path):
    folders = []
    for corner in plots.CORNERS:
        linearity_runs(tmp_path / corner, corners=[corner])
        folders.append(str(tmp_path / corner / "spec" / "linearity" / corner))
    pulses = plots.pulse_plot(folders[::-1], str(tmp_path / "pulse.png"))
    assert list(pulses) == list(plots.CORNERS)


def test_pulse_plot_fails_on_a_missing_corner_or_folder(tmp_path, capsys):
    linearity_runs(tmp_path / "run", corners=("tt", "ss_hot", "ss_cold"))
    assert plots.main(["pulse", str(tmp_path / "pulse.png"), str(tmp_path / "run")]) == 1
    assert "ff_cold" in capsys.readouterr().err
    assert plots.main(["pulse", str(tmp_path / "pulse.png"), str(tmp_path / "none")]) == 1
    assert "none" in capsys.readouterr().err
    assert not (tmp_path / "pulse.png").exists()


def test_view_is_read_from_the_netlist(tmp_path):
    linearity_runs(tmp_path / "extracted")
    linearity_runs(tmp_path / "schematic", cells=SCHEMATIC)
    extracted = plots.corner_folders([str(tmp_path / "extracted")], "linearity", plots.CORNERS)
    schematic = plots.corner_folders([str(tmp_path / "schematic")], "linearity", plots.CORNERS)
    assert plots.view(extracted) == "extracted"
    assert plots.view(schematic) == "schematic"
    assert plots.caption(extracted, "linearity").startswith("Extracted, linearity bench at tt, ss_hot")
    mixed = dict(extracted)
    mixed["tt"] = schematic["tt"]
    with pytest.raises(plots.PlotError):
        plots.view(mixed)
    os.remove(os.path.join(extracted["tt"], "cells.spice"))
    with pytest.raises(plots.PlotError):
        plots.view(extracted)


NOISE = {"preamp_e": 138.0, "leakage_e": 77.0, "shaper_e": 64.0, "bias_e": 41.6, "rest_e": 2.4}


def noise_runs(root, scale=None, extra=""):
    for k, corner in enumerate(plots.CORNERS):
        groups = {name: value * (1 + 0.05 * k) for name, value in NOISE.items()}
        enc = math.sqrt(sum(value ** 2 for value in groups.values())) * (scale or 1)
        lines = ["gain_uv_per_e = 40.3", f"enc_e = {enc:.6g}"]
        lines += [f"{name} = {value:.6g}" for name, value in groups.items()]
        corner_folder(root, "noise", corner).joinpath("post.log").write_text("\n".join(lines) + "\n" + extra)


def test_noise_plot_takes_the_printed_groups(tmp_path):
    noise_runs(tmp_path / "run")
    output = tmp_path / "noise.png"
    groups = plots.noise_plot([str(tmp_path / "run")], str(output))
    check_png(output)
    assert list(groups["tt"]) == list(NOISE)
    assert groups["ff_cold"]["shaper_e"] == pytest.approx(64.0 * 1.15, rel=1e-5)


@pytest.mark.parametrize("scale, extra", [(1.1, ""), (None, "warning: something\n"), (None, "bias_e = many\n")])
def test_noise_plot_fails_on_a_bad_listing(tmp_path, scale, extra):
    noise_runs(tmp_path / "run", scale, extra)
    with pytest.raises(plots.PlotError):
        plots.noise_plot([str(tmp_path / "run")], str(tmp_path / "noise.png"))


def injector_runs(root, codes=16, step=800.0, bow=0.5):
    for k, corner in enumerate(plots.CORNERS):
        lines = []
        for code in range(codes):
            charge = (step + 20 * k) * code + bow * (code - 7.5) ** 2
            lines.append(f"code_{code}_e = {charge:.6g}")
            lines.append(f"fall_{code}_e = -30")
        lines.append("step_e = 800")
        corner_folder(root, "injector", corner).joinpath("post.log").write_text("\n".join(lines) + "\n")


def test_injector_plot_gives_each_corner_its_step(tmp_path):
    injector_runs(tmp_path / "run")
    output = tmp_path / "injector.png"
    steps = plots.injector_plot([str(tmp_path / "run")], str(output))
    check_png(output)
    for k, corner in enumerate(plots.CORNERS):
        assert steps[corner] == pytest.approx(800.0 + 20 * k, rel=1e-4)


def test_injector_plot_fails_on_a_missing_code(tmp_path):
    injector_runs(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "injector" / "ss_cold" / "post.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("code_5_")) + "\n")
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.injector_plot([str(tmp_path / "run")], str(tmp_path / "injector.png"))
