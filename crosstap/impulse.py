"""The whole macro's impulse response on transistors, after a trim search in the same deck."""

from crosstap import bench, spice, trim
from crosstap.measure import impulse_taps

PROBES = "i(vvldp) i(vvldn)"
SUPPLIES = ("vvdda", "vvddd", "vvldp", "vvldn")


def deck(header, netlist, sources, select, control):
    """The macro bench with the trim pins on the selector. Both runs use it, so they draw the same sample."""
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
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_condition():
    return [f"alter {source} = {trim.SEARCH_VDD}" for source in SUPPLIES] + [f"option temp={trim.SEARCH_TEMP}"]


def run(header, netlist, run_dir, vdd, temp):
    """Trim at 1.8 V and 27 C, then a single 1 at the corner. Returns the code, the searched full
    scale at each code and the tap currents at the fixed latency, in amps."""
    bits = bench.impulse_bits()
    clock, sources = bench.pin_sources(bits)
    tstop_ns = clock.end_ns + 0.5

    # trim at 1.8 V and 27 C; the pin sources start low, so the dc sweep sees the macro in reset with clk low
    def read(codes):
        name = f"trim_search_{len(codes)}"
        spice.run(deck(header, netlist, sources, codes[0],
                       [*search_condition(), f"dc vselect {codes[0]} {codes[-1]} 1", f"wrdata {name}.dat v(select) {PROBES}"]),
                  run_dir, name)
        table = bench.read_wrdata(run_dir / f"{name}.dat", ["v(select)", "i(vvldp)", "i(vvldn)"])
        return trim.reset_full_scale(codes, trim.state_reads(table, codes))

    code, searched = trim.windowed_search(read)

    # single 1 at the corner; the op at the search condition repeats the search's read of the
    # chosen code, which shows that both runs drew the same sample
    restore = [f"alter {source} = {vdd}" for source in SUPPLIES] + [f"option temp={temp}"]
    spice.run(deck(header, netlist, sources, code,
                   [*search_condition(), "op", f"wrdata check.dat {PROBES}", *restore, f"save {PROBES}",
                    f"tran 50p {tstop_ns:.3f}n", f"wrdata impulse.dat {PROBES}"]),
              run_dir, "impulse")
    check = bench.read_wrdata(run_dir / "check.dat", ["i(vvldp)", "i(vvldn)"])
    repeated = -float(check["i(vvldp)"][0] + check["i(vvldn)"][0])
    if abs(repeated - searched[code]) > 1e-5 * searched[code]:
        raise RuntimeError(f"the transient's deck reads {repeated:.6e} A at code {code}, the search {searched[code]:.6e} A")

    wave = bench.read_wrdata(run_dir / "impulse.dat", ["time", "i(vvldp)", "i(vvldn)"])
    reads = bench.differential_reads(wave, clock)
    return code, searched, reads, impulse_taps(reads, bench.IMPULSE_POSITION + bench.LATENCY)
