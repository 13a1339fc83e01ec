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
    assert sum(1 for _, supply in states if supply) == 2
    # the last falling edge is followed by a whole period with its rising edge
    rises, falls = blocks.edge_times()
    assert len(falls) == blocks.EDGES == 2 and rises[-1] > falls[-1] and len(blocks.SEQUENCE) == 4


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
    for analysis in ("dc vselect 0 20 1", "tran 2p", "noise v(outp,outn) iref", "i(vvldp) i(vvldn)"):
        assert analysis in deck
    with pytest.raises(RuntimeError):
        blocks.deck("h.spice", "n.spice", 16, 1.8, ARRAY_LINE.format(ground="vss") + "no wires here\n")
    # the pole needs the macro's own output wiring
    with pytest.raises(RuntimeError):
        blocks.deck("h.spice", "n.spice", 16, 1.8, top)


# SWITCHING CHARGE

RISE_PS = [240.0 + tap for tap in range(TAPS)]
FALL_PS = [250.0 + 2 * tap for tap in range(TAPS)]
CAP_PF = (0.60, 0.65)
VDD = 1.8
PERIOD = 5e-9
# switching charge of each edge on (outp, outn), feedthrough included, all different
EDGE_CHARGES = ((4.0e-15, -6.0e-15), (9.0e-15, 2.5e-15))


def parameters_for(cell_g_us=0.0, resistance=(250.0, 260.0)):
    return {
        "period_ns": 5.0, "read_before_ns": 0.1, "supply_v": VDD, "load_ohm": resistance,
        "cap_pf": CAP_PF, "ref_v": (1.3, 1.3), "cell_g_us": cell_g_us, "noise_ua": 0.0, "seed": 1,
        "taps": [(WEIGHTS[k], WEIGHTS[k] * UNIT * 1e6, RISE_PS[k], FALL_PS[k]) for k in range(TAPS)],
    }


def pattern(state):
    return blocks.states()[state][0]


def test_model_period_excess_follows_the_model_equations():
    # the step from the positive to the negative pattern, integrated finely with the output
    # conductance in it, against the closed form of each stretch
    parameters = parameters_for(cell_g_us=2.0)
    old, new = pattern(blocks.POSITIVE), pattern(blocks.NEGATIVE)
    step = 0.05e-12
    time = np.arange(0.0, PERIOD + step / 2, step)
    for side in (0, 1):
        resistance, capacitance = parameters["load_ohm"][side], CAP_PF[side] * 1e-12
        amps = np.zeros_like(time)
        siemens = np.zeros_like(time)
        for k in range(TAPS):
            instant = 1e-12 * (RISE_PS[k] if new[k] > old[k] else FALL_PS[k])
            bits = np.where(time < instant, old[k], new[k])
            here = np.array([blocks.on_outp(k, bit) == (side == 0) for bit in bits])
            amps += here * WEIGHTS[k] * UNIT
            siemens += here * WEIGHTS[k] * 2e-6
        volts = np.empty_like(time)
        volts[0] = (VDD / resistance - amps[0] + siemens[0] * 1.3) / (1.0 / resistance + siemens[0])

        def slope(n, v):
            return ((VDD - v) / resistance - amps[n] - siemens[n] * (v - 1.3)) / capacitance

        for n in range(time.size - 1):
            guess = volts[n] + step * slope(n, volts[n])
            volts[n + 1] = volts[n] + step / 2 * (slope(n, volts[n]) + slope(n + 1, guess))
        load = (VDD - volts) / resistance
        expected = np.trapezoid(load, time) - PERIOD * np.interp(PERIOD - 0.1e-9, time, load)
        found = blocks.model_period_excess(parameters, side, old, new)
        assert found == pytest.approx(expected, abs=0.1e-15)
        # about the 2 mA step times the mean delay and the pole
        assert 0.7e-12 < abs(found) < 0.9e-12
        # outn ends with all 64 units, whose conductance shortens its pole
        if side == 1:
            assert blocks.model_period_excess(parameters_for(), side, old, new) != pytest.approx(expected, abs=2e-15)


def synthetic_run(offset_a=(5e-6, -3e-6), charges=EDGE_CHARGES, resistance=(250.0, 260.0)):
    """DC reads and a transient of the block deck: ideal units with no output conductance, each tap
    crossing at its own delay after the clk pin, a single pole on each side, and a known charge on
    each side in the period after each falling edge. A third of it comes with the falling edge,
    a third with the units' crossings and a third at the rising edge where the latches close.
    The transient's currents sit offset_a from the dc reads, as clk high may move them."""
    reads = reads_for(resistance, (0.0, 0.0), VDD)
    bits = [pattern(state) for state in blocks.SEQUENCE]
    rises, falls = blocks.edge_times()
    time = np.arange(0.0, (falls[-1] + 5.1) * 1e-9, 1e-12)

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
        for edge in range(blocks.EDGES):
            old, new = bits[edge], bits[edge + 1]
            instant = falls[edge] * 1e-9 + 1e-12 * (RISE_PS[tap] if new[tap] else FALL_PS[tap])
            moves.append((instant, new[tap]))
            crossings[edge, tap] = instant
        dp = ramps(moves, bits[0][tap], 20e-12)
        wave[f"v(dp{tap})"] = VDD * dp
        wave[f"v(dn{tap})"] = VDD * (1.0 - dp)

    for index, side in enumerate(("p", "n")):
        tau = CAP_PF[index] * 1e-12 * resistance[index]
        current = np.full_like(time, reads[f"out{side}_a"][blocks.POSITIVE] + offset_a[index])
        for edge in range(blocks.EDGES):
            old, new = bits[edge], bits[edge + 1]
            sign = 1.0 if side == "p" else -1.0
            steps = [(crossings[edge, tap], sign * (1.0 if blocks.on_outp(tap, new[tap]) else -1.0) * WEIGHTS[tap] * UNIT)
                     for tap in range(TAPS)]
            third = charges[edge][index] / 3.0
            fall = falls[edge] * 1e-9
            pulses = [(fall + 30e-12, third, 10e-12), (fall + 2.5e-9, third, 10e-12)]
            pulses += [(crossings[edge, tap], third * WEIGHTS[tap] / UNITS, 10e-12) for tap in range(TAPS)]
            current += pole_record(time, 0.0, steps, tau, pulses)
        wave[f"i(vvld{side})"] = -current
        wave[f"v(out{side})"] = VDD - resistance[index] * current
    return reads, wave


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


def test_period_excess_reads_the_charge_beyond_the_settled_current():
    # 1 mA steps on 0.3 ns after the period starts through 0.2 ns, with 20 fC drawn at 1 ns
    time = np.arange(0.0, 7e-9, 1e-12)
    current = pole_record(time, 0.5e-3, [(1.3e-9, 1e-3)], 0.2e-9, [(2e-9, 20e-15, 10e-12)])
    excess = blocks.period_excess(time, current, 1e-9)
    assert excess == pytest.approx(20e-15 - 1e-3 * (0.3e-9 + 0.2e-9), abs=0.01e-15)
    # a constant offset of the whole record moves nothing
    assert blocks.period_excess(time, current + 7e-6, 1e-9) == pytest.approx(excess, abs=1e-20)
    with pytest.raises(ValueError):
        blocks.period_excess(time, current, 3e-9)
    current[3000] = np.nan
    with pytest.raises(ValueError):
        blocks.period_excess(time, current, 1e-9)


def unit_answer(charges=EDGE_CHARGES):
    # the first edge moves every unit toward outn, the second back toward outp
    return {"to_outn": tuple(q / UNITS for q in charges[0]), "to_outp": tuple(q / UNITS for q in charges[1])}


def test_unit_charges_split_by_direction():
    bits = [pattern(state) for state in blocks.SEQUENCE]
    found = blocks.unit_charges(EDGE_CHARGES, bits)
    for direction, value in unit_answer().items():
        assert found[direction] == pytest.approx(value, abs=1e-22)
    # edges that do not move every unit, or move them one way only, are refused
    with pytest.raises(ValueError):
        blocks.unit_charges(EDGE_CHARGES, [pattern(blocks.ZERO), pattern(blocks.POSITIVE), pattern(blocks.NEGATIVE)])
    with pytest.raises(ValueError):
        blocks.unit_charges(EDGE_CHARGES, [pattern(blocks.POSITIVE), pattern(blocks.NEGATIVE)] * 2, edges=1)
    with pytest.raises(ValueError):
        blocks.unit_charges([(np.nan, 0.0)] * 2, bits)
    with pytest.raises(ValueError):
        blocks.unit_charges(EDGE_CHARGES[:1], bits)


def test_tap_charges_are_the_units_of_each_tap():
    unit = {"to_outp": (0.30e-15, -0.10e-15), "to_outn": (0.50e-15, 0.20e-15)}
    charges = blocks.tap_charges_fc(unit)
    # (rise outp, rise outn, fall outp, fall outn): tap 11 is odd with 7 units, so rising data
    # moves it toward outn; tap 8 is even with 5 units and moves toward outp
    assert charges[11] == pytest.approx((7 * 0.50, 7 * 0.20, 7 * 0.30, 7 * -0.10))
    assert charges[8] == pytest.approx((5 * 0.30, 5 * -0.10, 5 * 0.50, 5 * 0.20))


# PARAMETER ASSEMBLY

def test_parameter_assembly_on_a_synthetic_transient():
    reads, wave = synthetic_run()
    found = blocks.assemble_parameters(reads, wave, VDD, 1e-3)
    parameters = found["parameters"]
    assert [tap[2] for tap in parameters["taps"]] == pytest.approx(RISE_PS, abs=0.05)
    assert [tap[3] for tap in parameters["taps"]] == pytest.approx(FALL_PS, abs=0.05)
    assert [tap[1] for tap in parameters["taps"]] == pytest.approx([w * UNIT * 1e6 for w in WEIGHTS], rel=1e-3)
    assert parameters["load_ohm"] == pytest.approx((250.0, 260.0), rel=1e-9)
    assert parameters["cap_pf"] == pytest.approx(CAP_PF, rel=2e-3)
    assert parameters["noise_ua"] == pytest.approx(blocks.noise_ua_per_period(1e-3, 255.0))
    # each side's charge in each direction, to 0.05 fC an edge
    for direction, value in unit_answer().items():
        assert np.array(found["unit_charges_c"][direction]) * UNITS == pytest.approx(np.array(value) * UNITS,
                                                                                    abs=0.05e-15)
    assert np.ravel(parameters["charges_fc"]) == pytest.approx(np.ravel(blocks.tap_charges_fc(found["unit_charges_c"])))
    # tap 11: 7 units, rising data toward outn (first edge's), falling toward outp (second's)
    assert parameters["charges_fc"][11] == pytest.approx((7 * 4.0 / 64, 7 * -6.0 / 64, 7 * 9.0 / 64, 7 * 2.5 / 64),
                                                         abs=0.01)


def test_parameter_assembly_catches_a_swapped_side_a_sign_or_a_factor_of_two():
    # each change of the known charges is read as such, and differs from the answer by far more
    # than the assembly's error
    answer = unit_answer()
    for charges in (tuple(tuple(reversed(edge)) for edge in EDGE_CHARGES),
                    tuple(tuple(-q for q in edge) for edge in EDGE_CHARGES),
                    tuple(tuple(2 * q for q in edge) for edge in EDGE_CHARGES),
                    tuple(reversed(EDGE_CHARGES))):
        changed = blocks.assemble_parameters(*synthetic_run(charges=charges), VDD, 1e-3)["unit_charges_c"]
        for direction, value in unit_answer(charges).items():
            assert changed[direction] == pytest.approx(value, abs=0.05e-15 / UNITS)
            assert changed[direction] != pytest.approx(answer[direction], abs=1e-15 / UNITS)
    # the transient's load currents swapped between the sides read as a step the wrong way
    reads, wave = synthetic_run()
    wave["i(vvldp)"], wave["i(vvldn)"] = wave["i(vvldn)"], wave["i(vvldp)"]
    swapped = blocks.assemble_parameters(reads, wave, VDD, 1e-3)["unit_charges_c"]
    assert abs(swapped["to_outn"][0] - answer["to_outn"][0]) * UNITS > 100e-15


def test_parameter_assembly_refuses_missing_or_garbled_input():
    reads, wave = synthetic_run()
    wave["v(dp5)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(ValueError):
        blocks.assemble_parameters(reads, wave, VDD, 1e-3)
    reads, wave = synthetic_run()
    wave["i(vvldn)"][9000] = np.nan
    with pytest.raises(ValueError):
        blocks.assemble_parameters(reads, wave, VDD, 1e-3)
    reads, wave = synthetic_run()
    del wave["i(vvldp)"]
    with pytest.raises(KeyError):
        blocks.assemble_parameters(reads, wave, VDD, 1e-3)
    # a transient that stops before the last period is whole
    reads, wave = synthetic_run()
    short = wave["time"] < 13.0e-9
    with pytest.raises(ValueError):
        blocks.assemble_parameters(reads, {name: values[short] for name, values in wave.items()}, VDD, 1e-3)
