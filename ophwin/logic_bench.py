"""Runs the logic's testbenches and prints their summed failures and reset unknowns.

    python3 -m ophwin.logic_bench 'COMMAND' ['COMMAND' ...]

Each command is a bash line run from the project's root, with $SIGNOFF_DIR as its work
folder (a temporary one outside signoff). Every command must exit with 0 and print
"failures = N" once, and may print "reset_unknowns = N" once. At least one of them must
print reset_unknowns.
"""

import os
import re
import subprocess
import sys
import tempfile

FIGURE = re.compile(r"^\s*(failures|reset_unknowns)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A testbench that did not run to its figures."""


def count(text):
    value = float(text)
    if value < 0 or value != int(value):
        raise ValueError(text)
    return int(value)


def figures(output, label):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{label} printed {name} twice")
        try:
            found[name] = count(text)
        except ValueError:
            raise BenchError(f"{label} printed {name} = {text}, not a count") from None
    if "failures" not in found:
        raise BenchError(f"{label} printed no failures")
    return found


def run(commands, folder):
    if not commands:
        raise BenchError("no testbench to run")
    environment = os.environ | {"SIGNOFF_DIR": folder}
    totals = {"failures": 0}
    for number, command in enumerate(commands, 1):
        label = f"testbench {number}"
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # Each line is echoed behind its label, so only the sums read as figures.
        for line in done.stdout.splitlines():
            print(f"[{number}] {line}")
        if done.returncode != 0:
            raise BenchError(f"{label} exited with {done.returncode}")
        for name, value in figures(done.stdout, label).items():
            totals[name] = totals.get(name, 0) + value
    if "reset_unknowns" not in totals:
        raise BenchError("no testbench printed reset_unknowns")
    return totals


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    try:
        if os.environ.get("SIGNOFF_DIR"):
            totals = run(argv[1:], os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                totals = run(argv[1:], folder)
    except BenchError as error:
        sys.stdout.flush()
        raise SystemExit(f"logic bench: {error}") from None
    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")


if __name__ == "__main__":
    main(sys.argv)
