import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bench(*commands):
    return subprocess.run([sys.executable, "-m", "ophwin.logic_bench", *commands], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": ""})


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if not line.startswith("[")]


def test_sums_every_testbench():
    done = bench("echo 'failures = 2'; echo 'reset_unknowns = 1'",
                 "echo 'reset_unknowns = 0'; echo 'failures = 3'")
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout) == ["failures = 5", "reset_unknowns = 1"]


def test_a_part_without_reset_unknowns_adds_its_failures():
    done = bench("echo 'failures = 0'; echo 'reset_unknowns = 4'", "echo 'failures = 1.0'")
    assert done.returncode == 0, done.stderr
    assert figure_lines(done.stdout) == ["failures = 1", "reset_unknowns = 4"]


def test_echoed_lines_are_labelled():
    done = bench("echo 'failures = 7'; echo 'reset_unknowns = 0'")
    assert "[1] failures = 7" in done.stdout.splitlines()


def test_work_folder_is_given():
    done = bench("test -d \"$SIGNOFF_DIR\"; echo 'failures = 0'; echo 'reset_unknowns = 0'")
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("command", [
    "echo 'failures = 0'; echo 'reset_unknowns = 0'; exit 3",
    "false; echo 'failures = 0'; echo 'reset_unknowns = 0'",
    "echo 'reset_unknowns = 0'",
    "echo 'failures = x'; echo 'reset_unknowns = 0'",
    "echo 'failures = -1'; echo 'reset_unknowns = 0'",
    "echo 'failures = 0.5'; echo 'reset_unknowns = 0'",
    "echo 'failures = 0'; echo 'failures = 0'; echo 'reset_unknowns = 0'",
    "iverilog -g2012 -o \"$SIGNOFF_DIR/none.vvp\" rtl/tb/no_such_tb.sv",
])
def test_a_broken_testbench_fails(command):
    done = bench("echo 'failures = 0'; echo 'reset_unknowns = 0'", command)
    assert done.returncode != 0
    assert "failures =" not in "\n".join(figure_lines(done.stdout))


def test_no_reset_unknowns_anywhere_fails():
    done = bench("echo 'failures = 0'")
    assert done.returncode != 0


def test_no_command_fails():
    assert bench().returncode != 0
