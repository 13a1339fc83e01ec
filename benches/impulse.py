import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, impulse  # noqa: E402
from crosstap.coefficients import taps_rejection_db  # noqa: E402
from crosstap.measure import impulse_error_pct  # noqa: E402

header, netlist, run_dir, vdd, temp = bench.command_environment()
code, searched, reads, taps = impulse.run(header, netlist, run_dir, vdd, temp)
error, tap = impulse_error_pct(reads, bench.IMPULSE_POSITION + bench.LATENCY)

print(f"code = {code}")
print(f"fullscale_searched_ma = {searched[code] * 1e3:.5f}")
print(f"error_pct = {error:.3f}")
print(f"worst_tap = {tap}")
print(f"rejection_db = {taps_rejection_db(taps):.3f}")
