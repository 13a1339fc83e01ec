"""Tap currents of bias, array and loads at DC, each tap switched alone from the all-zero pattern."""

import numpy as np

from crosstap import trim
from crosstap.coefficients import SIGNS, TAPS, UNITS, WEIGHTS, taps_rejection_db

REJECTION_LIMIT_DB = 38.0


def taps_from_reads(reads):
    """Figures of one run from the side currents (outp, outn), in amps, of the all-zero bits,
    each tap's bit alone, and the positive and negative full-scale patterns, in that order.

    Each tap is half the change of the differential current from the all-zero pattern.
    """
    reads = np.asarray(reads, dtype=float)
    if reads.shape != (TAPS + 3, 2) or not np.all(np.isfinite(reads)):
        raise ValueError(f"{TAPS + 3} finite pairs of side currents are needed")
    differential = reads[:, 0] - reads[:, 1]
    taps = (differential[1 : TAPS + 1] - differential[0]) / 2.0
    unit = float(np.sum(np.abs(taps)) / UNITS)
    if not unit > 0.0:
        raise ValueError("the taps carry no current")
    return {
        "taps": taps,
        "unit": unit,
        "full_scale": trim.full_scale_from_patterns(differential[TAPS + 1], differential[TAPS + 2]),
        "outp_zero": float(reads[0, 0]),
        "outn_zero": float(reads[0, 1]),
    }


SINGLE_CELL_TAP = 0


def cell_unit_ratio(taps):
    """Tap 0, which is one cell, over the mean unit current of the same run."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"{TAPS} finite taps are needed")
    if WEIGHTS[SINGLE_CELL_TAP] != 1:
        raise ValueError(f"tap {SINGLE_CELL_TAP} is not a single cell")
    if not np.sign(taps[SINGLE_CELL_TAP]) == SIGNS[SINGLE_CELL_TAP]:
        raise ValueError(f"tap {SINGLE_CELL_TAP} has the wrong sign")
    return float(abs(taps[SINGLE_CELL_TAP]) / (np.sum(np.abs(taps)) / UNITS))


def rejection_figures(taps):
    """Rejection of a FIR with exactly these taps, worst of the grid, and 1 where it meets 38 dB."""
    rejection = taps_rejection_db(taps)
    return rejection, int(rejection >= REJECTION_LIMIT_DB)
