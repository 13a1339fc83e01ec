import numpy as np
import pytest

from crosstap import timing

VDD = 1.8
STEP = 1e-12


def ramp(time, start, length, rising):
    """A rail-to-rail ramp that starts at start and lasts length."""
    level = np.clip((time - start) / length, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def pair(time, start, rising):
    """dp and dn of one tap, crossing at mid-swing 50 ps after start."""
    up = ramp(time, start, 100e-12, True)
    down = ramp(time, start, 100e-12, False)
    return (up, down) if rising else (down, up)


def record(delays_ps, clock_falls=(1e-9, 3e-9)):
    """A clk pin that falls at each instant, and taps that cross delays_ps[tap] after it."""
    time = np.arange(0.0, 4e-9, STEP)
    clock = np.full_like(time, VDD)
    for fall in clock_falls:
        clock = np.minimum(clock, np.where(time < fall - 50e-12, VDD, ramp(time, fall - 50e-12, 100e-12, False)))
        clock = np.where(time > fall + 1e-9, VDD, clock)
    dp, dn = [], []
    for tap, (first, second) in enumerate(delays_ps):
        # rising data on the first edge, falling on the second
        p1, n1 = pair(time, clock_falls[0] + first * 1e-12 - 50e-12, True)
        p2, n2 = pair(time, clock_falls[1] + second * 1e-12 - 50e-12, False)
        dp.append(np.where(time < clock_falls[1], p1, p2))
        dn.append(np.where(time < clock_falls[1], n1, n2))
    edges = [(clock_falls[0], [1] * len(delays_ps)), (clock_falls[1], [-1] * len(delays_ps))]
    return time, clock, dp, dn, edges


def test_crossing_delays_are_read_from_the_pin_edge():
    time, clock, dp, dn, edges = record([(250.0, 260.0), (270.0, 240.0)])
    delays = timing.tap_delays_ps(time, clock, dp, dn, VDD / 2, edges, 1e-9)
    assert delays["rise"] == pytest.approx([250.0, 270.0], abs=0.01)
    assert delays["fall"] == pytest.approx([260.0, 240.0], abs=0.01)


def test_swapped_data_direction_fails():
    time, clock, dp, dn, edges = record([(250.0, 260.0)])
    swapped = [(edge, [-direction for direction in directions]) for edge, directions in edges]
    with pytest.raises(ValueError):
        timing.tap_delays_ps(time, clock, dp, dn, VDD / 2, swapped, 1e-9)


def test_rising_clock_edge_is_not_taken_for_the_falling_one():
    time = np.arange(0.0, 2e-9, STEP)
    clock = ramp(time, 0.95e-9, 100e-12, True)
    with pytest.raises(ValueError):
        timing.clock_fall(time, clock, VDD / 2, 0.5e-9, 1.5e-9)


def test_skew_spans_rise_and_fall_of_every_tap():
    delays = {"rise": [100.0] * 16, "fall": [100.0] * 16}
    assert timing.skew_ps(delays) == pytest.approx(0.0)
    delays["rise"][0] = 104.0
    delays["fall"][15] = 97.0
    assert timing.skew_ps(delays) == pytest.approx(7.0)
    delays["rise"][0] = 100.0
    delays["fall"][15] = 100.0
    delays["rise"][6] = 104.0
    delays["fall"][13] = 97.0
    assert timing.skew_ps(delays) == pytest.approx(7.0)


def test_skew_takes_the_spread_in_either_order():
    early_first = {"rise": [100.0] * 16, "fall": [100.0] * 16}
    early_first["rise"][2], early_first["fall"][9] = 92.0, 103.0
    late_first = {"rise": [100.0] * 16, "fall": [100.0] * 16}
    late_first["rise"][2], late_first["fall"][9] = 103.0, 92.0
    assert timing.skew_ps(early_first) == pytest.approx(11.0)
    assert timing.skew_ps(late_first) == pytest.approx(11.0)


def test_interpolated_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([-1.0, -0.5, 0.5, 1.0])
    assert timing.first_crossing(time, values, 0.0, 3.0, 1) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        timing.first_crossing(time, values, 0.0, 3.0, -1)


@pytest.mark.parametrize("garbled", ["nan", "short", "window", "missing_tap", "no_rise"])
def test_garbled_records_fail(garbled):
    time, clock, dp, dn, edges = record([(250.0, 260.0), (270.0, 240.0)])
    window = 1e-9
    if garbled == "nan":
        dp[1] = dp[1].copy()
        dp[1][100] = np.nan
    elif garbled == "short":
        dn[0] = dn[0][:-5]
    elif garbled == "window":
        window = 10e-9
    elif garbled == "missing_tap":
        dn = dn[:1]
    elif garbled == "no_rise":
        edges = [edges[1]]
    with pytest.raises(ValueError):
        timing.tap_delays_ps(time, clock, dp, dn, VDD / 2, edges, window)
    if garbled == "no_rise":
        return
    with pytest.raises(ValueError):
        timing.skew_ps({"rise": [100.0] * 16})
