import numpy as np
import pytest

from crosstap import blocks, taps, trim
from crosstap.coefficients import SIGNS, TAPS, WEIGHTS, grid_rejection_db

UNIT = 31.25e-6


def side_reads(cells, leak=0.0):
    """Side currents (outp, outn) of the states that taps_from_reads takes, for tap k holding cells[k].

    An even tap's units go to outp with its bit at 1, and an odd tap's, crossed at the array's
    inputs, with its bit at 0.
    """
    states = blocks.states()
    rows = []
    for index in [blocks.ZERO, *range(1, TAPS + 1), blocks.POSITIVE, blocks.NEGATIVE]:
        bits = states[index][0]
        outp = sum(cells[tap] for tap in range(TAPS) if bits[tap] != tap % 2)
        outn = sum(cells[tap] for tap in range(TAPS) if bits[tap] == tap % 2)
        rows.append((outp + leak, outn + leak))
    return np.array(rows)


def test_ideal_taps_carry_their_weights_and_signs():
    figures = taps.taps_from_reads(side_reads(np.array(WEIGHTS) * UNIT))
    assert figures["taps"] == pytest.approx(np.array(SIGNS) * np.array(WEIGHTS) * UNIT, abs=1e-15)
    assert figures["unit"] == pytest.approx(UNIT)
    assert figures["full_scale"] == pytest.approx(64 * UNIT)
    # in the all-zero pattern the even and odd taps each put 32 units on one side
    assert figures["outp_zero"] == pytest.approx(32 * UNIT)
    assert figures["outn_zero"] == pytest.approx(32 * UNIT)
    assert taps.cell_unit_ratio(figures["taps"]) == pytest.approx(1.0)
    rejection, ok = taps.rejection_figures(figures["taps"])
    assert rejection == pytest.approx(grid_rejection_db()[0], abs=1e-6)
    assert ok == 1


def test_common_current_does_not_move_the_taps():
    figures = taps.taps_from_reads(side_reads(np.array(WEIGHTS) * UNIT, leak=5e-6))
    assert figures["taps"] == pytest.approx(np.array(SIGNS) * np.array(WEIGHTS) * UNIT, abs=1e-15)


def test_a_doubled_cell_on_tap_0_shows_in_the_ratio():
    cells = np.array(WEIGHTS) * UNIT
    cells[0] *= 2
    ratio = taps.cell_unit_ratio(taps.taps_from_reads(side_reads(cells))["taps"])
    assert ratio == pytest.approx(2 / (65 / 64))


def test_a_uniform_gain_leaves_the_ratio_and_a_lost_unit_fails_rejection():
    scaled = taps.taps_from_reads(side_reads(np.array(WEIGHTS) * UNIT * 1.013))["taps"]
    assert taps.cell_unit_ratio(scaled) == pytest.approx(1.0)
    short = np.array(WEIGHTS, dtype=float)
    short[7] -= 1
    rejection, ok = taps.rejection_figures(taps.taps_from_reads(side_reads(short * UNIT))["taps"])
    assert rejection < 38.0 and ok == 0


def test_reversed_sign_fails():
    figures = taps.taps_from_reads(side_reads(np.array(WEIGHTS) * UNIT))
    flipped = -figures["taps"]
    with pytest.raises(ValueError):
        taps.cell_unit_ratio(flipped)


@pytest.mark.parametrize("garbled", ["short", "nan", "empty", "dead"])
def test_garbled_reads_fail(garbled):
    reads = side_reads(np.array(WEIGHTS) * UNIT)
    if garbled == "short":
        reads = reads[:-1]
    elif garbled == "nan":
        reads[3, 0] = np.nan
    elif garbled == "empty":
        reads = np.zeros((0, 2))
    elif garbled == "dead":
        reads = np.zeros_like(reads)
    with pytest.raises(ValueError):
        taps.taps_from_reads(reads)


# SWEEP READS

def sweep_table(values, select=None):
    select = np.arange(len(values), dtype=float) if select is None else select
    values = np.asarray(values, dtype=float)
    return {"v(select)": select, "i(vvldp)": -values[:, 0], "i(vvldn)": -values[:, 1]}


def test_state_reads_take_whole_numbered_points():
    values = np.array([[1e-3, 2e-3], [3e-3, 4e-3], [5e-3, 6e-3]])
    assert trim.state_reads(sweep_table(values), range(3)) == pytest.approx(values)
    # a sweep over codes 12 to 14 is read at those selector values
    assert trim.state_reads(sweep_table(values, np.array([12.0, 13.0, 14.0])), [12, 13, 14]) == pytest.approx(values)
    with pytest.raises(ValueError):
        trim.state_reads(sweep_table(values, np.array([0.0, 0.5, 1.0])), range(3))
    with pytest.raises(ValueError):
        trim.state_reads(sweep_table(values), range(4))


def test_sweep_deck_needs_two_states_and_a_condition():
    states = trim.full_scale_states([16])
    deck = trim.sweep_deck("h.spice", "n.spice", states, [(1.8, 27), (1.62, -40)], "run")
    assert deck.count("dc vselect 0 1 1") == 2
    assert "alter vvdda = 1.62" in deck and "option temp=-40" in deck
    with pytest.raises(ValueError):
        trim.sweep_deck("h.spice", "n.spice", states[:1], [(1.8, 27)], "run")
    with pytest.raises(ValueError):
        trim.sweep_deck("h.spice", "n.spice", states, [], "run")


def test_full_scale_from_both_patterns():
    states = trim.full_scale_states([15, 16])
    reads = []
    for code, levels in states:
        current = (56 + code) / 72 * 2e-3
        reads.append((current, 0.0) if levels[0][0] == 1 else (0.0, current * 1.001))
    by_code = trim.full_scale_from_reads(states, reads)
    assert by_code[16] == pytest.approx(2e-3 * 1.0005)
    assert by_code[15] == pytest.approx(71 / 72 * 2e-3 * 1.0005)
    with pytest.raises(ValueError):
        trim.full_scale_from_reads(states[:3], reads[:3])


def test_reset_full_scale_adds_both_loads():
    reads = np.array([[(56 + code) / 144 * 2e-3] * 2 for code in range(32)])
    by_code = trim.reset_full_scale(range(32), reads)
    assert by_code[16] == pytest.approx(2e-3)
    assert by_code[0] == pytest.approx(56 / 72 * 2e-3)
    window = trim.reset_full_scale(trim.SEARCH_WINDOW, reads[12:21])
    assert sorted(window) == list(range(12, 21)) and window[16] == pytest.approx(2e-3)
    reads[5, 1] = 0.0
    with pytest.raises(ValueError):
        trim.reset_full_scale(range(32), reads)
    with pytest.raises(ValueError):
        trim.reset_full_scale(range(32), reads[:31])


# JUDGED FIGURES

def test_judged_figures_per_temperature_and_worst_in_both_orders():
    cold = {16: 2.010e-3, 15: 1.982e-3}
    hot = {16: 2.030e-3, 15: 2.002e-3}
    figures, worst = trim.judged_figures(15, {"n40": cold, "125": hot})
    assert figures["n40"]["untrimmed_error_pct"] == pytest.approx(0.5)
    assert figures["n40"]["trimmed_error_pct"] == pytest.approx(0.9)
    assert figures["125"]["trimmed_error_pct"] == pytest.approx(0.1)
    assert worst == pytest.approx({"untrimmed_error_pct": 1.5, "trimmed_error_pct": 0.9})
    _, swapped = trim.judged_figures(15, {"125": hot, "n40": cold})
    assert swapped == pytest.approx(worst)


def test_judged_figures_need_both_codes():
    with pytest.raises(ValueError):
        trim.judged_figures(15, {"27": {16: 2e-3}})
    with pytest.raises(ValueError):
        trim.judged_figures(16, {})


def test_windowed_search_widens_only_from_an_edge():
    calls = []

    def reader(gain):
        def read(codes):
            calls.append(tuple(codes))
            return {code: 2e-3 * (56 + code) / 72 * gain for code in codes}
        return read

    assert trim.windowed_search(reader(1.0))[0] == 16
    assert calls == [trim.SEARCH_WINDOW]

    # 10% low needs code 24, outside the window, so every code is read
    calls.clear()
    code, searched = trim.windowed_search(reader(0.9))
    assert code == 24 and len(searched) == 32
    assert calls == [trim.SEARCH_WINDOW, tuple(range(32))]

    # 10% high needs code 9, on the other side
    calls.clear()
    assert trim.windowed_search(reader(1.1))[0] == 9
    assert len(calls) == 2
