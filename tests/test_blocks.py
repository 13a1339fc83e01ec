import numpy as np
import pytest

from crosstap import blocks
from crosstap.coefficients import TAPS, UNITS, WEIGHTS

UNIT = 31.25e-6


def test_positive_pattern_puts_every_tap_on_outp():
    # an even tap steers to outp with its bit at 1, an odd tap, crossed, with its bit at 0
    bits = blocks.positive_bits()
    assert all(bit != tap % 2 for tap, bit in enumerate(bits))
    states = blocks.states()
    assert states[blocks.POSITIVE][0] == bits and states[blocks.POSITIVE_LOWERED] == (bits, "p")
    assert states[blocks.NEGATIVE][0] == [1 - bit for bit in bits] and states[blocks.NEGATIVE_LOWERED][1] == "n"
    # the transient's two patterns are neighbours, and no other state lowers a supply
    assert blocks.NEGATIVE == blocks.POSITIVE + 1
    assert sum(1 for _, supply in states if supply) == 2


def reads_for(resistance=(250.0, 260.0), cell_g=(1e-8, 2e-8), supply=1.8):
    """DC reads of an array with ideal units, its own conductance per side and a lowered supply step."""
    states = blocks.states()
    rows = {name: [] for name in ("outp_a", "outn_a", "outp_v", "outn_v", "vldp_v", "vldn_v")}
    for bits, lowered in states:
        on_outp = sum(WEIGHTS[tap] for tap in range(TAPS) if bits[tap] != tap % 2)
        units = {"p": on_outp, "n": UNITS - on_outp}
        for index, side in enumerate(("p", "n")):
            weight_units = units[side]
            vld = supply - (blocks.SUPPLY_STEP_V if lowered == side else 0.0)
            conductance = weight_units * cell_g[index]
            # V = vld - R I, I = I0 + G (V - 1.5)
            current0 = weight_units * UNIT
            volts = (vld / resistance[index] - current0 + conductance * 1.5) / (1.0 / resistance[index] + conductance)
            rows[f"out{side}_a"].append((vld - volts) / resistance[index])
            rows[f"out{side}_v"].append(volts)
            rows[f"vld{side}_v"].append(vld)
    return {name: np.array(values) for name, values in rows.items()}


def test_output_conductance_and_load_resistance_are_read_per_side():
    reads = reads_for()
    assert blocks.output_conductance(reads) == pytest.approx((1e-8, 2e-8), rel=1e-9)
    assert blocks.load_resistance(reads) == pytest.approx((250.0, 260.0), rel=1e-9)


def test_a_side_that_does_not_move_fails():
    reads = reads_for()
    reads["outp_v"][blocks.POSITIVE_LOWERED] = reads["outp_v"][blocks.POSITIVE]
    with pytest.raises(ValueError):
        blocks.output_conductance(reads)


def test_pole_fit_reads_the_time_constant():
    time = np.arange(0.0, 5e-9, 2e-12)
    edge = 1e-9
    for tau in (0.3e-9, 0.45e-9):
        volts = 1.2 + 0.5 * np.where(time < edge, 1.0, np.exp(-(time - edge) / tau))
        assert blocks.pole_tau_s(time, volts, edge, 4.9e-9) == pytest.approx(tau, rel=0.01)
    # a falling output reads the same
    volts = 1.7 - 0.5 * np.where(time < edge, 1.0, np.exp(-(time - edge) / 0.3e-9))
    assert blocks.pole_tau_s(time, volts, edge, 4.9e-9) == pytest.approx(0.3e-9, rel=0.01)


@pytest.mark.parametrize("garbled", ["flat", "nan", "outside"])
def test_pole_fit_refuses_what_is_not_a_decay(garbled):
    time = np.arange(0.0, 5e-9, 2e-12)
    volts = 1.2 + 0.5 * np.exp(-np.clip(time - 1e-9, 0.0, None) / 0.3e-9)
    stop = 4.9e-9
    if garbled == "flat":
        volts = np.full_like(time, 1.2)
    elif garbled == "nan":
        volts[100] = np.nan
    elif garbled == "outside":
        stop = 6e-9
    with pytest.raises(ValueError):
        blocks.pole_tau_s(time, volts, 1e-9, stop)


def test_noise_per_period_keeps_the_band_power():
    # 1 mV over the band in 250 ohm is 4 uA; spread to 100 MHz it is sqrt(100/60) larger a sample
    assert blocks.noise_ua_per_period(1e-3, 250.0) == pytest.approx(4.0 * np.sqrt(100 / 60))
    with pytest.raises(ValueError):
        blocks.noise_ua_per_period(float("nan"), 250.0)
    with pytest.raises(ValueError):
        blocks.noise_ua_per_period(1e-3, 0.0)


def test_dc_reads_need_every_state_once():
    count = len(blocks.states())
    table = {"v(select)": np.arange(count, dtype=float)}
    for name in ("i(vvldp)", "i(vvldn)", "v(outp)", "v(outn)", "v(vldp)", "v(vldn)"):
        table[name] = np.linspace(1.0, 2.0, count)
    reads = blocks.dc_reads(table)
    assert reads["outp_a"][3] == pytest.approx(-table["i(vvldp)"][3])
    short = {name: values[:-1] for name, values in table.items()}
    with pytest.raises(ValueError):
        blocks.dc_reads(short)
    table["v(outn)"][4] = np.nan
    with pytest.raises(ValueError):
        blocks.dc_reads(table)


def test_deck_crosses_the_odd_taps_and_runs_every_analysis():
    top = "Cw_q0 q0 vss 10f\n"
    deck = blocks.deck("h.spice", "n.spice", 16, 1.8, top)
    assert "Xarray dp0 dn0 dn1 dp1 dp2 dn2 dn3 dp3" in deck
    assert "Vtrim4 trim4_src 0 {vdd*1}" in deck and "Vtrim0 trim0_src 0 {vdd*0}" in deck
    for analysis in ("dc vselect 0 20 1", "tran 2p", "noise v(outp,outn) iref"):
        assert analysis in deck
    with pytest.raises(RuntimeError):
        blocks.deck("h.spice", "n.spice", 16, 1.8, "no wires here\n")
