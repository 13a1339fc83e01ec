"""The rejection grid: every level, carrier and starting state that the weights are scored on."""

import numpy as np
from scipy.signal import windows

from crosstap.modulator import CLOCK_HZ, RECORD_BITS, WARMUP_BITS, carrier_bits, coherent_hz
from crosstap.spectrum import NOISE_BAND_HZ

# GRID
LEVELS = tuple(round(0.10 + 0.02 * step, 2) for step in range(36))   # 0.10 to 0.80 of full scale
CARRIERS_HZ = (100.37e6, 100.6e6, 101.0e6, 101.45e6, 101.9e6, 102.0e6)
# Integrator starting states. seed_two is numpy's default_rng(2) drawn uniform in +/-0.5, the
# state at which the first weights fell furthest.
STARTS = {
    "zero": (0.0, 0.0),
    "seed_two": tuple(float(v) for v in np.random.default_rng(2).uniform(-0.5, 0.5, 2)),
}
PHASE = -np.pi / 2            # every tone starts in sine phase
TONE_HALF_WIDTH = 4           # bins either side of a coherent tone under the Blackman-Harris window


class Record:
    """One grid record: level of full scale, target carrier and the name of its starting state."""

    def __init__(self, level, carrier_hz, start):
        if not 0.0 < level < 1.0:
            raise ValueError(f"level {level} lies outside full scale")
        if start not in STARTS:
            raise ValueError(f"no starting state {start!r}")
        self.level = float(level)
        self.target_hz = float(carrier_hz)
        self.start = start
        self.offset_hz = coherent_hz(carrier_hz)
        self.carrier_hz = CLOCK_HZ / 2 + self.offset_hz

    @property
    def key(self):
        return f"{self.level:.2f}/{self.target_hz / 1e6:.2f}/{self.start}"

    def __repr__(self):
        return f"Record({self.key})"


def records(levels=LEVELS, carriers=CARRIERS_HZ, starts=tuple(STARTS)):
    """Every record of the grid, levels fastest, then carriers, then starting states."""
    return [Record(level, carrier, start) for start in starts for carrier in carriers for level in levels]


def record_from_key(key):
    level, carrier, start = key.split("/")
    return Record(float(level), float(carrier) * 1e6, start)


# BITSTREAMS
# The loop of crosstap.modulator.modulate run on many records at once, step for step the same
# arithmetic, so every record's bits equal those of a single run.

def grid_bits(chosen, count=WARMUP_BITS + RECORD_BITS):
    """+/-1 bits of each record, warm-up included, one row a record (int8).

    A few records run one at a time in plain floats, many as one array a step, whichever is faster.
    """
    chosen = list(chosen)
    if len(chosen) < 24:
        return np.array([carrier_bits(record.level, record.offset_hz, count, PHASE, STARTS[record.start])
                         for record in chosen], dtype=np.int8).reshape(len(chosen), count)
    levels = np.array([record.level for record in chosen])
    steps = np.array([2 * np.pi * record.offset_hz / CLOCK_HZ for record in chosen])
    first = np.array([STARTS[record.start][0] for record in chosen], dtype=float)
    second = np.array([STARTS[record.start][1] for record in chosen], dtype=float)
    bits = np.empty((len(chosen), count), dtype=np.int8)
    for n in range(count):
        value = levels * np.cos(steps * n + PHASE)
        out = np.where(second >= 0.0, 1.0, -1.0)
        bits[:, n] = out
        first += value - out
        second += first - out
    alternate = np.where(np.arange(count) % 2 == 0, 1, -1).astype(np.int8)
    return bits * alternate


# QUADRATIC FORMS
# The FIR's in-band noise is a quadratic form in its signed taps c: the windowed spectrum of the
# filtered record is sum_k c_k e^(-j w k) B(w), so noise = c Q c as direct filtering of the record
# gives it, up to the record's ends. The gain at the carrier is |c v|^2 with v_k = e^(-j w_c k).

class Forms:
    def __init__(self, chosen, taps=16):
        chosen = list(chosen)
        window = windows.blackmanharris(RECORD_BITS, sym=False)
        frequency = np.fft.rfftfreq(RECORD_BITS, 1.0 / CLOCK_HZ)
        band = frequency <= NOISE_BAND_HZ
        index = np.arange(taps)
        # cos(w k) cos(w l) + sin(w k) sin(w l) = cos(w (k - l)), so each form is Toeplitz in its lags
        lags = np.cos(np.outer(2 * np.pi * frequency[band] / CLOCK_HZ, index))
        self.records = chosen
        self.hold = np.empty(len(chosen))
        self.noise = np.empty((len(chosen), taps, taps))
        self.carrier = np.empty((len(chosen), taps), dtype=complex)
        every = grid_bits(chosen)[:, WARMUP_BITS:]
        for start in range(0, len(chosen), 48):
            bits = every[start:start + 48].astype(float)
            density = np.abs(np.fft.rfft(bits * window, axis=1))[:, band] ** 2
            self.hold[start:start + len(bits)] = density.sum(axis=1)
            correlation = density @ lags
            self.noise[start:start + len(bits)] = correlation[:, np.abs(index[:, None] - index[None, :])]
        for row, record in enumerate(chosen):
            self.carrier[row] = np.exp(-2j * np.pi * record.carrier_hz / CLOCK_HZ * index)

    def rejection_db(self, taps):
        """Rejection of each record for each row of signed taps (any unit): array (rows, records)."""
        taps = np.atleast_2d(np.asarray(taps, dtype=float))
        noise = np.einsum("ni,rij,nj->nr", taps, self.noise, taps)
        gain = np.abs(taps @ self.carrier.T) ** 2
        if np.any(noise <= 0.0) or np.any(gain <= 0.0):
            raise ValueError("a tap set has no noise or no gain at a carrier")
        return 10 * np.log10(self.hold[None, :] * gain / noise)


_FORMS = {}


def forms(chosen=None):
    """Forms of the whole grid (or of the chosen records), computed once a process."""
    key = "grid" if chosen is None else tuple(record.key for record in chosen)
    if key not in _FORMS:
        _FORMS[key] = Forms(records() if chosen is None else chosen)
    return _FORMS[key]


def signed(weights):
    weights = np.asarray(weights, dtype=float)
    return weights * np.where(np.arange(weights.size) % 2 == 0, 1.0, -1.0)


def taps_grid_rejection_db(taps):
    """Worst rejection over the whole grid of a FIR with the given signed taps, in any unit."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or not np.all(np.isfinite(taps)):
        raise ValueError("finite signed taps are needed")
    return float(forms().rejection_db(taps).min())


def ranked(weights):
    """Grid records with their ideal rejection for the weights, lowest first."""
    figures = forms().rejection_db(signed(weights))[0]
    order = np.argsort(figures, kind="stable")
    return [(forms().records[i], float(figures[i])) for i in order]


# FIGURE OF A DAC OUTPUT

def tone_power(record_samples, carrier_hz):
    """Power of the coherent tone at carrier_hz (folded to the record's band) in a windowed record."""
    samples = np.asarray(record_samples, dtype=float)
    window = windows.blackmanharris(samples.size, sym=False)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    folded = carrier_hz if carrier_hz <= CLOCK_HZ / 2 else CLOCK_HZ - carrier_hz
    centre = int(round(folded / (CLOCK_HZ / samples.size)))
    return float(power[max(centre - TONE_HALF_WIDTH, 0):centre + TONE_HALF_WIDTH + 1].sum())


def carrier_gain(bits, output, carrier_hz):
    """Gain of a DAC output at the record's carrier: its tone amplitude over that of the bits."""
    bits = np.asarray(bits, dtype=float)
    output = np.asarray(output, dtype=float)
    if bits.shape != output.shape or bits.ndim != 1:
        raise ValueError("the bits and the output must be records of one length")
    reference = tone_power(bits, carrier_hz)
    if not reference > 0.0:
        raise ValueError("the bits hold no tone at the carrier")
    return float(np.sqrt(tone_power(output, carrier_hz) / reference))
