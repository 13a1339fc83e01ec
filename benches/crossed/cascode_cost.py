import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from crosstap import bench, blocks, model  # noqa: E402
from crosstap.grid import ranked  # noqa: E402
from crosstap.trim import NOMINAL_CODE  # noqa: E402

HIGHEST_CODE = 31
RECORDS = 8   # the grid records whose ideal rejection is lowest, as a mismatch sample of the model bench plays

header, netlist, run_dir, vdd, _ = bench.command_environment()
player = model.built_player()
played = [record for record, _ in ranked(model.WEIGHTS)[:RECORDS]]

# BLOCK RUNS AND MODEL AT BOTH CODES
# Each code is played with the output conductance that its block run measured, and again with
# none, which is what a cascode held in saturation would approach. The difference bounds what the
# lost output resistance costs.
rejection = {}
for code in (NOMINAL_CODE, HIGHEST_CODE):
    folder = run_dir / f"code{code}"
    folder.mkdir(exist_ok=True)
    found = blocks.run(header, netlist, folder, code, vdd)
    measured = dict(found["parameters"], seed=1000)
    for name, parameters in (("measured", measured), ("ideal", dict(measured, cell_g_us=0.0))):
        path = folder / f"model_{name}.params"
        model.write_parameters(path, parameters)
        figures = model.rejection_figures(player, path, folder, played, model.pole_s(parameters))
        rejection[code, name] = figures["rejection_db"]
    # lowest output of the dc states whose load supply sits at the corner's own level, where
    # every unit of the output is on
    reads = blocks.dc_reads(bench.read_wrdata(folder / "blocks_dc.dat", ["v(select)", "i(vvldp)", "i(vvldn)", "v(outp)",
                                                                          "v(outn)", "v(vldp)", "v(vldn)"]))
    lowest = []
    for side in ("p", "n"):
        full = (abs(reads[f"vld{side}_v"] - vdd) < 1e-6) & (reads[f"out{side}_a"] > 0.9 * found["full_scale"])
        if not full.any():
            raise SystemExit(f"no dc state holds full scale on out{side} at the corner's supply")
        lowest.append(float(reads[f"out{side}_v"][full].min()))
    print(f"output_min_v_{code} = {min(lowest):.4f}")
    print(f"cell_output_resistance_mohm_{code} = {1.0 / measured['cell_g_us']:.3f}")
    print(f"fullscale_ma_{code} = {found['full_scale'] * 1e3:.5f}")
    print(f"rejection_db_{code} = {rejection[code, 'measured']:.3f}")
    print(f"rejection_no_conductance_db_{code} = {rejection[code, 'ideal']:.3f}")

print(f"conductance_cost_db = {rejection[HIGHEST_CODE, 'ideal'] - rejection[HIGHEST_CODE, 'measured']:.3f}")
print(f"code_difference_db = {rejection[NOMINAL_CODE, 'measured'] - rejection[HIGHEST_CODE, 'measured']:.3f}")
