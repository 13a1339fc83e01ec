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
    assert error == pytest.approx(12.5)


def test_reversed_sign_fails():
    taps = np.array(SIGNS) * np.array(WEIGHTS) * UNIT
    taps[7] *= -1
    error, tap = measure.impulse_error_pct(impulse_reads(3, taps), 3)
    assert tap == 7
    assert error == pytest.approx(25.0)


def test_wrong_latency_fails():
    error, _ = measure.impulse_error_pct(impulse_reads(3), 4)
    assert error > 3.0
    error, _ = measure.impulse_error_pct(impulse_reads(3), 2)
    assert error > 3.0


def test_full_change_without_halving_would_fail():
    # the tap is half the change; a read of the whole change is an error of 100% of the tap
    taps = np.array(SIGNS) * np.array(WEIGHTS) * UNIT * 2
    error, tap = measure.impulse_error_pct(impulse_reads(3, taps), 3)
    assert error == pytest.approx(12.5)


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
