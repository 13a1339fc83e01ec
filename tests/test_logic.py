import re
from pathlib import Path

import pytest

from crosstap import logic, model
from crosstap.coefficients import WEIGHTS

CASES = Path(__file__).parent / "cases" / "logic"
SHORT_CYCLES = 200
CHECKS_PER_CYCLE = 50      # 16 stages, 16 held taps, 16 open taps, average and read
RESET_CHECKS = 3 * 34      # power-up and two mid-stream resets


def case(name):
    return (CASES / name).read_text()


# RESULT LINES
def test_clean_log_reads_zero():
    assert logic.read_results(case("clean.log")) == {
        "cycles": 4000, "checks": 199984, "failures": 0, "reset_checks": 102, "reset_unknown": 0}


def test_mismatch_log_known_counts():
    results = logic.read_results(case("synchronous_reset.log"))
    assert (results["failures"], results["reset_unknown"]) == (32, 48)


@pytest.mark.parametrize("name", logic.COUNTS)
def test_missing_line_fails(name):
    text = "\n".join(line for line in case("clean.log").splitlines() if not line.startswith(f"RESULT {name} "))
    with pytest.raises(ValueError):
        logic.read_results(text)


@pytest.mark.parametrize("line", ["RESULT failures none", "RESULT failures -1", "RESULT failures 3 4",
                                  "RESULT failure 3", "RESULT reset_unknown", "RESULT failures 1.5"])
def test_garbled_line_fails(line):
    text = case("clean.log").replace("RESULT failures 0", line)
    with pytest.raises(ValueError):
        logic.read_results(text)


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        logic.read_results(case("clean.log") + "RESULT reset_unknown 0\n")


def test_empty_or_checkless_bench_fails():
    with pytest.raises(ValueError):
        logic.read_results("")
    with pytest.raises(ValueError):
        logic.read_results(case("clean.log").replace("RESULT reset_checks 102", "RESULT reset_checks 0"))
    with pytest.raises(ValueError):
        logic.read_results(case("clean.log").replace("RESULT failures 0", "RESULT failures 199985"))


# BENCH RUNS
@pytest.fixture
def ideal(tmp_path):
    path = tmp_path / "ideal.params"
    model.write_parameters(path, model.ideal_parameters())
    return path


def changed_sources(tmp_path, source, old, new):
    """The bench's sources with one file edited in a copy."""
    text = source.read_text()
    assert text.count(old) == 1
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    return [copy if path == source else path for path in logic.SOURCES]


REGISTER = logic.ROOT / "rtl" / "crosstap_shift_register.sv"
MODEL = logic.ROOT / "model" / "crosstap_fir_dac_model.sv"


def test_ideal_register_and_model_pass(tmp_path, ideal):
    results = logic.run_bench(tmp_path, ideal, cycles=SHORT_CYCLES)
    # No held taps are checked before the first falling edge.
    assert results == {"cycles": SHORT_CYCLES, "checks": CHECKS_PER_CYCLE * SHORT_CYCLES - 16, "failures": 0,
                       "reset_checks": RESET_CHECKS, "reset_unknown": 0}


@pytest.mark.parametrize("source, old, new", [
    (REGISTER, "posedge clk or", "negedge clk or"),                   # shifts on the wrong edge
    (REGISTER, "{q[14:0], din}", "{din, q[15:1]}"),                   # shifts the wrong way
    (MODEL, "(bit_value ^ k[0]) ? 0 : 1", "(bit_value ^ k[0]) ? 1 : 0"),  # every tap's sign reversed
    (MODEL, "if (!clk) tap = q;", "if (clk) tap = q;"),                # latches open on the wrong phase
])
def test_wrong_register_or_model_fails(tmp_path, ideal, source, old, new):
    results = logic.run_bench(tmp_path, ideal, changed_sources(tmp_path, source, old, new), cycles=SHORT_CYCLES)
    assert results["failures"] > 0


def test_doubled_unit_fails(tmp_path):
    path = tmp_path / "doubled.params"
    model.write_parameters(path, model.ideal_parameters(unit_ua=2 * 2000.0 / 64))
    assert logic.run_bench(tmp_path, path, cycles=SHORT_CYCLES)["failures"] > 0


def test_synchronous_reset_is_unknown_after_reset(tmp_path, ideal):
    sources = changed_sources(tmp_path, REGISTER, "posedge clk or negedge rst_n", "posedge clk")
    results = logic.run_bench(tmp_path, ideal, sources, cycles=SHORT_CYCLES)
    assert results["reset_unknown"] >= 16


def test_garbled_parameters_fail(tmp_path, ideal):
    ideal.write_text(ideal.read_text().replace("cell_g_us", "cell_g"))
    with pytest.raises(RuntimeError):
        logic.run_bench(tmp_path, ideal, cycles=SHORT_CYCLES)


def test_missing_simulator_fails(tmp_path, ideal, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        logic.run_bench(tmp_path, ideal, cycles=SHORT_CYCLES)


def test_source_that_does_not_compile_fails(tmp_path, ideal):
    sources = changed_sources(tmp_path, REGISTER, "endmodule", "")
    with pytest.raises(RuntimeError):
        logic.run_bench(tmp_path, ideal, sources, cycles=SHORT_CYCLES)


def test_testbench_reference_holds_the_weights():
    text = (Path(__file__).resolve().parent.parent / "benches" / "rtl" / "crosstap_logic_tb.sv").read_text()
    table = re.search(r"int weights \[16\] = '\{([^}]*)\}", text)
    assert table and tuple(int(value) for value in table.group(1).split(",")) == WEIGHTS
