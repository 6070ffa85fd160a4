"""Reads the logic flow's timing sessions and router report, and prints its figures.

    python3 -m ophwin.flow_figures WORK

WORK is the folder of flow/run.sh, with timing_slow.log, timing_fast.log, slow.sdc and
fast.sdc from its timing sessions and the flow's own logs and reports.
"""

import os
import re
import sys

CORNERS = ("slow", "fast")
DESIGN = os.path.join("sky130hd", "ophwin_logic", "base")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(ValueError):
    """A flow report that is missing or cannot be read."""


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slack_ns(log, check):
    """The worst slack in ns from a session's 'worst setup|hold SECONDS' line."""
    found = re.findall(rf"^worst {check} ({NUMBER})$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} worst {check} lines in the timing log")
    seconds = float(found[0])

    # OpenSTA gives an infinite slack where no path is checked.
    if abs(seconds) > 1e-3:
        raise FlowError(f"worst {check} slack of {seconds} s: no path is checked")
    return seconds * 1e9


def checks_clean(log):
    if not re.search(r"^setup checks clean 1$", log, re.M):
        raise FlowError("check_setup found unconstrained or unclocked paths")


def derate_pct(sdc):
    """The smallest of the early and late derates on cells and nets, in %.

    A set_timing_derate line that names neither cells nor nets covers both. Lines for
    clock or data paths alone, or for checks, do not count.
    """
    margins = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if {"-clock", "-data", "-cell_check"} & set(words):
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"unread derate: {line}") from None
        if ("-early" in words) == ("-late" in words):
            raise FlowError(f"derate neither early nor late: {line}")
        side = "early" if "-early" in words else "late"
        margin = 1 - value if side == "early" else value - 1
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        for kind in kinds:
            key = (side, kind)
            margins[key] = min(margins.get(key, margin), margin)
    missing = {(side, kind) for side in ("early", "late") for kind in ("cell", "net")} - margins.keys()
    if missing:
        raise FlowError("no derate for " + ", ".join(f"{side} {kind}s" for side, kind in sorted(missing)))
    return 100 * min(margins.values())


def route_violations(log, report):
    """Violations left by the detailed router: its report's entries, which its log's last count must equal."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("no violation count in the router's log")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def figures(work):
    found = {}
    derates = []
    for corner in CORNERS:
        log = read(os.path.join(work, f"timing_{corner}.log"))
        checks_clean(log)
        found[f"setup_slack_{corner}_ns"] = worst_slack_ns(log, "setup")
        found[f"hold_slack_{corner}_ns"] = worst_slack_ns(log, "hold")
        derates.append(derate_pct(read(os.path.join(work, f"{corner}.sdc"))))
    found["derate_pct"] = min(derates)
    found["route_violations"] = route_violations(
        read(os.path.join(work, "logs", DESIGN, "5_2_route.log")),
        read(os.path.join(work, "reports", DESIGN, "5_route_drc.rpt")))
    return found


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    try:
        found = figures(argv[1])
    except FlowError as error:
        raise SystemExit(f"flow figures: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
