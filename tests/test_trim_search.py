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


# SEARCH AND JUDGE
# spice.run stands in for ngspice: it writes the sweeps that the control block would, from a
# table of full scale a code, with the positive pattern on outp and the negative one on outn.

def sweep_table(path, selectors, full_scale, scale=1.0):
    lines = [" v-sweep v(select) i(vvldp) i(vvldn)"]
    for selector in selectors:
        code, negative = divmod(selector, 2)
        current = full_scale[code] * scale
        outp, outn = (0.0, current) if negative else (current, 0.0)
        lines.append(f" {selector} {selector} {-outp:.12e} {-outn:.12e}")
    path.write_text("\n".join(lines) + "\n")


def fake_run(full_scale, code, conditions, skip_trimmed=False):
    def run(deck_text, run_dir, name):
        assert "option noopiter" in deck_text and deck_text.rstrip().endswith("rusage all\n.endc\n.end")
        sweep_table(run_dir / "trim_search_9.dat", [2 * c for c in trim.SEARCH_WINDOW], full_scale)
        for index, (_, temp) in enumerate(conditions):
            scale = 1.0 + temp * 1e-4
            sweep_table(run_dir / f"trim_judge_{index}_nominal.dat", [32, 33], full_scale, scale)
            if code != trim.NOMINAL_CODE and not skip_trimmed:
                sweep_table(run_dir / f"trim_judge_{index}_trimmed.dat", [2 * code, 2 * code + 1], full_scale, scale)
        return f"trim code {code}\n"
    return run


def test_search_and_judge_reads_both_codes_at_each_condition(tmp_path, monkeypatch):
    full_scale = rising(18)
    conditions = [(1.62, -40), (1.62, 125)]
    monkeypatch.setattr(spice, "run", fake_run(full_scale, 18, conditions))
    code, searched, judged = trim.search_and_judge("h.spice", "n.spice", tmp_path, conditions)
    assert code == 18 and sorted(searched) == list(trim.SEARCH_WINDOW)
    for (_, temp), by_code in zip(conditions, judged):
        assert by_code[18] == pytest.approx(FULL_SCALE_A * (1 + temp * 1e-4))
        assert by_code[16] == pytest.approx(full_scale[16] * (1 + temp * 1e-4))


def test_search_and_judge_at_code_16_reads_one_pair(tmp_path, monkeypatch):
    conditions = [(1.8, 27)]
    monkeypatch.setattr(spice, "run", fake_run(rising(16), 16, conditions))
    code, _, (judged,) = trim.search_and_judge("h.spice", "n.spice", tmp_path, conditions)
    assert code == 16 and set(judged) == {16}


def test_search_and_judge_without_the_trimmed_read_fails(tmp_path, monkeypatch):
    conditions = [(1.8, 27)]
    monkeypatch.setattr(spice, "run", fake_run(rising(18), 18, conditions, skip_trimmed=True))
    with pytest.raises(FileNotFoundError):
        trim.search_and_judge("h.spice", "n.spice", tmp_path, conditions)
