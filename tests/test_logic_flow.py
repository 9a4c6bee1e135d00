import pathlib

import pytest

from benches.logic_flow import corner_paths, route_violations, worst
from benches.waves import BenchError

# logic_flow_*.log and logic_flow_route.json are cut from one run of flow/run.sh
CASES = pathlib.Path(__file__).resolve().parent / "cases"
SETUP_LINE = "setup slack 1.8452 from rx_data to sq_code[1]$_DFFE_NN0P_/D"
HOLD_LINE = "hold slack 0.3006 from enable_meta$_DFF_PN0_/Q to enable_sync$_DFF_PN0_/D"


def session(corner):
    return (CASES / f"logic_flow_{corner}.log").read_text()


def route_report():
    return (CASES / "logic_flow_route.json").read_text()


# ROUTE VIOLATIONS
def test_route_count_read():
    assert route_violations(route_report()) == 0


def test_route_count_is_the_last_pass():
    text = route_report().replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    assert route_violations(text) == 2


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": -1}',
])
def test_unreadable_route_report_fails(text):
    with pytest.raises(BenchError):
        route_violations(text)


# CORNER SESSIONS
def test_slow_session_read():
    paths = corner_paths(session("slow"), "slow")
    assert paths["setup"] == (pytest.approx(1.8452), "rx_data", "sq_code[1]$_DFFE_NN0P_/D")
    assert paths["hold"] == (pytest.approx(0.3006), "enable_meta$_DFF_PN0_/Q", "enable_sync$_DFF_PN0_/D")


def test_fast_session_read():
    paths = corner_paths(session("fast"), "fast")
    assert paths["setup"][0] == pytest.approx(2.3647)
    assert paths["hold"][0] == pytest.approx(0.1267)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_taken(order):
    timing = {corner: corner_paths(session(corner), corner) for corner in order}
    assert worst(timing, "setup") == pytest.approx(1.8452)
    assert worst(timing, "hold") == pytest.approx(0.1267)


def test_session_of_another_corner_fails():
    with pytest.raises(BenchError):
        corner_paths(session("slow"), "fast")


def test_session_without_corner_line_fails():
    with pytest.raises(BenchError):
        corner_paths(session("slow").replace("corner slow\n", ""), "slow")


@pytest.mark.parametrize("line", [SETUP_LINE, HOLD_LINE])
def test_missing_path_fails(line):
    with pytest.raises(BenchError):
        corner_paths(session("slow").replace(line + "\n", ""), "slow")


@pytest.mark.parametrize("replacement", [
    SETUP_LINE.replace("1.8452", "1.84x52"),
    SETUP_LINE.replace("1.8452", "nan"),
    SETUP_LINE.replace("1.8452", "inf"),
    "setup slack none",
    SETUP_LINE + " extra",
    SETUP_LINE + "\n" + SETUP_LINE,
])
def test_garbled_setup_line_fails(replacement):
    with pytest.raises(BenchError):
        corner_paths(session("slow").replace(SETUP_LINE, replacement), "slow")
