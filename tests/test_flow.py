import pathlib

import pytest

from harko import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ROUTE LOG
def test_route_log_clean():
    assert flow.route_log(case("flow_route_clean.txt")) == (0, 0)


def test_route_log_counts_the_last_route_and_its_antenna_check():
    assert flow.route_log(case("flow_route_violations.txt")) == (3, 2)


def test_route_log_without_antenna_check_after_the_route_raises():
    # the only antenna lines come from global routing, before the detailed router ran
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_log(case("flow_route_missing.txt"))


def test_route_log_without_detailed_route_raises():
    with pytest.raises(flow.FlowError, match="Number of violations"):
        flow.route_log("[INFO ANT-0002] Found 0 net violations.\n")


# ROUTE DRC REPORT
def test_route_report_counts_violations():
    assert flow.route_report(case("flow_route_drc.txt")) == 2
    assert flow.route_report("") == 0


def test_route_report_unknown_line_raises():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_report(case("flow_route_drc.txt") + "12 violations left\n")


# KLAYOUT DRC
def test_drc_density_rules_are_kept_apart():
    local, density = flow.drc_database(case("flow_drc_density.txt"))
    assert local == {}
    assert density == {"AFil.g/g1": 1, "AFil.g2/g3": 1, "M2.j/k": 1}


def test_drc_local_violations_are_counted():
    local, density = flow.drc_database(case("flow_drc_violations.txt"))
    assert local == {"M1.b": 2}
    assert sum(density.values()) == 3


def test_drc_truncated_database_raises():
    text = case("flow_drc_violations.txt")
    with pytest.raises(flow.FlowError, match="does not parse"):
        flow.drc_database(text[: len(text) // 2])


def test_drc_database_without_items_raises():
    text = case("flow_drc_density.txt")
    start, end = text.index(" <items>"), text.index(" </items>") + len(" </items>")
    with pytest.raises(flow.FlowError, match="no categories or no items"):
        flow.drc_database(text[:start] + text[end:])


# TIMING
def test_sta_clean():
    assert flow.sta_output(case("flow_sta_clean.txt")) == (8.9436, 0.3507)


def test_sta_negative_slack_is_returned():
    assert flow.sta_output(case("flow_sta_negative.txt")) == (8.9436, -0.042)


def test_sta_missing_hold_raises():
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.sta_output(case("flow_sta_missing.txt"))


def test_sta_unconstrained_raises():
    with pytest.raises(flow.FlowError, match="no path is constrained"):
        flow.sta_output(case("flow_sta_unconstrained.txt"))


def test_sta_unparsed_value_raises():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.sta_output("harko_slack setup n/a\nharko_slack hold 0.1\n")
