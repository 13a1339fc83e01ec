"""Block runs that give the model its parameters: taps at DC, noise and tap timing, in one deck.

One ngspice run holds the clock driver, the 16 latches, the extracted array, the bias and the
loads, wired as in the top, so that every analysis sees the same mismatch sample. The latch
inputs are functions of one selector source. A dc sweep of the selector reads the tap states
with clk low, where the latches are transparent, and in the transient the selector steps
between the two full-scale patterns while clk runs.
"""

import re

import numpy as np

from crosstap import bench, spice, taps, timing, trim
from crosstap.coefficients import SIGNS, TAPS, UNITS, WEIGHTS
from crosstap.measure import full_scale_from_patterns

NOISE_TOP_HZ = 60e6
NOISE_BOTTOM_HZ = 100e3
SUPPLY_STEP_V = 0.1       # load supply lowered by this for the output conductance
OUTPUT_CAP = "sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4"

# TRANSIENT
# clk starts low with the latches transparent. Each rising edge closes them, the selector then
# moves the data 0.6 ns later, about where the register's clock-to-q puts it, and the falling
# edge switches every tap. Both falling edges are read, one with each data direction.
FIRST_RISE_NS = 1.0
DATA_AFTER_RISE_NS = 0.6
EDGES = 2
WINDOW_NS = 1.0
POLE_FIT_NS = (0.8, 2.0)  # after a falling edge, where the outputs are one exponential
PROBES = ["v(clk)", "v(outp)", "v(outn)"] + [f"v(dp{tap})" for tap in range(TAPS)] + [f"v(dn{tap})" for tap in range(TAPS)]


def positive_bits():
    """Bits that put every tap on outp: the even taps at 1, the odd taps, crossed, at 0."""
    return [1 - tap % 2 for tap in range(TAPS)]


def states():
    """Bits of every dc state, with the load supply that is lowered (None, 'p' or 'n').

    All zero, each tap alone, then the full-scale patterns, each beside its lowered twin. The
    two patterns that the transient steps between are neighbours, so the selector's ramp
    between them moves the data alone.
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


def edge_times(period_ns=bench.PERIOD_NS):
    rises = [FIRST_RISE_NS + period_ns * n for n in range(EDGES)]
    falls = [rise + period_ns / 2 for rise in rises]
    return rises, falls


def deck(header, netlist, code, vdd, top_text, data_prefix="blocks"):
    """The block deck at one trim code, with dc, noise and transient in its control block."""
    rows = states()
    rises, falls = edge_times()
    stop_ns = falls[-1] + WINDOW_NS + 0.2
    lines = [
        "* block runs of the model: taps at dc, output noise and tap timing",
        f".include {header}",
        f".include {netlist}",
        "Vvdda vdda 0 {vdd}",
        "Vvddd vddd 0 {vdd}",
        "Iref 0 iref dc 50u ac 1",
        "Rref iref 0 10meg",
    ]

    # selector, steps between the two patterns at each data instant
    points = [(0.0, POSITIVE)]
    level = POSITIVE
    for rise in rises:
        new = NEGATIVE if level == POSITIVE else POSITIVE
        at = rise + DATA_AFTER_RISE_NS
        points += [(at - bench.EDGE_NS / 2, level), (at + bench.EDGE_NS / 2, new)]
        level = new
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
    lines += [
        f"Xarray {crossed} vbn vbc outp outn 0 crosstap_unit_array",
        "Xbias iref trim0 trim1 trim2 trim3 trim4 vbn vbc vdda 0 crosstap_bias",
        "Xload outp outn vldp vldn 0 crosstap_load",
        f"XCoutp outp 0 {OUTPUT_CAP}",
        f"XCoutn outn 0 {OUTPUT_CAP}",
    ]
    wires = re.findall(r"^(Cw_\S+)\s+(\S+)\s+vss\s+(\S+)\s*$", top_text, re.M)
    if not wires:
        raise RuntimeError("no estimated wire load found in the top level")
    lines += [f"{name} {node} 0 {value}" for name, node, value in wires]

    saved = " ".join(PROBES)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc vselect 0 {len(rows) - 1} 1",
        f"wrdata {data_prefix}_dc.dat v(select) i(vvldp) i(vvldn) v(outp) v(outn) v(vldp) v(vldn)",
        f"save {saved}",
        f"tran 2p {stop_ns:.3f}n 0 25p",
        f"wrdata {data_prefix}_tran.dat {saved}",
        # KLU breaks .noise, so the noise runs last, on the sparse solver, with every vector saved.
        "delete all",
        "option sparse",
        f"noise v(outp,outn) iref dec 10 {NOISE_BOTTOM_HZ:g} {NOISE_TOP_HZ:g}",
        "setplot noise2",
        "echo noise total $&onoise_total",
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


def pole_tau_s(time_s, volts, edge_s, stop_s, fit_ns=POLE_FIT_NS):
    """Time constant of an output's settling after an edge, by a line through log |V - V_end|.

    V_end is the output just before stop_s, where it has settled. The fit window must hold the
    decay from at least 20 times the settled error down to 2 times it.
    """
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.ndim != 1 or volts.shape != time_s.shape or not np.all(np.isfinite(volts)):
        raise ValueError("a finite output record as long as its time is needed")
    if not (time_s[0] <= edge_s < stop_s <= time_s[-1]):
        raise ValueError("the edge and the stop lie outside the record")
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


def run(header, netlist, run_dir, code, vdd):
    """Run the block deck and return every figure that it gives, with the model's parameters."""
    top = (bench.ROOT / "cells" / "crosstap_fir_dac.spice").read_text()
    log = spice.run(deck(header, netlist, code, vdd, top), run_dir, "blocks")
    noise = spice.echoed(log, "noise")
    if "total" not in noise:
        raise ValueError("the deck echoed no integrated noise")

    dc = bench.read_wrdata(run_dir / "blocks_dc.dat",
                           ["v(select)", "i(vvldp)", "i(vvldn)", "v(outp)", "v(outn)", "v(vldp)", "v(vldn)"])
    reads = dc_reads(dc)
    figures = tap_figures(reads)
    conductance = output_conductance(reads)
    loads = load_resistance(reads)

    wave = bench.read_wrdata(run_dir / "blocks_tran.dat", ["time"] + PROBES)
    rises, falls = edge_times()
    rows = states()
    sequence = [rows[POSITIVE][0], rows[NEGATIVE][0], rows[POSITIVE][0]]
    edges = []
    for n, fall in enumerate(falls):
        directions = [1 if sequence[n + 1][tap] > sequence[n][tap] else -1 for tap in range(TAPS)]
        edges.append((fall * 1e-9, directions))
    delays = timing.tap_delays_ps(
        wave["time"], wave["v(clk)"],
        [wave[f"v(dp{tap})"] for tap in range(TAPS)], [wave[f"v(dn{tap})"] for tap in range(TAPS)],
        vdd / 2, edges, WINDOW_NS * 1e-9)

    # pole of each side after the first edge, which leaves every unit on outn
    first_fall_s = timing.clock_fall(wave["time"], wave["v(clk)"], vdd / 2, (falls[0] - WINDOW_NS) * 1e-9,
                                     (falls[0] + WINDOW_NS) * 1e-9)
    stop_s = (falls[1] - 0.2) * 1e-9
    tau = [pole_tau_s(wave["time"], wave[f"v({side})"], first_fall_s, stop_s) for side in ("outp", "outn")]
    cell_g = float(np.mean(conductance))
    units_on = (0, UNITS)
    cap_pf = [tau[i] * (1.0 / loads[i] + units_on[i] * cell_g) * 1e12 for i in range(2)]

    currents = np.abs(figures["taps"]) * 1e6
    for tap in range(TAPS):
        if WEIGHTS[tap] and np.sign(figures["taps"][tap]) != SIGNS[tap]:
            raise ValueError(f"tap {tap} has the wrong sign")
    parameters = {
        "period_ns": bench.PERIOD_NS,
        "read_before_ns": bench.READ_BEFORE_NS,
        "supply_v": vdd,
        "load_ohm": loads,
        "cap_pf": tuple(cap_pf),
        "ref_v": (float(reads["outp_v"][ZERO]), float(reads["outn_v"][ZERO])),
        "cell_g_us": cell_g * 1e6,
        "noise_ua": noise_ua_per_period(noise["total"], float(np.mean(loads))),
        "seed": 1,
        "taps": [(WEIGHTS[k], float(currents[k]), delays["rise"][k], delays["fall"][k]) for k in range(TAPS)],
    }
    return {
        "taps": figures,
        "delays": delays,
        "conductance_s": conductance,
        "tau_s": tuple(tau),
        "full_scale": full_scale_from_patterns(reads["outp_a"][POSITIVE] - reads["outn_a"][POSITIVE],
                                               reads["outp_a"][NEGATIVE] - reads["outn_a"][NEGATIVE]),
        "parameters": parameters,
    }
