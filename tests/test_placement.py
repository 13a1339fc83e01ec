import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import placement  # noqa: E402
from crosstap.coefficients import SIGNS, WEIGHTS  # noqa: E402

TABLE = Path(__file__).resolve().parent.parent / "layout" / "crosstap_unit_array_placement.txt"


@pytest.fixture(scope="module")
def table():
    return placement.read_table(TABLE)


def mirrored_grid(grid):
    """The table with its lowest core row mirrored left to right, which keeps every tap's cell count."""
    grid = dict(grid)
    row = [grid[column, 1] for column in range(1, 9)]
    for column, tap in zip(range(1, 9), reversed(row)):
        grid[column, 1] = tap
    return grid


# TABLE

def test_table_holds_the_weights_ring_and_equal_gate_loads(table):
    placement.check_table(*table)


def test_every_tap_line_carries_seven_gates_over_two_tracks(table):
    grid, pads = table
    totals = {tap: [] for tap in range(16)}
    for row in range(1, 9):
        for tap, count in placement.row_gates(grid, pads, row).items():
            totals[tap].append(count)
    assert all(sorted(tracks) == [3, 4] for tracks in totals.values()), totals
    assert sum(tap is not None for slots in pads.values() for tap in slots) == 48


def test_even_and_odd_centroids_lie_exactly_at_the_centre(table):
    grid, _ = table
    placement.check_centroids(grid)
    even, odd = placement.centroid_offsets(grid)
    assert np.all(even == 0.0) and np.all(odd == 0.0)


def test_taps_lie_as_central_as_their_weights_allow(table):
    centroids = placement.tap_centroids(table[0])
    for tap, offset in centroids.items():
        if WEIGHTS[tap] % 2 == 0:
            # an even count splits equally over the two rows of its pair
            assert np.all(offset == 0.0), (tap, offset)
        else:
            assert np.hypot(*offset) <= 1.0 / WEIGHTS[tap] ** 0.5 + 1e-9, (tap, offset)
    # the single cells of taps 0 and 15 are neighbours
    assert np.hypot(*(centroids[0] - centroids[15])) == pytest.approx(1.0)


def test_rejection_under_a_3_percent_gradient(table):
    ideal = placement.taps_rejection_db(np.array(WEIGHTS, dtype=float) * np.array(SIGNS))
    along_x, along_y = placement.gradient_rejection_db(table[0])
    print(f"worst of the scored grid (crosstap.grid.taps_grid_rejection_db): ideal {ideal:.2f} dB; "
          f"3% gradient in x {along_x:.2f} dB, in y {along_y:.2f} dB")
    assert min(along_x, along_y) >= ideal - 0.15


def test_dc_zero_holds_under_gradients(table):
    for axis in (0, 1):
        signed = placement.tap_currents(table[0], 0.03, axis) * np.array(SIGNS)
        assert abs(signed.sum()) < 1e-12


def test_mirrored_table_is_refused(table):
    grid = mirrored_grid(table[0])
    assert [len(places) for places in placement.cells_of(grid).values()] == list(WEIGHTS)
    with pytest.raises(ValueError, match="centroids"):
        placement.check_centroids(grid)
    left = (placement.tap_currents(grid, 0.03, 0) * np.array(SIGNS)).sum()
    assert abs(left) > 0.02
    along_x, along_y = placement.gradient_rejection_db(grid)
    print(f"lowest core row mirrored, 3% gradient: {left:.3f} unit at DC; x {along_x:.2f} dB, y {along_y:.2f} dB")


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


def test_a_missing_pad_fails(table):
    grid, pads = table
    pads = {row: list(slots) for row, slots in pads.items()}
    pads[4][0] = None
    with pytest.raises(ValueError, match="gates"):
        placement.check_table(grid, pads)
