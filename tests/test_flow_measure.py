from pathlib import Path

import pytest

from flow_measure import clock_period_ns, group_slacks, metric, time_unit_ns, worst_slack_ns
from waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def log_with(setup_rows, hold_rows, unit="ps"):
    lines = ["== units", f" time 1{unit}", "period cnt 200.000000"]
    for name, rows in (("setup", setup_rows), ("hold", hold_rows)):
        lines += [f"== {name}", "Group                                  Slack", "-" * 44]
        lines += [f"{group:<38}{slack:>8.2f}" for group, slack in rows]
    return "\n".join(lines) + "\n"


# known answers
def test_worst_setup_of_typed_log():
    text = (CASES / "timing_slow.log").read_text()
    assert worst_slack_ns(text, "setup") == pytest.approx(0.04120)


def test_worst_hold_of_typed_log_keeps_its_sign():
    text = (CASES / "timing_slow.log").read_text()
    assert worst_slack_ns(text, "hold") == pytest.approx(-0.00340)


def test_cnt_period_of_typed_log():
    assert clock_period_ns((CASES / "timing_slow.log").read_text(), "cnt") == pytest.approx(0.180)


def test_group_names_with_spaces():
    slacks = group_slacks((CASES / "timing_slow.log").read_text().split("== setup")[1].split("== hold")[0])
    assert slacks["path delay"] == pytest.approx(96.50)
    assert len(slacks) == 5


def test_nanosecond_unit_is_not_scaled():
    assert worst_slack_ns(log_with([("cnt", 0.25)], [("cnt", 0.01)], unit="ns"), "setup") == pytest.approx(0.25)
    assert time_unit_ns(" time 1ps") == pytest.approx(1e-3)


# worst in both orders
def test_worst_setup_first_or_last():
    rows = [("cnt", 30.0), ("ref_clk", 900.0), ("div", 3000.0)]
    assert worst_slack_ns(log_with(rows, [("cnt", 5.0)]), "setup") == pytest.approx(0.030)
    assert worst_slack_ns(log_with(rows[::-1], [("cnt", 5.0)]), "setup") == pytest.approx(0.030)


def test_worst_hold_first_or_last():
    rows = [("ref_clk", -12.0), ("cnt", 40.0)]
    assert worst_slack_ns(log_with([("cnt", 1.0)], rows), "hold") == pytest.approx(-0.012)
    assert worst_slack_ns(log_with([("cnt", 1.0)], rows[::-1]), "hold") == pytest.approx(-0.012)


def test_setup_and_hold_are_not_swapped():
    text = log_with([("cnt", 70.0)], [("cnt", 9.0)])
    assert worst_slack_ns(text, "setup") == pytest.approx(0.070)
    assert worst_slack_ns(text, "hold") == pytest.approx(0.009)


# metrics
def test_route_violations_read():
    assert metric(CASES / "route.json", "detailedroute__route__drc_errors") == 3


def test_metric_that_is_not_a_number_fails():
    with pytest.raises(MeasurementError):
        metric(CASES / "route_text.json", "detailedroute__route__drc_errors")


def test_missing_metric_fails():
    with pytest.raises(MeasurementError):
        metric(CASES / "route.json", "finish__design__instance__area")
    with pytest.raises(MeasurementError):
        metric(CASES / "absent.json", "detailedroute__route__drc_errors")


# missing or garbled reports
def test_garbled_slack_line_fails():
    with pytest.raises(MeasurementError):
        worst_slack_ns((CASES / "timing_garbled.log").read_text(), "setup")


def test_missing_section_fails():
    text = log_with([("cnt", 70.0)], [("cnt", 9.0)]).split("== hold")[0]
    with pytest.raises(MeasurementError):
        worst_slack_ns(text, "hold")


def test_empty_table_fails():
    with pytest.raises(MeasurementError):
        worst_slack_ns(log_with([], [("cnt", 9.0)]), "setup")


def test_missing_or_unknown_unit_fails():
    text = log_with([("cnt", 70.0)], [("cnt", 9.0)])
    with pytest.raises(MeasurementError):
        worst_slack_ns(text.replace(" time 1ps", ""), "setup")
    with pytest.raises(MeasurementError):
        worst_slack_ns(text.replace("1ps", "1xs"), "setup")


def test_missing_period_fails():
    with pytest.raises(MeasurementError):
        clock_period_ns(log_with([("cnt", 70.0)], [("cnt", 9.0)]), "ref_clk")


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        worst_slack_ns("", "setup")


def test_key_written_twice_fails_and_unique_key_is_read():
    with pytest.raises(MeasurementError):
        metric(CASES / "report_twice.json", "finish__design__instance__area")
    assert metric(CASES / "report_twice.json", "finish__design__instance__area__stdcell") == pytest.approx(553.85)
