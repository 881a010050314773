import json

import pytest

from flow.run import FlowError, corner_slacks, route_violations, worst

TIMER_OUTPUT = """\
Startpoint: D[3] (input port clocked by clk)
Endpoint: sampled[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
            0.438   slack (MET)

slack setup 0.3647
slack hold -0.0125
"""


# route report
def test_route_violations_reads_the_final_count():
    report = {
        "detailedroute__route__drc_errors__iter:0": 84,
        "detailedroute__route__drc_errors__iter:3": 2,
        "detailedroute__route__drc_errors": 7,
        "detailedroute__antenna__violating__nets": 0,
    }
    assert route_violations(json.dumps(report)) == 7


def test_route_violations_without_the_key_fails():
    with pytest.raises(FlowError):
        route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": ", "[0]"])
def test_route_violations_from_a_garbled_report_fails(text):
    with pytest.raises(FlowError):
        route_violations(text)


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_route_violations_that_are_no_count_fail(value):
    with pytest.raises(FlowError):
        route_violations(json.dumps({"detailedroute__route__drc_errors": value}))


# timer output
def test_corner_slacks_known_answer():
    assert corner_slacks(TIMER_OUTPUT) == {"setup": 0.3647, "hold": -0.0125}


def test_corner_slacks_without_hold_fails():
    with pytest.raises(FlowError):
        corner_slacks("slack setup 0.3647\n")


def test_corner_slacks_from_empty_output_fails():
    with pytest.raises(FlowError):
        corner_slacks("")


@pytest.mark.parametrize("line", [
    "slack hold 0.1x",
    "slack hold nan",
    "slack hold",
    "slack hold 0.1 ns",
    "slack removal 0.1",
    "slack hold 1000000043329398871556523614962693701632.0000",
])
def test_corner_slacks_with_a_garbled_line_fails(line):
    with pytest.raises(FlowError):
        corner_slacks("slack setup 0.3647\n" + line + "\n")


def test_corner_slacks_reported_twice_fails():
    with pytest.raises(FlowError):
        corner_slacks(TIMER_OUTPUT + "slack setup 0.5\n")


# worst of the corners
@pytest.mark.parametrize("slow, fast", [((0.33, 0.44), (1.46, 0.14)), ((1.46, 0.14), (0.33, 0.44))])
def test_worst_takes_the_smaller_slack_in_either_order(slow, fast):
    slacks = {"slow": {"setup": slow[0], "hold": slow[1]}, "fast": {"setup": fast[0], "hold": fast[1]}}
    assert worst(slacks, "setup") == 0.33
    assert worst(slacks, "hold") == 0.14


def test_worst_keeps_the_sign_of_a_miss():
    slacks = {"slow": {"setup": -0.2, "hold": 0.1}, "fast": {"setup": 0.1, "hold": -0.05}}
    assert worst(slacks, "setup") == -0.2
    assert worst(slacks, "hold") == -0.05


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        worst({}, "setup")
