import numpy as np
import pytest

from crosstap import blocks, trim
from crosstap.coefficients import TAPS, UNITS, WEIGHTS

UNIT = 31.25e-6


def test_positive_pattern_puts_every_tap_on_outp():
    # an even tap steers to outp with its bit at 1, an odd tap, crossed, with its bit at 0
    bits = blocks.positive_bits()
    assert all(bit != tap % 2 for tap, bit in enumerate(bits))
    states = blocks.states()
    assert states[blocks.POSITIVE][0] == bits and states[blocks.POSITIVE_LOWERED] == (bits, "p")
    assert states[blocks.NEGATIVE][0] == [1 - bit for bit in bits] and states[blocks.NEGATIVE_LOWERED][1] == "n"
    # the transient's patterns are neighbours, and no other state lowers a supply
    assert all(abs(a - b) == 1 for a, b in zip(blocks.SEQUENCE, blocks.SEQUENCE[1:]))
    assert states[blocks.ONES][0] == [1] * TAPS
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


ARRAY_LINE = "Xarray dp0 dn0 dn1 dp1\n+ vbn vbc outp outn {ground} crosstap_unit_array\n"


def test_array_ground_follows_the_top():
    assert trim.array_ground(ARRAY_LINE.format(ground="vss")) == ("0", [])
    top = ARRAY_LINE.format(ground="vss_array") + "Rground_array vss_array vss sky130_fd_pr__res_generic_m3 w=20 l=34.3\n"
    assert trim.array_ground(top) == ("vss_array", ["Rground_array vss_array 0 sky130_fd_pr__res_generic_m3 w=20 l=34.3"])
    with pytest.raises(RuntimeError):
        trim.array_ground(ARRAY_LINE.format(ground="vss_array"))
    with pytest.raises(RuntimeError):
        trim.array_ground("Cw_q0 q0 vss 10f\n")


def test_deck_crosses_the_odd_taps_and_runs_every_analysis():
    top = ARRAY_LINE.format(ground="vss") + "Cw_q0 q0 vss 10f\n"
    wired = top + "Cw_outp outp vss 15f\nCw_outn outn vss 15f\n"
    deck = blocks.deck("h.spice", "n.spice", 16, 1.8, wired)
    assert "Cw_outp outp 0 15f" in deck and "Cw_outn outn 0 15f" in deck
    assert "Xarray dp0 dn0 dn1 dp1 dp2 dn2 dn3 dp3" in deck
    assert "Vtrim4 trim4_src 0 {vdd*1}" in deck and "Vtrim0 trim0_src 0 {vdd*0}" in deck
    for analysis in ("dc vselect 0 21 1", "tran 2p", "noise v(outp,outn) iref", "i(vvldp) i(vvldn)"):
        assert analysis in deck
    with pytest.raises(RuntimeError):
        blocks.deck("h.spice", "n.spice", 16, 1.8, ARRAY_LINE.format(ground="vss") + "no wires here\n")
    # the pole needs the macro's own output wiring
    with pytest.raises(RuntimeError):
        blocks.deck("h.spice", "n.spice", 16, 1.8, top)


# SWITCHING CHARGE

def pole_record(time, start_a, steps, tau, pulses=()):
    """Load current through a single pole: current steps (instant, amps), and charges (instant,
    coulombs, width) drawn as short rectangles, each response from its own instant."""
    current = np.full_like(time, start_a)
    for instant, change in steps:
        after = time > instant
        current[after] += change * (1.0 - np.exp(-(time[after] - instant) / tau))
    for instant, charge, width in pulses:
        rate = charge / width
        inside = (time > instant) & (time <= instant + width)
        current[inside] += rate * (1.0 - np.exp(-(time[inside] - instant) / tau))
        later = time > instant + width
        current[later] += rate * (np.exp(width / tau) - 1.0) * np.exp(-(time[later] - instant) / tau)
    return current


def test_excess_charge_reads_the_charge_beyond_the_steps():
    # 1 mA steps on at 1 ns through 0.3 ns, and 20 fC drawn at the same instant. Up to 3 ns the
    # pole has returned all but exp(-2 / 0.3) of that charge.
    time = np.arange(0.0, 4e-9, 1e-12)
    tau, charge = 0.3e-9, 20e-15
    current = pole_record(time, 0.5e-3, [(1e-9, 1e-3)], tau, [(1e-9, charge, 10e-12)])
    window = (0.7e-9, 3e-9)
    excess = blocks.excess_charge(time, current, *window, 0.5e-3, [(1e-9, 1e-3)], tau)
    assert excess == pytest.approx(charge * (1.0 - np.exp(-(2e-9 - 10e-12) / tau)), rel=2e-3)
    # a step 10 ps later than its stated instant reads as -1 mA x 10 ps
    late = pole_record(time, 0.5e-3, [(1.01e-9, 1e-3)], tau)
    assert blocks.excess_charge(time, late, *window, 0.5e-3, [(1e-9, 1e-3)], tau) == pytest.approx(-10e-15, rel=2e-3)
    # without the pole the same record reads the charge that the pole holds back, -1 mA x 0.3 ns
    clean = pole_record(time, 0.5e-3, [(1e-9, 1e-3)], tau)
    assert blocks.excess_charge(time, clean, *window, 0.5e-3, [(1e-9, 1e-3)], 0.0) == pytest.approx(-300e-15, rel=2e-3)


@pytest.mark.parametrize("garbled", ["nan", "outside", "step", "tau"])
def test_excess_charge_refuses_garbled_input(garbled):
    time = np.arange(0.0, 4e-9, 1e-12)
    current = pole_record(time, 0.0, [(1e-9, 1e-3)], 0.3e-9)
    window, steps, tau = [0.7e-9, 3e-9], [(1e-9, 1e-3)], 0.3e-9
    if garbled == "nan":
        current[500] = np.nan
    elif garbled == "outside":
        window[1] = 5e-9
    elif garbled == "step":
        steps = [(3.5e-9, 1e-3)]
    else:
        tau = -1e-12
    with pytest.raises(ValueError):
        blocks.excess_charge(time, current, *window, 0.0, steps, tau)


UNIT_CHARGES = {  # coulombs a unit puts on (outp, outn), all different
    ("even", "rise"): (0.30e-15, -0.10e-15),
    ("even", "fall"): (0.50e-15, -0.20e-15),
    ("odd", "rise"): (0.70e-15, 0.10e-15),
    ("odd", "fall"): (-0.40e-15, 0.25e-15),
}


def sequence_bits():
    rows = blocks.states()
    return [rows[state][0] for state in blocks.SEQUENCE]


def test_unit_charges_tell_groups_and_directions_apart():
    units = blocks.group_units(sequence_bits())
    even = sum(WEIGHTS[0::2])
    odd = sum(WEIGHTS[1::2])
    # every tap, then the odd taps alone, in each direction
    assert units.tolist() == [[0, even, odd, 0], [even, 0, 0, odd], [0, 0, odd, 0], [0, 0, 0, odd]]
    charges = units @ np.array([UNIT_CHARGES[group] for group in blocks.GROUPS])
    found = blocks.unit_charges(charges, sequence_bits())
    for group, value in UNIT_CHARGES.items():
        assert found[group] == pytest.approx(value, abs=1e-21)


def test_unit_charges_refuse_edges_that_mix_the_groups():
    rows = blocks.states()
    toggles = [rows[state][0] for state in (blocks.POSITIVE, blocks.NEGATIVE, blocks.POSITIVE)]
    with pytest.raises(ValueError):
        blocks.unit_charges([(1e-15, 0.0), (0.0, 1e-15)], toggles)
    with pytest.raises(ValueError):
        blocks.unit_charges([(1e-15, 0.0)] * 3, sequence_bits())
    with pytest.raises(ValueError):
        blocks.unit_charges([(np.nan, 0.0)] * 4, sequence_bits())


def test_tap_charges_are_the_units_of_each_tap():
    charges = blocks.tap_charges_fc(UNIT_CHARGES)
    # tap 11 is odd with 7 units, tap 8 even with 5: (rise outp, rise outn, fall outp, fall outn)
    assert charges[11] == pytest.approx((7 * 0.70, 7 * 0.10, 7 * -0.40, 7 * 0.25))
    assert charges[8] == pytest.approx((5 * 0.30, 5 * -0.10, 5 * 0.50, 5 * -0.20))


# PARAMETER ASSEMBLY

RISE_PS = [240.0 + tap for tap in range(TAPS)]
FALL_PS = [250.0 + 2 * tap for tap in range(TAPS)]
CAP_PF = (0.60, 0.65)
VDD = 1.8


def synthetic_run(resistance=(250.0, 260.0), cell_g=1e-8):
    """DC reads and a transient of the block deck: ideal units, each tap crossing at its own
    delay after the clk pin, a single pole on each side and UNIT_CHARGES at every transition."""
    reads = reads_for(resistance, (cell_g, cell_g), VDD)
    bits = sequence_bits()
    rises, falls = blocks.edge_times()
    time = np.arange(0.0, (falls[-1] + blocks.CHARGE_NS[1] + 0.1) * 1e-9, 1e-12)

    def ramps(transitions, start, width=100e-12):
        level = np.full_like(time, float(start))
        for instant, new in transitions:
            old = 1.0 - new
            level = np.where(time >= instant + width / 2, new,
                             np.where(time > instant - width / 2,
                                      old + (new - old) * (time - instant + width / 2) / width, level))
        return level

    wave = {"time": time}
    clock = sorted([(t * 1e-9, 1) for t in rises] + [(t * 1e-9, 0) for t in falls])
    wave["v(clk)"] = VDD * ramps(clock, 0)
    crossings = {}
    for tap in range(TAPS):
        moves = []
        for edge, (old, new) in enumerate(zip(bits, bits[1:])):
            if old[tap] != new[tap]:
                instant = falls[edge] * 1e-9 + 1e-12 * (RISE_PS[tap] if new[tap] else FALL_PS[tap])
                moves.append((instant, new[tap]))
                crossings[edge, tap] = instant
        dp = ramps(moves, bits[0][tap], 20e-12)
        wave[f"v(dp{tap})"] = VDD * dp
        wave[f"v(dn{tap})"] = VDD * (1.0 - dp)

    figures = blocks.tap_figures(reads)
    for index, side in enumerate(("p", "n")):
        side_reads = reads[f"out{side}_a"]
        current = np.full_like(time, side_reads[blocks.SEQUENCE[0]])
        for edge, (old, new) in enumerate(zip(bits, bits[1:])):
            moved = [tap for tap in range(TAPS) if old[tap] != new[tap]]
            sign = 1.0 if side == "p" else -1.0
            raw = [sign * (1.0 if blocks.on_outp(tap, new[tap]) else -1.0) * abs(figures["taps"][tap]) for tap in moved]
            scale = (side_reads[blocks.SEQUENCE[edge + 1]] - side_reads[blocks.SEQUENCE[edge]]) / sum(raw)
            units = blocks.units_on_outp(new) if side == "p" else UNITS - blocks.units_on_outp(new)
            tau = CAP_PF[index] * 1e-12 / (1.0 / resistance[index] + units * cell_g)
            steps = [(crossings[edge, tap], change * scale) for tap, change in zip(moved, raw)]
            pulses = [(crossings[edge, tap], WEIGHTS[tap] * UNIT_CHARGES[("odd" if tap % 2 else "even",
                                                                       "rise" if new[tap] else "fall")][index], 10e-12)
                      for tap in moved]
            current += pole_record(time, 0.0, steps, tau, pulses)
        wave[f"i(vvld{side})"] = -current
        wave[f"v(out{side})"] = VDD - resistance[index] * current
    return reads, wave


def test_parameter_assembly_on_synthetic_tables():
    reads, wave = synthetic_run()
    found = blocks.assemble_parameters(reads, wave, VDD, 1e-3)
    parameters = found["parameters"]
    assert [tap[2] for tap in parameters["taps"]] == pytest.approx(RISE_PS, abs=0.05)
    assert [tap[3] for tap in parameters["taps"]] == pytest.approx(FALL_PS, abs=0.05)
    assert [tap[1] for tap in parameters["taps"]] == pytest.approx([w * UNIT * 1e6 for w in WEIGHTS], rel=1e-3)
    assert parameters["load_ohm"] == pytest.approx((250.0, 260.0), rel=1e-9)
    assert parameters["cap_pf"] == pytest.approx(CAP_PF, rel=2e-3)
    assert parameters["noise_ua"] == pytest.approx(blocks.noise_ua_per_period(1e-3, 255.0))
    for group, value in UNIT_CHARGES.items():
        assert found["unit_charges_c"][group] == pytest.approx(value, abs=0.01e-15)
    assert np.ravel(parameters["charges_fc"]) == pytest.approx(np.ravel(blocks.tap_charges_fc(found["unit_charges_c"])))
    assert parameters["charges_fc"][11] == pytest.approx((4.9, 0.7, -2.8, 1.75), abs=0.1)


def test_parameter_assembly_refuses_a_tap_that_never_switches():
    reads, wave = synthetic_run()
    wave["v(dp5)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(ValueError):
        blocks.assemble_parameters(reads, wave, VDD, 1e-3)
    reads, wave = synthetic_run()
    wave["i(vvldn)"][4000] = np.nan
    with pytest.raises(ValueError):
        blocks.assemble_parameters(reads, wave, VDD, 1e-3)
