"""The whole macro's impulse response on transistors, after a trim search in the same deck."""

from crosstap import bench, spice, trim
from crosstap.measure import impulse_taps

PROBES = "i(vvldp) i(vvldn)"
SUPPLIES = ("vvdda", "vvddd", "vvldp", "vvldn")

# TRANSIENT STEP
# Every read falls on a settled current, so the step may grow to 0.5 ns between edges and the
# truncation error tolerance is three times ngspice's default. Against 50 ps and the default, this
# halves the transient at tt and moves no tap by more than 4 nA (0.0002% of full scale).
MAX_STEP_NS = 0.5
TRTOL = 21


def deck(header, netlist, sources, select, control):
    """The macro bench with the trim pins on the selector."""
    lines = [
        "* crosstap-fir-dac impulse bench",
        f".include {header}",
        f".include {netlist}",
        bench.top_subcircuit(),
        *sources,
        f".include {bench.ROOT / 'benches' / 'macro_bench.inc'}",
        *trim.code_sources(),
        f"Vselect select 0 {select}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        trim.NO_OP_ITERATION,
        *control,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_condition():
    return [f"alter {source} = {trim.SEARCH_VDD}" for source in SUPPLIES] + [f"option temp={trim.SEARCH_TEMP}"]


def reset_reads(table, codes):
    return trim.reset_full_scale(codes, trim.state_reads(table, codes))


def run(header, netlist, run_dir, vdd, temp):
    """Trim at 1.8 V and 27 C, then a single 1 at the corner, in one ngspice run. Returns the code,
    the searched full scale at each code, the reads and the tap currents at the fixed latency, in amps.

    The pin sources start low, so the dc sweeps see the macro in reset with clk low, where every
    cell steers to outp or outn and both loads together carry the full scale. The op at the search
    condition after the search reads the chosen code again, which shows that the transient runs
    on the sample that was searched.
    """
    bits = bench.impulse_bits()
    clock, sources = bench.pin_sources(bits)
    tstop_ns = clock.end_ns + 0.5
    restore = [f"alter {source} = {vdd}" for source in SUPPLIES] + [f"option temp={temp}"]
    trim.clear_search(run_dir)
    log = spice.run(deck(header, netlist, sources, trim.NOMINAL_CODE, [
        f"save v(select) {PROBES}",
        *search_condition(),
        *trim.search_control("-(i(vvldp) + i(vvldn))", PROBES),
        "alter vselect = $code",
        "op",
        f"wrdata check.dat {PROBES}",
        *restore,
        f"option trtol={TRTOL}",
        "option klu",  # Sparse 1.3 spends half of a whole-macro transient factoring
        f"tran 50p {tstop_ns:.3f}n 0 {MAX_STEP_NS}n",
        f"wrdata impulse.dat {PROBES}",
    ]), run_dir, "impulse")
    code, searched = trim.chosen_code(run_dir, log, reset_reads)

    check = bench.read_wrdata(run_dir / "check.dat", ["i(vvldp)", "i(vvldn)"])
    repeated = -float(check["i(vvldp)"][0] + check["i(vvldn)"][0])
    if abs(repeated - searched[code]) > 1e-5 * searched[code]:
        raise RuntimeError(f"the transient's deck reads {repeated:.6e} A at code {code}, the search {searched[code]:.6e} A")

    wave = bench.read_wrdata(run_dir / "impulse.dat", ["time", "i(vvldp)", "i(vvldn)"])
    reads = bench.differential_reads(wave, clock)
    return code, searched, reads, impulse_taps(reads, bench.IMPULSE_POSITION + bench.LATENCY)
