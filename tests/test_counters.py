import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_bench(tmp_path, sources):
    binary = tmp_path / "counters_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    if set(figures) != {"failures", "reset_unknowns"}:
        pytest.fail(f"the bench printed no figures:\n{result.stdout}")
    return {name: int(value) for name, value in figures.items()}


def test_counters_bench_passes(tmp_path):
    figures = run_bench(tmp_path, ["rtl/tb/ophwin_counters_tb.sv", "rtl/ophwin_counters.sv"])
    assert figures == {"failures": 0, "reset_unknowns": 0}

