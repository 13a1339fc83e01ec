import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import placement  # noqa: E402
from crosstap.coefficients import SIGNS, WEIGHTS, ideal_rejection_db  # noqa: E402

TABLE = Path(__file__).resolve().parent.parent / "layout" / "crosstap_unit_array_placement.txt"


@pytest.fixture(scope="module")
def table():
    return placement.read_table(TABLE)


def mirrored_grid():
    """Taps 2 to 7 fill the lower half of the core column by column, and tap 15 - k lies at the point mirror of tap k."""
    grid = {(column, row): None for column in range(10) for row in range(10)}
    lower = [(column, row) for column in range(1, 9) for row in range(1, 5)]
    for tap in range(2, 8):
        for _ in range(WEIGHTS[tap]):
            column, row = lower.pop(0)
            grid[column, row] = tap
            grid[9 - column, 9 - row] = 15 - tap
    return grid


# TABLE

def test_table_holds_the_weights_ring_and_equal_gate_loads(table):
    placement.check_table(*table)


def test_even_and_odd_centroids_lie_exactly_at_the_centre(table):
    grid, _ = table
    placement.check_centroids(grid)
    even, odd = placement.centroid_offsets(grid)
    assert np.all(even == 0.0) and np.all(odd == 0.0)


def test_taps_k_and_15_minus_k_lie_close_and_central(table):
    centroids = placement.tap_centroids(table[0])
    for tap in range(2, 8):
        apart = np.hypot(*(centroids[tap] - centroids[15 - tap]))
        # a single cell can only sit next to its partner
        assert apart <= (1.0 if WEIGHTS[tap] == 1 else 0.15), (tap, apart)
        assert np.hypot(*centroids[tap]) <= 1.0 / WEIGHTS[tap] ** 0.5 + 1e-9, tap


def test_rejection_under_a_3_percent_gradient(table):
    ideal = ideal_rejection_db()[0]
    along_x, along_y = placement.gradient_rejection_db(table[0])
    print(f"ideal {ideal:.2f} dB; 3% gradient in x {along_x:.2f} dB, in y {along_y:.2f} dB")
    assert min(along_x, along_y) >= ideal - 0.15


def test_dc_zero_holds_under_gradients(table):
    for axis in (0, 1):
        signed = placement.tap_currents(table[0], 0.03, axis) * np.array(SIGNS)
        assert abs(signed.sum()) < 1e-12


def test_mirrored_table_is_refused():
    grid = mirrored_grid()
    assert [len(places) for places in placement.cells_of(grid).values()] == list(WEIGHTS)
    with pytest.raises(ValueError, match="centroids"):
        placement.check_centroids(grid)
    left = (placement.tap_currents(grid, 0.03, 0) * np.array(SIGNS)).sum()
    assert abs(left) > 0.05
    along_x, along_y = placement.gradient_rejection_db(grid)
    print(f"mirrored placement, 3% gradient: {left:.3f} unit at DC; x {along_x:.2f} dB, y {along_y:.2f} dB")


# GRADIENT

def test_tap_currents_follow_the_gradient_along_its_axis():
    grid = {(column, row): None for column in range(10) for row in range(10)}
    grid[9, 0] = 3
    grid[0, 9] = 4
    along_x = placement.tap_currents(grid, 0.03, 0)
    along_y = placement.tap_currents(grid, 0.03, 1)
    assert along_x[3] == pytest.approx(1.0135) and along_x[4] == pytest.approx(0.9865)
    assert along_y[3] == pytest.approx(0.9865) and along_y[4] == pytest.approx(1.0135)
    assert along_x[0] == 0.0


@pytest.mark.parametrize("figures", [(30.0, 35.0), (35.0, 30.0)])
def test_gradient_rejection_takes_the_worse_sign(table, monkeypatch, figures):
    calls = iter(figures * 2)
    monkeypatch.setattr(placement, "taps_rejection_db", lambda taps: next(calls))
    assert placement.gradient_rejection_db(table[0]) == (30.0, 30.0)


# BAD INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        placement.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["drop a row", "unknown tap", "garbled token", "no separator"])
def test_garbled_table_fails(tmp_path, damage):
    lines = TABLE.read_text().splitlines()
    row = next(n for n, line in enumerate(lines) if not line.startswith("#") and " 5 " in line)
    if damage == "drop a row":
        del lines[row]
    elif damage == "unknown tap":
        lines[row] = lines[row].replace(" 5 ", " 16 ", 1)
    elif damage == "garbled token":
        lines[row] = lines[row].replace(" 5 ", " x ", 1)
    else:
        lines[row] = lines[row].replace("|", " ")
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        placement.read_table(path)


def test_a_cell_moved_to_another_tap_fails(table):
    grid, pads = table
    grid = dict(grid)
    place = next(place for place, tap in grid.items() if tap == 8)
    grid[place] = 6
    with pytest.raises(ValueError):
        placement.check_table(grid, pads)
