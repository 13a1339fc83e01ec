import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, blocks, model, taps, timing  # noqa: E402
from crosstap.coefficients import TAPS, fixed_records, grid_rejection_db  # noqa: E402
from crosstap.grid import ranked  # noqa: E402
from crosstap.trim import NOMINAL_CODE  # noqa: E402

header, netlist, run_dir, vdd, _ = bench.command_environment()
seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)

# The grid records whose ideal rejection is lowest for the weights: the nominal run plays more of
# them than each mismatch sample, which holds the CPU of 40 samples.
NOMINAL_RECORDS = 40
SAMPLE_RECORDS = 8

# BLOCK RUNS AT THE CORNER AND SAMPLE
# Each record is normalised to its own gain at its carrier, which trim moves for every tap alike,
# so the block runs stay at the mid code.
player = model.built_player()
found = blocks.run(header, netlist, run_dir, NOMINAL_CODE, vdd)
parameters = dict(found["parameters"], seed=1000 + seed)
model.write_parameters(run_dir / "model.params", parameters)

# MODEL ON THE GRID, AND ON THE FIXED TONES IN THE NOMINAL RUN
# No row reads the fixed tones, and each record costs about a second of the player, so the
# mismatch samples play the grid records alone.
lowest = ranked(model.WEIGHTS)
played = [record for record, _ in lowest[:NOMINAL_RECORDS if seed == 0 else SAMPLE_RECORDS]]
pole = model.pole_s(parameters)
figures = model.rejection_figures(player, run_dir / "model.params", run_dir, played, pole)
fixed = model.rejection_figures(player, run_dir / "model.params", run_dir, fixed_records(), pole) if seed == 0 else None

tap_figures = found["taps"]
static_rejection, static_ok = taps.rejection_figures(tap_figures["taps"])
for tap in range(TAPS):
    print(f"tap_{tap}_ua = {tap_figures['taps'][tap] * 1e6:.4f}")
print(f"unit_ua = {tap_figures['unit'] * 1e6:.4f}")
print(f"fullscale_ma = {found['full_scale'] * 1e3:.5f}")
print(f"cell_unit_ratio = {taps.cell_unit_ratio(tap_figures['taps']):.5f}")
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
print(f"records_played = {len(played)}")
for index, figure in enumerate(figures["records"]):
    print(f"# record {index} {figure['record'].key}: {figure['rejection_db']:.3f} dB, ideal {lowest[index][1]:.3f} dB, "
          f"tone {figure['departure_db']:+.3f} dB from its level")
if fixed:
    for index, figure in enumerate(fixed["records"]):
        print(f"tone_{index}_rejection_db = {figure['rejection_db']:.3f}")
        print(f"tone_{index}_sinad_db = {figure['sinad_db']:.3f}")
print(f"# worst record {figures['worst_record'].key}")
print(f"rejection_db = {figures['rejection_db']:.3f}")
if fixed:
    print(f"rejection_fixed_db = {fixed['rejection_db']:.3f}")
print(f"rejection_ideal_db = {grid_rejection_db()[0]:.3f}")
print(f"rejection_ok = {model.ok(figures['rejection_db'], model.REJECTION_LIMIT_DB)}")
print(f"rejection45_ok = {model.ok(figures['rejection_db'], model.STRETCH_LIMIT_DB)}")
print(f"sinad_db = {min(figures['sinad_db'], fixed['sinad_db']) if fixed else figures['sinad_db']:.3f}")
