import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, blocks, model, taps, timing  # noqa: E402
from crosstap.coefficients import TAPS, ideal_rejection_db  # noqa: E402
from crosstap.trim import NOMINAL_CODE  # noqa: E402

header, netlist, run_dir, vdd, _ = bench.command_environment()
seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)

# BLOCK RUNS AT THE CORNER AND SAMPLE
# Rejection is scored at the gain of half the clock, which trim moves for every tap alike, so
# the block runs stay at the mid code.
player = model.built_player()
found = blocks.run(header, netlist, run_dir, NOMINAL_CODE, vdd)
parameters = dict(found["parameters"], seed=1000 + seed)
model.write_parameters(run_dir / "model.params", parameters)

# MODEL ON THE FIXED STIMULUS
figures = model.rejection_figures(player, run_dir / "model.params", run_dir, model.pole_s(parameters))

tap_figures = found["taps"]
static_rejection, static_ok = taps.rejection_figures(tap_figures["taps"])
for tap in range(TAPS):
    print(f"tap_{tap}_ua = {tap_figures['taps'][tap] * 1e6:.4f}")
print(f"unit_ua = {tap_figures['unit'] * 1e6:.4f}")
print(f"fullscale_ma = {found['full_scale'] * 1e3:.5f}")
print(f"tap2_unit_ratio = {taps.tap2_unit_ratio(tap_figures['taps']):.5f}")
print(f"rejection_static_db = {static_rejection:.3f}")
print(f"rejection_static_ok = {static_ok}")
for tap in range(TAPS):
    print(f"tap_{tap}_rise_ps = {found['delays']['rise'][tap]:.2f}")
    print(f"tap_{tap}_fall_ps = {found['delays']['fall'][tap]:.2f}")
print(f"skew_ps = {timing.skew_ps(found['delays']):.2f}")
print(f"delay_max_ps = {max(found['delays']['rise'] + found['delays']['fall']):.2f}")
print(f"load_p_ohm = {parameters['load_ohm'][0]:.3f}")
print(f"load_n_ohm = {parameters['load_ohm'][1]:.3f}")
print(f"cap_p_pf = {parameters['cap_pf'][0]:.4f}")
print(f"cap_n_pf = {parameters['cap_pf'][1]:.4f}")
print(f"cell_output_resistance_mohm = {1.0 / parameters['cell_g_us']:.3f}")
print(f"noise_ua = {parameters['noise_ua']:.4f}")
for index, tone in enumerate(figures["tones"]):
    print(f"tone_{index}_rejection_db = {tone['rejection_db']:.3f}")
    print(f"tone_{index}_sinad_db = {tone['sinad_db']:.3f}")
print(f"rejection_db = {figures['rejection_db']:.3f}")
print(f"rejection_ideal_db = {ideal_rejection_db()[0]:.3f}")
print(f"rejection_ok = {model.ok(figures['rejection_db'], model.REJECTION_LIMIT_DB)}")
print(f"rejection45_ok = {model.ok(figures['rejection_db'], model.STRETCH_LIMIT_DB)}")
print(f"sinad_db = {figures['sinad_db']:.3f}")
