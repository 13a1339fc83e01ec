"""Second-order delta-sigma modulator mapped by z to -z, and the fixed stimuli."""

import numpy as np

CLOCK_HZ = 200e6
RECORD_BITS = 2**16
WARMUP_BITS = 1024

# REJECTION STIMULUS
# Carrier tones as (level of full scale, target frequency), each moved to a coherent bin.
REJECTION_TONES = ((0.25, 100.6e6), (0.5, 101.0e6), (0.7, 101.9e6))


def modulate(baseband, initial=(0.0, 0.0)):
    """Return the +/-1 bitstream of the loop with NTF (1 - z^-1)^2 and unit coefficients.

    The loop is the error-feedback form of two integrators, so STF = z^-1. initial holds the
    integrators' starting states, which the fixed stimuli leave at zero.
    """
    baseband = np.asarray(baseband, dtype=float)
    if baseband.ndim != 1 or not np.all(np.isfinite(baseband)):
        raise ValueError("the modulator input must be a finite 1-D sequence")
    if np.max(np.abs(baseband), initial=0.0) >= 1.0:
        raise ValueError("the modulator input must stay inside full scale")

    bits = np.empty(baseband.size)
    first, second = (float(value) for value in initial)
    for n, value in enumerate(baseband):
        out = 1.0 if second >= 0.0 else -1.0
        bits[n] = out
        first += value - out
        second += first - out
    return bits


def carrier_bits(level, baseband_hz, count, phase=0.0, initial=(0.0, 0.0)):
    """Bitstream of a carrier at CLOCK_HZ / 2 + baseband_hz.

    The modulator works on the baseband tone, and multiplying its output by (-1)^n maps z to -z,
    which moves the tone to half the clock and its noise from DC to half the clock.
    """
    n = np.arange(count)
    baseband = level * np.cos(2 * np.pi * baseband_hz / CLOCK_HZ * n + phase)
    alternate = np.where(n % 2 == 0, 1.0, -1.0)
    return modulate(baseband, initial) * alternate


def coherent_hz(target_hz, record=RECORD_BITS):
    """Nearest frequency to target_hz on an odd bin of the record, as offset from half the clock."""
    offset = abs(target_hz - CLOCK_HZ / 2)
    width = CLOCK_HZ / record
    bin_index = int(round(offset / width))
    if bin_index % 2 == 0:
        bin_index += 1 if offset / width >= bin_index else -1
    return bin_index * width


def rejection_stimulus():
    """The three records of the rejection stimulus, warm-up dropped, as (level, carrier_hz, bits)."""
    records = []
    for level, target in REJECTION_TONES:
        offset = coherent_hz(target)
        bits = carrier_bits(level, offset, WARMUP_BITS + RECORD_BITS)[WARMUP_BITS:]
        records.append((level, CLOCK_HZ / 2 + offset, bits))
    return records
