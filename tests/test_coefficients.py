import numpy as np
import pytest

from crosstap import coefficients, grid, lattice
from crosstap.coefficients import (FIRST_WEIGHTS, SET_B, SIGNS, WEIGHTS, direct_rejection_db, fixed_records,
                                   grid_rejection_db, ideal_rejection_db, tap_coefficients, taps_rejection_db)
from crosstap.modulator import RECORD_BITS, WARMUP_BITS, carrier_bits

SMALL_RECORDS = [grid.Record(level, carrier, start) for level in (0.3, 0.62) for carrier in (100.6e6, 102.0e6)
                 for start in ("zero", "seed_two")]


@pytest.fixture(scope="module")
def small_forms():
    return grid.Forms(SMALL_RECORDS, taps=8)


# WEIGHTS

def test_weights_split_evenly():
    for weights in (WEIGHTS, FIRST_WEIGHTS, SET_B):
        weights = np.array(weights)
        assert weights[0::2].sum() == weights[1::2].sum() == 32
    assert max(WEIGHTS) <= coefficients.CAP


def test_exact_zero_at_dc_and_unit_gain_at_half_the_clock():
    h = tap_coefficients()
    assert abs(h.sum()) < 1e-15
    assert np.sum(h * (-1.0) ** np.arange(16)) == pytest.approx(1.0)


# GRID

def test_grid_holds_432_distinct_records():
    records = grid.records()
    assert len(records) == 432
    assert len({record.key for record in records}) == 432
    assert {record.level for record in records} == set(grid.LEVELS)
    assert grid.LEVELS[0] == 0.10 and grid.LEVELS[-1] == 0.80 and len(grid.LEVELS) == 36
    assert grid.record_from_key("0.36/102.00/seed_two").key == "0.36/102.00/seed_two"


def test_record_refuses_a_level_beyond_full_scale_or_an_unknown_start():
    with pytest.raises(ValueError):
        grid.Record(1.0, 101e6, "zero")
    with pytest.raises(ValueError):
        grid.Record(0.5, 101e6, "seed_nine")


def test_grid_bits_equal_the_single_modulator_run():
    chosen = grid.records()[::14]
    assert len(chosen) >= 24
    together = grid.grid_bits(chosen)
    assert np.array_equal(grid.grid_bits(chosen[:3]), together[:3])
    for row, record in list(enumerate(chosen))[::10]:
        alone = carrier_bits(record.level, record.offset_hz, WARMUP_BITS + RECORD_BITS, grid.PHASE,
                             grid.STARTS[record.start])
        assert np.array_equal(together[row], alone)


def test_forms_give_the_figure_of_direct_filtering():
    record = grid.Record(0.36, 102.0e6, "seed_two")
    for weights in (WEIGHTS, FIRST_WEIGHTS):
        from_forms = grid.Forms([record]).rejection_db(grid.signed(weights))[0, 0]
        assert from_forms == pytest.approx(direct_rejection_db(weights, record), abs=0.01)


def test_ideal_rejection_on_the_grid_and_on_the_fixed_tones():
    worst, record = grid_rejection_db()
    assert worst == pytest.approx(38.87, abs=0.01)
    assert record.target_hz == 102.0e6
    fixed, figures = ideal_rejection_db()
    assert fixed == min(figures) == pytest.approx(39.58, abs=0.01)
    assert grid_rejection_db(FIRST_WEIGHTS)[0] == pytest.approx(37.53, abs=0.01)


def test_normalising_at_half_the_clock_reads_high_away_from_it():
    record = grid.Record(0.66, 102.0e6, "zero")
    forms = grid.Forms([record])
    signed = grid.signed(FIRST_WEIGHTS)
    at_carrier = forms.rejection_db(signed)[0, 0]
    noise = signed @ forms.noise[0] @ signed
    at_half_clock = 10 * np.log10(forms.hold[0] * np.sum(np.abs(signed)) ** 2 / noise)
    assert at_half_clock - at_carrier > 0.05


# SEARCH

def test_search_finds_what_brute_force_finds(small_forms):
    best_score, best = lattice.brute_force(small_forms, 8, 8)
    found, _ = lattice.search(small_forms, 8, 8, best_score - 1e-9, prune=3)
    assert found[0][0] == pytest.approx(best_score)
    assert best in [weights for _, weights in found]


def test_search_lists_every_set_above_its_bound(small_forms):
    sides = lattice._compositions(8, 4, 8)
    every = np.zeros((len(sides) ** 2, 8), dtype=int)
    every[:, 0::2] = np.repeat(sides, len(sides), axis=0)
    every[:, 1::2] = np.tile(sides, (len(sides), 1))
    worst = small_forms.rejection_db(every * np.where(np.arange(8) % 2 == 0, 1, -1)).min(axis=1)
    bound = float(np.sort(worst)[-40])
    expected = {tuple(row) for row in every[worst >= bound]}
    found, _ = lattice.search(small_forms, 8, 8, bound, prune=2)
    assert {weights for _, weights in found} == expected
    assert [score for score, _ in found] == sorted((score for score, _ in found), reverse=True)


def test_capped_search_keeps_every_tap_under_the_cap(small_forms):
    score, best = lattice.brute_force(small_forms, 8, 8, cap=3)
    found, _ = lattice.search(small_forms, 8, 8, score - 1e-9, cap=3, prune=3)
    assert max(found[0][1]) <= 3 and found[0][0] == pytest.approx(score)


def test_search_of_the_grid_ends_on_the_weights():
    score, weights, _, _ = coefficients.best_set(cap=coefficients.CAP, start_db=39.0, step_db=0.25)
    assert weights in (WEIGHTS, WEIGHTS[::-1])
    assert score == pytest.approx(grid_rejection_db()[0], abs=1e-9)


def test_an_impossible_bound_finds_nothing(small_forms):
    found, visited = lattice.search(small_forms, 8, 8, 80.0)
    assert found == [] and visited == 0


# MEASURED TAPS

def test_rejection_of_measured_taps():
    ideal = np.array(SIGNS) * np.array(WEIGHTS) * 2e-3 / 64
    assert taps_rejection_db(ideal) == pytest.approx(grid_rejection_db()[0], abs=1e-6)
    assert taps_rejection_db(3.0 * ideal) == pytest.approx(taps_rejection_db(ideal), abs=1e-9)

    # one unit moved from tap 13 to tap 11 keeps the DC zero but costs rejection
    moved = ideal.copy()
    moved[13] += 2e-3 / 64
    moved[11] -= 2e-3 / 64
    assert taps_rejection_db(moved) < grid_rejection_db()[0] - 1.0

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


def test_fixed_records_are_the_three_tones():
    assert [record.key for record in fixed_records()] == ["0.25/100.60/zero", "0.50/101.00/zero", "0.70/101.90/zero"]
