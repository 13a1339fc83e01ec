import numpy as np
import pytest

from crosstap.coefficients import stimulus_bits
from crosstap.spectrum import band_power, rejection_db


@pytest.fixture(scope="module")
def bits():
    return stimulus_bits(0.5, 101.0e6)[1024:]


def test_same_record_rejects_nothing(bits):
    assert rejection_db(bits, bits) == pytest.approx(0.0, abs=1e-12)


def test_half_amplitude_is_six_db(bits):
    assert rejection_db(bits, bits / 2) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_band_power_sees_only_the_band():
    n = np.arange(4096)
    inside = np.cos(2 * np.pi * 256 / 4096 * n)    # 12.5 MHz
    outside = np.cos(2 * np.pi * 2048 / 4096 * n)  # 100 MHz
    assert band_power(outside) < 1e-6 * band_power(inside)


@pytest.mark.parametrize("output", [np.zeros(100), np.full(100, np.nan)])
def test_bad_output_fails(output):
    with pytest.raises(ValueError):
        rejection_db(np.ones(100), output)


def test_bad_bits_fail():
    with pytest.raises(ValueError):
        rejection_db(np.full(100, 0.5), np.ones(100))
    with pytest.raises(ValueError):
        rejection_db(np.ones(100), np.ones(99))
    with pytest.raises(ValueError):
        band_power(np.ones(10))


def test_pole_weights_each_bin_against_half_the_clock():
    # A tone at 25 MHz under a 1 ns pole reads (1 + (pi fs tau)^2) / (1 + (2 pi f tau)^2) times its power.
    n = np.arange(4096)
    bin_index = int(round(25e6 / (200e6 / n.size)))
    tone = np.cos(2 * np.pi * bin_index * n / n.size)
    tau = 1e-9
    expected = (1 + (np.pi * 200e6 * tau) ** 2) / (1 + (2 * np.pi * bin_index * 200e6 / n.size * tau) ** 2)
    assert band_power(tone, pole_s=tau) / band_power(tone) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        band_power(tone, pole_s=-1e-9)
