"""The model over the whole grid of levels, carriers and starting states, from model bench runs' parameters."""

import argparse
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from crosstap import model
from crosstap.grid import forms, records, signed

LISTED = 12


def sweep(parameters_path, run_dir):
    """Rows of (record, model rejection, ideal rejection, SINAD) over every grid record."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    player = model.built_player()
    parameters = model.read_parameters(parameters_path)
    chosen = records()
    figures = model.rejection_figures(player, parameters_path, run_dir, chosen, model.pole_s(parameters))
    ideal = forms().rejection_db(signed(model.WEIGHTS))[0]
    by_key = {record.key: float(value) for record, value in zip(forms().records, ideal)}
    return [(figure["record"], figure["rejection_db"], by_key[figure["record"].key], figure["sinad_db"])
            for figure in figures["records"]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="model.params written by model bench runs")
    parser.add_argument("--run-dir", default="build/rejection_sweep")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    paths = [Path(path) for path in args.parameters]
    for path in paths:
        model.read_parameters(path)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sweep, paths, [Path(args.run_dir) / f"run_{index}" for index in range(len(paths))]))

    print(f"Rejection of the model on every grid record: the {LISTED} lowest of each run and every record below")
    print("38 dB; ideal_db is the ideal FIR on the same record.")
    total_misses = 0
    for path, rows in zip(paths, results):
        print(f"\n## {path}")
        print(f"{'record':>22} {'model_db':>9} {'ideal_db':>9} {'sinad_db':>9}  verdict")
        ordered = sorted(rows, key=lambda row: row[1])
        shown = [row for index, row in enumerate(ordered) if index < LISTED or row[1] < model.REJECTION_LIMIT_DB]
        for record, rejection, ideal, sinad in shown:
            verdict = "meets 38 dB" if rejection >= model.REJECTION_LIMIT_DB else "below 38 dB"
            print(f"{record.key:>22} {rejection:9.2f} {ideal:9.2f} {sinad:9.2f}  {verdict}")
        misses = sum(1 for row in rows if row[1] < model.REJECTION_LIMIT_DB)
        total_misses += misses
        worst = min(rows, key=lambda row: row[1])
        print(f"{misses} of {len(rows)} records below 38 dB; worst {worst[1]:.2f} dB at {worst[0].key}")
    print(f"\n{total_misses} of {sum(len(rows) for rows in results)} records below 38 dB over {len(paths)} runs")


if __name__ == "__main__":
    main()
