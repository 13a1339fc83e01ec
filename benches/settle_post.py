import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, measure  # noqa: E402
from crosstap.coefficients import TAPS, WEIGHTS  # noqa: E402

HALF_LSB_V = 0.5 / 64 / 2   # of the 0.5 V full-scale step on 250 ohm

run = Path(os.environ.get("SIGNOFF_DIR", "."))
SIDES = {"v(outp)": ("v(vldp)", "i(vvldp)"), "v(outn)": ("v(vldn)", "i(vvldn)")}
SWITCHED = [tap for tap in range(TAPS) if WEIGHTS[tap]]
LINES = [name for tap in SWITCHED for name in (f"v(xdut.dp{tap})", f"v(xdut.dn{tap})")]
wave = bench.read_wrdata(run / "settle.dat", ["time", "v(outp)", "v(outn)", "v(vldp)", "v(vldn)", "i(vvldp)",
                                              "i(vvldn)"] + LINES)
# the clock times are the 50% points of the clk source's edges, whatever their length
clock = bench.Clock(len(bench.settle_bits()), stops=bench.SETTLE_EDGES)
time_ns = wave["time"] * 1e9

# SETTLING
# both outputs, at the two stopped edges, which step in opposite directions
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
            time_ns, wave[output], fall, held, HALF_LSB_V, bench.PERIOD_NS, step_v)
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
