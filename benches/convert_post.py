import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, measure  # noqa: E402

IREF_A = 50e-6

# TRACKING
run = Path(os.environ.get("SIGNOFF_DIR", "."))
extra = ["v(iref)", "i(vvdda)", "i(vvddd)"]
wave, clock, reads, full_scale = bench.convert_record(run / "convert.dat", extra)
time = wave["time"]
bits = bench.convert_bits()
error = measure.track_error_pct(reads, bits, bench.LATENCY, full_scale, bench.PREAMBLE_BITS)

# POWER
# every supply and the iref pin, averaged over the modulator bits
start = clock.falls[bench.PREAMBLE_BITS] * 1e-9
window = time >= start
vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
if not np.isfinite(vdd):
    raise SystemExit("power: SIGNOFF_VDD is not set")


def mean_mw(power):
    return np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


parts = {
    "vdda": -wave["i(vvdda)"] * vdd,
    "vddd": -wave["i(vvddd)"] * vdd,
    "loads": -(wave["i(vvldp)"] + wave["i(vvldn)"]) * vdd,
    "iref": wave["v(iref)"] * IREF_A,
}
figures = {name: mean_mw(power) for name, power in parts.items()}

print(f"fullscale_ma = {full_scale * 1e3:.4f}")
print(f"track_error_pct = {error:.3f}")
for name, figure in figures.items():
    print(f"power_{name}_mw = {figure:.3f}")
print(f"power_mw = {sum(figures.values()):.3f}")
