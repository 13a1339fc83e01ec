"""Model rejection over input levels and modulator starting states, from one model bench run's parameters."""

import argparse
from pathlib import Path

import numpy as np

from crosstap import model
from crosstap.coefficients import ideal_rejection_db

LEVELS = tuple(round(level, 2) for level in np.arange(0.1, 0.751, 0.05))
CARRIER_HZ = 101.0e6
# Named seeds of the integrators' starting states, drawn uniform in +/-0.5
SEEDS = {"zero": None, "seed_one": 1, "seed_two": 2, "seed_three": 3}


def starting_state(seed):
    if seed is None:
        return (0.0, 0.0)
    return tuple(np.random.default_rng(seed).uniform(-0.5, 0.5, 2))


def sweep(player, parameters_path, run_dir, levels=LEVELS, seeds=SEEDS):
    """Rows of (level, seed name, model rejection, ideal rejection from a zero start, SINAD)."""
    parameters = model.read_parameters(parameters_path)
    gain = model.calibrated_gain(player, parameters_path, run_dir)
    rows = []
    for level in levels:
        ideal = ideal_rejection_db(tones=((level, CARRIER_HZ),))[0]
        for name, seed in seeds.items():
            figures = model.tone_figures(player, parameters_path, run_dir, gain, level, CARRIER_HZ,
                                         model.pole_s(parameters), starting_state(seed), "sweep")
            rows.append((level, name, figures["rejection_db"], ideal, figures["sinad_db"]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model.params written by a model bench run")
    parser.add_argument("--run-dir", default="build/rejection_sweep")
    args = parser.parse_args()
    run_dir = Path(args.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    rows = sweep(model.built_player(), Path(args.parameters), run_dir)
    print("Rejection and SINAD of the model on one carrier at 101.0 MHz; ideal_db is the ideal FIR on the")
    print("record from a zero start, so a seeded record may read above it.")
    print(f"{'level':>5} {'seed':>10} {'model_db':>9} {'ideal_db':>9} {'sinad_db':>9}  verdict")
    for level, name, rejection, ideal, sinad in rows:
        verdict = "meets 38 dB" if rejection >= model.REJECTION_LIMIT_DB else "below 38 dB"
        print(f"{level:5.2f} {name:>10} {rejection:9.2f} {ideal:9.2f} {sinad:9.2f}  {verdict}")
    misses = sum(1 for row in rows if row[2] < model.REJECTION_LIMIT_DB)
    print(f"{misses} of {len(rows)} records below 38 dB")


if __name__ == "__main__":
    main()
