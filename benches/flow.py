import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from crosstap import flow  # noqa: E402

run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
work = run_dir / "flow"
if work.exists():
    shutil.rmtree(work)

# ROUTED REGISTER
subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, check=True)
design = "sky130hd/crosstap_shift_register/base"
results = work / "results" / design

# TIMING AT THE LIBERTY CORNERS
liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
environment = dict(os.environ,
                   FLOW_RESULTS=str(results),
                   FLOW_SDC=str(ROOT / "flow" / "crosstap_shift_register.sdc"),
                   SLOW_LIB=str(liberty / "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
                   FAST_LIB=str(liberty / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
for name in ("SLOW_LIB", "FAST_LIB"):
    if not Path(environment[name]).is_file():
        raise FileNotFoundError(environment[name])
sta_log = work / "sta.log"
with open(sta_log, "w") as log:
    subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "sta.tcl")],
                   cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)

figures = flow.figures(sta_log, work / "logs" / design / "5_2_route.log", work / "reports" / design / "5_route_drc.rpt")
print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
print(f"route_violations = {figures['route_violations']}")
