import pytest

from crosstap import bench, cputime, impulse, spice, trim
from crosstap.measure import FULL_SCALE_A


def search_deck(full_scale):
    """A deck whose two load supplies carry half of full_scale[k] each at selector k, as the macro in reset."""
    table = ", ".join(f"{code}, {value / 2}" for code, value in enumerate(full_scale))
    return "\n".join([
        "* trim search on a table",
        "Vselect select 0 16",
        "Vvldp vldp 0 1.8",
        "Vvldn vldn 0 1.8",
        f"Bp vldp 0 I = pwl(v(select), {table})",
        f"Bn vldn 0 I = pwl(v(select), {table})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save v(select) {impulse.PROBES}",
        *trim.search_control("-(i(vvldp) + i(vvldn))", impulse.PROBES),
        "alter vselect = $code",
        "op",
        f"wrdata check.dat {impulse.PROBES}",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def run_search(tmp_path, full_scale):
    log = spice.run(search_deck(full_scale), tmp_path, "search")
    return trim.chosen_code(tmp_path, log, impulse.reset_reads), log


def rising(best):
    """Full scale that rises 0.4% a code and meets 2 mA at code best."""
    return [FULL_SCALE_A * (1 + 0.004 * (code - best)) for code in range(trim.CODES)]


@pytest.mark.parametrize("best", [13, 16, 19])
def test_a_code_inside_the_window_needs_one_sweep(tmp_path, best):
    (code, searched), _ = run_search(tmp_path, rising(best))
    assert code == best
    assert sorted(searched) == list(trim.SEARCH_WINDOW)
    assert searched[best] == pytest.approx(FULL_SCALE_A, rel=1e-9)
    assert not (tmp_path / f"trim_search_{trim.CODES}.dat").exists()


@pytest.mark.parametrize("best", [3, 12, 20, 28])
def test_a_code_on_the_window_edge_widens_to_every_code(tmp_path, best):
    (code, searched), _ = run_search(tmp_path, rising(best))
    assert code == best
    assert sorted(searched) == list(range(trim.CODES))


def test_falling_full_scale_and_the_op_at_the_chosen_code(tmp_path):
    full_scale = rising(17)[::-1]    # meets 2 mA at code 14
    (code, _), _ = run_search(tmp_path, full_scale)
    assert code == 14
    check = bench.read_wrdata(tmp_path / "check.dat", ["i(vvldp)", "i(vvldn)"])
    assert -(check["i(vvldp)"][0] + check["i(vvldn)"][0]) == pytest.approx(full_scale[14], rel=1e-9)


def test_the_search_log_holds_its_cpu(tmp_path):
    run_search(tmp_path, rising(16))
    figures = cputime.read_log(tmp_path / "search.log")
    assert figures["elapsed"] >= figures["analysis"] >= 0.0


def test_a_choice_that_the_sweeps_do_not_give_fails(tmp_path):
    _, log = run_search(tmp_path, rising(16))
    with pytest.raises(RuntimeError, match="chose code 17"):
        trim.chosen_code(tmp_path, log.replace("trim code 16", "trim code 17"), impulse.reset_reads)
    with pytest.raises(RuntimeError, match="no whole trim code"):
        trim.chosen_code(tmp_path, log.replace("trim code 16", "trim code 16.5"), impulse.reset_reads)


def test_a_missing_wide_sweep_fails(tmp_path):
    _, log = run_search(tmp_path, rising(12))
    (tmp_path / f"trim_search_{trim.CODES}.dat").unlink()
    with pytest.raises(FileNotFoundError):
        trim.chosen_code(tmp_path, log, impulse.reset_reads)
