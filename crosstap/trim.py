"""Full-scale trim search and DC reads on the transistors of bias, array and loads."""

import re

import numpy as np

from crosstap import bench, spice
from crosstap.coefficients import TAPS
from crosstap.measure import (FULL_SCALE_A, TrimWindowError, best_trim_code, full_scale_error_pct,
                              full_scale_from_patterns)

CODES = 32
NOMINAL_CODE = 16
SEARCH_VDD = 1.8
SEARCH_TEMP = 27

# About 5.6% of full scale either side of the nominal code, against the 2.5% that mismatch moved
# it in the samples. A best code on the window's edge widens the search to every code.
SEARCH_WINDOW = tuple(range(12, 21))


def pattern_levels(positive):
    """Array gate levels (dp, dn) as 0/1 for the pattern that adds every tap positively, or its complement.

    These are the array's own inputs, behind the top level's crossing of the odd taps, so
    every tap adds positively with dp high.
    """
    return [(int(positive), int(not positive)) for _ in range(TAPS)]


# DC SWEEP
# Every bench source is a piecewise-linear function of one selector source, and a dc sweep of
# the selector in whole steps reads the states in turn. Under the sign-off's ngspice settings
# every point fails its first Newton attempt, however close it starts (a step of 0.001 in the
# selector too), and converges only by gmin stepping. noopiter goes straight to the stepping,
# which halves the iterations and writes the same figures to every digit.
NO_OP_ITERATION = "option noopiter"

def selector_table(levels):
    """A value for each whole-number state of the selector, as an ngspice pwl of v(select)."""
    points = ", ".join(f"{state}, {level}" for state, level in enumerate(levels))
    return f"pwl(v(select), {points})"


def _source(name, node, levels):
    if len(set(levels)) == 1:
        return f"B{name} {node} 0 V = v(vdda)*{levels[0]}"
    return f"B{name} {node} 0 V = v(vdda)*{selector_table(levels)}"


def array_ground(top_text):
    """The array's ground node in a block deck, and the top's elements from it to vss.

    The top returns the array's cells to vss through their own element (the drawn ground mesh),
    which a block deck copies with vss as node 0, so the bias sees the cells' ground drop.
    """
    joined = re.sub(r"\n\+", " ", top_text)
    found = re.search(r"^Xarray\s.*?(\S+)\s+crosstap_unit_array\s*$", joined, re.M)
    if not found:
        raise RuntimeError("no array instance found in the top level")
    node = found.group(1)
    if node == "vss":
        return "0", []
    returns = [line for line in joined.splitlines()
               if re.match(r"^[RL]\S*\s", line) and node in line.split()[1:3] and "vss" in line.split()[1:3]]
    if not returns:
        raise RuntimeError(f"the array's ground {node} does not return to vss in the top level")
    return node, [re.sub(r"\bvss\b", "0", line) for line in returns]


def block_deck(header, netlist, states, vdd, control, loads=()):
    """Deck of bias, array and loads whose selector steps through states, given as (code, levels).

    loads are further element lines on the outputs, such as the macro bench's capacitors.
    """
    if len(states) < 2:
        raise ValueError("a sweep needs at least two states")
    for code, levels in states:
        if not 0 <= code < CODES or len(levels) != TAPS:
            raise ValueError("each state needs a trim code and levels for every tap")
    lines = [
        "* dc reads of bias, array and loads",
        f".include {header}",
        f".include {netlist}",
        f"Vvdda vdda 0 {vdd}",
        f"Vvldp vldp 0 {vdd}",
        f"Vvldn vldn 0 {vdd}",
        "Iref 0 iref 50u",
        "Rref iref 0 10meg",
        "Vselect select 0 0",
    ]
    for bit in range(5):
        lines.append(_source(f"trim{bit}", f"trim{bit}_src", [(code >> bit) & 1 for code, _ in states]))
        lines.append(f"Rtrim{bit} trim{bit}_src trim{bit} 50")
    for tap in range(TAPS):
        for side, name in enumerate(("dp", "dn")):
            lines.append(_source(f"{name}{tap}", f"{name}{tap}_src", [levels[tap][side] for _, levels in states]))
            lines.append(f"R{name}{tap} {name}{tap}_src {name}{tap} 50")
    taps = " ".join(f"dp{tap} dn{tap}" for tap in range(TAPS))
    ground, returns = array_ground((bench.ROOT / "cells" / "crosstap_fir_dac.spice").read_text())
    lines += [
        "Xbias iref trim0 trim1 trim2 trim3 trim4 vbn vbc vdda 0 crosstap_bias",
        f"Xarray {taps} vbn vbc outp outn {ground} crosstap_unit_array",
        *returns,
        "Xload outp outn vldp vldn 0 crosstap_load",
        *loads,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        NO_OP_ITERATION,
        *control,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def condition_lines(vdd, temp):
    return [f"alter vvdda = {vdd}", f"alter vvldp = {vdd}", f"alter vvldn = {vdd}", f"option temp={temp}"]


def sweep_deck(header, netlist, states, conditions, data_prefix):
    """DC deck that sweeps through states, given as (code, levels), at each (vdd, temp) condition."""
    if not conditions:
        raise ValueError("no condition to sweep at")
    control = []
    for index, (vdd, temp) in enumerate(conditions):
        control += [
            *condition_lines(vdd, temp),
            f"dc vselect 0 {len(states) - 1} 1",
            f"wrdata {data_prefix}_{index}.dat v(select) i(vvldp) i(vvldn)",
        ]
    return block_deck(header, netlist, states, conditions[0][0], control)


def state_reads(table, selectors):
    """Currents (outp side, outn side) at each of the given whole-number points of a sweep table.

    The current of each side is the one that its load supply delivers, the negative of
    ngspice's branch current.
    """
    select = np.asarray(table["v(select)"], dtype=float)
    selectors = list(selectors)
    reads = np.empty((len(selectors), 2))
    for index, state in enumerate(selectors):
        rows = np.flatnonzero(np.abs(select - state) < 1e-6)
        if rows.size != 1:
            raise ValueError(f"the sweep has no single point for state {state}")
        reads[index] = (-table["i(vvldp)"][rows[0]], -table["i(vvldn)"][rows[0]])
    if not np.all(np.isfinite(reads)):
        raise ValueError("a sweep read is not finite")
    return reads


def run_sweep(header, netlist, run_dir, name, states, conditions):
    """Side currents of every state at every condition, as one (states x 2) array per condition."""
    spice.run(sweep_deck(header, netlist, states, conditions, name), run_dir, name)
    results = []
    for index in range(len(conditions)):
        table = bench.read_wrdata(run_dir / f"{name}_{index}.dat", ["v(select)", "i(vvldp)", "i(vvldn)"])
        results.append(state_reads(table, range(len(states))))
    return results


# FULL SCALE

def full_scale_states(codes):
    """Both full-scale patterns at each code."""
    return [(code, pattern_levels(positive)) for code in codes for positive in (True, False)]


def full_scale_from_reads(states, reads):
    """Full scale at each code from the side currents of full_scale_states."""
    patterns = {}
    for (code, levels), (outp, outn) in zip(states, reads):
        patterns[(code, levels[0][0] == 1)] = outp - outn
    codes = sorted({code for code, _ in states})
    missing = [code for code in codes if (code, True) not in patterns or (code, False) not in patterns]
    if missing:
        raise ValueError(f"no pair of full-scale patterns at codes {missing}")
    return {code: full_scale_from_patterns(patterns[(code, True)], patterns[(code, False)]) for code in codes}


def full_scale_at(header, netlist, run_dir, name, conditions, codes):
    """Full scale at each code, one {code: amps} per (vdd, temp) condition, from one ngspice run."""
    states = full_scale_states(sorted(set(codes)))
    return [full_scale_from_reads(states, reads) for reads in run_sweep(header, netlist, run_dir, name, states, conditions)]


def windowed_search(read):
    """The best code and the figures searched, from read(codes) -> {code: amps} over the window first."""
    searched = read(SEARCH_WINDOW)
    try:
        return best_trim_code(searched), searched
    except TrimWindowError:
        searched = read(tuple(range(CODES)))
        return best_trim_code(searched), searched


# SEARCH IN THE CONTROL BLOCK
# The search runs in the control block of the deck that it trims, so that the runs that use its
# code need no second ngspice process and no second expansion of the netlist. The control block
# mirrors windowed_search, and chosen_code checks its choice against windowed_search itself.

SEARCH_TAG = "trim"


def _nearest_lines(full_scale, step):
    """Control lines that set code to the swept code whose full scale lies nearest 2 mA; the first wins a tie."""
    return [
        f"let error = abs({full_scale} - {FULL_SCALE_A})",
        "let best = 0",
        "let index = 1",
        "while index < length(error)",
        "  if error[index] < error[best]",
        "    let best = index",
        "  end",
        "  let index = index + 1",
        "end",
        f"let code = v(select)[best] / {step}",
        "let last = length(error) - 1",
    ]


def search_control(full_scale, probes, step=1):
    """Control lines that search the code nearest 2 mA at the present supply and temperature.

    full_scale is the ngspice expression of the full scale over a dc sweep of the selector, on
    which the point step*k applies code k. The window is swept first and every code when its best
    code lies on an edge that is not the end of the range. The sweeps go to trim_search_9.dat and
    trim_search_32.dat, the code is left in the variable $code and echoed as 'trim code N'.
    """
    window = f"dc vselect {step * SEARCH_WINDOW[0]} {step * SEARCH_WINDOW[-1]} {step}"
    every = f"dc vselect 0 {step * (CODES - 1)} {step}"
    return [
        window,
        f"wrdata trim_search_{len(SEARCH_WINDOW)}.dat v(select) {probes}",
        *_nearest_lines(full_scale, step),
        f"if (best = 0 & code > 0) | (best = last & code < {CODES - 1})",
        every,
        f"wrdata trim_search_{CODES}.dat v(select) {probes}",
        *_nearest_lines(full_scale, step),
        "end",
        'set code = "$&code"',
        f"echo {SEARCH_TAG} code $code",
    ]


def chosen_code(run_dir, log_text, read):
    """The control block's code and the figures searched, checked against windowed_search.

    read(table, codes) gives {code: amps} from a search sweep's table over those codes.
    """
    chosen = spice.echoed(log_text, SEARCH_TAG).get("code")
    if chosen is None or chosen != int(chosen):
        raise RuntimeError("the control block echoed no whole trim code")

    def from_file(codes):
        table = bench.read_wrdata(run_dir / f"trim_search_{len(codes)}.dat", ["v(select)", "i(vvldp)", "i(vvldn)"])
        return read(table, codes)

    code, searched = windowed_search(from_file)
    if code != int(chosen):
        raise RuntimeError(f"the control block chose code {int(chosen)}, the search's sweeps give {code}")
    return code, searched


def clear_search(run_dir):
    """Remove the sweeps of an earlier search in a run folder, which chosen_code would read."""
    for size in (len(SEARCH_WINDOW), CODES):
        (run_dir / f"trim_search_{size}.dat").unlink(missing_ok=True)


# SEARCH AND JUDGE IN ONE RUN
# The deck holds both full-scale patterns of every code, the positive one at selector 2k and the
# negative one at 2k + 1. The search reads the positive pattern alone, whose differential current
# lies within a few 0.01% of the two-pattern full scale, so that it takes one point a code.

PROBES = "i(vvldp) i(vvldn)"


def positive_reads(table, codes):
    """{code: outp less outn} at the positive pattern of each code, from a search sweep."""
    reads = state_reads(table, [2 * code for code in codes])
    return {code: float(outp - outn) for code, (outp, outn) in zip(codes, reads)}


def search_and_judge(header, netlist, run_dir, conditions):
    """The code nearest 2 mA at the corner's process, 1.8 V and 27 C, the figures searched, and the
    full scale at code 16 and at the chosen code at each (vdd, temp) condition, one {code: amps} each.
    """
    if not conditions:
        raise ValueError("no condition to judge at")
    states = full_scale_states(range(CODES))
    control = [
        f"save v(select) {PROBES}",
        *condition_lines(SEARCH_VDD, SEARCH_TEMP),
        *search_control("i(vvldn) - i(vvldp)", PROBES, step=2),
        "let first = 2 * $code",
        "let second = first + 1",
        'set first = "$&first"',
        'set second = "$&second"',
    ]
    for index, (vdd, temp) in enumerate(conditions):
        control += [
            *condition_lines(vdd, temp),
            f"dc vselect {2 * NOMINAL_CODE} {2 * NOMINAL_CODE + 1} 1",
            f"wrdata trim_judge_{index}_nominal.dat v(select) {PROBES}",
            f"if $code <> {NOMINAL_CODE}",
            "dc vselect $first $second 1",
            f"wrdata trim_judge_{index}_trimmed.dat v(select) {PROBES}",
            "end",
        ]
    clear_search(run_dir)
    for stale in run_dir.glob("trim_judge_*.dat"):
        stale.unlink()
    log = spice.run(block_deck(header, netlist, states, SEARCH_VDD, control), run_dir, "trim")
    code, searched = chosen_code(run_dir, log, positive_reads)

    judged = []
    for index in range(len(conditions)):
        by_code = {}
        for name, judged_code in (("nominal", NOMINAL_CODE), ("trimmed", code)):
            if judged_code in by_code:
                continue
            table = bench.read_wrdata(run_dir / f"trim_judge_{index}_{name}.dat", ["v(select)", "i(vvldp)", "i(vvldn)"])
            pair = [2 * judged_code, 2 * judged_code + 1]
            by_code.update(full_scale_from_reads([states[state] for state in pair], state_reads(table, pair)))
        judged.append(by_code)
    return code, searched, judged


# JUDGED FIGURES

def judged_figures(code, judged):
    """Untrimmed (code 16) and trimmed errors in % of 2 mA at each judged condition, with the worst of each.

    judged maps a condition name to its {code: amps}, which must hold code 16 and the chosen code.
    """
    if not judged:
        raise ValueError("no judged condition")
    figures = {}
    for name, by_code in judged.items():
        missing = {NOMINAL_CODE, code} - set(by_code)
        if missing:
            raise ValueError(f"{name}: no full scale at codes {sorted(missing)}")
        figures[name] = {
            "untrimmed_error_pct": full_scale_error_pct(by_code[NOMINAL_CODE]),
            "trimmed_error_pct": full_scale_error_pct(by_code[code]),
            "fullscale_trimmed_ma": by_code[code] * 1e3,
        }
    worst = {key: max(values[key] for values in figures.values()) for key in ("untrimmed_error_pct", "trimmed_error_pct")}
    return figures, worst


# WHOLE MACRO
# ngspice draws the mismatch of each instance in netlist order, so a trim search on bias, array
# and loads alone would trim another sample than the one that the macro's transient sees. The
# macro's own deck searches instead: held in reset, every cell steers to outp or outn, and
# the current of both loads together is the full scale.

def code_sources():
    """Trim pin sources as functions of the selector, so that select = k applies code k."""
    return [_source(f"trim{bit}", f"trim{bit}_src", [(code >> bit) & 1 for code in range(CODES)]) for bit in range(5)]


def reset_full_scale(codes, reads):
    """Full scale at each code from the side currents of a sweep over those codes in reset."""
    codes = list(codes)
    reads = np.asarray(reads, dtype=float)
    if reads.shape != (len(codes), 2) or not np.all(np.isfinite(reads)):
        raise ValueError(f"{len(codes)} finite pairs of side currents are needed")
    if np.any(reads <= 0.0):
        raise ValueError("each load must carry current in reset")
    return {code: float(outp + outn) for code, (outp, outn) in zip(codes, reads)}
