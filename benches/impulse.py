import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, spice, trim  # noqa: E402
from crosstap.coefficients import taps_rejection_db  # noqa: E402
from crosstap.measure import impulse_error_pct, impulse_taps  # noqa: E402

header, netlist, run_dir, vdd, temp = bench.command_environment()

bits = bench.impulse_bits()
clock, sources = bench.pin_sources(bits)
tstop_ns = clock.end_ns + 0.5
probes = "i(vvldp) i(vvldn)"
SEARCH = [f"alter {source} = {trim.SEARCH_VDD}" for source in ("vvdda", "vvddd", "vvldp", "vvldn")]
SEARCH.append(f"option temp={trim.SEARCH_TEMP}")


def deck(select, control):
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


# TRIM AT 1.8 V AND 27 C
# The pin sources start low, so the dc sweep sees the macro in reset with clk low.
def read(codes):
    name = f"trim_search_{len(codes)}"
    spice.run(deck(codes[0], [*SEARCH, f"dc vselect {codes[0]} {codes[-1]} 1",
                              f"wrdata {name}.dat v(select) {probes}"]), run_dir, name)
    table = bench.read_wrdata(run_dir / f"{name}.dat", ["v(select)", "i(vvldp)", "i(vvldn)"])
    return trim.reset_full_scale(codes, trim.state_reads(table, codes))


code, searched = trim.windowed_search(read)

# SINGLE 1 AT THE CORNER
# The op at the search condition repeats the search's read of the chosen code, which shows
# that both runs drew the same sample.
restore = [f"alter {source} = {vdd}" for source in ("vvdda", "vvddd", "vvldp", "vvldn")] + [f"option temp={temp}"]
spice.run(deck(code, [*SEARCH, "op", f"wrdata check.dat {probes}", *restore, f"save {probes}",
                      f"tran 50p {tstop_ns:.3f}n", f"wrdata impulse.dat {probes}"]), run_dir, "impulse")
check = bench.read_wrdata(run_dir / "check.dat", ["i(vvldp)", "i(vvldn)"])
repeated = -float(check["i(vvldp)"][0] + check["i(vvldn)"][0])
if abs(repeated - searched[code]) > 1e-5 * searched[code]:
    raise RuntimeError(f"the transient's deck reads {repeated:.6e} A at code {code}, the search {searched[code]:.6e} A")

wave = bench.read_wrdata(run_dir / "impulse.dat", ["time", "i(vvldp)", "i(vvldn)"])
reads = bench.differential_reads(wave, clock)
latency = bench.IMPULSE_POSITION + bench.LATENCY
error, tap = impulse_error_pct(reads, latency)
taps = impulse_taps(reads, latency)

print(f"code = {code}")
print(f"fullscale_searched_ma = {searched[code] * 1e3:.5f}")
print(f"error_pct = {error:.3f}")
print(f"worst_tap = {tap}")
print(f"rejection_db = {taps_rejection_db(taps):.3f}")
