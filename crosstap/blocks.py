"""Block runs that give the model its parameters: taps at DC, noise, tap timing and switching charge, in one deck.

One ngspice run holds the clock driver, the 16 latches, the extracted array, the bias and the
loads, wired as in the top, so that every analysis sees the same mismatch sample. The latch
inputs are functions of one selector source. A dc sweep of the selector reads the tap states
with clk low, where the latches are transparent, and in the transient the selector steps
through a sequence of patterns while clk runs.
"""


import numpy as np

from crosstap import bench, spice, taps, timing, trim
from crosstap.coefficients import SIGNS, TAPS, UNITS, WEIGHTS
from crosstap.measure import full_scale_from_patterns, interval_charge

NOISE_TOP_HZ = 60e6
NOISE_BOTTOM_HZ = 100e3
SUPPLY_STEP_V = 0.1       # load supply lowered by this for the output conductance
OUTPUT_CAP = "sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4"

# TRANSIENT
# clk starts low with the latches transparent. Each rising edge closes them, the selector then
# moves the data 0.6 ns later, about where the register's clock-to-q puts it, and the falling
# edge switches the taps that change. The two falling edges switch every tap, once with each data
# direction, so every unit moves toward outn at the first and back toward outp at the second.
# Each is followed by a whole period with its rising edge and a data change, as in the preamble
# of the convert record.
FIRST_RISE_NS = 1.0
DATA_AFTER_RISE_NS = 0.6
WINDOW_NS = 1.0
POLE_FIT_NS = (0.8, 2.0)     # after a falling edge, where the outputs are one exponential
MAX_STEP_PS = 25             # 50 ps moved the falling-edge crossings at slow by up to 1.6 ps
LOADS = ["i(vvldp)", "i(vvldn)"]
PROBES = (["v(clk)", "v(outp)", "v(outn)"] + [f"v(dp{tap})" for tap in range(TAPS)]
          + [f"v(dn{tap})" for tap in range(TAPS)] + LOADS)


def positive_bits():
    """Bits that put every tap on outp: the even taps at 1, the odd taps, crossed, at 0."""
    return [1 - tap % 2 for tap in range(TAPS)]


def states():
    """Bits of every dc state, with the load supply that is lowered (None, 'p' or 'n').

    All zero, each tap alone, then the full-scale patterns, each beside its lowered twin. The
    positive and negative patterns, which the transient steps between, are neighbours, so the
    selector's ramp between them moves the data alone.
    """
    zero = [0] * TAPS
    rows = [(zero, None)]
    for tap in range(TAPS):
        bits = list(zero)
        bits[tap] = 1
        rows.append((bits, None))
    positive = positive_bits()
    negative = [1 - bit for bit in positive]
    rows += [(positive, "p"), (positive, None), (negative, None), (negative, "n")]
    return rows


ZERO = 0
POSITIVE_LOWERED, POSITIVE, NEGATIVE, NEGATIVE_LOWERED = TAPS + 1, TAPS + 2, TAPS + 3, TAPS + 4
SEQUENCE = (POSITIVE, NEGATIVE, POSITIVE, NEGATIVE)   # states of the transient, one a period
EDGES = 2                                             # falling edges; the last state is data alone


def edge_times(period_ns=bench.PERIOD_NS):
    """Rising edges, one more than the falling edges so that the last period is whole."""
    rises = [FIRST_RISE_NS + period_ns * n for n in range(EDGES + 1)]
    falls = [rise + period_ns / 2 for rise in rises[:EDGES]]
    return rises, falls


def deck(header, netlist, code, vdd, top_text, data_prefix="blocks"):
    """The block deck at one trim code, with dc, noise and transient in its control block."""
    rows = states()
    rises, falls = edge_times()
    stop_ns = falls[-1] + bench.PERIOD_NS + 0.1
    lines = [
        "* block runs of the model: taps at dc, output noise, tap timing and switching charge",
        f".include {header}",
        f".include {netlist}",
        "Vvdda vdda 0 {vdd}",
        "Vvddd vddd 0 {vdd}",
        "Iref 0 iref dc 50u ac 1",
        "Rref iref 0 10meg",
    ]

    # selector, steps to the next pattern at each data instant
    points = [(0.0, SEQUENCE[0])]
    for rise, (old, new) in zip(rises, zip(SEQUENCE, SEQUENCE[1:])):
        at = rise + DATA_AFTER_RISE_NS
        points += [(at - bench.EDGE_NS / 2, old), (at + bench.EDGE_NS / 2, new)]
    lines.append("Vselect select 0 PWL(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")")

    # load supplies, each lowered in its own state
    for side in ("p", "n"):
        lowered = [1 if supply == side else 0 for _, supply in rows]
        lines += [f"Bvld{side} vld{side}_set 0 V = v(vdda) - {SUPPLY_STEP_V}*{trim.selector_table(lowered)}",
                  f"Vvld{side} vld{side} vld{side}_set 0"]

    # pins through 50 ohm
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_src 0 {{vdd*{(code >> bit) & 1}}}", f"Rtrim{bit} trim{bit}_src trim{bit} 50"]
    clock_edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    lines += [bench.pwl("Vclk_src", "clk_src", clock_edges, "vdd", 0), "Rclk clk_src clk 50"]
    for tap in range(TAPS):
        lines += [f"Bq{tap} q{tap}_src 0 V = v(vddd)*{trim.selector_table([bits[tap] for bits, _ in rows])}",
                  f"Rq{tap} q{tap}_src q{tap} 50"]

    # blocks, wired as in the top
    lines.append("Xclock clk clkl_b clks vddd 0 crosstap_clock_driver")
    for tap in range(TAPS):
        lines.append(f"Xlatch{tap} q{tap} clkl_b dp{tap} dn{tap} vddd 0 crosstap_tap_latch")
    crossed = " ".join(f"dn{tap} dp{tap}" if tap % 2 else f"dp{tap} dn{tap}" for tap in range(TAPS))
    ground, returns = trim.array_ground(top_text)
    lines += [
        f"Xarray {crossed} vbn vbc outp outn {ground} crosstap_unit_array",
        *returns,
        "Xbias iref trim0 trim1 trim2 trim3 trim4 vbn vbc vdda 0 crosstap_bias",
        "Xload outp outn vldp vldn 0 crosstap_load",
        f"XCoutp outp 0 {OUTPUT_CAP}",
        f"XCoutn outn 0 {OUTPUT_CAP}",
    ]
    lines += bench.wire_loads(top_text)

    saved = " ".join(PROBES)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        # Every point of the sweep falls back to gmin stepping from scratch here, so the plain
        # Newton attempt ahead of it is skipped; the solutions are the same.
        trim.NO_OP_ITERATION,
        f"dc vselect 0 {len(rows) - 1} 1",
        f"wrdata {data_prefix}_dc.dat v(select) i(vvldp) i(vvldn) v(outp) v(outn) v(vldp) v(vldn)",
        f"save {saved}",
        f"tran 2p {stop_ns:.3f}n 0 {MAX_STEP_PS}p",
        f"wrdata {data_prefix}_tran.dat {saved}",
        # KLU breaks .noise, so the noise runs last, on the sparse solver, with every vector saved.
        "delete all",
        "option sparse",
        f"noise v(outp,outn) iref dec 10 {NOISE_BOTTOM_HZ:g} {NOISE_TOP_HZ:g}",
        "setplot noise2",
        "echo noise total $&onoise_total",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# READS

def dc_reads(table):
    """Side currents (supply-delivered) and voltages at each dc state, as arrays indexed by state."""
    count = len(states())
    select = np.asarray(table["v(select)"], dtype=float)
    index = []
    for state in range(count):
        rows = np.flatnonzero(np.abs(select - state) < 1e-6)
        if rows.size != 1:
            raise ValueError(f"the sweep has no single point for state {state}")
        index.append(rows[0])
    reads = {
        "outp_a": -np.asarray(table["i(vvldp)"])[index],
        "outn_a": -np.asarray(table["i(vvldn)"])[index],
        "outp_v": np.asarray(table["v(outp)"])[index],
        "outn_v": np.asarray(table["v(outn)"])[index],
        "vldp_v": np.asarray(table["v(vldp)"])[index],
        "vldn_v": np.asarray(table["v(vldn)"])[index],
    }
    for name, values in reads.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"a dc read of {name} is not finite")
    return reads


def tap_figures(reads):
    """The taps bench's figures from the all-zero, single-tap and full-scale states."""
    order = [ZERO, *range(1, TAPS + 1), POSITIVE, NEGATIVE]
    pairs = np.column_stack([reads["outp_a"][order], reads["outn_a"][order]])
    return taps.taps_from_reads(pairs)


def output_conductance(reads):
    """Conductance of one unit cell, from each side with all 64 units on it and its supply lowered.

    Returns (outp side, outn side) in siemens.
    """
    figures = []
    for side, full, lowered in (("outp", POSITIVE, POSITIVE_LOWERED), ("outn", NEGATIVE, NEGATIVE_LOWERED)):
        current = reads[f"{side}_a"][full] - reads[f"{side}_a"][lowered]
        volts = reads[f"{side}_v"][full] - reads[f"{side}_v"][lowered]
        if not volts > 0.5 * SUPPLY_STEP_V:
            raise ValueError(f"{side} moved {volts:.4f} V for a {SUPPLY_STEP_V} V supply step")
        figures.append(current / volts / UNITS)
    return tuple(figures)


def load_resistance(reads):
    """Each load's resistance, with its side carrying all 64 units."""
    values = []
    for side, full in (("p", POSITIVE), ("n", NEGATIVE)):
        current = reads[f"out{side}_a"][full]
        if not current > 0.0:
            raise ValueError(f"out{side} carries no current at full scale")
        values.append((reads[f"vld{side}_v"][full] - reads[f"out{side}_v"][full]) / current)
    return tuple(values)


def _trace(time_s, values, name, start_s, stop_s):
    """A finite record as long as its time, holding the window from start_s to stop_s."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or values.shape != time_s.shape or not np.all(np.isfinite(values)):
        raise ValueError(f"a finite {name} record as long as its time is needed")
    if not (time_s[0] <= start_s < stop_s <= time_s[-1]):
        raise ValueError(f"the {name} window lies outside the record")
    return time_s, values


def pole_tau_s(time_s, volts, edge_s, stop_s, fit_ns=POLE_FIT_NS):
    """Time constant of an output's settling after an edge, by a line through log |V - V_end|.

    V_end is the output just before stop_s, where it has settled. The fit window must hold the
    decay from at least 20 times the settled error down to 2 times it.
    """
    time_s, volts = _trace(time_s, volts, "output", edge_s, stop_s)
    final = float(np.interp(stop_s - 0.1e-9, time_s, volts))
    window = (time_s >= edge_s + fit_ns[0] * 1e-9) & (time_s <= edge_s + fit_ns[1] * 1e-9)
    if window.sum() < 5:
        raise ValueError("too few points in the pole's fit window")
    error = np.abs(volts[window] - final)
    if np.any(error <= 0.0) or error[0] < 4.0 * error[-1]:
        raise ValueError("the output does not decay through the pole's fit window")
    slope, _ = np.polyfit(time_s[window], np.log(error), 1)
    if not slope < 0.0:
        raise ValueError("the output does not decay")
    return -1.0 / slope


def noise_ua_per_period(onoise_total_v, load_ohm, clock_hz=2e8):
    """RMS differential current a period that puts the in-band noise of .noise (to 60 MHz) in the band.

    onoise_total is the RMS differential output voltage over the band. A white sequence sampled
    at the clock spreads its power evenly up to half the clock, so the share below 60 MHz must
    be the noise that .noise integrated there.
    """
    if not (onoise_total_v >= 0.0 and np.isfinite(onoise_total_v)) or not load_ohm > 0.0:
        raise ValueError("a finite noise voltage and a load are needed")
    current_rms = onoise_total_v / load_ohm
    return float(current_rms * np.sqrt((clock_hz / 2) / NOISE_TOP_HZ) * 1e6)


# SWITCHING CHARGE
# The model steps each tap's current at its dp/dn crossing and lets the load follow through the
# output pole. What the transistors' load delivers beyond that over a whole period, from one
# falling edge to the next, is the charge that the switching puts on each side: gate charge
# through the switches, the common node's recharge, and the clock's feedthrough at the falling
# edge and at the rising edge where the latches close. Each side's period is referred to its
# own current at the period's read, so the dc sweep's levels, taken with clk low, enter only
# through the model's own steps.

DIRECTIONS = ("to_outp", "to_outn")   # a unit's move at an edge where every unit moves alike


def directions(old, new):
    """Data direction of every tap between two patterns: +1 rising, -1 falling, 0 held."""
    return [int(b) - int(a) for a, b in zip(old, new)]


def on_outp(k, bit):
    """An even tap steers to outp with its bit at 1, an odd tap, crossed, with its bit at 0."""
    return bool(bit) != bool(k % 2)


def units_on_outp(bits):
    return sum(WEIGHTS[k] for k in range(TAPS) if on_outp(k, bits[k]))


def period_excess(time_s, current_a, start_s, period_s=bench.PERIOD_NS * 1e-9,
                  read_before_s=bench.READ_BEFORE_NS * 1e-9):
    """Load charge over the period from start_s, less the period times the current at its read."""
    stop_s = start_s + period_s
    time_s, current_a = _trace(time_s, current_a, "current", start_s, stop_s)
    settled = float(np.interp(stop_s - read_before_s, time_s, current_a))
    return interval_charge(time_s, current_a, start_s, stop_s) - period_s * settled


def model_period_excess(parameters, side, old, new):
    """The same excess in the model with no switching charge, for a period that starts settled in
    pattern old at a falling edge that switches it to new.

    It follows the model's equations: each side is one exponential between the taps' instants,
    C dV/dt = (Vdd - V)/R - I_on - G_on (V - V_ref), and the load delivers (Vdd - V)/R.
    """
    supply = parameters["supply_v"]
    resistance = parameters["load_ohm"][side]
    capacitance = parameters["cap_pf"][side] * 1e-12
    reference = parameters["ref_v"][side]
    unit_g = parameters["cell_g_us"] * 1e-6
    period_s = parameters["period_ns"] * 1e-9
    read_s = period_s - parameters["read_before_ns"] * 1e-9
    taps = parameters["taps"]

    def cells(bits):
        chosen = [k for k in range(TAPS) if on_outp(k, bits[k]) == (side == 0)]
        return sum(taps[k][1] for k in chosen) * 1e-6, sum(taps[k][0] for k in chosen) * unit_g

    def target(amps, siemens):
        return (supply / resistance - amps + siemens * reference) / (1.0 / resistance + siemens)

    events = []
    for k, direction in enumerate(directions(old, new)):
        if direction:
            instant = 1e-12 * (taps[k][2] if direction > 0 else taps[k][3])
            if not 0.0 <= instant < read_s:
                raise ValueError(f"tap {k} switches outside its period")
            events.append((instant, k))
    events.sort()

    state = list(old)
    amps, siemens = cells(state)
    volts = target(amps, siemens)
    now = charge = 0.0
    read_v = None
    for stop, k in events + [(read_s, None), (period_s, None)]:
        span = stop - now
        if span > 0.0:
            settled = target(amps, siemens)
            tau = capacitance / (1.0 / resistance + siemens)
            if tau > 0.0:
                mean = settled + (volts - settled) * tau / span * (1.0 - np.exp(-span / tau))
                volts = settled + (volts - settled) * np.exp(-span / tau)
            else:
                mean = volts = settled
            charge += span * (supply - mean) / resistance
            now = stop
        if k is None:
            read_v = volts if read_v is None else read_v
        else:
            state[k] = new[k]
            amps, siemens = cells(state)
    return charge - period_s * (supply - read_v) / resistance


def unit_charges(excess_c, sequence_bits, edges=EDGES):
    """Charge that a unit puts on (outp, outn) when it moves toward each side, in coulombs.

    excess_c holds each edge's (outp, outn) switching charge. Each edge must move every unit the
    same way, and the two directions must both appear; an edge's charge, feedthrough included,
    is shared by its units alike.
    """
    excess_c = np.asarray(excess_c, dtype=float)
    if excess_c.shape != (edges, 2) or not np.all(np.isfinite(excess_c)):
        raise ValueError("a finite (outp, outn) charge is needed for every edge")
    found = {}
    for edge, (old, new) in enumerate(zip(sequence_bits[:edges], sequence_bits[1 : edges + 1])):
        before, after = units_on_outp(old), units_on_outp(new)
        if {before, after} != {0, UNITS}:
            raise ValueError(f"edge {edge} does not move every unit from one side to the other")
        found.setdefault("to_outp" if after == UNITS else "to_outn", []).append(excess_c[edge] / UNITS)
    if set(found) != set(DIRECTIONS):
        raise ValueError("the edges do not move the units toward both sides")
    return {direction: tuple(np.mean(found[direction], axis=0)) for direction in DIRECTIONS}


def tap_charges_fc(unit, weights=WEIGHTS):
    """Each tap's (rise outp, rise outn, fall outp, fall outn) charge in fC: its units times the unit's.

    Rising data moves an even tap toward outp and an odd tap, crossed, toward outn.
    """
    charges = []
    for k, weight in enumerate(weights):
        rise = unit["to_outp" if on_outp(k, 1) else "to_outn"]
        fall = unit["to_outp" if on_outp(k, 0) else "to_outn"]
        charges.append(tuple(weight * 1e15 * value for value in (*rise, *fall)))
    return charges


# PARAMETERS

def assemble_parameters(reads, wave, vdd, onoise_total_v):
    """Every figure of one block run, and the model's parameters, from its dc reads and its transient.

    reads are dc_reads of the sweep, wave the transient's columns (time and PROBES), and the
    noise the RMS differential output voltage that .noise integrated over the band.
    """
    figures = tap_figures(reads)
    conductance = output_conductance(reads)
    loads = load_resistance(reads)
    cell_g = float(np.mean(conductance))
    rows = states()
    sequence_bits = [rows[state][0] for state in SEQUENCE]
    _, falls = edge_times()
    falls_s = [timing.clock_fall(wave["time"], wave["v(clk)"], vdd / 2, (fall - WINDOW_NS) * 1e-9,
                                 (fall + WINDOW_NS) * 1e-9) for fall in falls]

    # delays from the edges that switch every tap
    edges = []
    for edge in range(EDGES):
        steps = directions(sequence_bits[edge], sequence_bits[edge + 1])
        if all(steps):
            edges.append((falls[edge] * 1e-9, steps))
    if len(edges) < 2:
        raise ValueError("the transient has no two edges that switch every tap")
    delays = timing.tap_delays_ps(
        wave["time"], wave["v(clk)"],
        [wave[f"v(dp{tap})"] for tap in range(TAPS)], [wave[f"v(dn{tap})"] for tap in range(TAPS)],
        vdd / 2, edges, WINDOW_NS * 1e-9)

    # pole of each side after each edge, as a capacitance with the units that the side then carries
    tau = []
    cap_edges = []
    for edge in range(EDGES):
        stop_s = (falls[edge] + bench.PERIOD_NS - 0.2) * 1e-9
        units = units_on_outp(sequence_bits[edge + 1])
        side_tau = [pole_tau_s(wave["time"], wave[f"v({side})"], falls_s[edge], stop_s) for side in ("outp", "outn")]
        tau.append(tuple(side_tau))
        cap_edges.append(tuple(side_tau[i] * (1.0 / loads[i] + units_on * cell_g)
                               for i, units_on in enumerate((units, UNITS - units))))
    cap_f = tuple(float(np.mean([cap[i] for cap in cap_edges])) for i in range(2))

    currents = np.abs(figures["taps"]) * 1e6
    for tap in range(TAPS):
        if WEIGHTS[tap] and np.sign(figures["taps"][tap]) != SIGNS[tap]:
            raise ValueError(f"tap {tap} has the wrong sign")
    parameters = {
        "period_ns": bench.PERIOD_NS,
        "read_before_ns": bench.READ_BEFORE_NS,
        "supply_v": vdd,
        "load_ohm": loads,
        "cap_pf": tuple(c * 1e12 for c in cap_f),
        "ref_v": (float(reads["outp_v"][ZERO]), float(reads["outn_v"][ZERO])),
        "cell_g_us": cell_g * 1e6,
        "noise_ua": noise_ua_per_period(onoise_total_v, float(np.mean(loads))),
        "seed": 1,
        "taps": [(WEIGHTS[k], float(currents[k]), delays["rise"][k], delays["fall"][k]) for k in range(TAPS)],
    }

    # switching charge: each whole period's excess on the transistors less the model's own
    excess = []
    for edge in range(EDGES):
        old, new = sequence_bits[edge], sequence_bits[edge + 1]
        start = falls[edge] * 1e-9
        excess.append(tuple(period_excess(wave["time"], -wave[probe], start)
                            - model_period_excess(parameters, side, old, new)
                            for side, probe in enumerate(LOADS)))
    unit = unit_charges(excess, sequence_bits)
    parameters["charges_fc"] = tap_charges_fc(unit)

    return {
        "taps": figures,
        "delays": delays,
        "conductance_s": conductance,
        "tau_s": tau,
        "cap_edges_f": cap_edges,
        "edge_charges_c": excess,
        "unit_charges_c": unit,
        "full_scale": full_scale_from_patterns(reads["outp_a"][POSITIVE] - reads["outn_a"][POSITIVE],
                                               reads["outp_a"][NEGATIVE] - reads["outn_a"][NEGATIVE]),
        "parameters": parameters,
    }


def run(header, netlist, run_dir, code, vdd):
    """Run the block deck and return every figure that it gives, with the model's parameters."""
    top = (bench.ROOT / "cells" / "crosstap_fir_dac.spice").read_text()
    log = spice.run(deck(header, netlist, code, vdd, top), run_dir, "blocks")
    noise = spice.echoed(log, "noise")
    if "total" not in noise:
        raise ValueError("the deck echoed no integrated noise")
    dc = bench.read_wrdata(run_dir / "blocks_dc.dat",
                           ["v(select)", "i(vvldp)", "i(vvldn)", "v(outp)", "v(outn)", "v(vldp)", "v(vldn)"])
    wave = bench.read_wrdata(run_dir / "blocks_tran.dat", ["time"] + PROBES)
    return assemble_parameters(dc_reads(dc), wave, vdd, noise["total"])
