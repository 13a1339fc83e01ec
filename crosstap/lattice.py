"""Exact search of the tap weights: every set of units whose worst-record rejection can reach a bound."""

import numpy as np

CHUNK_ROWS = 200_000
MAX_LEAVES = 20_000_000


def _parametrise(taps, units):
    """h = E y + b: the last even and the last odd tap take what the others leave of each sign's units."""
    free = taps - 2
    expand = np.zeros((taps, free))
    expand[:free, :free] = np.eye(free)
    expand[taps - 2, 0:free:2] = -1.0
    expand[taps - 1, 1:free:2] = -1.0
    offset = np.zeros(taps)
    offset[taps - 2] = units
    offset[taps - 1] = units
    return expand, offset


class _Ellipsoid:
    """One record's bound: noise(h) <= hold (2 units)^2 / T, written about its centre in y."""

    def __init__(self, form, hold, expand, offset, signs, units, bound_linear):
        signed_form = form * np.outer(signs, signs)
        a = expand.T @ signed_form @ expand
        linear = expand.T @ signed_form @ offset
        constant = offset @ signed_form @ offset
        self.centre = -np.linalg.solve(a, linear)
        floor = constant + linear @ self.centre
        self.budget = hold * (2 * units) ** 2 / bound_linear - floor
        self.r = np.linalg.cholesky(a).T        # a = r^T r, r upper triangular


def search(forms, taps, units, bound_db, cap=None, prune=24):
    """Every weight set (taps non-negative, units of each sign) whose worst rejection over the forms'
    records is at least bound_db, with that worst, best first.

    forms has hold (records), noise (records, taps, taps) and rejection_db(signed taps). The gain at
    any carrier is at most (2 units)^2, so each record bounds the noise of a set that reaches bound_db
    by an ellipsoid; the lattice points inside the most binding ellipsoids are enumerated exactly,
    one coordinate at a time, and every point found is scored on all records.
    """
    cap = units if cap is None else int(cap)
    signs = np.where(np.arange(taps) % 2 == 0, 1.0, -1.0)
    expand, offset = _parametrise(taps, units)
    free = taps - 2
    bound_linear = 10 ** (bound_db / 10)

    # the records whose ellipsoids prune: the lowest for a flat set, then every record in turn
    flat = np.full(taps, 2 * units / taps) * signs
    order = np.argsort(forms.rejection_db(flat)[0])[:prune]
    shells = [_Ellipsoid(forms.noise[i], forms.hold[i], expand, offset, signs, units, bound_linear) for i in order]
    if any(shell.budget < 0 for shell in shells):
        return [], 0
    centres = np.array([shell.centre for shell in shells])          # (K, free)
    diagonal = np.array([np.diag(shell.r) for shell in shells])     # (K, free)
    upper = np.array([shell.r for shell in shells])                 # (K, free, free)
    budget = np.array([shell.budget for shell in shells])           # (K,)
    parity = np.arange(free) % 2

    found = []
    visited = [0]

    def descend(level, assigned, partial):
        if level < 0:
            leaves(assigned)
            return
        # centre of coordinate `level` in each ellipsoid, given the coordinates above it
        if level + 1 < free:
            shifted = assigned[:, None, level + 1:] - centres[None, :, level + 1:]          # (rows, K, n)
            pull = np.einsum("rkn,kn->rk", shifted, upper[:, level, level + 1:]) / diagonal[None, :, level]
        else:
            pull = np.zeros((assigned.shape[0], len(shells)))
        centre = centres[None, :, level] - pull
        room = np.clip(budget[None, :] - partial, 0.0, None)
        radius = np.sqrt(room) / diagonal[None, :, level]
        low = np.ceil(np.max(centre - radius, axis=1) - 1e-9)
        high = np.floor(np.min(centre + radius, axis=1) + 1e-9)

        # units left for this sign, and enough room below for the rest to fit under the cap
        same = parity == parity[level]
        used = assigned[:, same & (np.arange(free) > level)].sum(axis=1)
        rest = int(np.sum(same & (np.arange(free) < level))) + 1
        low = np.maximum(low, np.maximum(0, units - used - rest * cap))
        high = np.minimum(high, np.minimum(cap, units - used))
        counts = np.clip(high - low + 1, 0, None).astype(np.int64)
        if counts.sum() == 0:
            return
        rows = np.repeat(np.arange(assigned.shape[0]), counts)
        steps = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
        values = low[rows] + steps
        child = assigned[rows].copy()
        child[:, level] = values
        grown = partial[rows] + (diagonal[None, :, level] * (values[:, None] - centre[rows])) ** 2
        keep = np.all(grown <= budget[None, :] * (1 + 1e-12), axis=1)
        child, grown = child[keep], grown[keep]
        for start in range(0, child.shape[0], CHUNK_ROWS):
            descend(level - 1, child[start:start + CHUNK_ROWS], grown[start:start + CHUNK_ROWS])

    def leaves(assigned):
        visited[0] += assigned.shape[0]
        if visited[0] > MAX_LEAVES:
            raise RuntimeError(f"more than {MAX_LEAVES} lattice points inside the bound; the search is undecided")
        weights = assigned @ expand.T + offset
        fits = np.all((weights >= 0) & (weights <= cap), axis=1)
        weights = np.rint(weights[fits]).astype(int)
        if weights.size == 0:
            return
        worst = forms.rejection_db(weights * signs).min(axis=1)
        for row in np.flatnonzero(worst >= bound_db):
            found.append((float(worst[row]), tuple(int(v) for v in weights[row])))

    descend(free - 1, np.zeros((1, free)), np.zeros((1, len(shells))))
    found.sort(key=lambda item: -item[0])
    return found, visited[0]


def brute_force(forms, taps, units, cap=None):
    """Best worst-record rejection over every set, by listing them all (small cases only)."""
    cap = units if cap is None else cap
    signs = np.where(np.arange(taps) % 2 == 0, 1.0, -1.0)
    half = taps // 2
    sides = _compositions(units, half, cap)
    best = (-np.inf, None)
    for even in sides:
        rows = np.zeros((len(sides), taps), dtype=int)
        rows[:, 0::2] = even
        rows[:, 1::2] = sides
        worst = forms.rejection_db(rows * signs).min(axis=1)
        index = int(np.argmax(worst))
        if worst[index] > best[0]:
            best = (float(worst[index]), tuple(int(v) for v in rows[index]))
    return best


def _compositions(total, parts, cap):
    if parts == 1:
        return np.array([[total]]) if total <= cap else np.zeros((0, 1), dtype=int)
    rows = []
    for first in range(min(total, cap) + 1):
        rest = _compositions(total - first, parts - 1, cap)
        if len(rest):
            rows.append(np.hstack([np.full((len(rest), 1), first), rest]))
    return np.vstack(rows) if rows else np.zeros((0, parts), dtype=int)
