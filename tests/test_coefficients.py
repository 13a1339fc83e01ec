import numpy as np
import pytest

from crosstap import coefficients
from crosstap.coefficients import (SIGNS, WEIGHTS, compositions, ideal_rejection_db, noise_forms, score_db,
                                   tap_coefficients, taps_rejection_db)


def test_weights_split_evenly_and_are_symmetric():
    weights = np.array(WEIGHTS)
    assert weights.sum() == 64
    assert weights[0::2].sum() == weights[1::2].sum() == 32
    assert np.array_equal(weights, weights[::-1])


def test_exact_zero_at_dc_and_unit_gain_at_half_the_clock():
    h = tap_coefficients()
    assert abs(h.sum()) == 0.0
    assert np.sum(h * (-1.0) ** np.arange(16)) == pytest.approx(1.0)


def test_ideal_rejection_on_the_fixed_stimulus():
    worst, figures = ideal_rejection_db()
    assert worst == min(figures)
    assert worst == pytest.approx(39.64, abs=0.02)


def test_quadratic_score_matches_filtering():
    forms = noise_forms()
    assert score_db(WEIGHTS, forms)[0] == pytest.approx(ideal_rejection_db()[0], abs=0.02)


def test_compositions_count_and_sum():
    rows = compositions(4, 3)
    assert len(rows) == 15
    assert len({tuple(row) for row in rows}) == 15
    assert np.all(rows.sum(axis=1) == 4)


def test_search_reproduces_the_weights():
    forms = noise_forms()
    (score, best), (full_score, _) = coefficients.symmetric_search(forms)
    assert best == WEIGHTS
    assert full_score < score - 1.0
    assert coefficients.local_search(best, forms)[1] == WEIGHTS


def test_rejection_of_measured_taps():
    ideal = np.array(SIGNS) * np.array(WEIGHTS) * 2e-3 / 64
    assert taps_rejection_db(ideal) == pytest.approx(ideal_rejection_db()[0], abs=1e-6)
    assert taps_rejection_db(3.0 * ideal) == pytest.approx(taps_rejection_db(ideal), abs=1e-9)

    # one unit moved from tap 13 to tap 11 keeps the DC zero but costs several dB
    moved = ideal.copy()
    moved[13] += 2e-3 / 64
    moved[11] -= 2e-3 / 64
    assert taps_rejection_db(moved) < ideal_rejection_db()[0] - 3.0

    # one unit short on a tap breaks the DC zero
    short = ideal.copy()
    short[6] -= 2e-3 / 64
    assert taps_rejection_db(short) < 38.0


def test_rejection_of_taps_refuses_bad_input():
    ideal = np.array(SIGNS) * np.array(WEIGHTS) * 1.0
    with pytest.raises(ValueError):
        taps_rejection_db(ideal[:15])
    with pytest.raises(ValueError):
        taps_rejection_db(-ideal)
    garbled = ideal.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        taps_rejection_db(garbled)
