import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import logic, model  # noqa: E402

run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
parameters_path = run_dir / "ideal.params"
model.write_parameters(parameters_path, model.ideal_parameters())

results = logic.run_bench(run_dir, parameters_path)
print(f"failures = {results['failures']}")
print(f"reset_unknown = {results['reset_unknown']}")
