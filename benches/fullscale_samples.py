import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, trim  # noqa: E402

header, netlist, run_dir, vdd, _ = bench.command_environment()
TEMPERATURES = {"n40": -40, "27": 27, "125": 125}

# SEARCH AT 1.8 V AND 27 C, JUDGE AT THE CORNER'S SUPPLY AND EACH TEMPERATURE
# One ngspice run, so the search and the judged figures come from the same mismatch sample.
conditions = [(vdd, temp) for temp in TEMPERATURES.values()]
code, _, judged = trim.search_and_judge(header, netlist, run_dir, conditions)
figures, worst = trim.judged_figures(code, dict(zip(TEMPERATURES, judged)))

print(f"code = {code}")
print(f"code_moved = {int(code != trim.NOMINAL_CODE)}")
for name, values in figures.items():
    for key, value in values.items():
        print(f"{key}_{name} = {value:.4f}")
print(f"untrimmed_error_pct = {worst['untrimmed_error_pct']:.4f}")
print(f"trimmed_error_pct = {worst['trimmed_error_pct']:.4f}")
