"""Tap weights of the FIR DAC: the search that picks them, and their ideal rejection."""

import argparse
import numpy as np
from scipy.signal import windows

from crosstap.modulator import CLOCK_HZ, RECORD_BITS, WARMUP_BITS, REJECTION_TONES, carrier_bits, coherent_hz
from crosstap.spectrum import NOISE_BAND_HZ, rejection_db

TAPS = 16
UNITS = 64
WEIGHTS = (0, 0, 1, 3, 5, 7, 8, 8, 8, 8, 7, 5, 3, 1, 0, 0)
SIGNS = tuple((-1) ** k for k in range(TAPS))


def tap_coefficients(weights=WEIGHTS):
    """Signed coefficients in units of full scale, so a full-scale output is +/-1."""
    weights = np.asarray(weights, dtype=float)
    return weights * np.asarray(SIGNS[: weights.size]) / weights.sum()


def fir_output(bits, weights=WEIGHTS, warmup=WARMUP_BITS):
    """Ideal FIR DAC output for the record that follows the warm-up bits."""
    full = np.convolve(bits, tap_coefficients(weights))
    return full[warmup : bits.size]


def stimulus_bits(level, carrier_hz, phase=-np.pi / 2, initial=(0.0, 0.0)):
    """Warm-up and record bits of one carrier of the rejection stimulus."""
    return carrier_bits(level, coherent_hz(carrier_hz), WARMUP_BITS + RECORD_BITS, phase, initial)


def ideal_rejection_db(weights=WEIGHTS, tones=REJECTION_TONES):
    """Worst rejection of an ideal FIR DAC over the tones, with each tone's figure."""
    figures = []
    for level, carrier in tones:
        bits = stimulus_bits(level, carrier)
        figures.append(rejection_db(bits[WARMUP_BITS:], fir_output(bits, weights)))
    return min(figures), figures


def taps_rejection_db(taps, tones=REJECTION_TONES):
    """Worst rejection over the tones of a FIR with the given signed taps, in any unit.

    The taps are scaled to unit gain at half the clock, where the carrier sits, so a common
    gain error of every tap leaves the figure unchanged.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"{TAPS} finite tap values are needed")
    gain = float(np.sum(taps * np.asarray(SIGNS)))
    if not gain > 0.0:
        raise ValueError("the taps have no positive gain at half the clock")
    coefficients = taps / gain
    figures = []
    for level, carrier in tones:
        bits = stimulus_bits(level, carrier)
        output = np.convolve(bits, coefficients)[WARMUP_BITS : bits.size]
        figures.append(rejection_db(bits[WARMUP_BITS:], output))
    return min(figures)


# SEARCH
# The FIR noise is a quadratic form in the weights, so every candidate set is scored
# from each tone's windowed bitstream spectrum without filtering the stream again.

def noise_forms(tones=REJECTION_TONES):
    """For each tone: the hold's band power and the 16 x 16 form Q with FIR noise = h Q h."""
    window = windows.blackmanharris(RECORD_BITS, sym=False)
    frequency = np.fft.rfftfreq(RECORD_BITS, 1.0 / CLOCK_HZ)
    band = frequency <= NOISE_BAND_HZ
    omega = 2 * np.pi * frequency[band] / CLOCK_HZ
    taps = np.arange(TAPS)
    cosines = np.cos(np.outer(omega, taps))
    sines = np.sin(np.outer(omega, taps))
    forms = []
    for level, carrier in tones:
        bits = stimulus_bits(level, carrier)[WARMUP_BITS:]
        density = np.abs(np.fft.rfft(bits * window))[band] ** 2
        form = (cosines * density[:, None]).T @ cosines + (sines * density[:, None]).T @ sines
        forms.append((density.sum(), form))
    return forms


def score_db(weight_rows, forms):
    """Worst-tone rejection of each row of weights, from the quadratic forms."""
    rows = np.atleast_2d(np.asarray(weight_rows, dtype=float))
    signed = rows * np.asarray(SIGNS) / UNITS
    worst = np.full(rows.shape[0], np.inf)
    for hold, form in forms:
        noise = np.einsum("ni,ij,nj->n", signed, form, signed)
        worst = np.minimum(worst, 10 * np.log10(hold / noise))
    return worst


def compositions(total, parts):
    """Every way of writing total as an ordered sum of parts non-negative integers, one a row."""
    if parts == 1:
        return np.array([[total]], dtype=np.int8)
    rows = [np.hstack([np.full((len(rest), 1), first, dtype=np.int8), rest])
            for first in range(total + 1)
            for rest in [compositions(total - first, parts - 1)]]
    return np.vstack(rows)


def symmetric_search(forms):
    """Best symmetric set (w_k = w_15-k) over all of them, and the best that uses all 16 taps.

    Each half is split into two quarters of four taps, so that every set is scored by one
    matrix product per split of the 32 units between the quarters.
    """
    half = TAPS // 2
    unfold = np.zeros((TAPS, half))
    for k in range(half):
        unfold[k, k] = SIGNS[k] / UNITS
        unfold[TAPS - 1 - k, k] = SIGNS[TAPS - 1 - k] / UNITS
    reduced = [(hold, unfold.T @ form @ unfold) for hold, form in forms]
    quarters = [compositions(units, half // 2) for units in range(UNITS // 2 + 1)]

    best = (-np.inf, None)
    best_full = (-np.inf, None)
    for units in range(UNITS // 2 + 1):
        left = quarters[units]
        right = quarters[UNITS // 2 - units]
        halves = np.hstack([np.repeat(left, len(right), axis=0), np.tile(right, (len(left), 1))]).astype(float)
        worst = np.full(len(halves), np.inf)
        for hold, form in reduced:
            noise = np.einsum("ni,ni->n", halves @ form, halves)
            worst = np.minimum(worst, 10 * np.log10(hold / noise))
        for kept, mask in ((0, np.ones(len(halves), bool)), (1, np.all(halves > 0, axis=1))):
            if not mask.any():
                continue
            index = int(np.argmax(np.where(mask, worst, -np.inf)))
            found = (float(worst[index]), tuple(int(v) for v in np.concatenate([halves[index], halves[index][::-1]])))
            if kept == 0 and found[0] > best[0]:
                best = found
            if kept == 1 and found[0] > best_full[0]:
                best_full = found
    return best, best_full


def local_search(start, forms, rounds=200):
    """Move single units between taps of one parity while the worst-tone rejection grows."""
    current = np.array(start)
    current_score = float(score_db(current, forms)[0])
    for _ in range(rounds):
        moves = []
        for source in range(TAPS):
            if current[source] == 0:
                continue
            for target in range(source % 2, TAPS, 2):
                if target != source:
                    trial = current.copy()
                    trial[source] -= 1
                    trial[target] += 1
                    moves.append(trial)
        scores = score_db(np.array(moves), forms)
        index = int(np.argmax(scores))
        if scores[index] <= current_score + 1e-9:
            break
        current, current_score = moves[index], float(scores[index])
    return current_score, tuple(int(v) for v in current)


def level_sweep(levels, carrier_hz=101.0e6, weights=WEIGHTS):
    """Ideal rejection of one carrier over input levels."""
    return [(level, ideal_rejection_db(weights, ((level, carrier_hz),))[0]) for level in levels]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true", help="search every symmetric set, then locally")
    parser.add_argument("--sweep", action="store_true", help="ideal rejection over input levels")
    args = parser.parse_args()

    worst, figures = ideal_rejection_db()
    print("weights = " + " ".join(str(w) for w in WEIGHTS))
    for (level, carrier), figure in zip(REJECTION_TONES, figures):
        print(f"tone {level:.2f} FS at {carrier / 1e6:.1f} MHz: rejection {figure:.2f} dB")
    print(f"rejection_ideal_db = {worst:.2f}")

    if args.search:
        forms = noise_forms()
        (best_score, best), (full_score, full) = symmetric_search(forms)
        print(f"best symmetric set: {' '.join(map(str, best))} at {best_score:.2f} dB")
        print(f"best symmetric set with all 16 taps: {' '.join(map(str, full))} at {full_score:.2f} dB")
        local_score, local = local_search(best, forms)
        print(f"local search from it: {' '.join(map(str, local))} at {local_score:.2f} dB")
        if tuple(best) != WEIGHTS:
            raise SystemExit("the search does not reproduce the tap weights")

    if args.sweep:
        for level, figure in level_sweep(np.round(np.arange(0.1, 0.71, 0.05), 2)):
            print(f"level {level:.2f} FS at 101.0 MHz: rejection {figure:.2f} dB")


if __name__ == "__main__":
    main()
