import re

import numpy as np
import pytest

from crosstap import bench, trim


def test_clock_stops_low_for_the_hold():
    clock = bench.Clock(22, stops=(20, 21))
    assert clock.rises[21] - clock.falls[20] == pytest.approx(bench.HOLD_NS)
    assert clock.end_ns - clock.falls[21] == pytest.approx(bench.HOLD_NS)
    assert clock.falls[5] - clock.rises[5] == pytest.approx(bench.PERIOD_NS / 2)


def test_reads_fall_just_before_falling_edges():
    clock = bench.Clock(4)
    reads = clock.reads_ns()
    assert len(reads) == 5
    assert reads[:4] == pytest.approx([fall - bench.READ_BEFORE_NS for fall in clock.falls])


def test_din_changes_on_the_falling_edge():
    clock, lines = bench.pin_sources([1, 0, 1])
    din = [line for line in lines if line.startswith("Vdin_src")][0]
    times = [float(token[:-1]) for token in din.split("(")[1].split() if token.endswith("n")]
    # the first change is centred half a period before the first rising edge
    assert (times[1] + times[2]) / 2 == pytest.approx(clock.rises[0] - bench.PERIOD_NS / 2)
    assert times[2] - times[1] == pytest.approx(bench.EDGE_NS)


def test_streams():
    bits = bench.convert_bits()
    assert len(bits) == bench.PREAMBLE_BITS + bench.CONVERT_BITS
    assert bits[: bench.PREAMBLE_BITS] == [1, 0] * 12
    assert sum(bench.impulse_bits()) == 1


def test_wrdata_reader(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(outp)\n 0 1.8\n 1e-9 1.3\n")
    columns = bench.read_wrdata(path, ["time", "v(outp)"])
    assert columns["v(outp)"] == pytest.approx([1.8, 1.3])
    with pytest.raises(ValueError):
        bench.read_wrdata(path, ["v(outn)"])
    path.write_text(" time v(outp)\n 0 1.8\n 1e-9\n")
    with pytest.raises(ValueError):
        bench.read_wrdata(path, ["time"])
    with pytest.raises(FileNotFoundError):
        bench.read_wrdata(tmp_path / "missing.dat", ["time"])


def test_sample_outside_the_record_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    assert bench.sample(time, np.array([0.0, 1.0, 2.0]), [1.5]) == pytest.approx([1.5])
    with pytest.raises(ValueError):
        bench.sample(time, np.array([0.0, 1.0, 2.0]), [2.5])


def test_full_scale_patterns_are_complements():
    positive = trim.pattern_levels(True)
    negative = trim.pattern_levels(False)
    assert positive[0] == (1, 0) and positive[1] == (1, 0)
    assert all(p == (n[1], n[0]) for p, n in zip(positive, negative))


def test_command_environment_reads_every_setting(monkeypatch, tmp_path):
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert bench.command_environment() == ("header.spice", "netlist.spice", tmp_path, 1.62, -40.0)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(RuntimeError):
        bench.command_environment()


def clock_points(line):
    """(time in ns, level) pairs of a generated PWL source."""
    tokens = line.split("(", 1)[1].rstrip(")").split()
    return [(float(tokens[i][:-1]), int(tokens[i + 1].split("*")[1].rstrip("}"))) for i in range(0, len(tokens), 2)]


def test_slow_clock_edges_are_one_ns_from_10_to_90_percent_and_centred_on_the_clock():
    clock, lines = bench.pin_sources([1, 0, 1, 0], clock_edge_ns=bench.SLOW_CLOCK_EDGE_NS)
    points = clock_points([line for line in lines if line.startswith("Vclk_src")][0])
    falls = [(points[i][0], points[i + 1][0]) for i in range(1, len(points) - 1) if points[i][1] > points[i + 1][1]]
    assert len(falls) == len(clock.falls)
    for (start, stop), fall in zip(falls, clock.falls):
        assert 0.8 * (stop - start) == pytest.approx(1.0)
        assert (start + stop) / 2 == pytest.approx(fall)
    # din keeps its fast edges
    din = clock_points([line for line in lines if line.startswith("Vdin_src")][0])
    assert din[2][0] - din[1][0] == pytest.approx(bench.EDGE_NS)


def test_common_nodes_under_either_name(tmp_path):
    path = tmp_path / "nodes.dat"
    path.write_text(" time xdut.xarray.xtap00_u0_common time xdut.xarray.xtap01_u0.common\n"
                    " 0 0.70 0 0.71\n 1e-9 0.60 1e-9 0.65\n")
    time, nodes = bench.read_common_nodes(path, [0, 1])
    assert time == pytest.approx([0.0, 1e-9])
    assert nodes[0] == pytest.approx([0.70, 0.60])
    assert nodes[1] == pytest.approx([0.71, 0.65])
    with pytest.raises(ValueError):
        bench.read_common_nodes(path, [0, 1, 2])
    path.write_text(" time xdut.xarray.xtap00_u0_common xdut.xarray.xtap00_u0.common\n 0 0.7 0.7\n")
    with pytest.raises(ValueError):
        bench.read_common_nodes(path, [0])
    with pytest.raises(FileNotFoundError):
        bench.read_common_nodes(tmp_path / "missing.dat", [0])


def test_pins_sweep_holds_both_directions_around_the_window():
    offsets = bench.PINS_OFFSETS_NS
    rising = [offset for m, offset in enumerate(offsets) if m % 2 == 0]
    falling = [offset for m, offset in enumerate(offsets) if m % 2 == 1]
    # the window lay between 0.35 and 0.80 ns at tt, slow and fast, each direction in 0.1 ns steps
    for direction in (rising, falling):
        assert min(direction) <= 0.25 and max(direction) >= 0.85
        steps = np.diff(sorted(offset for offset in direction if offset > 0))
        assert steps == pytest.approx(0.1)
    assert offsets[0] == pytest.approx(-0.2)   # ahead of the din load window, 9.4 to 9.9 ns


def test_plain_decks_stop_at_the_end_of_their_stimulus():
    pins, _ = bench.pins_sources()
    settle = bench.Clock(len(bench.settle_bits()), stops=bench.SETTLE_EDGES)
    for name, end_ns in (("pins.sp", pins.end_ns), ("settle.sp", settle.end_ns), ("settle_slow_clock.sp", settle.end_ns)):
        stop_ns = float(re.search(r"^tran 50p (\S+)n", (bench.ROOT / "benches" / name).read_text(), re.M).group(1))
        assert end_ns <= stop_ns <= end_ns + 1.0


def test_every_deck_reports_its_cpu():
    for name in ("pins.sp", "settle.sp", "settle_slow_clock.sp"):
        control = (bench.ROOT / "benches" / name).read_text().split(".control")[1]
        assert control.split(".endc")[0].strip().splitlines()[-1] == "rusage all"


# WIRE LOADS OF THE TOP

TOP = """.subckt crosstap_fir_dac outp outn vss
Cw_clks clks vss 50f
Cw_outp outp vss 15f
Cw_outn outn vss 16f
Rground_array vss_array vss 1
.ends crosstap_fir_dac
"""


def test_wire_loads_every_one_or_those_on_the_nodes():
    assert bench.wire_loads(TOP) == ["Cw_clks clks 0 50f", "Cw_outp outp 0 15f", "Cw_outn outn 0 16f"]
    assert bench.wire_loads(TOP, ("outn", "outp")) == ["Cw_outp outp 0 15f", "Cw_outn outn 0 16f"]


@pytest.mark.parametrize("nodes", [None, ("outp", "outn")])
def test_wire_loads_fail_without_one_on_an_output(nodes):
    with pytest.raises(RuntimeError, match="outn"):
        bench.wire_loads(TOP.replace("Cw_outn outn vss 16f\n", ""), nodes)
    with pytest.raises(RuntimeError, match="outp"):
        bench.wire_loads("", nodes)
