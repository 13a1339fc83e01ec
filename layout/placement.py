"""Common-centroid placement of the unit array: search, table writer and reader."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap.coefficients import SIGNS, TAPS, WEIGHTS, noise_forms, score_db, taps_rejection_db  # noqa: E402

GRID = 10
CORE = 8
PAD_SLOTS = 8
CENTRE = (GRID - 1) / 2
GRADIENT = 0.03  # relative current change from one edge of the grid to the other
TABLE = Path(__file__).resolve().parent / "crosstap_unit_array_placement.txt"

# Each pair of core rows r and 7 - r holds four taps: k and 15 - k of two weights.
# Every tap then owns two tap-line tracks, one in each row, each with four gates (cells and pads).
ROW_PAIRS = (
    (3, (2, 5, 10, 13)),
    (2, (3, 4, 11, 12)),
    (1, (0, 6, 9, 15)),
    (0, (1, 7, 8, 14)),
)
GATES_PER_ROW = 4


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
    tap = int(token)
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


def check_table(grid, pads):
    """Raise ValueError unless the table holds the weights, a full dummy ring and equal gate loads."""
    ring = [place for place in grid if min(place) == 0 or max(place) == GRID - 1]
    if any(grid[place] is not None for place in ring) or any(grid[place] is None for place in grid if place not in ring):
        raise ValueError("the dummy ring must surround a full 8 x 8 core")
    counts = [len(places) for places in cells_of(grid).values()]
    if tuple(counts) != WEIGHTS:
        raise ValueError(f"cells per tap {counts}, not {list(WEIGHTS)}")
    for row in range(GRID):
        gates = {}
        for tap in [grid[column, row] for column in range(GRID)] + pads[row]:
            if tap is not None:
                gates[tap] = gates.get(tap, 0) + 1
        if row in (0, GRID - 1):
            if gates:
                raise ValueError(f"dummy row {row} holds cells or pads")
        elif len(gates) != 4 or set(gates.values()) != {GATES_PER_ROW}:
            raise ValueError(f"row {row}: every tap line needs {GATES_PER_ROW} gates on its track, found {gates}")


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
    small, large = sorted(taps, key=lambda tap: WEIGHTS[tap])
    found = {}
    for chosen in itertools.combinations(range(len(places)), WEIGHTS[small]):
        split = {place: (small if index in chosen else large) for index, place in enumerate(places)}
        rows = {}
        for place, tap in split.items():
            rows[tap, place[1]] = rows.get((tap, place[1]), 0) + 1
        if max(rows.values()) <= GATES_PER_ROW:
            key = tuple(sum(places[index][axis] - CENTRE for index in chosen) for axis in (0, 1))
            found.setdefault(key, split)
    return found


def _symmetric_pair(columns, row_pair, taps):
    """Two taps of eight cells, each at the centre: four columns in one row, the mirrored four in the other."""
    lower, upper = row_pair
    even, odd = [tap for tap in taps if WEIGHTS[tap] == CORE]
    mine = (columns[0], columns[2], columns[5], columns[7])
    grid = {}
    for column in columns:
        grid[column, lower] = even if column in mine else odd
        grid[column, upper] = odd if column in mine else even
    return grid


def _pads(grid, row, taps):
    """Pad slots of a row: each tap of the row gets its gates up to four."""
    slots = []
    for tap in taps:
        cells = sum(1 for column in range(GRID) if grid[column, row] == tap)
        slots += [tap] * (GATES_PER_ROW - cells)
    return slots + [None] * (PAD_SLOTS - len(slots))


def search():
    columns = list(range(1, CORE + 1))
    forms = noise_forms()
    grid = {(column, row): None for column in range(GRID) for row in range(GRID)}
    for core_row, taps in ROW_PAIRS:
        rows = (core_row + 1, CORE - core_row)
        if all(WEIGHTS[tap] in (0, CORE) for tap in taps):
            grid.update(_symmetric_pair(columns, rows, taps))
            continue
        candidates = _options(columns, rows, taps)
        best, best_key = None, None
        for chunk in range(0, len(candidates), 20000):
            part = candidates[chunk:chunk + 20000]
            scores = []
            for axis in (0, 1):
                for sign in (1, -1):
                    weights = np.zeros((len(part), TAPS))
                    for index, candidate in enumerate(part):
                        for place, tap in candidate.items():
                            weights[index, tap] += 1 + sign * GRADIENT * (place[axis] - CENTRE) / GRID
                    for tap in range(TAPS):
                        if tap not in taps:
                            weights[:, tap] = WEIGHTS[tap]
                    scores.append(score_db(weights, forms))
            worst = np.min(scores, axis=0)
            # closest pairs first, then centroids nearest the centre, then the least rejection lost
            for index, candidate in enumerate(part):
                pairs, centre = _distances(candidate, taps)
                key = (-pairs, -centre, float(worst[index]))
                if best_key is None or key > best_key:
                    best, best_key = candidate, key
        grid.update(best)
    pads = {row: [None] * PAD_SLOTS for row in range(GRID)}
    for core_row, taps in ROW_PAIRS:
        for row in (core_row + 1, CORE - core_row):
            pads[row] = _pads(grid, row, taps)
    return grid, pads


def _distances(candidate, taps):
    """Sum of squared distances between the centroids of taps k and 15 - k, and from each centroid to the centre."""
    centroids = {tap: np.mean([place for place, owner in candidate.items() if owner == tap], axis=0) for tap in taps}
    pairs = sum(float(np.sum((centroids[tap] - centroids[TAPS - 1 - tap]) ** 2)) for tap in taps)
    centre = sum(float(np.sum((centroids[tap] - CENTRE) ** 2)) for tap in taps)
    return round(pairs, 6), round(centre, 6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write the table")
    args = parser.parse_args()
    grid, pads = search()
    check_table(grid, pads)
    check_centroids(grid)
    rejection = gradient_rejection_db(grid)
    print(f"rejection under a {GRADIENT:.0%} gradient: x {rejection[0]:.2f} dB, y {rejection[1]:.2f} dB")
    if args.write:
        write_table(grid, pads, TABLE, [
            "Generated by layout/placement.py (make placement). Do not edit by hand.",
            "Unit array grid, top row first: tap of each unit cell, D for a dummy; after '|' the row's gate pads, by tap.",
        ])


if __name__ == "__main__":
    main()
