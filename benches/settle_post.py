import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, measure  # noqa: E402
from crosstap.coefficients import TAPS, WEIGHTS  # noqa: E402

HALF_LSB_V = 0.5 / 64 / 2   # of the 0.5 V full-scale step on 250 ohm

parser = argparse.ArgumentParser()
parser.add_argument("--slow-clock", action="store_true", help="the deck drives clk with the slowest stated edges")
edge_ns = bench.SLOW_CLOCK_EDGE_NS if parser.parse_args().slow_clock else bench.EDGE_NS

run = Path(os.environ.get("SIGNOFF_DIR", "."))
SIDES = {"v(outp)": ("v(vldp)", "i(vvldp)"), "v(outn)": ("v(vldn)", "i(vvldn)")}
SWITCHED = [tap for tap in range(TAPS) if WEIGHTS[tap]]
LINES = [name for tap in SWITCHED for name in (f"v(xdut.dp{tap})", f"v(xdut.dn{tap})")]
wave = bench.read_wrdata(run / "settle.dat", ["time", "v(clk)", "v(outp)", "v(outn)", "v(vldp)", "v(vldn)", "i(vvldp)",
                                              "i(vvldn)"] + LINES)
# the clock times are the 50% points of the clk source's edges, whatever their length
clock = bench.Clock(len(bench.settle_bits()), stops=bench.SETTLE_EDGES)
time_ns = wave["time"] * 1e9

# CLOCK EDGES
# the falling edges at the clk pin must be those that the deck claims, 80% of their length from 90 to 10%
vdd = float(os.environ["SIGNOFF_VDD"])
for edge in bench.SETTLE_EDGES:
    fall = clock.falls[edge]
    measured = measure.fall_time_ns(time_ns, wave["v(clk)"], vdd, fall - bench.PERIOD_NS / 4, fall + bench.PERIOD_NS / 4)
    if abs(measured - 0.8 * edge_ns) > 0.2 * 0.8 * edge_ns:
        raise SystemExit(f"the clk edge at {fall} ns falls in {measured:.3f} ns from 90 to 10%, not {0.8 * edge_ns:.3f} ns")

# SETTLING
# both outputs, at the two stopped edges, which step in opposite directions, timed from the 50%
# point of the clk edge at the pin
times = {}
kicks = {}
for edge in bench.SETTLE_EDGES:
    fall = clock.falls[edge]
    held = fall + bench.HOLD_NS - bench.READ_BEFORE_NS
    for output, (supply, current) in SIDES.items():
        # the step that full scale makes through this side's load at the corner
        levels = bench.sample(wave["time"], wave[output], [fall, held])
        currents = bench.sample(wave["time"], wave[current], [fall, held])
        supply_v = float(bench.sample(wave["time"], wave[supply], [held])[0])
        step_v = measure.full_scale_step_v(supply_v, levels, currents)
        times[f"{output} edge {edge}"] = measure.settle_time_ns(
            time_ns, wave[output], fall, held, HALF_LSB_V, bench.PERIOD_NS, step_v, edge_ns)
        # what is left at the half period, where the next read would fall
        left = bench.sample(time_ns * 1e-9, wave[output], [fall + bench.PERIOD_NS - bench.READ_BEFORE_NS,
                                                           held])
        kicks[f"{output} edge {edge}"] = abs(left[0] - left[1]) / (2 * HALF_LSB_V)

# SWITCH COMMON NODE
# lowest over the run once the preamble has filled the register
start = clock.falls[TAPS] - bench.PERIOD_NS / 2
node_time, nodes = bench.read_common_nodes(run / "settle_nodes.dat", SWITCHED)
node_min = min(float(node[node_time * 1e9 >= start].min()) for node in nodes.values())

# CLOCK PATH
# From the falling edge at the clk pin to the latest dp/dn crossing, at both stopped edges
paths = {}
for edge in bench.SETTLE_EDGES:
    fall = clock.falls[edge]
    for tap in SWITCHED:
        crossing = measure.crossing_ns(time_ns, wave[f"v(xdut.dp{tap})"], wave[f"v(xdut.dn{tap})"],
                                       fall - bench.PERIOD_NS / 4, fall + bench.PERIOD_NS / 2)
        paths[f"tap {tap} edge {edge}"] = crossing - fall

time_ns_worst, where = measure.worst(times)
kick_worst, _ = measure.worst(kicks)
print(f"time_ns = {time_ns_worst:.4f}")
print(f"kick_lsb = {kick_worst:.3f}")
print(f"node_min_v = {node_min:.4f}")
print(f"clock_path_ns = {measure.worst(paths)[0]:.4f}")
print(f"worst: {where}")
