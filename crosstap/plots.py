"""Plots of bench records for the README and the datasheet."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from crosstap import bench, measure  # noqa: E402


def convert(data, output, title):
    wave, clock, _, full_scale = bench.convert_record(data)
    bits = bench.convert_bits()
    differential = wave["i(vvldn)"] - wave["i(vvldp)"]
    ideal = measure.ideal_fir(bits, full_scale)

    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(wave["time"] * 1e9, differential * 1e3, lw=0.8, label="differential output current")
    axis.plot(np.array(clock.reads_ns()[1:]), ideal * 1e3, "o", ms=2.5, label="ideal FIR at the reads")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("current (mA)")
    axis.set_title(title)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="convert.dat from a convert run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="convert bench, tt, unit array extracted")
    args = parser.parse_args()
    convert(args.data, args.output, args.title)


if __name__ == "__main__":
    main()
