import numpy as np
import pytest

from crosstap import plots

SOURCE = plots.made_by("signoff run signoff/crosstap.toml", "0123abc")

EXTRACTED = "* crosstap_unit_array, extracted by Magic\n.subckt crosstap_unit_array dp0 dn0\n.ends\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# LOG READING

def test_figures_known_answer(tmp_path):
    log = write(tmp_path / "command.log", "code = 16\nworst: v(outp) edge 20\nrejection_db = 39.442\n  gain = -1.5e-3\n")
    assert plots.read_figures(log, ["rejection_db", "code", "gain"]) == pytest.approx([39.442, 16, -1.5e-3])


def test_figures_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_figures(tmp_path / "command.log", ["rejection_db"])


def test_figures_missing_line(tmp_path):
    log = write(tmp_path / "command.log", "rejection_db = 39.4\n")
    with pytest.raises(ValueError, match="rejection_ideal_db"):
        plots.read_figures(log, ["rejection_db", "rejection_ideal_db"])


@pytest.mark.parametrize("line", ["rejection_db = 39.4x", "rejection_db = ", "rejection_db = nan",
                                  "rejection_db = 39.4 dB"])
def test_figures_garbled_line(tmp_path, line):
    log = write(tmp_path / "command.log", line + "\n")
    with pytest.raises(ValueError):
        plots.read_figures(log, ["rejection_db"])


def test_figures_printed_twice(tmp_path):
    log = write(tmp_path / "command.log", "rejection_db = 39.4\nrejection_db = 40.1\n")
    with pytest.raises(ValueError, match="2 times"):
        plots.read_figures(log, ["rejection_db"])


def test_impulse_taps_keep_tap_order_and_sign(tmp_path):
    lines = [f"tap_{k}_transistor_ua = {-k * 10.0}\ntap_{k}_model_ua = {k * 1.0}" for k in range(16)] + ["code = 15"]
    code, transistor, modelled = plots.read_impulse_taps(write(tmp_path / "command.log", "\n".join(lines) + "\n"))
    assert code == 15 and transistor[7] == -70.0 and modelled[7] == 7.0
    lines[3] = "tap_3_transistor_ua = -30.0"
    with pytest.raises(ValueError, match="tap_3_model_ua"):
        plots.read_impulse_taps(write(tmp_path / "command.log", "\n".join(lines) + "\n"))


def test_trim_table_known_answer(tmp_path):
    text = "".join(f"fullscale_code_{c}_ma = {2 * (56 + c) / 72:.5f}\nfullscale_code_{c}_corner_ma = {c}\n"
                   for c in range(32))
    searched, judged = plots.read_trim_table(write(tmp_path / "command.log", text))
    assert searched[16] == pytest.approx(2.0) and searched[0] == pytest.approx(1.55556)
    assert judged[31] == 31.0
    with pytest.raises(ValueError, match="fullscale_code_31_corner_ma"):
        plots.read_trim_table(write(tmp_path / "command.log", text.replace("fullscale_code_31_corner_ma", "x")))


def test_rejection_known_answer(tmp_path):
    log = write(tmp_path / "command.log", "rejection_ideal_db = 39.640\nrejection_db = 39.442\n")
    assert plots.read_rejection(log) == (39.442, 39.640)


def test_sample_logs_need_every_sample(tmp_path):
    for n in (1, 2, 3, 10):
        write(tmp_path / f"slow_sample_{n}" / "command.log", "")
    write(tmp_path / "tt_sample_4" / "command.log", "")
    with pytest.raises(ValueError, match="1 to 4"):
        plots.sample_logs(tmp_path, "slow", 4)
    (tmp_path / "slow_sample_10" / "command.log").unlink()
    (tmp_path / "slow_sample_10").rmdir()
    logs = plots.sample_logs(tmp_path, "slow", 3)
    assert [path.parent.name for path in logs] == ["slow_sample_1", "slow_sample_2", "slow_sample_3"]


def test_block_sources(tmp_path):
    assert plots.block_sources(write(tmp_path / "a" / "cells.spice", EXTRACTED).parent) == "unit array extracted, other blocks schematic"
    schematic = ".subckt crosstap_unit_array dp0 dn0\n.ends\n"
    assert plots.block_sources(write(tmp_path / "b" / "cells.spice", schematic).parent) == "every block schematic"
    with pytest.raises(ValueError):
        plots.block_sources(write(tmp_path / "c" / "cells.spice", ".subckt crosstap_bias a\n.ends\n").parent)
    with pytest.raises(FileNotFoundError):
        plots.block_sources(tmp_path / "d")


# SIGNALS WITH KNOWN ANSWERS

def test_coefficients_carry_sign_and_scale():
    taps = plots.coefficient_taps_ua()
    assert taps[0] == pytest.approx(31.25) and taps[11] == pytest.approx(-218.75) and taps[13] == pytest.approx(-125.0)
    assert np.sum(np.abs(taps)) == pytest.approx(2000.0)


def test_periodogram_reads_a_half_scale_sine():
    n = np.arange(4096)
    frequency, power = plots.periodogram(0.5 * np.cos(2 * np.pi * 101 * n / n.size))
    assert np.argmax(power) == 101
    assert 10 * np.log10(power[101]) == pytest.approx(-6.02, abs=0.01)
    assert frequency[101] == pytest.approx(101 * 200e6 / 4096)
    with pytest.raises(ValueError):
        plots.periodogram(np.full(4096, np.nan))


def test_smoothing_leaves_out_the_tone():
    frequency = np.arange(256.0)
    power = np.ones(256)
    power[100] = 1e6
    skip = np.zeros(256, dtype=bool)
    skip[100] = True
    centres, mean = plots.smoothed(frequency, power, bins=64, skip=skip)
    assert mean == pytest.approx(np.ones(4)) and centres[0] == pytest.approx(31.5)
    _, kept = plots.smoothed(frequency, power, bins=64)
    assert kept[1] > 1e4


def test_worst_pct_either_order():
    ideal = plots.coefficient_taps_ua()
    taps = ideal.copy()
    taps[3] += 20.0
    taps[9] -= 60.0
    assert plots.worst_pct(taps, ideal) == pytest.approx(3.0)
    assert plots.worst_pct(ideal, taps) == pytest.approx(3.0)
    assert plots.worst_pct(taps[::-1], ideal[::-1]) == pytest.approx(3.0)


def test_held_edges_follow_the_stopped_clock():
    (first_fall, first_held), (second_fall, second_held) = plots.held_edges()
    assert (first_fall, first_held) == pytest.approx((112.5, 132.4))
    assert (second_fall, second_held) == pytest.approx((135.0, 154.9))


# WHOLE PLOTS

def trim_run(sim, corners=plots.CORNERS):
    for corner in corners:
        folder = sim / "crosstap.sim.trim_table" / "spec" / "trim_table" / corner
        write(folder / "cells.spice", EXTRACTED)
        write(folder / "command.log", "".join(f"fullscale_code_{c}_ma = {2 * (56 + c) / 72:.5f}\n"
                                              f"fullscale_code_{c}_corner_ma = {2 * (56 + c) / 72 * 0.99:.5f}\n"
                                              for c in range(32)))


def test_fullscale_plot(tmp_path):
    trim_run(tmp_path)
    plots.fullscale_codes(tmp_path, tmp_path / "fullscale_codes.png", SOURCE)
    assert 0 < (tmp_path / "fullscale_codes.png").stat().st_size < 80_000


def test_fullscale_plot_missing_corner(tmp_path):
    trim_run(tmp_path, ("tt", "slow"))
    with pytest.raises(FileNotFoundError, match="fast"):
        plots.fullscale_codes(tmp_path, tmp_path / "fullscale_codes.png", SOURCE)


def test_rejection_plot_and_differing_ideal(tmp_path):
    folder = tmp_path / "spec" / "model"
    for n in range(1, 4):
        write(folder / f"slow_sample_{n}" / "command.log", f"rejection_db = {39 + n / 10}\nrejection_ideal_db = 39.640\n")
    plots.rejection_samples(tmp_path, tmp_path / "rejection.png", SOURCE, 3)
    assert (tmp_path / "rejection.png").stat().st_size > 0
    write(folder / "slow_sample_2" / "command.log", "rejection_db = 39.2\nrejection_ideal_db = 39.8\n")
    with pytest.raises(ValueError, match="ideal"):
        plots.rejection_samples(tmp_path, tmp_path / "rejection.png", SOURCE, 3)


def test_pole_weight_is_one_at_half_the_clock():
    pole = 1.0 / (np.pi * 200e6)
    assert plots.pole_weight([100e6, 0.0], pole) == pytest.approx([1.0, 2.0])
    assert plots.pole_weight([0.0], 0.0) == pytest.approx([1.0])


def test_run_label():
    assert plots.run_label("build/spec/model/slow_sample_12") == "slow, mismatch sample 12"
    assert plots.run_label("build/spec/model/fast") == "fast"


def test_trim_law():
    assert plots.trim_law_ma([0, 16, 31]) == pytest.approx([2 * 56 / 72, 2.0, 2 * 87 / 72])


@pytest.mark.parametrize("commit", ["", None, "build/signoff/crosstap", "HEAD", "0123ab"])
def test_run_is_named_by_a_commit(commit):
    with pytest.raises(ValueError, match="commit"):
        plots.made_by("signoff run signoff/crosstap.toml", commit)
    assert plots.made_by("make trim-table", "0123abc") == "make trim-table at commit 0123abc"
