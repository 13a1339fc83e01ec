"""Attempts at the 45 dB stretch row: other weight sets on the model at slow, with one run's timing and charges."""

import argparse
from pathlib import Path

from crosstap import model
from crosstap.coefficients import FIRST_WEIGHTS, TAPS, WEIGHTS, fixed_records
from crosstap.grid import ranked

ATTEMPTS = {
    "first weights": FIRST_WEIGHTS,
    "chosen weights (set A)": WEIGHTS,
    "best set on the three fixed tones": (1, 4, 8, 12, 14, 12, 8, 4, 1, 0, 0, 0, 0, 0, 0, 0),
}
RECORDS = 40


def with_weights(parameters, weights):
    """The run's parameters with other weights: each tap the run's mean unit current times its
    units, its own switching instants kept, and its switching charge scaled by its units."""
    weights = tuple(int(w) for w in weights)
    if len(weights) != TAPS or sum(weights[0::2]) != sum(weights[1::2]):
        raise ValueError("a set of 16 taps with as many even as odd units is needed")
    unit_ua = sum(tap[1] for tap in parameters["taps"]) / sum(tap[0] for tap in parameters["taps"])
    taps, charges = [], []
    for k, ((weight, _, rise, fall), charge) in enumerate(zip(parameters["taps"], parameters["charges_fc"])):
        if weight <= 0:
            raise ValueError(f"tap {k} of the run carries no cell, so its timing is unknown")
        taps.append((weights[k], weights[k] * unit_ua, rise, fall))
        charges.append(tuple(value * weights[k] / weight for value in charge))
    return dict(parameters, taps=taps, charges_fc=charges)


def attempt(parameters_path, weights, run_dir):
    """Worst of the weights' 40 lowest grid records and of the fixed tones, on the model."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    parameters = with_weights(model.read_parameters(parameters_path), weights)
    path = run_dir / "attempt.params"
    model.write_parameters(path, parameters)
    player = model.built_player()
    pole = model.pole_s(parameters)
    lowest = ranked(weights)[:RECORDS]
    grid_figures = model.rejection_figures(player, path, run_dir, [record for record, _ in lowest], pole)
    fixed = model.rejection_figures(player, path, run_dir, fixed_records(), pole)
    return {"grid": grid_figures, "fixed": fixed, "ideal": lowest[0][1]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model.params of a model bench run at slow")
    parser.add_argument("--run-dir", default="build/stretch_attempts")
    args = parser.parse_args()
    print("| Attempt | Weights | Ideal, worst of the grid | Model, worst of its 40 lowest records | Model, fixed tones | 45 dB |")
    print("|---|---|---|---|---|---|")
    for index, (name, weights) in enumerate(ATTEMPTS.items()):
        figures = attempt(args.parameters, weights, Path(args.run_dir) / f"attempt_{index}")
        grid_db = figures["grid"]["rejection_db"]
        print(f"| {name} | {' '.join(map(str, weights))} | {figures['ideal']:.2f} dB | {grid_db:.2f} dB "
              f"({figures['grid']['worst_record'].key}) | {figures['fixed']['rejection_db']:.2f} dB | "
              f"{'met' if grid_db >= model.STRETCH_LIMIT_DB else 'missed'} |")


if __name__ == "__main__":
    main()
