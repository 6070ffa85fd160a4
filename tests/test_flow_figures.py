import os

import pytest

from ophwin import flow_figures
from ophwin.flow_figures import FlowError

TIMING = """\
Startpoint: period[13] (input port clocked by clk)
   0.389   16.667 v _604_/Y (sky130_fd_sc_hd__o311ai_0)
           33.539   slack (MET)
worst setup {setup}
worst hold {hold}
setup checks clean {clean}
cells 635 die 0.0 0.0 121.575 121.575
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 276.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

SDC = """\
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def timing(setup="3.3539e-08", hold="1.23e-10", clean=1):
    return TIMING.format(setup=setup, hold=hold, clean=clean)


def test_slack_in_ns():
    assert flow_figures.worst_slack_ns(timing(), "setup") == pytest.approx(33.539)
    assert flow_figures.worst_slack_ns(timing(), "hold") == pytest.approx(0.123)
    assert flow_figures.worst_slack_ns(timing(hold="-2.5e-11"), "hold") == pytest.approx(-0.025)


@pytest.mark.parametrize("text", [
    timing(setup="1e+30"),
    timing(setup="INF"),
    timing().replace("worst setup", "best setup"),
    timing() + "worst setup 1e-9\n",
])
def test_unread_or_unchecked_slack_fails(text):
    with pytest.raises(FlowError):
        flow_figures.worst_slack_ns(text, "setup")


def test_unclean_checks_fail():
    flow_figures.checks_clean(timing())
    with pytest.raises(FlowError):
        flow_figures.checks_clean(timing(clean=0))
    with pytest.raises(FlowError):
        flow_figures.checks_clean("worst setup 1e-9\n")


def test_derate_covering_cells_and_nets():
    assert flow_figures.derate_pct(SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("sdc, least", [
    ("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n", 3.0),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.02\n", 2.0),
    ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.99\n"
     "set_timing_derate -late 1.05\n", 1.0),
    ("set_timing_derate -late 1.05\nset_timing_derate -early 0.95\n"
     "set_timing_derate -late -net_delay 1.04\n", 4.0),
])
def test_derate_takes_the_smallest(sdc, least):
    assert flow_figures.derate_pct(sdc) == pytest.approx(least)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early -clock 0.95\nset_timing_derate -late -clock 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late x\n",
    "set_timing_derate 0.95\nset_timing_derate -late 1.05\n",
])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(FlowError):
        flow_figures.derate_pct(sdc)


def test_route_violations():
    assert flow_figures.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow_figures.route_violations(ROUTE_LOG.format(last=2), VIOLATION * 2) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG.format(last=0), VIOLATION),
    (ROUTE_LOG.format(last=2), VIOLATION),
    ("[INFO DRT-0194] Start detail routing.\n", ""),
])
def test_unmatched_route_report_fails(log, report):
    with pytest.raises(FlowError):
        flow_figures.route_violations(log, report)


def flow_folder(tmp_path, slow_hold="1.92e-10", fast_hold="1.23e-10"):
    for corner, hold in (("slow", slow_hold), ("fast", fast_hold)):
        (tmp_path / f"timing_{corner}.log").write_text(timing(hold=hold))
        (tmp_path / f"{corner}.sdc").write_text(SDC)
    logs = tmp_path / "logs" / flow_figures.DESIGN
    reports = tmp_path / "reports" / flow_figures.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=0))
    (reports / "5_route_drc.rpt").write_text("")
    return tmp_path


def test_figures_of_each_corner(tmp_path):
    found = flow_figures.figures(str(flow_folder(tmp_path, slow_hold="1.92e-10", fast_hold="-4e-11")))
    assert found["hold_slack_slow_ns"] == pytest.approx(0.192)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.04)
    assert found["setup_slack_fast_ns"] == pytest.approx(33.539)
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["route_violations"] == 0


def test_missing_report_exits_non_zero(tmp_path):
    folder = flow_folder(tmp_path)
    os.remove(folder / "fast.sdc")
    with pytest.raises(SystemExit) as raised:
        flow_figures.main(["flow_figures", str(folder)])
    assert raised.value.code not in (0, None)
