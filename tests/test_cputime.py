import shutil
from pathlib import Path

import pytest

from crosstap import cputime

CASES = Path(__file__).parent / "cases" / "cputime"


def place(root, folder, deck, case):
    """A deck and a copy of a case log as its log, in a run folder under root."""
    folder = root / folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}.sp").write_text("* deck\n.end\n")
    if case is not None:
        shutil.copy(CASES / f"{case}.log", folder / f"{deck}.log")


def signoff_tree(root, pins_case="short"):
    place(root, "crosstap/spec/impulse/tt", "impulse", "long")
    place(root, "crosstap/spec/impulse/slow_sample_1", "trim_search", "short")
    place(root, "crosstap/spec/impulse/slow_sample_1", "impulse", "long")
    place(root, "crosstap/spec/pins/tt", "pins", pins_case)
    place(root, "crosstap/faults/tap11_uncrossed/build/signoff/crosstap/spec/impulse/tt", "impulse", "long")
    place(root, "unit_array/spec/array_settle/slow", "settle", "short")
    # a model player's log has no deck, and a 'signoff sim' folder is not part of the run
    (root / "crosstap/spec/impulse/tt/record_0.log").write_text("VCD info: dumpfile\n")
    place(root, "crosstap.sim.impulse/spec/impulse/tt", "impulse", "no_rusage")


def test_reads_the_rusage_figures():
    figures = cputime.read_log(CASES / "long.log")
    assert figures == {"elapsed": 240.0, "expansion": 12.0, "analysis": 222.0}


def test_sums_each_bench_and_each_fault_apart(tmp_path):
    signoff_tree(tmp_path)
    rows = cputime.table(tmp_path)
    impulse = rows[("crosstap", "impulse")]
    assert impulse["runs"] == 3
    assert impulse["elapsed"] == pytest.approx(240 + 60 + 240)
    assert impulse["expansion"] == pytest.approx(12 + 6 + 12)
    assert impulse["analysis"] == pytest.approx(222 + 51 + 222)
    fault = rows[("crosstap/faults/tap11_uncrossed/build/signoff/crosstap", "impulse")]
    assert fault["runs"] == 1 and fault["elapsed"] == pytest.approx(240)
    assert rows[("unit_array", "array_settle")]["elapsed"] == pytest.approx(60)
    assert set(rows) == {("crosstap", "impulse"), ("crosstap", "pins"), ("unit_array", "array_settle"),
                         ("crosstap/faults/tap11_uncrossed/build/signoff/crosstap", "impulse")}


def test_prints_core_minutes_largest_first(tmp_path):
    signoff_tree(tmp_path)
    text = cputime.format_table(cputime.table(tmp_path))
    lines = text.splitlines()
    assert lines[2].split() == ["crosstap", "impulse", "3", "9.0", "0.5", "8.2", "0.2"]
    assert lines[-1].split() == ["total", "6", "15.0", "0.9", "13.7", "0.5"]
    assert [line.split()[1] for line in lines[2:6]] == ["impulse", "impulse", "pins", "array_settle"]


def test_order_follows_the_figures(tmp_path):
    place(tmp_path, "crosstap/spec/impulse/tt", "impulse", "short")
    place(tmp_path, "crosstap/spec/pins/tt", "pins", "long")
    lines = cputime.format_table(cputime.table(tmp_path)).splitlines()
    assert [line.split()[1] for line in lines[2:4]] == ["pins", "impulse"]


@pytest.mark.parametrize("case", ["no_rusage", "garbled"])
def test_a_log_without_figures_fails(tmp_path, case):
    signoff_tree(tmp_path, pins_case=case)
    with pytest.raises(cputime.LogError):
        cputime.table(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1


def test_a_deck_without_its_log_fails(tmp_path):
    signoff_tree(tmp_path, pins_case=None)
    with pytest.raises(cputime.LogError, match="was not written"):
        cputime.table(tmp_path)


def test_an_unreadable_log_fails(tmp_path):
    place(tmp_path, "crosstap/spec/pins/tt", "pins", "long")
    (tmp_path / "crosstap/spec/pins/tt/pins.log").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(cputime.LogError, match="unreadable"):
        cputime.table(tmp_path)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(cputime.LogError):
        cputime.table(tmp_path)
    assert cputime.main([str(tmp_path / "absent")]) == 1
