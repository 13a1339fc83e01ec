"""Shaped-noise rejection of a FIR DAC output against an ideal 1-bit hold."""

import numpy as np
from scipy.signal import windows

from crosstap.modulator import CLOCK_HZ

NOISE_BAND_HZ = 60e6


def band_power(samples, clock_hz=CLOCK_HZ, top_hz=NOISE_BAND_HZ, pole_s=0.0, reference_hz=None):
    """Power of a Blackman-Harris windowed record from DC to top_hz, in arbitrary units.

    With pole_s, each bin is weighted by a single pole's power response relative to that at
    reference_hz (half the clock by default): the record is then a sequence of charges that an
    output pole filters afterwards.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise ValueError("a record of at least 64 samples is needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not finite")
    window = windows.blackmanharris(samples.size, sym=False)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    frequency = np.fft.rfftfreq(samples.size, 1.0 / clock_hz)
    if not pole_s >= 0.0:
        raise ValueError("the pole's time constant must be zero or positive")
    reference_hz = clock_hz / 2 if reference_hz is None else reference_hz
    weight = (1.0 + (2 * np.pi * reference_hz * pole_s) ** 2) / (1.0 + (2 * np.pi * frequency * pole_s) ** 2)
    band = frequency <= top_hz
    return float((spectrum[band] * weight[band]).sum())


def rejection_db(bits, output, pole_s=0.0, reference_hz=None):
    """Noise from DC to 60 MHz of the ideal hold (the +/-1 bits) over that of the output.

    output is on the same scale as the bits: full scale is +/-1 at reference_hz (the record's
    carrier; half the clock by default), where the output pole pole_s, if any, is also normalised.
    """
    bits = np.asarray(bits, dtype=float)
    output = np.asarray(output, dtype=float)
    if bits.shape != output.shape:
        raise ValueError("the bitstream and the output must be records of one length")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("the ideal hold takes a +/-1 bitstream")
    noise = band_power(output, pole_s=pole_s, reference_hz=reference_hz)
    if noise <= 0.0:
        raise ValueError("the output has no power below 60 MHz")
    return 10.0 * np.log10(band_power(bits) / noise)
