import numpy as np
import pytest

from crosstap import model
from crosstap.coefficients import SIGNS, TAPS, WEIGHTS, ideal_rejection_db, taps_rejection_db
from crosstap.modulator import CLOCK_HZ, RECORD_BITS, REJECTION_TONES

UNIT_UA = 31.25


@pytest.fixture(scope="module")
def player():
    return model.built_player()


def write(tmp_path, parameters, name="model.params"):
    path = tmp_path / name
    model.write_parameters(path, parameters)
    return path


def with_tap(parameters, tap, **changes):
    taps = list(parameters["taps"])
    weight, current, rise, fall = taps[tap]
    values = {"weight": weight, "current_ua": current, "rise_ps": rise, "fall_ps": fall, **changes}
    taps[tap] = (values["weight"], values["current_ua"], values["rise_ps"], values["fall_ps"])
    return dict(parameters, taps=taps)


def single_one(length=24):
    bits = np.zeros(length, dtype=int)
    bits[0] = 1
    return bits


# REJECTION

def test_ideal_model_gives_the_coefficient_scripts_rejection(player, tmp_path):
    figures = model.rejection_figures(player, write(tmp_path, model.ideal_parameters()), tmp_path)
    expected, per_tone = ideal_rejection_db()
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.05)
    assert [tone["rejection_db"] for tone in figures["tones"]] == pytest.approx(per_tone, abs=0.05)
    assert figures["gain_ma"] == pytest.approx(2.0, rel=1e-9)


def test_a_tap_one_unit_short_fails_38_db(player, tmp_path):
    short = with_tap(model.ideal_parameters(), 7, current_ua=7 * UNIT_UA)
    figures = model.rejection_figures(player, write(tmp_path, short), tmp_path)
    assert figures["rejection_db"] < 38.0
    assert model.ok(figures["rejection_db"], model.REJECTION_LIMIT_DB) == 0


def split_taps(delays_ps, period_ps=5000.0):
    """Hand calculation: each tap's change lands at its instant less the cell-weighted mean
    instant, and the share of a period on the far side of the window's edge moves one lag."""
    weights = np.array(WEIGHTS, dtype=float)
    window = float(np.sum(weights * delays_ps) / weights.sum())
    taps = np.zeros(TAPS + 1)
    for k in range(TAPS):
        value = SIGNS[k] * weights[k]
        share = (delays_ps[k] - window) / period_ps
        if share >= 0:
            taps[k] += value * (1.0 - share)
            taps[k + 1] += value * share
        else:
            taps[k - 1] += value * -share
            taps[k] += value * (1.0 + share)
    assert taps[TAPS] == 0.0
    return taps[:TAPS]


def test_a_late_tap_splits_its_weight_into_the_next_lag(player, tmp_path):
    late = with_tap(model.ideal_parameters(), 13, rise_ps=1000.0, fall_ps=1000.0)
    figures = model.rejection_figures(player, write(tmp_path, late), tmp_path)
    delays = np.zeros(TAPS)
    delays[13] = 1000.0
    assert figures["rejection_db"] == pytest.approx(taps_rejection_db(split_taps(delays)), abs=0.02)
    assert figures["rejection_db"] < ideal_rejection_db()[0] - 0.5


def test_a_delay_common_to_every_tap_moves_nothing(player, tmp_path):
    parameters = model.ideal_parameters()
    parameters["taps"] = [(w, current, 300.0, 300.0) for w, current, _, _ in parameters["taps"]]
    figures = model.rejection_figures(player, write(tmp_path, parameters), tmp_path)
    assert figures["rejection_db"] == pytest.approx(ideal_rejection_db()[0], abs=1e-6)


def test_worst_tone_is_the_same_in_either_order(player, tmp_path):
    late = with_tap(model.ideal_parameters(), 13, rise_ps=1000.0, fall_ps=1000.0)
    path = write(tmp_path, late)
    forward = model.rejection_figures(player, path, tmp_path, tones=REJECTION_TONES[:2])
    backward = model.rejection_figures(player, path, tmp_path, tones=REJECTION_TONES[1::-1])
    assert forward["rejection_db"] == pytest.approx(backward["rejection_db"], abs=1e-9)
    assert forward["rejection_db"] == pytest.approx(min(t["rejection_db"] for t in forward["tones"]))


# PERIOD INTEGRATION

def test_impulse_reads_carry_signs_and_weights(player, tmp_path):
    table = model.play(player, write(tmp_path, model.ideal_parameters()), single_one(), tmp_path, "impulse")
    reads = model.differential(table, "read")
    taps = (reads[:TAPS] - reads[TAPS + 2]) / 2.0
    assert taps == pytest.approx(np.array(SIGNS) * np.array(WEIGHTS) * UNIT_UA * 1e-3, abs=1e-12)


def test_output_pole_shapes_the_reads_and_keeps_the_charge(player, tmp_path):
    # One unit moves to outp at the falling edge, into 250 ohm and 1.4 pF (0.35 ns). The
    # cells' charge over the period is the unit's whole, and the load current read 0.1 ns
    # before the next edge is still on its exponential.
    parameters = dict(model.ideal_parameters(), cap_pf=(1.4, 1.4))
    table = model.play(player, write(tmp_path, parameters), single_one(), tmp_path, "pole")
    tau, period = 0.35e-9, 5e-9
    step_ma = UNIT_UA * 1e-3
    settled = table[1, 0]
    assert table[2, 0] == pytest.approx(settled + step_ma, abs=5e-9)
    read = table[1, 2] + step_ma * (1.0 - np.exp(-(period - 0.1e-9) / tau))
    assert table[2, 2] == pytest.approx(read, abs=5e-9)
    # a period later tap 2 hands its unit back to outn and odd tap 3 moves three more there
    gap = (1.0 - np.exp(-(period - 0.1e-9) / tau))
    assert table[3, 3] - table[2, 3] == pytest.approx(4 * step_ma * gap, abs=5e-8)


def test_output_conductance_sets_each_sides_current(player, tmp_path):
    # In reset 32 units sit on each side; with g a unit draws g (V - ref_v) more.
    parameters = dict(model.ideal_parameters(), cell_g_us=2.0, ref_v=(1.4, 1.4))
    table = model.play(player, write(tmp_path, parameters), np.zeros(20, dtype=int), tmp_path, "conductance")
    resistance, supply, conductance = 250.0, 1.8, 32 * 2e-6
    current = 32 * UNIT_UA * 1e-6
    volts = (supply / resistance - current + conductance * 1.4) / (1.0 / resistance + conductance)
    assert table[-1, 0] == pytest.approx((supply - volts) / resistance * 1e3, rel=1e-9)
    assert table[-1, 1] == pytest.approx(table[-1, 0], rel=1e-12)


def test_noise_has_the_asked_rms_and_repeats(player, tmp_path):
    parameters = dict(model.ideal_parameters(), noise_ua=10.0)
    path = write(tmp_path, parameters)
    first = model.differential(model.play(player, path, np.zeros(4000, dtype=int), tmp_path, "noise_a"))
    second = model.differential(model.play(player, path, np.zeros(4000, dtype=int), tmp_path, "noise_b"))
    assert np.std(first) * 1e3 == pytest.approx(10.0, rel=0.05)
    assert np.array_equal(first, second)


# PARAMETER FILE

def test_missing_parameter_file_fails(player, tmp_path):
    with pytest.raises(RuntimeError):
        model.play(player, tmp_path / "absent.params", single_one(), tmp_path, "missing")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cap_pf", "cap_nf"),
    lambda text: text.replace("tap 15", "tap 14"),
    lambda text: text.rsplit("tap 15", 1)[0],
    lambda text: text.replace("load_ohm 250.0000 250.0000", "load_ohm 250.0000 x"),
])
def test_garbled_parameter_file_fails(player, tmp_path, change):
    path = tmp_path / "garbled.params"
    path.write_text(change(model.parameter_text(model.ideal_parameters())))
    with pytest.raises(RuntimeError):
        model.play(player, path, single_one(), tmp_path, "garbled")


def test_parameter_text_refuses_bad_values():
    with pytest.raises(ValueError):
        model.parameter_text(dict(model.ideal_parameters(), cell_g_us=float("nan")))
    with pytest.raises(ValueError):
        model.parameter_text(dict(model.ideal_parameters(), taps=model.ideal_parameters()["taps"][:15]))


def test_bits_must_be_one_kind(player, tmp_path):
    with pytest.raises(ValueError):
        model.play(player, write(tmp_path, model.ideal_parameters()), np.array([0, 1, -1]), tmp_path, "mixed")


# SPECTRUM FIGURES

def tone_record(level, bin_index, noise_rms, seed=3):
    n = np.arange(RECORD_BITS)
    generator = np.random.default_rng(seed)
    return level * np.cos(2 * np.pi * bin_index * n / RECORD_BITS) + generator.normal(0.0, noise_rms, RECORD_BITS)


def test_sinad_reads_a_tone_over_white_noise():
    # The band (98 to 100 MHz after folding) holds 2/100 of a white record's power.
    bin_index = int(round(99.0e6 / (CLOCK_HZ / RECORD_BITS)))
    level, noise_rms = 0.5, 1e-3
    expected = 10 * np.log10((level ** 2 / 2) / (noise_rms ** 2 * 2.0 / 100.0))
    figure = model.sinad_db(tone_record(level, bin_index, noise_rms), CLOCK_HZ - 99.0e6 + 0.0)
    assert figure == pytest.approx(expected, abs=0.3)
    # twice the noise costs 6 dB
    doubled = model.sinad_db(tone_record(level, bin_index, 2 * noise_rms), CLOCK_HZ - 99.0e6)
    assert figure - doubled == pytest.approx(6.02, abs=0.3)


def test_sinad_refuses_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        model.sinad_db(tone_record(0.5, 100, 1e-3), 90e6)


def test_gain_at_half_clock_reads_the_alternating_amplitude():
    table = np.zeros((64, 4))
    signs = np.where(np.arange(64) % 2 == 0, 1.0, -1.0)
    table[:, 0] = 1.0 + 0.75 * signs
    table[:, 1] = 1.0 - 0.75 * signs
    assert model.gain_at_half_clock(table) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        model.gain_at_half_clock(np.ones((64, 4)))


def test_parameter_file_reads_back_and_refuses_garbage(tmp_path):
    parameters = dict(model.ideal_parameters(), cap_pf=(1.2, 1.3), noise_ua=0.5)
    path = write(tmp_path, parameters)
    assert model.parameter_text(model.read_parameters(path)) == model.parameter_text(parameters)
    path.write_text(model.parameter_text(parameters).replace("tap 3 ", "tap 4 "))
    with pytest.raises(ValueError):
        model.read_parameters(path)
    path.write_text(model.parameter_text(parameters).replace("end\n", ""))
    with pytest.raises(ValueError):
        model.read_parameters(path)
