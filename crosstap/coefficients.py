"""Tap weights of the FIR DAC: the search that picks them, and their ideal rejection."""

import argparse

import numpy as np

from crosstap import lattice
from crosstap.grid import CARRIERS_HZ, LEVELS, STARTS, Forms, Record, forms, grid_bits, ranked, signed, taps_grid_rejection_db
from crosstap.modulator import CLOCK_HZ, RECORD_BITS, WARMUP_BITS, REJECTION_TONES, carrier_bits, coherent_hz
from crosstap.spectrum import rejection_db

TAPS = 16
UNITS = 64
WEIGHTS = (1, 2, 3, 4, 4, 4, 4, 4, 5, 6, 7, 7, 6, 4, 2, 1)     # set A: the best set with taps of 8 or less
FIRST_WEIGHTS = (0, 0, 1, 3, 5, 7, 8, 8, 8, 8, 7, 5, 3, 1, 0, 0)
SET_B = (1, 2, 4, 7, 9, 10, 9, 6, 3, 1, 1, 2, 3, 3, 2, 1)       # the best set with no limit on a tap
CAP = 8                    # switch pairs that one latch drove in the first design
STRETCH_SEARCH_UNITS = 54  # the fewest units a sign that reach 45 dB on the grid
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


def fixed_records(tones=REJECTION_TONES):
    return [Record(level, carrier, "zero") for level, carrier in tones]


def ideal_rejection_db(weights=WEIGHTS, tones=REJECTION_TONES):
    """Worst rejection of an ideal FIR DAC over the fixed tones, with each tone's figure."""
    figures = [float(v) for v in Forms(fixed_records(tones)).rejection_db(signed(weights))[0]]
    return min(figures), figures


def grid_rejection_db(weights=WEIGHTS):
    """Worst rejection of an ideal FIR DAC over the whole grid, with the record that sets it."""
    record, figure = ranked(weights)[0]
    return figure, record


def taps_rejection_db(taps):
    """Worst rejection over the grid of a FIR with the given signed taps, in any unit.

    The output is normalised to the FIR's own gain at each record's carrier, so a common gain
    error of every tap leaves the figure unchanged.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"{TAPS} finite tap values are needed")
    if not float(np.sum(taps * np.asarray(SIGNS))) > 0.0:
        raise ValueError("the taps have no positive gain at half the clock")
    return taps_grid_rejection_db(taps)


def direct_rejection_db(weights, record):
    """One record's rejection by filtering its bitstream, the check on the quadratic forms."""
    bits = grid_bits([record])[0].astype(float)
    output = fir_output(bits, weights)
    coefficients = tap_coefficients(weights)
    gain = abs(np.sum(coefficients * np.exp(-2j * np.pi * record.carrier_hz / CLOCK_HZ * np.arange(TAPS))))
    return rejection_db(bits[WARMUP_BITS:], output / gain)


# SEARCH
# Every set of 32 even and 32 odd units whose worst record can reach the bound lies inside one
# ellipsoid a record, so the search lists the lattice points inside them exactly
# (crosstap.lattice) and scores each on the whole grid.

def exact_search(bound_db, cap=None, units=UNITS // 2, chosen_forms=None):
    found, visited = lattice.search(chosen_forms or forms(), TAPS, units, bound_db, cap=cap)
    return found, visited


def best_set(cap=None, units=UNITS // 2, start_db=46.0, step_db=0.5, chosen_forms=None):
    """The best set and its worst figure: the bound is lowered from start_db until a set reaches it."""
    bound = start_db
    while bound > 20.0:
        found, visited = exact_search(bound, cap, units, chosen_forms)
        if found:
            return found[0][0], found[0][1], bound, visited
        bound -= step_db
    raise RuntimeError("no set reaches 20 dB")


# MISMATCH
# Independent cell errors of a given sigma, drawn with a fixed seed, each tap the sum of its cells.
MISMATCH_SEED = 2026
MISMATCH_DRAWS = 2000


def mismatch_percentile(weights, sigma, percentile=5.0, draws=MISMATCH_DRAWS):
    """Percentile of the grid-worst rejection over draws of cell mismatch."""
    generator = np.random.default_rng(MISMATCH_SEED)
    cells = 1.0 + sigma * generator.standard_normal((draws, sum(weights)))
    owner = np.repeat(np.arange(TAPS), weights)
    taps = np.zeros((draws, TAPS))
    np.add.at(taps, (slice(None), owner), cells)
    worst = forms().rejection_db(taps * np.asarray(SIGNS)).min(axis=1)
    return float(np.percentile(worst, percentile))


def describe(name, weights):
    worst, record = grid_rejection_db(weights)
    fixed, figures = ideal_rejection_db(weights)
    tone = int(np.argmin(figures))
    level, carrier = REJECTION_TONES[tone]
    print(f"{name:>6}: {' '.join(map(str, weights))}  largest tap {max(weights)}")
    print(f"        grid worst {worst:.2f} dB at {record.key}; fixed tones worst {fixed:.2f} dB "
          f"at {level:.2f}/{carrier / 1e6:.2f}/zero ({', '.join(f'{v:.2f}' for v in figures)})")
    coarse = [(record, value) for record, value in ranked(weights)
              if record.start == "zero" and record.target_hz != 102.0e6 and round(record.level * 10, 6) % 1 == 0]
    print(f"        worst of the 40 zero-start records at levels 0.1 to 0.8 in 0.1: {coarse[0][1]:.2f} dB "
          f"at {coarse[0][0].key}")
    for sigma in (0.0045, 0.008):
        print(f"        5th percentile of the grid worst with {sigma:.2%} cell sigma ({MISMATCH_DRAWS} draws): "
              f"{mismatch_percentile(weights, sigma):.2f} dB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true", help="exact search on the grid, with and without a cap")
    args = parser.parse_args()

    print(f"grid: {len(forms().records)} records, levels {LEVELS[0]:.2f} to {LEVELS[-1]:.2f} in 0.02, "
          f"carriers {', '.join(f'{c / 1e6:.2f}' for c in CARRIERS_HZ)} MHz, starts {', '.join(STARTS)}")
    for name, weights in (("first", FIRST_WEIGHTS), ("A", WEIGHTS), ("B", SET_B)):
        describe(name, weights)
    print(f"rejection_ideal_db = {grid_rejection_db()[0]:.2f}")
    print(f"rejection_fixed_ideal_db = {ideal_rejection_db()[0]:.2f}")

    if args.search:
        for cap in (CAP, None):
            score, weights, bound, visited = best_set(cap)
            print(f"best set, taps of {cap or 'any size'}: {' '.join(map(str, weights))} at {score:.3f} dB "
                  f"(exact: every set above {bound:.1f} dB listed, {visited} lattice points scored)")
            if cap == CAP and weights not in (WEIGHTS, WEIGHTS[::-1]):
                raise SystemExit("the capped search does not end on the weights or their time reverse")
        score, weights, bound, visited = best_set(chosen_forms=Forms(fixed_records()))
        print(f"best set on the fixed tones alone: {' '.join(map(str, weights))} at {score:.3f} dB, "
              f"{grid_rejection_db(weights)[0]:.2f} dB on the grid")
        for units in range(UNITS // 2, STRETCH_SEARCH_UNITS + 1):
            score, weights, _, _ = best_set(units=units)
            print(f"{units} units a sign: best grid worst {score:.2f} dB ({' '.join(map(str, weights))})")


if __name__ == "__main__":
    main()
