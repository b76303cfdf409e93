import pytest

from benches import flow

TABLE = """\
{kind} group {group}

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
{row}
"""

HOLD_ROW = "delay3[10]$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)    1.7701    2.0662    {slack} ({verdict})"
SETUP_ROW = "integ1[18]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)  500.3683  284.8472  {slack} ({verdict})"


def table(kind, group, row, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return TABLE.format(kind=kind, group=group, row=row.format(slack=f"{slack:.4f}", verdict=verdict))


def corner(name, setup, hold, recovery=496.896):
    return "\n".join([
        f"corner {name}",
        table("min_delay/hold", "asynchronous", HOLD_ROW, hold),
        table("max_delay/setup", "asynchronous", SETUP_ROW, recovery),
        table("max_delay/setup", "clk", SETUP_ROW, setup),
    ])


def report(slow, fast):
    return "[INFO ORD-0030] Using 1 thread(s).\n" + corner("slow", *slow) + corner("fast", *fast) + "\nStartpoint: y\n"


def test_known_report_gives_its_slacks():
    slacks = flow.corner_slacks(report((215.5211, 0.2960), (218.5248, 0.0976)))
    assert slacks["slow"] == {"setup": [496.896, 215.5211], "hold": [0.296]}
    assert flow.worst_slack(slacks, "setup") == pytest.approx(215.5211)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.0976)


@pytest.mark.parametrize("slow, fast", [((3.0, -0.2), (7.0, 0.4)), ((7.0, 0.4), (3.0, -0.2))])
def test_worse_corner_is_taken_in_either_order(slow, fast):
    slacks = flow.corner_slacks(report(slow, fast))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(3.0)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.2)


def test_missing_corner_fails():
    slacks = flow.corner_slacks(corner("slow", 215.0, 0.3))
    with pytest.raises(flow.BadReport):
        flow.worst_slack(slacks, "hold")


def test_empty_report_fails():
    with pytest.raises(flow.BadReport):
        flow.worst_slack(flow.corner_slacks(""), "setup")


def test_garbled_row_fails():
    text = report((215.5, 0.3), (218.5, 0.1)).replace("  0.1000 (MET)", "  0.1O00 (MET)")
    assert "0.1O00" in text
    with pytest.raises(flow.BadReport):
        flow.corner_slacks(text)


def test_verdict_against_slack_fails():
    text = report((215.5, 0.3), (218.5, 0.1)).replace("0.1000 (MET)", "0.1000 (VIOLATED)")
    assert "VIOLATED" in text
    with pytest.raises(flow.BadReport):
        flow.corner_slacks(text)


def test_infinite_slack_fails():
    slacks = {"slow": {"setup": [float("inf")], "hold": [0.3]}, "fast": {"setup": [4.0], "hold": [0.2]}}
    with pytest.raises(flow.BadReport):
        flow.worst_slack(slacks, "setup")


ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_drc_count_is_the_last_iteration():
    assert flow.drc_count(ROUTE_LOG.format(last=3)) == 3
    assert flow.drc_count(ROUTE_LOG.format(last=0)) == 0


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_missing_drc_count_fails(log):
    with pytest.raises(flow.BadReport):
        flow.drc_count(log)


def test_antenna_count():
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 6 pin violations.\n"
    assert flow.antenna_count(log) == 4


@pytest.mark.parametrize("log", ["", "[INFO ANT-0001] Found 6 pin violations.\n", "[INFO ANT-0002] Found four net violations.\n"])
def test_missing_antenna_count_fails(log):
    with pytest.raises(flow.BadReport):
        flow.antenna_count(log)


def test_setup_warnings():
    assert flow.setup_warnings("check_setup begin\ncheck_setup end\n") == []
    log = "check_setup begin\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\ncheck_setup end\n"
    assert flow.setup_warnings(log) == ["Warning: There is 1 input port missing set_input_delay.", "  rst_n"]
    with pytest.raises(flow.BadReport):
        flow.setup_warnings("check_setup begin\n")
