"""The shift register's Icarus bench: its build, its run and the counts that it prints."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rtl" / "crosstap_logic_tb.sv"
SOURCES = [BENCH, ROOT / "rtl" / "crosstap_shift_register.sv", ROOT / "model" / "crosstap_fir_dac_model.sv"]

COUNTS = ("cycles", "checks", "failures", "reset_checks", "reset_unknown")
RESULT_LINE = re.compile(r"RESULT\b(.*)$")

# A hang guard only: the bench runs a fixed number of cycles in a few seconds.
RUN_LIMIT_S = 600


def read_results(text):
    """The bench's 'RESULT NAME COUNT' lines, every one of COUNTS exactly once.

    A bench that ran no cycle, made no check or made no reset check has not tested anything,
    so it fails here rather than reading as clean.
    """
    results = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 2 or fields[0] not in COUNTS or not fields[1].isdigit():
            raise ValueError(f"unreadable result line: {line.strip()!r}")
        if fields[0] in results:
            raise ValueError(f"{fields[0]} given twice")
        results[fields[0]] = int(fields[1])

    missing = [name for name in COUNTS if name not in results]
    if missing:
        raise ValueError("the bench printed no " + ", ".join(missing))
    for name in ("cycles", "checks", "reset_checks"):
        if results[name] == 0:
            raise ValueError(f"the bench made no {name.replace('_', ' ')}")
    if results["failures"] > results["checks"] or results["reset_unknown"] > results["reset_checks"]:
        raise ValueError("more mismatches than checks")
    return results


def run_bench(run_dir, parameters_path, sources=SOURCES, cycles=None):
    """Compile and run the bench in run_dir; returns its counts. Any tool failure raises.

    cycles shortens the record for tests; the bench's own count is the one that signs off.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")
    run_dir = Path(run_dir)
    executable = run_dir / "crosstap_logic_tb.vvp"
    executable.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(executable)]
    if cycles is not None:
        command.append(f"-Pcrosstap_logic_tb.CYCLES={int(cycles)}")
    compile_result = subprocess.run([*command, *map(str, sources)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "iverilog.log").write_text(compile_result.stdout + compile_result.stderr)
    if compile_result.returncode != 0 or not executable.is_file():
        raise RuntimeError(f"iverilog failed: {(compile_result.stdout + compile_result.stderr).strip()[-400:]}")

    result = subprocess.run(["vvp", "-n", str(executable), f"+params={Path(parameters_path).resolve()}"],
                            capture_output=True, text=True, cwd=run_dir, timeout=RUN_LIMIT_S)
    output = result.stdout + result.stderr
    (run_dir / "vvp.log").write_text(output)
    if result.returncode != 0 or re.search(r"\b(fatal|error)\b", output, re.I):
        raise RuntimeError(f"vvp failed: {output.strip()[-400:]}")
    results = read_results(output)
    if cycles is not None and results["cycles"] != int(cycles):
        raise RuntimeError(f"the bench ran {results['cycles']} cycles, not {int(cycles)}")
    return results
