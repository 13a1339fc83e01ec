"""Switching instants of the tap latches, read from a transient of the clock driver, latches and array."""

import numpy as np

CELL_TAPS = tuple(range(16))  # every tap carries unit cells


def _trace(time_s, values, name):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2 or values.shape != time_s.shape:
        raise ValueError(f"{name}: a record of at least two points, as long as its time, is needed")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: the record holds a value that is not finite")
    if np.any(np.diff(time_s) <= 0.0):
        raise ValueError(f"{name}: time must rise strictly")
    return time_s, values


def first_crossing(time_s, values, start_s, stop_s, direction, name="trace"):
    """First time in (start_s, stop_s] at which values passes through zero in the given direction.

    direction is +1 for a rise through zero and -1 for a fall. The instant is interpolated
    linearly between the points on either side. No crossing in the window is an error.
    """
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    time_s, values = _trace(time_s, values, name)
    if not (time_s[0] <= start_s < stop_s <= time_s[-1]):
        raise ValueError(f"{name}: the window lies outside the record")
    signed = direction * values
    for index in np.flatnonzero((time_s[1:] > start_s) & (time_s[:-1] < stop_s)):
        before, after = signed[index], signed[index + 1]
        if before < 0.0 <= after:
            instant = time_s[index] + (0.0 - before) / (after - before) * (time_s[index + 1] - time_s[index])
            if start_s < instant <= stop_s:
                return float(instant)
    raise ValueError(f"{name}: no {'rising' if direction > 0 else 'falling'} crossing in the window")


def clock_fall(time_s, clock_v, level_v, start_s, stop_s):
    """Instant at which the clk pin falls through level_v."""
    time_s, clock_v = _trace(time_s, clock_v, "clk")
    return first_crossing(time_s, clock_v - level_v, start_s, stop_s, -1, "clk")


def tap_delays_ps(time_s, clock_v, dp_v, dn_v, level_v, edges, window_s):
    """Delay from each falling edge at the clk pin to the dp/dn crossing of every tap.

    edges is a list of (nominal instant of a falling clk edge, data direction per tap) with
    the direction +1 where dp rises (d going 0 to 1) and -1 where it falls. The clk pin must
    fall within window_s of the nominal instant, and the pair must cross within window_s of
    the pin's edge. Returns {'rise': [ps per tap], 'fall': [ps per tap]}.
    """
    taps = len(dp_v)
    if taps == 0 or len(dn_v) != taps:
        raise ValueError("dp and dn records are needed for every tap")
    delays = {"rise": [None] * taps, "fall": [None] * taps}
    for nominal, directions in edges:
        if len(directions) != taps:
            raise ValueError("every edge needs a data direction for each tap")
        fall = clock_fall(time_s, clock_v, level_v, nominal - window_s, nominal + window_s)
        for tap, direction in enumerate(directions):
            difference = np.asarray(dp_v[tap], dtype=float) - np.asarray(dn_v[tap], dtype=float)
            cross = first_crossing(time_s, difference, fall, fall + window_s, direction, f"tap {tap}")
            delays["rise" if direction > 0 else "fall"][tap] = (cross - fall) * 1e12
    for kind, values in delays.items():
        missing = [tap for tap, value in enumerate(values) if value is None]
        if missing:
            raise ValueError(f"no {kind} edge of taps {missing}")
    return delays


def skew_ps(delays, taps=CELL_TAPS):
    """Spread (latest less earliest) of the crossings of the given taps over both data directions.

    On one clock edge any tap may rise while another falls, so every rise and fall counts.
    """
    values = []
    for kind in ("rise", "fall"):
        if kind not in delays:
            raise ValueError(f"no {kind} delays")
        for tap in taps:
            value = delays[kind][tap]
            if value is None or not np.isfinite(value):
                raise ValueError(f"tap {tap} has no {kind} delay")
            values.append(float(value))
    return max(values) - min(values)
