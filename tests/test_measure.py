import numpy as np
import pytest

from crosstap import measure
from crosstap.coefficients import SIGNS, WEIGHTS

UNIT = 2e-3 / 64


def impulse_reads(latency, taps=None):
    """Reads of an ideal macro: baseline, then each tap in turn, plus a few zeros."""
    taps = np.array(SIGNS) * np.array(WEIGHTS) * UNIT if taps is None else taps
    baseline = -0.4e-3
    reads = [baseline] * latency + list(baseline + 2 * taps) + [baseline] * 3
    return np.array(reads)


# IMPULSE

def test_ideal_impulse_reads_zero():
    error, _ = measure.impulse_error_pct(impulse_reads(3), 3)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_doubled_tap_fails():
    taps = np.array(SIGNS) * np.array(WEIGHTS) * UNIT
    taps[6] *= 2
    error, tap = measure.impulse_error_pct(impulse_reads(3, taps), 3)
    assert tap == 6
    assert error == pytest.approx(WEIGHTS[6] / 64 * 100)


def test_reversed_sign_fails():
    taps = np.array(SIGNS) * np.array(WEIGHTS) * UNIT
    heaviest_odd = max(range(1, len(WEIGHTS), 2), key=lambda k: WEIGHTS[k])
    taps[heaviest_odd] *= -1
    error, tap = measure.impulse_error_pct(impulse_reads(3, taps), 3)
    assert tap == heaviest_odd
    assert error == pytest.approx(2 * WEIGHTS[heaviest_odd] / 64 * 100)


def test_wrong_latency_fails():
    error, _ = measure.impulse_error_pct(impulse_reads(3), 4)
    assert error > 3.0
    error, _ = measure.impulse_error_pct(impulse_reads(3), 2)
    assert error > 3.0


def test_full_change_without_halving_would_fail():
    # the tap is half the change; a read of the whole change is an error of 100% of the tap
    taps = np.array(SIGNS) * np.array(WEIGHTS) * UNIT * 2
    error, tap = measure.impulse_error_pct(impulse_reads(3, taps), 3)
    assert error == pytest.approx(max(WEIGHTS) / 64 * 100)


@pytest.mark.parametrize("reads", [np.zeros(5), np.array([0.0] * 20 + [np.nan]), []])
def test_bad_impulse_reads_fail(reads):
    with pytest.raises(ValueError):
        measure.impulse_error_pct(reads, 3)


def test_latency_without_baseline_fails():
    with pytest.raises(ValueError):
        measure.impulse_error_pct(impulse_reads(3), 0)


# TRACKING

def test_alternating_bits_reach_full_scale_and_reset_gives_zero():
    bits = [(n + 1) % 2 for n in range(24)]
    ideal = measure.ideal_fir(bits, 2e-3)
    assert np.allclose(np.abs(ideal[15:]), 2e-3)
    assert measure.ideal_fir([0] * 20, 2e-3) == pytest.approx(np.zeros(20), abs=1e-18)


def tracking_case():
    rng = np.random.default_rng(3)
    bits = [(n + 1) % 2 for n in range(24)] + list(rng.integers(0, 2, 100))
    ideal = measure.ideal_fir(bits, 2e-3)
    reads = np.concatenate([[0.0], ideal])
    return bits, reads


def test_ideal_tracking_reads_zero():
    bits, reads = tracking_case()
    assert measure.track_error_pct(reads, bits, 1, 2e-3, 24) == pytest.approx(0.0, abs=1e-12)


def test_tracking_catches_gain_sign_and_latency():
    bits, reads = tracking_case()
    assert measure.track_error_pct(reads * 2, bits, 1, 2e-3, 24) > 20
    assert measure.track_error_pct(-reads, bits, 1, 2e-3, 24) > 40
    assert measure.track_error_pct(np.concatenate([[0.0], reads]), bits, 1, 2e-3, 24) > 20


def test_measured_full_scale():
    assert measure.measured_full_scale([2e-3, -2e-3, 1.9e-3, -1.9e-3]) == pytest.approx(2e-3)


def test_bad_tracking_inputs_fail():
    bits, reads = tracking_case()
    with pytest.raises(ValueError):
        measure.track_error_pct(reads[:-5], bits, 1, 2e-3, 24)
    with pytest.raises(ValueError):
        measure.track_error_pct(reads, [2] + bits[1:], 1, 2e-3, 24)
    with pytest.raises(ValueError):
        measure.track_error_pct(reads, bits, 1, 0.0, 24)


# SETTLING

def step(time, edge, tau, volts=0.5, start=1.3, tail=0.0, tail_tau=8.0):
    after = np.clip(time - edge, 0, None)
    value = start - volts * (1 - np.exp(-after / tau)) - tail * (1 - np.exp(-after / tail_tau))
    return np.where(time < edge, start, value)


TIME = np.linspace(0.0, 40.0, 40001)
BAND = 0.5 / 128
STEP = 0.5


def test_single_pole_settles_in_its_log_time():
    volts = step(TIME, 10.0, 0.35)
    expected = 0.35 * np.log(0.5 / BAND)
    assert measure.settle_time_ns(TIME, volts, 10.0, 39.0, BAND, 5.0, STEP) == pytest.approx(expected, rel=2e-3)


def test_slow_tail_fails():
    # 0.6 LSB left by an 8 ns bias tail at 2.5 ns
    volts = step(TIME, 10.0, 0.35, tail=0.6 * 2 * BAND / np.exp(-2.5 / 8.0))
    assert measure.settle_time_ns(TIME, volts, 10.0, 39.0, BAND, 5.0, STEP) > 2.5


def test_wrong_phase_edge_reads_the_whole_period():
    volts = step(TIME, 10.0 - 2.5, 0.35)
    assert measure.settle_time_ns(TIME, volts, 10.0, 39.0, BAND, 5.0, STEP) == 5.0


def test_slow_clock_edge_may_lead_its_50_percent_point():
    # a 1.25 ns clock edge centred on 10 ns starts at 9.375 ns, and the output starts 0.1 ns
    # before the 50% point: the time still runs from 10 ns, and the step from the edge's start
    volts = step(TIME, 9.9, 0.35)
    expected = 0.35 * np.log(0.5 / BAND) - 0.1
    assert measure.settle_time_ns(TIME, volts, 10.0, 39.0, BAND, 5.0, STEP, 1.25) == pytest.approx(expected, rel=2e-3)
    # without the edge length the same output reads as switched on the wrong edge
    assert measure.settle_time_ns(TIME, volts, 10.0, 39.0, BAND, 5.0, STEP) == 5.0
    # an output a half period early still does
    early = step(TIME, 10.0 - 2.5, 0.35)
    assert measure.settle_time_ns(TIME, early, 10.0, 39.0, BAND, 5.0, STEP, 1.25) == 5.0
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, volts, 10.0, 39.0, BAND, 5.0, STEP, 2.5)


def test_fall_time_of_a_clock_edge():
    time = np.linspace(0.0, 20.0, 20001)
    for length in (0.1, 1.25):
        clock = np.interp(time, [0, 10 - length / 2, 10 + length / 2, 20], [1.62, 1.62, 0.0, 0.0])
        assert measure.fall_time_ns(time, clock, 1.62, 5.0, 15.0) == pytest.approx(0.8 * length, abs=2e-3)
    rising = 1.62 - clock
    with pytest.raises(ValueError):
        measure.fall_time_ns(time, rising, 1.62, 5.0, 15.0)
    with pytest.raises(ValueError):
        measure.fall_time_ns(time, np.full(time.size, 1.62), 1.62, 5.0, 15.0)


def test_flat_or_shrunken_step_fails():
    flat = np.full(TIME.size, 1.3)
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, flat, 10.0, 39.0, BAND, 5.0, STEP)
    # 6 units where 64 should move
    shrunken = step(TIME, 10.0, 0.35, volts=0.5 * 6 / 64)
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, shrunken, 10.0, 39.0, BAND, 5.0, STEP)
    # a step twice too large fails as well, and one at the resistor corner passes
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, step(TIME, 10.0, 0.35, volts=1.0), 10.0, 39.0, BAND, 5.0, STEP)
    assert measure.settle_time_ns(TIME, step(TIME, 10.0, 0.35, volts=0.555), 10.0, 39.0, BAND, 5.0, STEP) > 0.0


def test_full_scale_step_follows_the_load():
    # 2 mA through 250 ohm from 1.8 V, and the level that carries it may come first or second
    assert measure.full_scale_step_v(1.8, [1.3, 1.8], [2e-3, 0.0]) == pytest.approx(0.5)
    assert measure.full_scale_step_v(1.8, [1.8, 1.3], [0.0, -2e-3]) == pytest.approx(0.5)
    # a high resistor corner, with a trimmed current of 1.9 mA, still expects the 2 mA step
    assert measure.full_scale_step_v(1.62, [1.62 - 1.9e-3 * 301.6, 1.62], [1.9e-3, 0.0]) == pytest.approx(0.6032)


def test_full_scale_step_needs_a_loaded_level():
    with pytest.raises(ValueError):
        measure.full_scale_step_v(1.8, [1.8, 1.8], [0.0, 0.0])
    with pytest.raises(ValueError):
        measure.full_scale_step_v(1.8, [1.79, 1.8], [0.2e-3, 0.0])
    with pytest.raises(ValueError):
        measure.full_scale_step_v(1.8, [1.3, np.nan], [2e-3, 0.0])
    with pytest.raises(ValueError):
        measure.full_scale_step_v(1.8, [1.3], [2e-3, 0.0])


def test_worst_is_taken_in_either_order():
    assert measure.worst({"a": 1.2, "b": 2.1}) == (2.1, "b")
    assert measure.worst({"b": 2.1, "a": 1.2}) == (2.1, "b")
    with pytest.raises(ValueError):
        measure.worst({})


def test_crossing_of_two_ramps():
    # dp rises from 0 to 1.6 V over 0.2 ns from 10.3 ns, dn falls over 0.4 ns from 10.2 ns:
    # they meet where 8 (t - 10.3) = 1.6 - 4 (t - 10.2), at 10.4 ns
    time = np.linspace(9.0, 12.0, 3001)
    dp = np.clip((time - 10.3) / 0.2, 0, 1) * 1.6
    dn = (1 - np.clip((time - 10.2) / 0.4, 0, 1)) * 1.6
    assert measure.crossing_ns(time, dp, dn, 9.5, 11.5) == pytest.approx(10.4, abs=1e-3)
    assert measure.crossing_ns(time, dn, dp, 9.5, 11.5) == pytest.approx(10.4, abs=1e-3)
    # a pair 0.5 ns later reads 0.5 ns later, and the window picks the first crossing in it
    late_dp = np.clip((time - 10.8) / 0.2, 0, 1) * 1.6
    late_dn = (1 - np.clip((time - 10.7) / 0.4, 0, 1)) * 1.6
    assert measure.crossing_ns(time, late_dp, late_dn, 9.5, 11.5) == pytest.approx(10.9, abs=1e-3)
    back = np.where(time > 11.5, 0.0, dp)
    assert measure.crossing_ns(time, back, dn, 9.5, 11.9) == pytest.approx(10.4, abs=1e-3)


def test_crossing_refuses_lines_that_never_cross():
    time = np.linspace(9.0, 12.0, 301)
    high = np.full(time.size, 1.6)
    low = np.zeros(time.size)
    with pytest.raises(ValueError):
        measure.crossing_ns(time, high, low, 9.5, 11.5)
    with pytest.raises(ValueError):
        measure.crossing_ns(time, high, low[:-1], 9.5, 11.5)
    with pytest.raises(ValueError):
        measure.crossing_ns(time, high, low, 8.0, 11.5)


def test_bad_settling_records_fail():
    volts = step(TIME, 10.0, 0.35)
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME[::-1], volts, 10.0, 39.0, BAND, 5.0, STEP)
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, np.where(TIME > 20, np.nan, volts), 10.0, 39.0, BAND, 5.0, STEP)
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, volts, 10.0, 45.0, BAND, 5.0, STEP)
    with pytest.raises(ValueError):
        measure.settle_time_ns(TIME, volts[:100], 10.0, 39.0, BAND, 5.0, STEP)


# FULL SCALE AND TRIM

def test_full_scale_from_patterns():
    assert measure.full_scale_from_patterns(2.1e-3, -1.9e-3) == pytest.approx(2e-3)
    assert measure.full_scale_error_pct(2.2e-3) == pytest.approx(10.0)
    assert measure.full_scale_error_pct(1.8e-3) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        measure.full_scale_from_patterns(1e-3, 1e-3)
    with pytest.raises(ValueError):
        measure.full_scale_from_patterns(np.nan, -1e-3)


def linear_trim(offset):
    return {code: 2e-3 * (56 + code) / 72 * offset for code in range(32)}


def test_trim_finds_the_nominal_code():
    assert measure.best_trim_code(linear_trim(1.0)) == 16


def test_trim_moves_the_right_way():
    assert measure.best_trim_code(linear_trim(0.9)) > 16
    assert measure.best_trim_code(linear_trim(1.1)) < 16


def test_trim_picks_the_nearer_of_unequal_neighbours_in_both_orders():
    values = {code: 1e-3 + code * 1e-4 for code in range(32)}
    values[10] = 2e-3 - 3e-6
    values[11] = 2e-3 + 5e-6
    assert measure.best_trim_code(values) == 10
    values[10] = 2e-3 - 5e-6
    values[11] = 2e-3 + 3e-6
    assert measure.best_trim_code(values) == 11


def test_trim_window_refuses_a_best_code_on_its_edge():
    values = linear_trim(1.0)
    assert measure.best_trim_code({code: values[code] for code in range(12, 21)}) == 16
    with pytest.raises(measure.TrimWindowError):
        measure.best_trim_code({code: values[code] for code in range(17, 26)})
    with pytest.raises(measure.TrimWindowError):
        measure.best_trim_code({code: values[code] for code in range(5, 17)})
    # the end of the code range is no edge
    low = linear_trim(1.5)
    assert measure.best_trim_code({code: low[code] for code in range(0, 9)}) == 0


def test_trim_needs_every_code():
    values = linear_trim(1.0)
    del values[5]
    with pytest.raises(ValueError):
        measure.best_trim_code(values)
    values = linear_trim(1.0)
    values[3] = np.nan
    with pytest.raises(ValueError):
        measure.best_trim_code(values)


# DIN APERTURE

SWEEP = np.round(np.arange(-0.2, 0.8001, 0.05), 3)


def register_takes(offsets, opens, closes):
    """A register that takes every change before opens and none after closes; between, a coin toss."""
    rng = np.random.default_rng(5)
    return np.array([True if t <= opens else False if t >= closes else bool(rng.integers(2)) for t in offsets])


def test_aperture_reads_the_true_edges():
    # taken up to 0.10 ns, missed from 0.15 ns: din may not change from -0.10 ns before the edge
    # (setup -0.10) until 0.15 ns after it (hold), a positive aperture of one step
    setup, hold = measure.din_aperture_ns(SWEEP, register_takes(SWEEP, 0.10, 0.15))
    assert setup == pytest.approx(-0.10)
    assert hold == pytest.approx(0.15)
    assert setup + hold > 0.0


def test_aperture_moves_with_the_sampling_instant_and_reads_in_any_order():
    setup, hold = measure.din_aperture_ns(SWEEP, register_takes(SWEEP, 0.40, 0.45))
    assert (setup, hold) == (pytest.approx(-0.40), pytest.approx(0.45))
    taken = register_takes(SWEEP, 0.40, 0.45)
    assert measure.din_aperture_ns(SWEEP[::-1], taken[::-1]) == (pytest.approx(-0.40), pytest.approx(0.45))
    shuffled = np.random.default_rng(2).permutation(SWEEP.size)
    assert measure.din_aperture_ns(SWEEP[shuffled], taken[shuffled]) == (pytest.approx(-0.40), pytest.approx(0.45))


def test_aperture_before_the_edge_gives_a_positive_setup():
    setup, hold = measure.din_aperture_ns(SWEEP, register_takes(SWEEP, -0.15, -0.10))
    assert setup == pytest.approx(0.15)
    assert hold == pytest.approx(-0.10)


@pytest.mark.parametrize("opens", [1.0, -0.5])
def test_aperture_needs_a_sweep_that_straddles_the_instant(opens):
    with pytest.raises(ValueError):
        measure.din_aperture_ns(SWEEP, register_takes(SWEEP, opens, opens + 0.05))


def test_aperture_refuses_a_garbled_sweep():
    taken = register_takes(SWEEP, 0.10, 0.15)
    late = taken.copy()
    late[-1] = True   # a change taken after earlier ones were missed
    with pytest.raises(ValueError):
        measure.din_aperture_ns(SWEEP, late)
    with pytest.raises(ValueError):
        measure.din_aperture_ns(SWEEP[:-1], taken)
    with pytest.raises(ValueError):
        measure.din_aperture_ns(np.where(SWEEP > 0.5, np.nan, SWEEP), taken)
    with pytest.raises(ValueError):
        measure.din_aperture_ns(np.concatenate([SWEEP[:-1], SWEEP[:1]]), taken)
    with pytest.raises(ValueError):
        measure.din_aperture_ns(SWEEP, taken.astype(float))


def test_window_takes_the_worse_direction_in_either_order():
    # a rising din is sampled 0.1 ns later than a falling one, as the register does at slow
    rising = np.arange(SWEEP.size) % 2 == 0
    taken = np.where(rising, SWEEP <= 0.70, SWEEP <= 0.55)
    setup, hold, edges = measure.din_window_ns(SWEEP, taken, rising)
    assert edges["rising"] == (pytest.approx(-0.70), pytest.approx(0.80))
    assert edges["falling"] == (pytest.approx(-0.55), pytest.approx(0.65))
    assert (setup, hold) == (pytest.approx(-0.55), pytest.approx(0.80))
    # the directions swapped: each direction steps 0.1 ns on its own offsets, so the setup now
    # comes from the rising edges (last taken 0.50) and the hold from the falling ones (first missed 0.75)
    setup, hold, _ = measure.din_window_ns(SWEEP, np.where(rising, SWEEP <= 0.55, SWEEP <= 0.70), rising)
    assert (setup, hold) == (pytest.approx(-0.50), pytest.approx(0.75))
    # read as one sweep, the two directions interleave and the sweep is refused
    with pytest.raises(ValueError):
        measure.din_aperture_ns(SWEEP, taken)


def test_window_needs_both_directions():
    with pytest.raises(ValueError):
        measure.din_window_ns(SWEEP, SWEEP <= 0.3, np.ones(SWEEP.size, dtype=bool))
    with pytest.raises(ValueError):
        measure.din_window_ns(SWEEP, SWEEP <= 0.3, (np.arange(SWEEP.size) % 2 == 0)[:-1])


def test_register_reads_are_logic_levels():
    assert list(measure.sampled_bits([0.02, 1.75, 1.79], 1.8)) == [False, True, True]
    with pytest.raises(ValueError):
        measure.sampled_bits([0.02, 0.9], 1.8)
    with pytest.raises(ValueError):
        measure.sampled_bits([], 1.8)


def test_pin_charge_reads_a_capacitor_charged_through_50_ohm():
    # 100 fF charged to 1.8 V through 50 ohm (5 ps) by a 100 ps ramp takes 180 fC, and twice the
    # cap twice the charge
    time = np.linspace(0.0, 1e-9, 4001)
    since = time - 0.2e-9
    slope, rise = 1.8 / 0.1e-9, 0.1e-9
    for cap, expected in ((100e-15, 180.0), (200e-15, 360.0)):
        tau = 50.0 * cap
        during = cap * slope * (1 - np.exp(-np.clip(since, 0.0, None) / tau))
        after = cap * slope * (1 - np.exp(-rise / tau)) * np.exp(-np.clip(since - rise, 0.0, None) / tau)
        current = np.where(since < 0, 0.0, np.where(since < rise, during, after))
        assert measure.pin_charge_ff(time, current, 0.1e-9, 0.9e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("garbled", ["outside", "short", "nan"])
def test_pin_charge_refuses_a_bad_record(garbled):
    time = np.linspace(0.0, 1e-9, 101)
    current = np.ones_like(time)
    start, stop = 0.1e-9, 0.9e-9
    if garbled == "outside":
        stop = 2e-9
    elif garbled == "short":
        current = current[:-1]
    else:
        current[5] = np.nan
    with pytest.raises(ValueError):
        measure.pin_charge_ff(time, current, start, stop)
