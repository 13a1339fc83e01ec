import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, taps, trim  # noqa: E402
from crosstap.coefficients import TAPS  # noqa: E402

header, netlist, run_dir, vdd, temp = bench.command_environment()

# EACH TAP ALONE AT THE CORNER
states = taps.tap_states()
reads = trim.run_sweep(header, netlist, run_dir, "taps", states, [(vdd, temp)])[0]
figures = taps.taps_from_reads(reads)
rejection, rejection_ok = taps.rejection_figures(figures["taps"])

for tap in range(TAPS):
    print(f"tap_{tap}_ua = {figures['taps'][tap] * 1e6:.4f}")
print(f"unit_ua = {figures['unit'] * 1e6:.4f}")
print(f"fullscale_ma = {figures['full_scale'] * 1e3:.5f}")
print(f"outp_zero_ma = {figures['outp_zero'] * 1e3:.5f}")
print(f"outn_zero_ma = {figures['outn_zero'] * 1e3:.5f}")
print(f"tap2_unit_ratio = {taps.tap2_unit_ratio(figures['taps']):.5f}")
print(f"rejection_static_db = {rejection:.3f}")
print(f"rejection_static_ok = {rejection_ok}")
