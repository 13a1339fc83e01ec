from pathlib import Path

import pytest

from crosstap import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


# SLACKS
def test_slacks_known_answer():
    slacks = flow.read_slacks(case("sta.log"))
    assert slacks[("slow", "setup")] == pytest.approx(0.488)
    assert slacks[("fast", "hold")] == pytest.approx(0.2254)
    assert flow.worst_slacks(slacks) == pytest.approx((0.488, 0.2254))


def test_worst_is_taken_in_either_corner_order():
    slacks = flow.read_slacks(swap_corners(case("sta.log")))
    assert slacks[("fast", "setup")] == pytest.approx(0.488)
    assert slacks[("slow", "hold")] == pytest.approx(0.2254)
    assert flow.worst_slacks(slacks) == pytest.approx((0.488, 0.2254))


def test_negative_slack_is_kept():
    text = case("sta.log").replace("fast hold 0.2254", "fast hold -0.0312")
    assert flow.worst_slacks(flow.read_slacks(text))[1] == pytest.approx(-0.0312)


@pytest.mark.parametrize("name", ["sta_missing.log", "sta_garbled.log", "sta_unconstrained.log"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(ValueError):
        flow.read_slacks(case(name))


def test_empty_and_repeated_slacks_fail():
    with pytest.raises(ValueError):
        flow.read_slacks("")
    with pytest.raises(ValueError):
        flow.read_slacks(case("sta.log") + "flow_slack slow setup 3.0\n")


# ROUTING VIOLATIONS
def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_last_iteration_counts():
    assert flow.route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 2


def test_counts_that_disagree_fail():
    with pytest.raises(ValueError):
        flow.route_violations(case("route_dirty.log"), case("route_clean_drc.rpt"))
    with pytest.raises(ValueError):
        flow.route_violations(case("route_clean.log"), case("route_dirty_drc.rpt"))


def test_bad_route_reports_fail():
    with pytest.raises(ValueError):
        flow.route_violations(case("route_garbled.log"), case("route_clean_drc.rpt"))
    with pytest.raises(ValueError):
        flow.route_violations(case("route_clean.log"), case("route_garbled_drc.rpt"))
    with pytest.raises(ValueError):
        flow.route_violations("", case("route_clean_drc.rpt"))


# WHOLE READ
def test_figures_from_files():
    figures = flow.figures(CASES / "sta.log", CASES / "route_dirty.log", CASES / "route_dirty_drc.rpt")
    assert figures == pytest.approx({"setup_slack_ns": 0.488, "hold_slack_ns": 0.2254, "route_violations": 2})


@pytest.mark.parametrize("missing", range(3))
def test_missing_report_fails(missing):
    paths = [CASES / "sta.log", CASES / "route_clean.log", CASES / "route_clean_drc.rpt"]
    paths[missing] = CASES / "absent.log"
    with pytest.raises(FileNotFoundError):
        flow.figures(*paths)
