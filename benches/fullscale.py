import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import trim  # noqa: E402
from crosstap.bench import command_environment  # noqa: E402
from crosstap.measure import full_scale_error_pct  # noqa: E402

header, netlist, run_dir, vdd, temp = command_environment()

# SEARCH AT 1.8 V AND 27 C, JUDGE AT THE ROW'S SUPPLY AND TEMPERATURE
code, _, (judged,) = trim.search_and_judge(header, netlist, run_dir, [(vdd, temp)])

print(f"code = {code}")
print(f"untrimmed_error_pct = {full_scale_error_pct(judged[trim.NOMINAL_CODE]):.3f}")
print(f"trimmed_error_pct = {full_scale_error_pct(judged[code]):.3f}")
print(f"fullscale_trimmed_ma = {judged[code] * 1e3:.4f}")
