"""Measurements that the benches make on differential output currents and voltages."""

import numpy as np

from crosstap.coefficients import SIGNS, UNITS, WEIGHTS

FULL_SCALE_A = 2e-3


def _record(values, name, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: a non-empty 1-D record is needed")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: the record holds a value that is not finite")
    if length is not None and values.size < length:
        raise ValueError(f"{name}: {values.size} values where {length} are needed")
    return values


# IMPULSE

def impulse_taps(reads, latency):
    """Tap currents from reads at successive falling edges of a stream with a single 1.

    reads[n] is the differential current read before falling edge n. The 1 reaches tap 0 in
    read latency, so read latency - 1 is the all-zero baseline. A bit moving from 0 to 1
    moves w_k units from one side to the other, so the tap is half the change.
    """
    if latency < 1:
        raise ValueError("the baseline read lies before the first tap")
    reads = _record(reads, "impulse reads", latency + len(WEIGHTS))
    baseline = reads[latency - 1]
    return (reads[latency : latency + len(WEIGHTS)] - baseline) / 2.0


def impulse_error_pct(reads, latency, full_scale=FULL_SCALE_A):
    """Worst tap error against (-1)^k w_k x full scale / 64, in % of full scale, and its tap."""
    taps = impulse_taps(reads, latency)
    ideal = np.asarray(SIGNS) * np.asarray(WEIGHTS) * full_scale / UNITS
    error = np.abs(taps - ideal) / full_scale * 100.0
    worst = int(np.argmax(error))
    return float(error[worst]), worst


# TRACKING

def ideal_fir(bits, full_scale):
    """Ideal differential output for each bit of the stream entering tap 0, from reset."""
    bits = _record(bits, "bits")
    if not np.all(np.isin(bits, (0.0, 1.0))):
        raise ValueError("bits: the stream must hold 0 and 1 only")
    history = np.concatenate([np.zeros(len(WEIGHTS) - 1), bits])
    levels = 2.0 * history - 1.0
    coefficients = np.asarray(SIGNS) * np.asarray(WEIGHTS) / UNITS
    return full_scale * np.convolve(levels, coefficients)[len(WEIGHTS) - 1 : len(WEIGHTS) - 1 + bits.size]


def measured_full_scale(reads):
    """Half the peak-to-peak differential current over the reads of an alternating preamble."""
    reads = _record(reads, "preamble reads", 2)
    return float(np.max(reads) - np.min(reads)) / 2.0


def track_error_pct(reads, bits, latency, full_scale, scored_from):
    """RMS of the reads less the ideal FIR, in % of full scale.

    reads[n + latency] is taken after bit n entered tap 0, and the bits start from reset.
    Only the reads after bits scored_from onwards are scored.
    """
    if not full_scale > 0.0:
        raise ValueError("full scale must be positive")
    ideal = ideal_fir(bits, full_scale)
    if not 0 <= scored_from < ideal.size:
        raise ValueError("nothing to score")
    reads = _record(reads, "reads", latency + ideal.size)
    difference = reads[latency + scored_from : latency + ideal.size] - ideal[scored_from:]
    return float(np.sqrt(np.mean(difference**2)) / full_scale * 100.0)


# SETTLING

STEP_TOLERANCE = 0.2


def settle_time_ns(time_ns, volts, edge_ns, held_ns, band_v, period_ns, step_v, edge_length_ns=0.0):
    """Time from a switching edge to the last exit from band_v of the held level.

    edge_ns is the 50% point of the clock edge and edge_length_ns its whole length, so the edge
    starts at edge_ns - edge_length_ns / 2. The held level is the value at held_ns, after the
    clock has stopped. An output that moves by more than band_v between the 50% point of the
    clock edge before (half a period earlier) and the start of this edge switched on the wrong
    edge, and reads as the whole period. A step from the level at the start of the edge to the
    held level that lies more than STEP_TOLERANCE away from step_v is an error, so that a dead or
    shrunken output cannot read as settled.
    """
    time_ns = _record(time_ns, "time")
    volts = _record(volts, "volts", time_ns.size)
    if volts.size != time_ns.size or np.any(np.diff(time_ns) <= 0):
        raise ValueError("time must rise strictly and match the volts record")
    if not 0.0 <= edge_length_ns < period_ns / 2:
        raise ValueError("the clock edge must be shorter than half a period")
    start_ns = edge_ns - edge_length_ns / 2
    if not (time_ns[0] <= edge_ns - period_ns / 2 and held_ns <= time_ns[-1]):
        raise ValueError("the record does not cover the half period before the edge and the hold")
    if not edge_ns < held_ns:
        raise ValueError("the held level must be read after the edge")

    def at(t):
        return float(np.interp(t, time_ns, volts))

    before = (time_ns >= edge_ns - period_ns / 2) & (time_ns <= start_ns)
    if np.max(np.abs(volts[before] - at(start_ns))) > band_v:
        return float(period_ns)

    held = at(held_ns)
    if not step_v > 0.0:
        raise ValueError("the expected step must be positive")
    step = abs(held - at(start_ns))
    if abs(step - step_v) > STEP_TOLERANCE * step_v:
        raise ValueError(f"a step of {step:.4f} V where {step_v:.4f} V is expected")

    after = (time_ns >= start_ns) & (time_ns <= held_ns)
    outside = np.abs(volts[after] - held) > band_v
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    times = time_ns[after]
    values = volts[after] - held
    if last + 1 < times.size:
        # interpolate the crossing back into the band
        v0, v1 = abs(values[last]), abs(values[last + 1])
        t0, t1 = times[last], times[last + 1]
        exit_ns = t0 + (v0 - band_v) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    else:
        exit_ns = times[last]
    return float(exit_ns - edge_ns)


def fall_time_ns(time_ns, volts, high_v, start_ns, stop_ns):
    """10 to 90% time of the first falling edge after start_ns of a signal that is high there."""
    time_ns = _record(time_ns, "time")
    volts = _record(volts, "volts", time_ns.size)
    if volts.size != time_ns.size:
        raise ValueError("time and volts must be as long")
    if not high_v > 0.0:
        raise ValueError("the high level must be positive")
    if not np.interp(start_ns, time_ns, volts) > 0.9 * high_v:
        raise ValueError("the signal is not high at the start of the window")
    upper = crossing_ns(time_ns, volts, np.full(volts.size, 0.9 * high_v), start_ns, stop_ns)
    lower = crossing_ns(time_ns, volts, np.full(volts.size, 0.1 * high_v), upper, stop_ns)
    return float(lower - upper)


def crossing_ns(time_ns, first, second, start_ns, stop_ns):
    """The first instant between start_ns and stop_ns at which two traces cross, interpolated.

    A pair that does not cross in the window is an error, so that a line that never switched
    cannot read as fast.
    """
    time_ns = _record(time_ns, "time")
    first = _record(first, "first trace", time_ns.size)
    second = _record(second, "second trace", time_ns.size)
    if first.size != time_ns.size or second.size != time_ns.size or np.any(np.diff(time_ns) <= 0):
        raise ValueError("time must rise strictly and match both traces")
    if not (time_ns[0] <= start_ns < stop_ns <= time_ns[-1]):
        raise ValueError("the window lies outside the record")
    inside = np.flatnonzero((time_ns >= start_ns) & (time_ns <= stop_ns))
    difference = first[inside] - second[inside]
    changes = np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) <= 0)
    if changes.size == 0 or difference[0] == 0.0:
        raise ValueError("the traces do not cross inside the window")
    index = changes[0]
    d0, d1 = difference[index], difference[index + 1]
    t0, t1 = time_ns[inside][index], time_ns[inside][index + 1]
    return float(t0 + d0 / (d0 - d1) * (t1 - t0)) if d0 != d1 else float(t0)


def full_scale_step_v(supply_v, levels_v, currents_a, full_scale=FULL_SCALE_A):
    """The full-scale voltage step of an output through its own load.

    The load is read as (supply - level) / current at whichever level carries more current, so
    the expected step follows the resistor corner, and an output that carries less than half
    of full scale at both levels has no load to read.
    """
    levels_v = _record(levels_v, "levels")
    currents_a = np.abs(_record(currents_a, "currents"))
    if levels_v.size != currents_a.size:
        raise ValueError("one current is needed for each level")
    index = int(np.argmax(currents_a))
    if not currents_a[index] > full_scale / 2:
        raise ValueError("no level carries enough current to read the load")
    return float((supply_v - levels_v[index]) / currents_a[index] * full_scale)


def worst(figures):
    """The largest of a set of named figures, with its name."""
    if not figures:
        raise ValueError("no figure to take the worst of")
    name = max(figures, key=lambda key: figures[key])
    return figures[name], name


# FULL SCALE

def full_scale_from_patterns(positive, negative):
    """Full-scale differential current from the pattern that adds every tap and its complement."""
    for value in (positive, negative):
        if not np.isfinite(value):
            raise ValueError("a full-scale read is not finite")
    if not positive > 0.0 > negative:
        raise ValueError("the full-scale patterns must give currents of opposite signs")
    return (positive - negative) / 2.0


def full_scale_error_pct(full_scale, target=FULL_SCALE_A):
    return abs(full_scale - target) / target * 100.0


class TrimWindowError(ValueError):
    """The best code of a searched window lies on an edge that is not the end of the code range."""


def best_trim_code(full_scale_by_code, target=FULL_SCALE_A, codes=32):
    """The code whose full scale lies nearest the target; the lower code wins a tie.

    The figures may cover a window of consecutive codes. A best code on an edge of the window
    that is not the end of the code range may have a better neighbour outside it, so it is
    refused with TrimWindowError.
    """
    searched = sorted(full_scale_by_code)
    if not searched or searched != list(range(searched[0], searched[-1] + 1)) or searched[0] < 0 \
            or searched[-1] >= codes or len(searched) < 2:
        raise ValueError(f"the search needs full-scale figures for two or more consecutive codes of {codes}")
    values = np.array([full_scale_by_code[code] for code in searched], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a full-scale figure is not finite")
    best = searched[int(np.argmin(np.abs(values - target)))]
    if (best == searched[0] and best > 0) or (best == searched[-1] and best < codes - 1):
        raise TrimWindowError(f"the best code {best} lies on the edge of the searched codes {searched[0]} to {searched[-1]}")
    return best


# DIN APERTURE

def sampled_bits(volts, high_v, margin=0.2):
    """Logic levels of register outputs read between edges; a level near mid-rail is an error."""
    volts = _record(volts, "register reads")
    if not high_v > 0.0:
        raise ValueError("the logic high level must be positive")
    low = volts < margin * high_v
    high = volts > (1.0 - margin) * high_v
    if not np.all(low | high):
        raise ValueError("a register read lies between the logic levels")
    return high


def din_aperture_ns(offsets_ns, taken):
    """Setup and hold of din from a sweep of its edge against the sampling clock edge.

    offsets_ns[m] is when din changed, after the clock edge at the pin, and taken[m] says whether
    the register took the new value. A change taken at an offset was early enough, and one missed
    was late enough to leave the old value, so setup is the negative of the latest offset taken
    and hold the earliest offset missed. The sweep may come in any order, but it must straddle
    the sampling instant with every taken offset before every missed one.
    """
    offsets = _record(offsets_ns, "offsets")
    taken = np.asarray(taken)
    if taken.shape != offsets.shape or taken.dtype != bool:
        raise ValueError("one taken or missed flag is needed for each offset")
    order = np.argsort(offsets)
    offsets, taken = offsets[order], taken[order]
    if np.any(np.diff(offsets) <= 0.0):
        raise ValueError("an offset appears twice")
    if taken.all() or not taken.any():
        raise ValueError("the offset sweep does not straddle the sampling instant")
    latest_taken = offsets[taken].max()
    earliest_missed = offsets[~taken].min()
    if latest_taken > earliest_missed:
        raise ValueError("a change was taken after an earlier one was missed")
    return float(-latest_taken), float(earliest_missed)


def din_window_ns(offsets_ns, taken, rising):
    """Setup and hold of din over both directions of its edge, each the worse of the two.

    A flip-flop samples a rising and a falling D at slightly different instants, so each
    direction is read on its own (din_aperture_ns) and the window is the union of the two.
    Returns setup, hold and the figures of each direction.
    """
    rising = np.asarray(rising)
    offsets = _record(offsets_ns, "offsets")
    taken = np.asarray(taken)
    if rising.shape != offsets.shape or rising.dtype != bool:
        raise ValueError("one edge direction is needed for each offset")
    if taken.shape != offsets.shape:
        raise ValueError("one taken or missed flag is needed for each offset")
    edges = {}
    for name, chosen in (("rising", rising), ("falling", ~rising)):
        if not chosen.any():
            raise ValueError(f"the sweep holds no {name} din edge")
        edges[name] = din_aperture_ns(offsets[chosen], taken[chosen])
    setup = max(figures[0] for figures in edges.values())
    hold = max(figures[1] for figures in edges.values())
    return setup, hold, edges


# PIN LOAD

def pin_charge_ff(time_s, current_a, start_s, stop_s):
    """Charge in fC that a source delivers between two instants, by the trapezoid rule.

    The window must lie inside the record and hold at least three points.
    """
    time_s = _record(time_s, "time")
    current_a = _record(current_a, "current", time_s.size)
    if current_a.size != time_s.size or np.any(np.diff(time_s) <= 0.0):
        raise ValueError("the current must be as long as a strictly rising time")
    if not (time_s[0] <= start_s < stop_s <= time_s[-1]):
        raise ValueError("the window lies outside the record")
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if inside.sum() < 3:
        raise ValueError("too few points in the window")
    return interval_charge(time_s, current_a, start_s, stop_s) * 1e15


def interval_charge(time_s, current_a, start_s, stop_s):
    """Charge in coulombs of a current between two instants inside a checked record, by the
    trapezoid rule on the record's own points and the two instants."""
    inside = (time_s > start_s) & (time_s < stop_s)
    grid = np.concatenate(([start_s], time_s[inside], [stop_s]))
    return float(np.trapezoid(np.interp(grid, time_s, current_a), grid))
