import numpy as np
import pytest

from crosstap import grid, model
from crosstap.coefficients import SIGNS, TAPS, WEIGHTS, fir_output, fixed_records, tap_coefficients
from crosstap.modulator import WARMUP_BITS

UNIT_UA = 31.25
RECORDS = fixed_records() + [grid.Record(0.36, 102.0e6, "seed_two")]


@pytest.fixture(scope="module")
def player():
    return model.built_player()


@pytest.fixture(scope="module")
def forms():
    return grid.Forms(RECORDS)


def write(tmp_path, parameters, name="model.params"):
    path = tmp_path / name
    model.write_parameters(path, parameters)
    return path


def with_tap(parameters, tap, current_ua=None, rise_ps=None, fall_ps=None):
    taps = [list(values) for values in parameters["taps"]]
    for index, value in ((1, current_ua), (2, rise_ps), (3, fall_ps)):
        if value is not None:
            taps[tap][index] = value
    return dict(parameters, taps=[tuple(values) for values in taps])


def split_taps(delays_ps, period_ps=5000.0):
    """Hand calculation: each tap's change lands at its instant less the cell-weighted mean
    instant, and the share of a period on the far side of the window's edge moves one lag.
    The result runs from lag -1 to lag 16."""
    weights = np.array(WEIGHTS, dtype=float)
    window = float(np.sum(weights * delays_ps) / weights.sum())
    taps = np.zeros(TAPS + 2)
    for k in range(TAPS):
        value = SIGNS[k] * weights[k]
        share = (delays_ps[k] - window) / period_ps
        if share >= 0:
            taps[k + 1] += value * (1.0 - share)
            taps[k + 2] += value * share
        else:
            taps[k] += value * -share
            taps[k + 1] += value * (1.0 + share)
    return taps


def grid_figure(forms, taps):
    """Worst record of a FIR longer than 16 taps: each lag adds one row and column to each form."""
    padded = grid.Forms(RECORDS, taps=len(taps))
    return float(padded.rejection_db(taps).min())


# MODEL ON THE RECORDS

def test_ideal_model_gives_the_forms_figure_on_every_record(player, tmp_path, forms):
    figures = model.rejection_figures(player, write(tmp_path, model.ideal_parameters()), tmp_path, RECORDS)
    expected = forms.rejection_db(grid.signed(WEIGHTS))[0]
    assert [figure["rejection_db"] for figure in figures["records"]] == pytest.approx(list(expected), abs=0.02)
    assert figures["rejection_db"] == pytest.approx(expected.min(), abs=0.02)
    assert figures["worst_record"].key == "0.36/102.00/seed_two"
    assert figures["gain_ma"] == pytest.approx(2.0, rel=1e-9)


def test_a_tap_one_unit_short_fails_38_db(player, tmp_path):
    short = with_tap(model.ideal_parameters(), 11, current_ua=6 * UNIT_UA)
    figures = model.rejection_figures(player, write(tmp_path, short), tmp_path, RECORDS[:1])
    assert figures["rejection_db"] < 38.0
    assert model.ok(figures["rejection_db"], model.REJECTION_LIMIT_DB) == 0


def test_a_late_tap_splits_its_weight_into_the_next_lag(player, tmp_path, forms):
    late = with_tap(model.ideal_parameters(), 13, rise_ps=1000.0, fall_ps=1000.0)
    figures = model.rejection_figures(player, write(tmp_path, late), tmp_path, RECORDS)
    delays = np.zeros(TAPS)
    delays[13] = 1000.0
    assert figures["rejection_db"] == pytest.approx(grid_figure(forms, split_taps(delays)), abs=0.02)
    assert figures["rejection_db"] < forms.rejection_db(grid.signed(WEIGHTS)).min() - 0.5


def test_a_delay_common_to_every_tap_moves_nothing(player, tmp_path, forms):
    parameters = model.ideal_parameters()
    for tap in range(TAPS):
        parameters = with_tap(parameters, tap, rise_ps=300.0, fall_ps=300.0)
    figures = model.rejection_figures(player, write(tmp_path, parameters), tmp_path, RECORDS)
    assert figures["rejection_db"] == pytest.approx(forms.rejection_db(grid.signed(WEIGHTS)).min(), abs=0.02)


def test_worst_record_is_the_same_in_either_order(player, tmp_path):
    path = write(tmp_path, with_tap(model.ideal_parameters(), 13, rise_ps=1000.0, fall_ps=1000.0))
    forward = model.rejection_figures(player, path, tmp_path, RECORDS[:2])
    backward = model.rejection_figures(player, path, tmp_path, RECORDS[1::-1])
    assert forward["rejection_db"] == pytest.approx(backward["rejection_db"], abs=1e-9)
    assert forward["worst_record"].key == backward["worst_record"].key


def test_no_record_to_play_fails(player, tmp_path):
    with pytest.raises(ValueError):
        model.rejection_figures(player, write(tmp_path, model.ideal_parameters()), tmp_path, [])


# ONE RECORD OF OUTPUT

def ideal_record(record, weights=WEIGHTS):
    bits = grid.grid_bits([record])[0].astype(float)
    return bits[WARMUP_BITS:], fir_output(bits, weights)


def test_output_is_normalised_at_its_own_carrier():
    record = grid.Record(0.66, 102.0e6, "zero")
    bits, output = ideal_record(record)
    figures = model.output_figures(bits, 2.0 * output, record.carrier_hz, calibrated=2.0)
    assert figures["rejection_db"] == pytest.approx(grid.Forms([record]).rejection_db(grid.signed(WEIGHTS))[0, 0],
                                                    abs=0.02)
    # the same record scaled by the gain at half the clock reads optimistic
    from crosstap.spectrum import rejection_db
    assert rejection_db(bits, output) > figures["rejection_db"] + 0.05
    assert figures["gain"] < 2.0


def test_a_silent_or_shrunken_output_is_an_error():
    record = grid.Record(0.3, 101.0e6, "zero")
    bits, output = ideal_record(record)
    with pytest.raises(ValueError, match="from its level"):
        model.output_figures(bits, np.full(bits.size, 0.003), record.carrier_hz, calibrated=1.0)
    with pytest.raises(ValueError, match="from its level"):
        model.output_figures(bits, 0.5 * output, record.carrier_hz, calibrated=1.0)
    droop = abs(np.sum(tap_coefficients() * np.exp(-2j * np.pi * record.carrier_hz / 200e6 * np.arange(TAPS))))
    assert model.output_figures(bits, 0.97 * output, record.carrier_hz, calibrated=1.0)["departure_db"] == \
        pytest.approx(20 * np.log10(0.97 * droop), abs=0.005)


def test_a_pole_is_normalised_at_the_carrier():
    record = grid.Record(0.5, 101.0e6, "zero")
    bits, output = ideal_record(record)
    plain = model.output_figures(bits, output, record.carrier_hz, 1.0)["rejection_db"]
    pole = 0.3e-9
    with_pole = model.output_figures(bits, output, record.carrier_hz, 1.0, pole)["rejection_db"]
    # a single pole passes low frequencies at more than the carrier's gain, so it costs rejection
    weight = (1 + (2 * np.pi * record.carrier_hz * pole) ** 2) / (1 + (2 * np.pi * 30e6 * pole) ** 2)
    assert 0.0 < plain - with_pole < 10 * np.log10(weight)
