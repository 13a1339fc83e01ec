import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from crosstap import bench, spice, transfer  # noqa: E402
from crosstap.coefficients import UNITS  # noqa: E402
from crosstap.grid import records  # noqa: E402

header, netlist, run_dir, vdd, temp = bench.command_environment()

# SWEEP AT CODE 31
# One dc sweep of bias, array and loads: every count from 0 to 64 on outp, from each family of
# tap subsets, at the corner's supply and temperature.
view = transfer.array_view(Path(netlist).read_text())
common = transfer.common_columns(view)
data = run_dir / "transfer.dat"
spice.run(transfer.sweep_deck(header, netlist, vdd, temp, data.name, extra=common), run_dir, "transfer")
transfers = transfer.read_sweep(data, extra=common)

print(f"# array {view}")
print(f"array_extracted = {int(view == 'extracted')}")
print(f"code = {transfer.HIGHEST_CODE}")
print(f"family_spread_ua = {transfer.family_spread_a(transfers) * 1e6:.4f}")
for family, measured in transfers.items():
    for side in ("p", "n"):
        for cells in transfer.READ_COUNTS:
            print(f"{family}_out{side}_ua_{cells} = {measured.side_current(side, cells) * 1e6:.3f}")
        # current of one cell with every cell on its side against that with one
        empty = measured.side_current(side, 0)
        sag = 1.0 - (measured.side_current(side, UNITS) - empty) / UNITS / (measured.side_current(side, 1) - empty)
        print(f"{family}_out{side}_cell_sag_pct = {100.0 * sag:.3f}")
    print(f"{family}_output_min_v = {measured.output_min_v():.4f}")
    for tap, name in zip(transfer.COMMON_TAPS, common):
        values = measured.common_v[name]
        print(f"{family}_common_tap{tap}_min_v = {values.min():.4f}")
        print(f"{family}_common_tap{tap}_max_v = {values.max():.4f}")
    print(f"{family}_departure_lsb = {measured.departure_lsb():.4f}")
    print(f"{family}_offset_pct = {measured.offset_pct():.4f}")
    for count in range(0, UNITS + 1, 8):
        print(f"# {family} count {count}: outp {measured.outp_a[count] * 1e6:.3f} uA at {measured.outp_v[count]:.4f} V, "
              f"outn {measured.outn_a[count] * 1e6:.3f} uA at {measured.outn_v[count]:.4f} V")

# REJECTION OVER THE GRID
chosen = records()
lost = {family: transfer.transfer_figures(measured, chosen) for family, measured in transfers.items()}
for family, figures in lost.items():
    print(f"{family}_rejection_linear_db = {figures['linear_db']:.4f}")
    print(f"{family}_rejection_measured_db = {figures['measured_db']:.4f}")
    print(f"{family}_rejection_lost_db = {figures['lost_db']:.4f}")
    print(f"{family}_record_loss_db = {figures['record_loss_db']:.4f}")
    print(f"# {family}: worst record {figures['measured_record'].key} measured, {figures['linear_record'].key} linear, "
          f"largest loss on {figures['record_loss_record'].key}")
print(f"records = {len(chosen)}")
print(f"output_min_v = {min(measured.output_min_v() for measured in transfers.values()):.4f}")
print(f"rejection_lost_db = {max(figures['lost_db'] for figures in lost.values()):.4f}")
print(f"record_loss_db = {max(figures['record_loss_db'] for figures in lost.values()):.4f}")
