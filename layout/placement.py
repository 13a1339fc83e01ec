"""Common-centroid placement of the unit array: search, table writer and reader."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import grid as rejection_grid  # noqa: E402
from crosstap.coefficients import SIGNS, TAPS, WEIGHTS  # noqa: E402

GRID = 10
CORE = 8
PAD_SLOTS = 8
CENTRE = (GRID - 1) / 2
GRADIENT = 0.03  # relative current change from one edge of the grid to the other
TABLE = Path(__file__).resolve().parent / "crosstap_unit_array_placement.txt"

# Every tap line carries the switch pairs of the heaviest tap, split over its two tracks.
GATES = max(WEIGHTS)
GATES_PER_ROW = (GATES // 2, (GATES + 1) // 2)

# Each pair of core rows r and 7 - r holds two even taps of 8 cells together and two odd taps of
# 8 cells together. The odd weights sit in the inner pairs, where a split of 4 and 3 cells over
# the two rows leaves a tap's centroid least off the centre.
ROW_PAIRS = (
    (3, (0, 10, 11, 15)),
    (2, (2, 7, 8, 13)),
    (1, (1, 4, 6, 9)),
    (0, (3, 5, 12, 14)),
)
SEARCH_RECORDS = 16  # grid records of lowest ideal rejection that score the search's ties


# TABLE

def read_table(path=TABLE):
    """Grid {(column, row): tap or None for a dummy} and pad slots {row: [tap or None]}, row 0 at the bottom."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) != GRID:
        raise ValueError(f"{path}: {GRID} rows expected, found {len(lines)}")
    grid, pads = {}, {}
    for number, tokens in enumerate(lines):
        row = GRID - 1 - number
        if len(tokens) != GRID + 1 + PAD_SLOTS or tokens[GRID] != "|":
            raise ValueError(f"{path}: row {row} needs {GRID} cells, '|' and {PAD_SLOTS} pad slots")
        for column, token in enumerate(tokens[:GRID]):
            grid[column, row] = None if token == "D" else _tap(token, path)
        pads[row] = [None if token == "-" else _tap(token, path) for token in tokens[GRID + 1:]]
    return grid, pads


def _tap(token, path):
    try:
        tap = int(token)
    except ValueError:
        raise ValueError(f"{path}: '{token}' is no tap") from None
    if not 0 <= tap < TAPS:
        raise ValueError(f"{path}: no tap {token}")
    return tap


def write_table(grid, pads, path, header):
    lines = [f"# {line}" for line in header]
    for row in range(GRID - 1, -1, -1):
        cells = ["D" if grid[column, row] is None else f"{grid[column, row]:d}" for column in range(GRID)]
        slots = ["-" if tap is None else f"{tap:d}" for tap in pads[row]]
        lines.append(" ".join(f"{token:>2}" for token in cells) + " | " + " ".join(f"{token:>2}" for token in slots))
    Path(path).write_text("\n".join(lines) + "\n")


# CHECKS

def cells_of(grid):
    """{tap: array of (column, row)} of the unit cells."""
    found = {tap: [] for tap in range(TAPS)}
    for place, tap in grid.items():
        if tap is not None:
            found[tap].append(place)
    return {tap: np.array(places, dtype=float).reshape(-1, 2) for tap, places in found.items()}


def row_gates(grid, pads, row):
    """{tap: gates on its track in the row}, cells and pads."""
    gates = {}
    for tap in [grid[column, row] for column in range(GRID)] + pads[row]:
        if tap is not None:
            gates[tap] = gates.get(tap, 0) + 1
    return gates


def check_table(grid, pads):
    """Raise ValueError unless the table holds the weights, a full dummy ring and equal gate loads."""
    ring = [place for place in grid if min(place) == 0 or max(place) == GRID - 1]
    if any(grid[place] is not None for place in ring) or any(grid[place] is None for place in grid if place not in ring):
        raise ValueError("the dummy ring must surround a full 8 x 8 core")
    counts = [len(places) for places in cells_of(grid).values()]
    if tuple(counts) != WEIGHTS:
        raise ValueError(f"cells per tap {counts}, not {list(WEIGHTS)}")
    totals = {tap: [] for tap in range(TAPS)}
    for row in range(GRID):
        gates = row_gates(grid, pads, row)
        if row in (0, GRID - 1):
            if gates:
                raise ValueError(f"dummy row {row} holds cells or pads")
            continue
        if len(gates) != 4 or not set(gates.values()) <= set(GATES_PER_ROW):
            raise ValueError(f"row {row}: four tap tracks of {' or '.join(map(str, GATES_PER_ROW))} gates each needed, found {gates}")
        for tap, count in gates.items():
            totals[tap].append(count)
    for tap, tracks in totals.items():
        if len(tracks) != 2 or sum(tracks) != GATES:
            raise ValueError(f"tap {tap}: two tracks with {GATES} gates in all needed, found {tracks}")


def centroid_offsets(grid):
    """Offsets from the array centre of the even-tap and odd-tap centroids, in cell pitches."""
    taps = cells_of(grid)
    even = np.vstack([taps[tap] for tap in range(0, TAPS, 2)])
    odd = np.vstack([taps[tap] for tap in range(1, TAPS, 2)])
    return even.mean(axis=0) - CENTRE, odd.mean(axis=0) - CENTRE


def check_centroids(grid):
    """Raise ValueError unless the even-tap and the odd-tap centroids both lie exactly at the centre."""
    even, odd = centroid_offsets(grid)
    if np.any(np.abs(even) > 1e-9) or np.any(np.abs(odd) > 1e-9):
        raise ValueError(f"centroids off the centre: even {even.tolist()}, odd {odd.tolist()} cell pitches")


def tap_centroids(grid):
    """{tap: centroid offset from the centre} of the taps that hold cells."""
    return {tap: places.mean(axis=0) - CENTRE for tap, places in cells_of(grid).items() if len(places)}


def tap_currents(grid, gradient, axis):
    """Relative current of each tap under a linear gradient across the grid along axis (0: x, 1: y)."""
    return np.array([np.sum(1 + gradient * (places[:, axis] - CENTRE) / GRID) if len(places) else 0.0
                     for places in cells_of(grid).values()])


def taps_rejection_db(taps):
    """Worst ideal rejection over the scored grid of records of the signed taps."""
    return rejection_grid.taps_grid_rejection_db(taps)


def gradient_rejection_db(grid, gradient=GRADIENT):
    """Rejection of the signed taps under the gradient in x and in y, each the worse of both signs."""
    return tuple(min(taps_rejection_db(tap_currents(grid, sign * gradient, axis) * np.array(SIGNS)) for sign in (1, -1))
                 for axis in (0, 1))


# SEARCH

def _options(columns, row_pair, taps):
    """Splits of the 16 places of a row pair among its taps that keep both parity centroids central.

    A linear gradient sees a split only through each tap's sum of offsets from the centre, so one
    split is kept for each distinct set of sums.
    """
    lower, upper = row_pair
    places = [(column, lower) for column in columns] + [(column, upper) for column in columns]
    even = [tap for tap in taps if tap % 2 == 0]
    odd = [tap for tap in taps if tap % 2 == 1]
    options = {}
    for even_low in itertools.combinations(range(CORE), CORE // 2):
        for even_high in itertools.combinations(range(CORE), CORE // 2):
            even_places = [places[i] for i in even_low] + [places[CORE + i] for i in even_high]
            if sum(place[0] for place in even_places) != CENTRE * len(even_places):
                continue
            odd_places = [place for place in places if place not in even_places]
            for even_key, even_split in _splits(even_places, even).items():
                for odd_key, odd_split in _splits(odd_places, odd).items():
                    options.setdefault(even_key + odd_key, {**even_split, **odd_split})
    return list(options.values())


def _splits(places, taps):
    """{offset sums of the smaller tap: split} of eight places between two taps of one parity, at most four cells a row each."""
    small, large = sorted(taps, key=lambda tap: (WEIGHTS[tap], tap))
    found = {}
    for chosen in itertools.combinations(range(len(places)), WEIGHTS[small]):
        split = {place: (small if index in chosen else large) for index, place in enumerate(places)}
        rows = {}
        for place, tap in split.items():
            rows[tap, place[1]] = rows.get((tap, place[1]), 0) + 1
        if max(rows.values()) <= max(GATES_PER_ROW):
            key = tuple(sum(places[index][axis] - CENTRE for index in chosen) for axis in (0, 1))
            found.setdefault(key, split)
    return found


def _distances(candidate, taps):
    """Sum of squared distances from each centroid to the centre, and between the centroids of taps k and 15 - k of the row pair."""
    centroids = {tap: np.mean([place for place, owner in candidate.items() if owner == tap], axis=0) for tap in taps}
    centre = sum(float(np.sum((centroids[tap] - CENTRE) ** 2)) for tap in taps)
    pairs = sum(float(np.sum((centroids[tap] - centroids[TAPS - 1 - tap]) ** 2)) for tap in taps if TAPS - 1 - tap in taps)
    return round(centre, 6), round(pairs, 6)


def _pads(grid, rows, taps):
    """Pad slots of both rows of a pair, with 4 gates on each tap's track in one row and 3 in the other.

    A tap with more cells in one row takes its 4 there, and the others are shared out to even the rows' pads.
    """
    cells = {(tap, row): sum(1 for column in range(GRID) if grid[column, row] == tap) for tap in taps for row in rows}
    low, high = GATES_PER_ROW
    best = None
    for choice in itertools.product((0, 1), repeat=len(taps)):
        gates = {}
        for tap, full in zip(taps, choice):
            gates[tap, rows[full]] = high
            gates[tap, rows[1 - full]] = low
        if any(cells[key] > gates[key] for key in gates):
            continue
        spread = abs(sum(gates[tap, rows[0]] for tap in taps) - sum(gates[tap, rows[1]] for tap in taps))
        if best is None or spread < best[0]:
            best = (spread, gates)
    if best is None:
        raise ValueError(f"rows {rows}: no split of {GATES} gates fits the cells")
    slots = {}
    for row in rows:
        row_slots = [tap for tap in taps for _ in range(best[1][tap, row] - cells[tap, row])]
        if len(row_slots) > PAD_SLOTS:
            raise ValueError(f"row {row} needs {len(row_slots)} pads")
        slots[row] = row_slots + [None] * (PAD_SLOTS - len(row_slots))
    return slots


def search():
    columns = list(range(1, CORE + 1))
    ranked = rejection_grid.ranked(WEIGHTS)[:SEARCH_RECORDS]
    forms = rejection_grid.forms([record for record, _ in ranked])
    grid = {(column, row): None for column in range(GRID) for row in range(GRID)}
    for core_row, taps in ROW_PAIRS:
        rows = (core_row + 1, CORE - core_row)
        candidates = _options(columns, rows, taps)

        # centroids nearest the centre, then the closest pairs, then the least rejection lost
        keys = [_distances(candidate, taps) for candidate in candidates]
        nearest = min(keys)
        tied = [candidate for candidate, key in zip(candidates, keys) if key == nearest]
        scores = []
        for axis in (0, 1):
            for sign in (1, -1):
                currents = np.tile(np.array(WEIGHTS, dtype=float), (len(tied), 1))
                for index, candidate in enumerate(tied):
                    for tap in taps:
                        currents[index, tap] = 0.0
                    for place, tap in candidate.items():
                        currents[index, tap] += 1 + sign * GRADIENT * (place[axis] - CENTRE) / GRID
                scores.append(forms.rejection_db(currents * np.array(SIGNS)).min(axis=1))
        worst = np.min(scores, axis=0)
        grid.update(tied[int(np.argmax(worst))])
    pads = {row: [None] * PAD_SLOTS for row in range(GRID)}
    for core_row, taps in ROW_PAIRS:
        pads.update(_pads(grid, (core_row + 1, CORE - core_row), taps))
    return grid, pads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write the table")
    args = parser.parse_args()
    grid, pads = search()
    check_table(grid, pads)
    check_centroids(grid)
    ideal = taps_rejection_db(np.array(WEIGHTS, dtype=float) * np.array(SIGNS))
    rejection = gradient_rejection_db(grid)
    print(f"worst of the grid: ideal {ideal:.2f} dB; under a {GRADIENT:.0%} gradient x {rejection[0]:.2f} dB, y {rejection[1]:.2f} dB")
    for tap, offset in tap_centroids(grid).items():
        print(f"tap {tap:2d}: {WEIGHTS[tap]} cells, centroid {offset[0]:+.3f} {offset[1]:+.3f}")
    if args.write:
        write_table(grid, pads, TABLE, [
            "Generated by layout/placement.py (make placement). Do not edit by hand.",
            "Unit array grid, top row first: tap of each unit cell, D for a dummy; after '|' the row's gate pads, by tap.",
        ])


if __name__ == "__main__":
    main()
