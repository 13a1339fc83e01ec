import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, spice, timing  # noqa: E402
from crosstap.coefficients import TAPS  # noqa: E402
from crosstap.trim import NOMINAL_CODE  # noqa: E402

header, netlist, run_dir, vdd, _ = bench.command_environment()

# CLOCK AND DATA
# The first falling edge clocks the latches out of their power-up state, and the next two are
# read, so that every tap crosses once with dp rising and once with dp falling. d moves 0.6 ns
# after each rising edge, about where the register's clock-to-q puts it.
FIRST_RISE_NS = 2.0
EDGES = 3
DATA_AFTER_RISE_NS = 0.6
WINDOW_NS = 1.0
rises = [FIRST_RISE_NS + bench.PERIOD_NS * n for n in range(EDGES)]
falls = [rise + bench.PERIOD_NS / 2 for rise in rises]
stop_ns = falls[-1] + WINDOW_NS + 0.2


def tap_bit(tap, period):
    """Data of every tap toggles each period, and neighbours are opposite, as in a shift register."""
    return (tap + period + 1) % 2


lines = [
    "* tap timing bench",
    f".include {header}",
    f".include {netlist}",
    "Vvdda vdda 0 {vdd}",
    "Vvddd vddd 0 {vdd}",
    "Vvldp vldp 0 {vdd}",
    "Vvldn vldn 0 {vdd}",
    "Iref 0 iref 50u",
    "Rref iref 0 10meg",
]
for bit in range(5):
    lines += [f"Vtrim{bit} trim{bit}_src 0 {{vdd*{(NOMINAL_CODE >> bit) & 1}}}", f"Rtrim{bit} trim{bit}_src trim{bit} 50"]
clock_edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
lines += [bench.pwl("Vclk_src", "clk_src", clock_edges, "vdd", 0), "Rclk clk_src clk 50"]
for tap in range(TAPS):
    changes = [(rise + DATA_AFTER_RISE_NS, tap_bit(tap, n + 1)) for n, rise in enumerate(rises)]
    lines += [bench.pwl(f"Vq{tap}_src", f"q{tap}_src", changes, "vdd", tap_bit(tap, 0)), f"Rq{tap} q{tap}_src q{tap} 50"]

# BLOCKS, WIRED AS IN THE TOP
lines.append("Xclock clk clkl_b clks vddd 0 crosstap_clock_driver")
for tap in range(TAPS):
    lines.append(f"Xlatch{tap} q{tap} clkl_b dp{tap} dn{tap} vddd 0 crosstap_tap_latch")
crossed = " ".join(f"dn{tap} dp{tap}" if tap % 2 else f"dp{tap} dn{tap}" for tap in range(TAPS))
lines += [
    f"Xarray {crossed} vbn vbc outp outn 0 crosstap_unit_array",
    "Xbias iref trim0 trim1 trim2 trim3 trim4 vbn vbc vdda 0 crosstap_bias",
    "Xload outp outn vldp vldn 0 crosstap_load",
    "XCoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4",
    "XCoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4",
]

# ESTIMATED WIRE LOADS
# Taken from the top, so that both stay alike until the layout replaces them.
top = (bench.ROOT / "cells" / "crosstap_fir_dac.spice").read_text()
wires = re.findall(r"^(Cw_\S+)\s+(\S+)\s+vss\s+(\S+)\s*$", top, re.M)
if not wires:
    raise RuntimeError("no estimated wire load found in the top level")
lines += [f"{name} {node} 0 {value}" for name, node, value in wires]

# RUN
probes = ["v(clk)"] + [f"v(dp{tap})" for tap in range(TAPS)] + [f"v(dn{tap})" for tap in range(TAPS)]
saved = " ".join(probes)
lines += [
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=8",
    f"save {saved}",
    f"tran 2p {stop_ns:.3f}n 0 10p",
    f"wrdata tap_timing.dat {saved}",
    ".endc",
    ".end",
]
spice.run("\n".join(lines) + "\n", run_dir, "tap_timing")

# CROSSINGS
wave = bench.read_wrdata(run_dir / "tap_timing.dat", ["time"] + probes)
edges = []
for n, fall in enumerate(falls[1:], start=1):
    directions = [1 if tap_bit(tap, n + 1) > tap_bit(tap, n) else -1 for tap in range(TAPS)]
    edges.append((fall * 1e-9, directions))
delays = timing.tap_delays_ps(
    wave["time"], wave["v(clk)"],
    [wave[f"v(dp{tap})"] for tap in range(TAPS)], [wave[f"v(dn{tap})"] for tap in range(TAPS)],
    vdd / 2, edges, WINDOW_NS * 1e-9)

for tap in range(TAPS):
    print(f"tap_{tap}_rise_ps = {delays['rise'][tap]:.2f}")
    print(f"tap_{tap}_fall_ps = {delays['fall'][tap]:.2f}")
print(f"skew_ps = {timing.skew_ps(delays):.2f}")
print(f"delay_max_ps = {max(delays['rise'] + delays['fall']):.2f}")
