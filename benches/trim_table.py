import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import trim  # noqa: E402
from crosstap.bench import command_environment  # noqa: E402

header, netlist, run_dir, vdd, temp = command_environment()

# EVERY CODE AT THE SEARCH CONDITION AND AT THE CORNER
codes = range(trim.CODES)
searched, judged = trim.full_scale_at(header, netlist, run_dir, "trim_table",
                                      [(trim.SEARCH_VDD, trim.SEARCH_TEMP), (vdd, temp)], codes)

for code in codes:
    print(f"fullscale_code_{code}_ma = {searched[code] * 1e3:.5f}")
for code in codes:
    print(f"fullscale_code_{code}_corner_ma = {judged[code] * 1e3:.5f}")
