"""Tests of the encoder flow's report reading"""

import pytest

from rimscale import flow
from rimscale.flow import FlowError

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
	srcs: net12 net15
	bbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 PIN/VDD
	bbox = ( 30.2, 5.1 ) - ( 30.4, 5.2 ) on Layer met2
"""

ANTENNA_LOG = """[INFO GRT-0012] Found 4 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

STA_LOG = """Startpoint: therm[0] (input port clocked by clk)
   1.180   11.591 ^ _18_/SUM (sky130_fd_sc_hd__fa_1)
           35.740   slack (MET)
worst slack max 35.7402
worst slack min 0.6705
"""


def test_route_violations_from_report_and_log():
    print("two listed violations and a log that ends at two")
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_route_has_an_empty_report():
    print("an empty report and a log that ends at zero")
    log = ROUTE_LOG.replace("violations = 2.", "violations = 0.")
    assert flow.route_violations("", log) == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, ROUTE_LOG.replace("violations = 2.", "violations = 0.")),
    ("", ROUTE_LOG),
    ("garbled text\n", ROUTE_LOG.replace("violations = 2.", "violations = 0.")),
    (DRC_REPORT, "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_route_report_that_disagrees_or_is_garbled_raises(report, log):
    print("report and log disagree, or either is unreadable")
    with pytest.raises(FlowError):
        flow.route_violations(report, log)


def test_antenna_count_is_the_last_check():
    print("four nets before repair, one after")
    assert flow.antenna_violations("Net: net7\n", ANTENNA_LOG) == 1


def test_clean_antenna_check_has_an_empty_report():
    print("an empty report and a last count of zero")
    assert flow.antenna_violations("", ANTENNA_LOG.replace("Found 1 net", "Found 0 net")) == 0


@pytest.mark.parametrize("report, log", [
    ("", "[INFO ANT-0001] Found 1 pin violations.\n"),
    ("", ""),
    ("Net: net7\n", ANTENNA_LOG.replace("Found 1 net", "Found 0 net")),
])
def test_missing_or_contradicted_antenna_count_raises(report, log):
    print("a log without a net count, or a report that the count contradicts")
    with pytest.raises(FlowError):
        flow.antenna_violations(report, log)


def test_worst_slacks_are_read_in_nanoseconds():
    print("setup 35.7402 ns and hold 0.6705 ns")
    assert flow.worst_slacks(STA_LOG) == (35.7402, 0.6705)
    negative = STA_LOG.replace("min 0.6705", "min -0.0312")
    assert flow.worst_slacks(negative) == (35.7402, -0.0312)


def test_worst_is_the_lower_in_both_orders():
    print("hold worse than setup, then setup worse than hold")
    assert flow.worst((35.74, 0.67)) == 0.67
    assert flow.worst((0.67, 35.74)) == 0.67
    assert flow.worst((-0.2, 1.5)) == -0.2
    assert flow.worst((1.5, -0.2)) == -0.2


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 35.7402\n",
    "worst slack min 0.6705\n",
    "worst slack max INF\nworst slack min 0.6705\n",
    "worst slack max 35.7402\nworst slack min 0.6705\nworst slack min 0.1\n",
    "worst slack max 35.74.02\nworst slack min 0.6705\n",
])
def test_missing_or_garbled_slack_raises(text):
    print("a missing, doubled or unreadable slack")
    with pytest.raises(FlowError):
        flow.worst_slacks(text)


def test_missing_report_raises(tmp_path):
    print("a report file that the flow did not write")
    with pytest.raises(FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_sta_script_times_the_routed_netlist_with_the_derated_constraints():
    print("the corner's Liberty, the final netlist and parasitics, the flow's SDC")
    script = flow.sta_script("slow.lib", "6_final.v", "6_final.spef")
    assert "read_liberty slow.lib" in script
    assert "read_spef 6_final.spef" in script
    assert f"read_sdc {flow.SDC}" in script
    assert "set_timing_derate -early 0.95" in flow.SDC.read_text()
    assert "set_timing_derate -late 1.05" in flow.SDC.read_text()


def test_empty_worst_raises():
    print("no slack at all")
    with pytest.raises(FlowError):
        flow.worst([])
