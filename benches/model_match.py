import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, blocks, impulse, model  # noqa: E402
from crosstap.coefficients import taps_rejection_db  # noqa: E402
from crosstap.measure import FULL_SCALE_A, impulse_taps  # noqa: E402

header, netlist, run_dir, vdd, temp = bench.command_environment()
player = model.built_player()

# TRANSISTOR IMPULSE AFTER TRIM
code, _, _, transistor = impulse.run(header, netlist, run_dir, vdd, temp)

# MODEL IMPULSE AT THE SAME CODE
# Row n of the model holds the period in which bit n reached tap 0, and its read is taken
# 0.1 ns before the next falling edge, as the transistor bench reads.
found = blocks.run(header, netlist, run_dir, code, vdd)
model.write_parameters(run_dir / "model.params", found["parameters"])
table = model.play(player, run_dir / "model.params", bench.impulse_bits(), run_dir, "impulse_model")
modelled = impulse_taps(model.differential(table, "read") * 1e-3, bench.IMPULSE_POSITION)

difference = np.abs(modelled - transistor) / FULL_SCALE_A * 100.0
worst = int(np.argmax(difference))
rejection_transistor = taps_rejection_db(transistor)
rejection_model = taps_rejection_db(modelled)

print(f"code = {code}")
for tap in range(len(transistor)):
    print(f"tap_{tap}_transistor_ua = {transistor[tap] * 1e6:.4f}")
    print(f"tap_{tap}_model_ua = {modelled[tap] * 1e6:.4f}")
print(f"error_pct = {difference[worst]:.4f}")
print(f"worst_tap = {worst}")
print(f"rejection_transistor_db = {rejection_transistor:.3f}")
print(f"rejection_model_db = {rejection_model:.3f}")
print(f"rejection_difference_db = {abs(rejection_model - rejection_transistor):.3f}")
