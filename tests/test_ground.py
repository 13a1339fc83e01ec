import os

import numpy as np
import pytest

from crosstap import ground

SHEET = {"m1": 0.1, "m2": 0.1, "m3": 0.05, "m4": 0.05, "via1": 4.0, "via2": 3.0, "via3": 3.0}


def strip_drop(rectangles, length, tile=0.5, layer="m3", along=0):
    """Drop at 1 mA drawn evenly from the tiles at the strip's far end, with those at its near end held at 0 V."""
    network = ground.Network(rectangles, {}, tile=tile)
    near = (0.0, -1.0, tile, 1.0) if along == 0 else (-1.0, 0.0, 1.0, tile)
    far = (length - tile, -1.0, length, 1.0) if along == 0 else (-1.0, length - tile, 1.0, length)
    sources = network.within(layer, *far)
    drops = network.solve(SHEET, [network.within(layer, *near)], [(node, 1e-3 / len(sources)) for node in sources])
    assert np.ptp(drops) < 1e-12
    return float(drops[0])


# NETWORK

@pytest.mark.parametrize("tile", [0.5, 0.25])
def test_strip_of_known_squares(tile):
    # 10 um by 0.5 um of metal 3: from the first tile's centre to the last one's
    drop = strip_drop({"m3": [(0.0, 0.0, 10.0, 0.5)]}, 10.0, tile=tile)
    assert drop == pytest.approx(1e-3 * 0.05 * (10.0 - tile) / 0.5, rel=1e-9)


def test_strip_twice_as_long_drops_twice_as_much():
    short = strip_drop({"m3": [(0.0, 0.0, 10.0, 0.5)]}, 10.0)
    long = strip_drop({"m3": [(0.0, 0.0, 20.0, 0.5)]}, 20.0)
    assert long / short == pytest.approx(19.5 / 9.5, rel=1e-9)


def test_strip_cut_into_touching_rectangles_keeps_its_resistance():
    whole = strip_drop({"m3": [(0.0, 0.0, 10.0, 0.5)]}, 10.0)
    side_by_side = strip_drop({"m3": [(0.0, 0.0, 5.0, 0.5), (5.0, 0.0, 10.0, 0.5)]}, 10.0)
    upright = strip_drop({"m3": [(0.0, 0.0, 0.5, 5.0), (0.0, 5.0, 0.5, 10.0)]}, 10.0, along=1)
    assert side_by_side == pytest.approx(whole, rel=1e-9)
    assert upright == pytest.approx(whole, rel=1e-9)


def test_vias_join_two_layers_in_parallel():
    # metal 3 from the port to x = 5.5, metal 1 on to 10.5, joined through metal 2 at x = 5 to 5.5
    rectangles = {"m3": [(0.0, 0.0, 5.5, 0.5)], "m2": [(5.0, 0.0, 5.5, 0.5)], "m1": [(5.0, 0.0, 10.5, 0.5)]}
    metal = 0.05 * 5.0 / 0.5 + 0.1 * 5.0 / 0.5
    for count in (1, 2):
        cuts = {"via1": [(5.25, 0.25)] * count, "via2": [(5.25, 0.25)] * count}
        network = ground.Network(rectangles, cuts, tile=0.5)
        port = [network.within("m3", 0, 0, 0.5, 0.5)]
        drop = network.solve(SHEET, port, [(network.find("m1", 10.25, 0.25), 1e-3)])[0]
        assert drop == pytest.approx(1e-3 * (metal + (4.0 + 3.0) / count), rel=1e-9)


def test_floating_source_fails():
    network = ground.Network({"m3": [(0.0, 0.0, 10.0, 1.0), (11.0, 0.0, 20.0, 1.0)]}, {}, tile=0.5)
    ports = [network.within("m3", 0, 0, 0.5, 1)]
    with pytest.raises(ground.GroundError, match="no path"):
        network.solve(SHEET, ports, [(network.find("m3", 15.0, 0.5), 1e-3)])


def test_no_port_fails():
    network = ground.Network({"m3": [(0.0, 0.0, 10.0, 1.0)]}, {}, tile=0.5)
    with pytest.raises(ground.GroundError, match="port"):
        network.solve(SHEET, [], [(network.find("m3", 5.0, 0.5), 1e-3)])


# KIT

def test_kit_resistances_and_temperature():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    typical = ground.kit_resistances("typical")
    assert typical["m3"][0] == pytest.approx(0.047) and typical["m1"][0] == pytest.approx(0.125)
    assert typical["via1"][0] == pytest.approx(4.5)
    assert ground.kit_resistances("high")["m3"][0] > typical["m3"][0] > ground.kit_resistances("low")["m3"][0]
    value, tc1, tc2, tnom = typical["m3"]
    assert tnom == 30.0 and 3e-3 < tc1 < 4e-3
    hot = ground.at_temperature(typical, 130.0)["m3"]
    assert hot == pytest.approx(value * (1 + 100 * tc1 + 1e4 * tc2))
    assert ground.at_temperature(typical, 30.0)["m3"] == pytest.approx(value)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ground.GroundError, match="kit file"):
        ground.kit_resistances("typical", pdk_root=tmp_path / "nokit")


# DRAWN LAYOUT
# One unit cell: a source device with contacts on both sides of its gate, a cascode to its right,
# and a metal 1 strip from the source's left contacts to a vss label.

def write_cell(path, strip=(-40.6, -1.2, -0.6, 1.2), cascode_x=5.0, label=(-39.4, 0.0), gap=False,
               licon=((-0.75, (-1.5, -0.5, 0.5, 1.5)), (0.75, (-1.0, 0.0, 1.0)))):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    unit = layout.create_cell("crosstap_unit")
    source = layout.create_cell("crosstap_source")
    cascode = layout.create_cell("crosstap_cascode")
    source.shapes(layout.layer(65, 20)).insert(kdb.DBox(-1, -2, 1, 2))
    source.shapes(layout.layer(66, 20)).insert(kdb.DBox(-0.5, -2.5, 0.5, 2.5))
    for x in (-0.75, 0.75):
        for y in (-1.0, 0.0, 1.0):
            source.shapes(layout.layer(67, 44)).insert(kdb.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    for x, ys in licon:
        for y in ys:
            source.shapes(layout.layer(66, 44)).insert(kdb.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    cascode.shapes(layout.layer(65, 20)).insert(kdb.DBox(-1, -1, 1, 1))
    unit.insert(kdb.DCellInstArray(source.cell_index(), kdb.DTrans(0.0, 0.0)))
    unit.insert(kdb.DCellInstArray(cascode.cell_index(), kdb.DTrans(cascode_x, 0.0)))
    top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(0.0, 0.0)))
    x0, y0, x1, y1 = strip
    if gap:
        top.shapes(layout.layer(68, 20)).insert(kdb.DBox(x0, y0, -20.0, y1))
        top.shapes(layout.layer(68, 20)).insert(kdb.DBox(-19.0, y0, x1, y1))
    else:
        top.shapes(layout.layer(68, 20)).insert(kdb.DBox(x0, y0, x1, y1))
    if label:
        top.shapes(layout.layer(68, 5)).insert(kdb.DText("vss", kdb.DTrans(*label)))
    layout.write(str(path))
    return path


def drawn_drop(path):
    rectangles, cuts, ports, cells = ground.read_layout(path)
    network = ground.Network(rectangles, cuts)
    return ground.drops(network, rectangles, ports, cells, SHEET, full_scale=1e-3, units=1)


def test_drawn_strip_reads_its_squares(tmp_path):
    drop = drawn_drop(write_cell(tmp_path / "cell.gds"))[0]
    # from the port square's inner edge (label + 1.2 um) to the contacts at x = -0.75, 2.4 um wide
    squares = (-0.75 - (-39.4 + 1.2)) / 2.4
    assert drop == pytest.approx(1e-3 * 0.1 * squares, rel=0.03)


def test_drawn_source_lies_away_from_the_cascode(tmp_path):
    # with the cascode on the left, the source contacts are those at x = +0.75, off the strip
    with pytest.raises(ground.GroundError, match="no path|off the metal"):
        drawn_drop(write_cell(tmp_path / "cell.gds", cascode_x=-5.0))


def test_worst_cell_is_taken_in_either_order(tmp_path):
    near = drawn_drop(write_cell(tmp_path / "near.gds", strip=(-20.6, -1.2, -0.6, 1.2), label=(-19.4, 0.0)))[0]
    far = drawn_drop(write_cell(tmp_path / "far.gds"))[0]
    assert far / near == pytest.approx((-0.75 + 38.2) / (-0.75 + 18.2), rel=0.05)
    for order in ([near, far], [far, near]):
        assert max(order) == far


@pytest.mark.parametrize("damage", ["missing file", "empty file", "no label", "broken strip"])
def test_unreadable_layout_fails(tmp_path, damage):
    path = tmp_path / "cell.gds"
    if damage == "empty file":
        path.write_bytes(b"")
    elif damage == "no label":
        write_cell(path, label=None)
    elif damage == "broken strip":
        write_cell(path, gap=True)
    with pytest.raises(ground.GroundError):
        drawn_drop(path)


def test_label_off_the_metal_fails(tmp_path):
    with pytest.raises(ground.GroundError, match="lies on no"):
        drawn_drop(write_cell(tmp_path / "cell.gds", label=(-60.0, 0.0)))


def test_cell_count_must_match(tmp_path):
    rectangles, cuts, ports, cells = ground.read_layout(write_cell(tmp_path / "cell.gds"))
    network = ground.Network(rectangles, cuts)
    with pytest.raises(ground.GroundError, match="64 expected"):
        ground.drops(network, rectangles, ports, cells, SHEET)


def test_command_fails_without_a_layout(tmp_path, capsys):
    assert ground.main([str(tmp_path / "none.gds")]) == 1
    assert "no layout" in capsys.readouterr().err


@pytest.mark.parametrize("figures, status", [([0.2e-3, 1.0e-3], 1), ([1.0e-3, 0.2e-3], 1), ([0.2e-3, 0.9e-3], 0)])
def test_command_fails_at_the_limit(monkeypatch, capsys, figures, status):
    monkeypatch.setattr(ground, "read_layout", lambda path: ({"m1": [(0.0, 0.0, 1.0, 1.0)]}, {}, [], []))
    monkeypatch.setattr(ground, "drops", lambda *args, **kwargs: np.array(figures))
    monkeypatch.setattr(ground, "source_contacts", lambda path: [(17, 16)])
    assert ground.main(["array.gds"]) == status
    if status:
        assert "reaches the 1 mV limit" in capsys.readouterr().err


# SOURCE CONTACTS

def test_source_contacts_are_counted_away_from_the_cascode(tmp_path):
    # four licon on the left, three on the right; the cascode on the right makes the left the source
    assert ground.source_contacts(write_cell(tmp_path / "right.gds")) == [(4, 3)]
    assert ground.source_contacts(write_cell(tmp_path / "left.gds", cascode_x=-5.0)) == [(3, 3)]


def test_source_contacts_need_both_sides(tmp_path):
    with pytest.raises(ground.GroundError, match="both sides"):
        ground.source_contacts(write_cell(tmp_path / "cell.gds", licon=((-0.75, (0.0,)),)))


def test_source_contacts_fail_without_a_layout(tmp_path):
    with pytest.raises(ground.GroundError, match="no layout"):
        ground.source_contacts(tmp_path / "none.gds")


def test_contact_resistance_of_parallel_cuts():
    resistances = {"licon": 182.0, "mcon": 9.3}
    assert ground.contact_ohm(17, 16, resistances) == pytest.approx(182.0 / 17 + 9.3 / 16, rel=1e-12)
    assert ground.contact_ohm(17, 16, resistances) == pytest.approx(2 * ground.contact_ohm(34, 32, resistances))
    with pytest.raises(ground.GroundError):
        ground.contact_ohm(0, 16, resistances)


def test_kit_contact_resistances():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    typical = ground.kit_resistances("typical", models_by_layer=ground.CONTACT_MODELS)
    assert typical["licon"][0] == pytest.approx(182.0) and typical["mcon"][0] == pytest.approx(9.3)
    high = ground.kit_resistances("high", models_by_layer=ground.CONTACT_MODELS)
    assert high["licon"][0] == pytest.approx(296.1)
