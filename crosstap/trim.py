"""Full-scale trim search on the transistors of bias, array and loads."""

from crosstap import spice
from crosstap.coefficients import TAPS
from crosstap.measure import best_trim_code, full_scale_from_patterns

CODES = 32
NOMINAL_CODE = 16
SEARCH_VDD = 1.8
SEARCH_TEMP = 27


def pattern_levels(positive):
    """Array gate levels (dp, dn) as 0/1 for the pattern that adds every tap positively, or its complement.

    These are the array's own inputs, behind the top level's crossing of the odd taps, so
    every tap adds positively with dp high.
    """
    return [(int(positive), int(not positive)) for _ in range(TAPS)]


def dc_deck(header, netlist, vdd, temp, codes):
    """DC deck that echoes 'pos CODE amps' and 'neg CODE amps' for each code."""
    lines = [
        "* full-scale trim search",
        f".include {header}",
        f".include {netlist}",
        f"Vvdda vdda 0 {vdd}",
        f"Vvldp vldp 0 {vdd}",
        f"Vvldn vldn 0 {vdd}",
        "Iref 0 iref 50u",
        "Rref iref 0 10meg",
    ]
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_src 0 0", f"Rtrim{bit} trim{bit}_src trim{bit} 50"]
    for tap in range(TAPS):
        lines += [f"Vdp{tap} dp{tap} 0 0", f"Vdn{tap} dn{tap} 0 0"]
    taps = " ".join(f"dp{tap} dn{tap}" for tap in range(TAPS))
    lines += [
        "Xbias iref trim0 trim1 trim2 trim3 trim4 vbn vbc vdda 0 crosstap_bias",
        f"Xarray {taps} vbn vbc outp outn 0 crosstap_unit_array",
        "Xload outp outn vldp vldn 0 crosstap_load",
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
    ]
    for code in codes:
        for bit in range(5):
            lines.append(f"alter vtrim{bit} = {vdd * ((code >> bit) & 1)}")
        for tag, positive in (("pos", True), ("neg", False)):
            for tap, (dp, dn) in enumerate(pattern_levels(positive)):
                lines.append(f"alter vdp{tap} = {vdd * dp}")
                lines.append(f"alter vdn{tap} = {vdd * dn}")
            lines.append("op")
            lines.append("let differential = vvldn#branch - vvldp#branch")
            lines.append(f'echo "{tag} {code} $&differential"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def full_scale_by_code(header, netlist, run_dir, name, vdd, temp, codes=range(CODES)):
    log = spice.run(dc_deck(header, netlist, vdd, temp, codes), run_dir, name)
    results = {}
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("pos", "neg"):
            rows[(fields[0], int(fields[1]))] = float(fields[2])
    for code in codes:
        if ("pos", code) not in rows or ("neg", code) not in rows:
            raise RuntimeError(f"{name}: no full-scale read for code {code}")
        results[code] = full_scale_from_patterns(rows[("pos", code)], rows[("neg", code)])
    return results


def search(header, netlist, run_dir):
    """The code nearest 2 mA at the corner's process, 1.8 V and 27 C, with every code's full scale."""
    by_code = full_scale_by_code(header, netlist, run_dir, "trim_search", SEARCH_VDD, SEARCH_TEMP)
    return best_trim_code(by_code), by_code
