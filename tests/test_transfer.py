import numpy as np
import pytest

from crosstap import bench, transfer
from crosstap.coefficients import UNITS, WEIGHTS, direct_rejection_db, fir_output
from crosstap.grid import grid_bits, records
from crosstap.modulator import RECORD_BITS, WARMUP_BITS

UNIT = 37.5e-6
COUNTS = transfer.COUNTS
# three records of the grid at different levels, carriers and starts
CHOSEN = [records()[index] for index in (0, 140, 431)]


def sides(outp_cell=lambda n: n * UNIT, outn_cell=lambda n: n * UNIT):
    """Side currents against the count on outp, from each side's current against its own cells."""
    return outp_cell(COUNTS.astype(float)), outn_cell((UNITS - COUNTS).astype(float))


def bow(k):
    """A differential transfer with a quadratic bow of k full-scale steps at mid-count."""
    return (2 * COUNTS - UNITS) * UNIT + 4 * k * UNIT * COUNTS * (UNITS - COUNTS) / UNITS**2


def write_sweep(path, transfers, swap=False, drop=None):
    """A sweep file as sweep_deck's wrdata writes it, one family after the other."""
    rows = []
    for family_index, (outp, outn) in enumerate(transfers):
        for count in COUNTS:
            select = family_index * COUNTS.size + count
            p, n = (outn[count], outp[count]) if swap else (outp[count], outn[count])
            rows.append(f"{select} {-p:.12e} {-n:.12e} {1.62 - 300 * p:.6f} {1.62 - 300 * n:.6f}")
    if drop is not None:
        del rows[drop]
    path.write_text(" ".join(transfer.COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


# SUBSETS AND COUNTS

def test_every_count_in_both_families_is_made_of_whole_taps():
    for order in transfer.FAMILIES.values():
        for count in COUNTS:
            chosen = transfer.subset(count, order)
            assert sum(WEIGHTS[tap] for tap in chosen) == count
            assert len(set(chosen)) == len(chosen)
    first, last = (transfer.FAMILIES[name] for name in ("first", "last"))
    differ = [count for count in COUNTS if transfer.subset(count, first) != transfer.subset(count, last)]
    assert len(differ) > 50
    assert transfer.subset(1, first) == (0,) and transfer.subset(1, last) == (15,)
    with pytest.raises(ValueError):
        transfer.subset(UNITS + 1, first)


def test_array_levels_steer_the_chosen_taps_to_outp():
    levels = transfer.array_levels((0, 3))
    assert levels[0] == (1, 0) and levels[3] == (1, 0) and levels[1] == (0, 1)


def test_full_scale_pattern_puts_every_cell_on_one_side():
    count = WARMUP_BITS + 64
    alternating = np.where(np.arange(count) % 2 == 0, 1, -1)
    counts = transfer.outp_counts(alternating)[0]
    assert counts.size == 64
    assert np.all(counts[(np.arange(64) + WARMUP_BITS) % 2 == 0] == UNITS)
    assert np.all(counts[(np.arange(64) + WARMUP_BITS) % 2 == 1] == 0)


def test_counts_follow_the_ideal_fir():
    bits = grid_bits(CHOSEN[:1])[0].astype(float)
    counts = transfer.outp_counts(bits)[0]
    assert counts.size == RECORD_BITS
    assert counts == pytest.approx(32 + 32 * fir_output(bits), abs=1e-9)


# REJECTION THROUGH A TRANSFER

def test_a_straight_transfer_loses_nothing_and_matches_direct_filtering():
    measured = transfer.Transfer(*sides())
    figures = transfer.transfer_figures(measured, CHOSEN)
    assert figures["lost_db"] == 0.0 and figures["record_loss_db"] == 0.0
    # gain and sign of the transfer leave the figures unchanged
    reference = [direct_rejection_db(WEIGHTS, record) for record in CHOSEN]
    scaled = transfer.record_rejection_db([measured.differential, -3.0 * measured.differential], CHOSEN)
    assert scaled[0] == pytest.approx(reference, abs=1e-6)
    assert scaled[1] == pytest.approx(reference, abs=1e-6)


def test_identical_sides_that_sag_cancel_in_the_differential():
    sag = lambda n: n * UNIT * (1 - 3e-3 * n / UNITS)  # noqa: E731
    measured = transfer.Transfer(*sides(sag, sag))
    assert measured.departure_lsb() == pytest.approx(0.0, abs=1e-9)
    figures = transfer.transfer_figures(measured, CHOSEN)
    assert abs(figures["lost_db"]) < 1e-6 and abs(figures["record_loss_db"]) < 1e-6


def test_a_quadratic_bow_loses_more_as_it_grows():
    chosen = CHOSEN[:2]
    linear, small, double, large = transfer.record_rejection_db([bow(0.0), bow(0.02), bow(0.04), bow(0.2)], chosen)
    loss = [linear - small, linear - double, linear - large]
    for record in range(len(chosen)):
        assert 0.0 < loss[0][record] < loss[1][record] < loss[2][record]
        # a small bow adds power in quadrature with the shaped noise, so twice the bow loses
        # about four times as much
        assert 3.0 < loss[1][record] / loss[0][record] < 5.0
    assert 0.3 < loss[2].max() < 1.5


def test_an_offset_of_the_end_points_is_taken_out():
    outp, outn = sides()
    shifted = transfer.Transfer(outp + 2 * UNIT, outn)
    assert shifted.offset_pct() == pytest.approx(100 * 2.0 / 64)
    figures = transfer.transfer_figures(shifted, CHOSEN)
    assert figures["lost_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["linear_db"] == pytest.approx(min(direct_rejection_db(WEIGHTS, record) for record in CHOSEN), abs=1e-6)


def test_a_sag_on_one_side_alone_costs_rejection():
    sag = lambda n: n * UNIT * (1 - 0.02 * n / UNITS)  # noqa: E731
    on_outp = transfer.Transfer(*sides(outp_cell=sag))
    on_outn = transfer.Transfer(*sides(outn_cell=sag))
    figures_p = transfer.transfer_figures(on_outp, CHOSEN)
    figures_n = transfer.transfer_figures(on_outn, CHOSEN)
    assert 0.5 < figures_p["lost_db"] < 3.0 and figures_p["record_loss_db"] >= figures_p["lost_db"] - 1e-9
    # the mirror image of a bow is the same bow with its sign changed
    assert figures_n["record_loss_db"] == pytest.approx(figures_p["record_loss_db"], rel=0.2)


def test_the_worst_and_the_largest_loss_are_taken_in_either_order():
    chosen = ["a", "b"]
    figures = transfer.rejection_lost([40.0, 39.0], [39.5, 37.0], chosen)
    assert figures["linear_db"] == 39.0 and figures["linear_record"] == "b"
    assert figures["measured_db"] == 37.0 and figures["measured_record"] == "b"
    assert figures["lost_db"] == pytest.approx(2.0)
    assert figures["record_loss_db"] == pytest.approx(2.0) and figures["record_loss_record"] == "b"
    figures = transfer.rejection_lost([39.0, 40.0], [37.0, 39.5], chosen)
    assert figures["linear_record"] == "a" and figures["measured_record"] == "a"
    assert figures["record_loss_record"] == "a"
    figures = transfer.rejection_lost([39.0, 40.0], [38.9, 38.0], chosen)
    assert figures["measured_record"] == "b" and figures["record_loss_record"] == "b"
    assert figures["lost_db"] == pytest.approx(1.0) and figures["record_loss_db"] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        transfer.rejection_lost([39.0], [38.0, 37.0], chosen)


def test_a_transfer_of_the_wrong_length_or_not_finite_fails():
    with pytest.raises(ValueError):
        transfer.record_rejection_db([bow(0.0)[:-1]], CHOSEN[:1])
    broken = bow(0.0)
    broken[5] = np.nan
    with pytest.raises(ValueError):
        transfer.record_rejection_db([broken], CHOSEN[:1])


# TRANSFER FIGURES

def test_departure_offset_and_side_currents():
    outp, outn = sides(outn_cell=lambda n: 1.01 * n * UNIT)
    measured = transfer.Transfer(outp + 0.5 * UNIT, outn + 0.5 * UNIT, outp_v=1.62 - 300 * outp,
                                 outn_v=1.62 - 300 * outn)
    assert measured.side_current("p", 64) == pytest.approx(64.5 * UNIT)
    assert measured.side_current("n", 64) == pytest.approx((1.01 * 64 + 0.5) * UNIT)
    assert measured.side_current("n", 0) == pytest.approx(0.5 * UNIT)
    assert measured.departure_lsb() == pytest.approx(0.0, abs=1e-9)
    # end points -64.64 and +64 units
    assert measured.offset_a() == pytest.approx(-0.32 * UNIT)
    assert measured.offset_pct() == pytest.approx(100 * -0.32 / 64.32)
    assert measured.linear()[[0, -1]] == pytest.approx([-64.32 * UNIT, 64.32 * UNIT])
    assert measured.output_min_v() == pytest.approx(1.62 - 300 * 1.01 * 64 * UNIT)
    bowed = transfer.Transfer(*sides())
    bowed.outp_a = bowed.outp_a + 4 * 0.25 * UNIT * COUNTS * (UNITS - COUNTS) / UNITS**2
    assert bowed.departure_lsb() == pytest.approx(0.25 / 2)


def test_swapped_sides_fail():
    outp, outn = sides()
    with pytest.raises(ValueError, match="swapped"):
        transfer.Transfer(outn, outp)


# SWEEP FILES

def test_a_sweep_file_reads_back_both_families(tmp_path):
    first = sides()
    last = sides(outp_cell=lambda n: 1.001 * n * UNIT)
    found = transfer.read_sweep(write_sweep(tmp_path / "sweep.dat", [first, last]))
    assert found["first"].outp_a == pytest.approx(first[0], rel=1e-9, abs=1e-15)
    assert found["last"].outp_a == pytest.approx(last[0], rel=1e-9, abs=1e-15)
    assert found["first"].outn_a == pytest.approx(first[1], rel=1e-9, abs=1e-15)
    assert transfer.family_spread_a(found) == pytest.approx(0.001 * 64 * UNIT, rel=1e-6)


def test_a_sweep_file_with_swapped_sides_fails(tmp_path):
    with pytest.raises(ValueError, match="swapped"):
        transfer.read_sweep(write_sweep(tmp_path / "sweep.dat", [sides(), sides()], swap=True))


def test_a_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        transfer.read_sweep(tmp_path / "none.dat")
    path = write_sweep(tmp_path / "short.dat", [sides(), sides()], drop=70)
    with pytest.raises(ValueError, match="state 70"):
        transfer.read_sweep(path)
    path = write_sweep(tmp_path / "garbled.dat", [sides(), sides()])
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        transfer.read_sweep(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [lines[11][:20]] + lines[12:]) + "\n")
    with pytest.raises(ValueError):
        transfer.read_sweep(path)
    path.write_text("v(select) i(vvldp) i(vvldn)\n0 1 2\n")
    with pytest.raises(ValueError, match="no column"):
        transfer.read_sweep(path)


# DECK

def test_the_deck_holds_every_point_the_code_and_the_macro_loads():
    deck = transfer.sweep_deck("header.spice", "cells.spice", 1.62, 125, "out.dat",
                               extra=transfer.common_columns("extracted"))
    points = transfer.states()
    assert f"dc vselect 0 {len(points) - 1} 1" in deck
    for bit in range(5):
        assert f"Btrim{bit} trim{bit}_src 0 V = v(vdda)*1" in deck
    assert "Vvldp vldp 0 1.62" in deck and "Vvldn vldn 0 1.62" in deck and "option temp=125" in deck
    assert "Rground_array vss_array 0 sky130_fd_pr__res_generic_m3" in deck
    assert "XCoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4" in deck
    assert "Cw_outn outn 0 15f" in deck
    assert "v(xarray.xtap15_u0_common)" in deck
    # tap 0 steers to outp where its family's subset holds it
    line = next(line for line in deck.splitlines() if line.startswith("Bdp0 "))
    table = line.split("pwl(v(select),", 1)[1].rstrip(")").split(",")
    values = [int(value) for value in table[1::2]]
    assert values == [int(0 in on_outp) for _, _, on_outp in points]
    zero = transfer.sweep_deck("h", "n", 1.8, 27, "out.dat", code=0)
    assert "Btrim4 trim4_src 0 V = v(vdda)*0" in zero
    with pytest.raises(ValueError):
        transfer.sweep_deck("h", "n", 1.8, 27, "out.dat", code=32)


def test_the_array_view_comes_from_the_netlist():
    schematic = (bench.ROOT / "cells" / "crosstap_unit_array.spice").read_text()
    assert transfer.array_view(schematic) == "schematic"
    assert transfer.array_view("X157 xtap00_u0_common dp0 outp vss sky130_fd_pr__nfet_01v8 w=2") == "extracted"
    assert transfer.common_columns("schematic", (2,)) == ["v(xarray.xtap02_u0.common)"]
    with pytest.raises(ValueError):
        transfer.array_view("* nothing here\n")
