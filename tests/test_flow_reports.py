"""The flow bench's reading of the routed design's reports, on short reports typed in here."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SLACK = """slow setup {slow_setup}
slow hold 0.4210
fast setup 2.8100
fast hold {fast_hold}
cells 2097
core_area_um2 56822.0
"""

DRC_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 796.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """  violation type: Short
    srcs: net _0123_ net _0456_
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

ANTENNA_LOG = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


def test_slack_known_answer():
    values = bench.parse_slack(SLACK.format(slow_setup="-0.1250", fast_hold="0.0870"))
    assert values["setup_slack_ns"] == pytest.approx(-0.125)
    assert values["hold_slack_ns"] == pytest.approx(0.087)
    assert values["cells"] == 2097
    assert values["area_um2"] == pytest.approx(56822.0)


@pytest.mark.parametrize("slow_setup,fast_setup", [("-0.2000", "0.3000"), ("0.3000", "-0.2000")])
def test_setup_worst_of_either_corner(slow_setup, fast_setup):
    text = SLACK.format(slow_setup=slow_setup, fast_hold="0.0870").replace("fast setup 2.8100",
                                                                          f"fast setup {fast_setup}")
    assert bench.parse_slack(text)["setup_slack_ns"] == pytest.approx(-0.2)


@pytest.mark.parametrize("slow_hold,fast_hold", [("0.0500", "0.3000"), ("0.3000", "0.0500")])
def test_hold_worst_of_either_corner(slow_hold, fast_hold):
    text = SLACK.format(slow_setup="0.1000", fast_hold=fast_hold).replace("slow hold 0.4210",
                                                                         f"slow hold {slow_hold}")
    assert bench.parse_slack(text)["hold_slack_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("text", [
    "",
    SLACK.format(slow_setup="-0.1", fast_hold="0.1").replace("fast hold 0.1\n", ""),
    SLACK.format(slow_setup="-0.1", fast_hold="0.1").replace("cells 2097\n", ""),
    SLACK.format(slow_setup="-0.1", fast_hold="0.1")[:40],
    SLACK.format(slow_setup="INF", fast_hold="0.1"),
    SLACK.format(slow_setup="--", fast_hold="0.1"),
    SLACK.format(slow_setup="0.1", fast_hold="0.1") + "worst slack max 0.1\n",
    SLACK.format(slow_setup="0.1", fast_hold="0.1") + "slow setup 0.2\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(bench.ReportError):
        bench.parse_slack(text)


def test_drc_last_pass_counts():
    assert bench.parse_drc(DRC_LOG.format(last=0), "") == 0
    assert bench.parse_drc(DRC_LOG.format(last=2), VIOLATION * 2) == 2


@pytest.mark.parametrize("log,report", [
    ("", ""),
    (DRC_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    (DRC_LOG.format(last=1), ""),
    (DRC_LOG.format(last=0), VIOLATION),
    (DRC_LOG.format(last="x"), ""),
])
def test_drc_missing_or_disagreeing_fails(log, report):
    with pytest.raises(bench.ReportError):
        bench.parse_drc(log, report)


@pytest.mark.parametrize("nets,pins,count", [(0, 0, 0), (2, 1, 2), (1, 4, 4)])
def test_antenna_last_check_counts(nets, pins, count):
    assert bench.parse_antenna(ANTENNA_LOG.format(nets=nets, pins=pins)) == count


def test_antenna_missing_fails():
    with pytest.raises(bench.ReportError):
        bench.parse_antenna("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(bench.ReportError):
        bench.parse_antenna("[INFO ANT-0002] Found 0 net violations.\n")


def test_derate_must_reach_the_final_sdc():
    bench.derated("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(bench.ReportError):
        bench.derated("set_timing_derate -early 0.95\n")
    with pytest.raises(bench.ReportError):
        bench.derated("")
