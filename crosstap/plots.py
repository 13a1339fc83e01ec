"""Plots of bench records for the README and the datasheet."""

import argparse
import re
import sys
import tempfile
import textwrap
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
from scipy.signal import windows  # noqa: E402

from crosstap import bench, measure, model  # noqa: E402
from crosstap.coefficients import SIGNS, TAPS, UNITS, WEIGHTS  # noqa: E402
from crosstap.grid import carrier_gain, grid_bits, ranked  # noqa: E402
from crosstap.modulator import CLOCK_HZ, WARMUP_BITS  # noqa: E402
from crosstap.spectrum import NOISE_BAND_HZ, rejection_db  # noqa: E402

FIGURE_SIZE = (8, 3.2)
DPI = 100
CORNERS = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TRIM_CODES = 32
FULL_SCALE_MA = measure.FULL_SCALE_A * 1e3
TRIM_BAND = 0.02
TRIM_OFFSET = 56
TRIM_NOMINAL = 16
HALF_LSB_V = 0.5 / UNITS / 2     # of the 0.5 V full-scale step on 250 ohm
SMOOTHING_BINS = 64
REJECTION_SAMPLES = 40

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


# LOG READING

def read_figures(path, names):
    """Figures that a bench printed as 'name = number', in the order asked.

    A missing file, a name printed nowhere or twice, and a value that is not a finite number
    all raise, so that a plot never shows a figure that the run did not make.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    printed = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    values = []
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        values.append(value)
    return np.array(values)


def file_dates(paths):
    """The modification times of the files read, as one UTC date or a span."""
    times = sorted(datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc) for path in paths)
    first, last = (time.strftime("%Y-%m-%d %H:%M") for time in (times[0], times[-1]))
    return f"{first} UTC" if first == last else f"{first} to {last} UTC"


def block_sources(run_folder):
    """Which blocks a run simulated as their extraction, from the netlist that signoff wrote for it."""
    cells = Path(run_folder) / "cells.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"{cells} is missing")
    text = cells.read_text()
    extracted = re.findall(r"^\*\s*crosstap_(\w+), extracted by Magic", text, re.M)
    if not re.search(r"^\.subckt\s+crosstap_unit_array\b", text, re.M | re.I):
        raise ValueError(f"{cells} holds no crosstap_unit_array")
    if not extracted:
        return "every block schematic"
    names = " and ".join(name.replace("_", " ") for name in extracted)
    return f"{names} extracted, other blocks schematic"


def run_label(folder):
    """A run folder's corner and sample for a title (slow_sample_3: slow, mismatch sample 3)."""
    match = re.fullmatch(r"(\w+?)_sample_(\d+)", Path(folder).name)
    return f"{match.group(1)}, mismatch sample {match.group(2)}" if match else Path(folder).name


def made_by(command, commit):
    """The run that a plot comes from, as its footnote names it: the command and the commit it ran on."""
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit or ""):
        raise ValueError(f"a commit hash is needed to name the run, not {commit!r}")
    return f"{command} at commit {commit}"


def _finish(figure, run, paths, extra=""):
    """Lay the figure out above a footnote that names the run (command and commit) and the date of the files read."""
    text = f"From {run}, files of {file_dates(paths)}. {extra}".strip()
    lines = textwrap.wrap(text, 150)
    figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")


def _save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# IMPULSE RESPONSE

def coefficient_taps_ua():
    """(-1)^k w_k x 2 mA / 64 for every tap."""
    return np.array([SIGNS[k] * WEIGHTS[k] for k in range(TAPS)]) * FULL_SCALE_MA * 1e3 / UNITS


def read_impulse_taps(log):
    """Trim code, transistor taps and model taps of a model_match run, taps in uA."""
    (code,) = read_figures(log, ["code"])
    transistor = read_figures(log, [f"tap_{k}_transistor_ua" for k in range(TAPS)])
    modelled = read_figures(log, [f"tap_{k}_model_ua" for k in range(TAPS)])
    return int(code), transistor, modelled


def worst_pct(taps_ua, reference_ua):
    """Largest difference of any tap from its reference, in % of 2 mA."""
    return float(np.max(np.abs(np.asarray(taps_ua) - np.asarray(reference_ua)))) / (FULL_SCALE_MA * 1e3) * 100


def impulse_corners(run, output, source):
    folders = [Path(run) / "spec" / "model_match" / corner for corner in CORNERS]
    logs = [folder / "command.log" for folder in folders]
    reads = [read_impulse_taps(log) for log in logs]
    sources = {block_sources(folder) for folder in folders}
    ideal = coefficient_taps_ua()
    taps = np.arange(TAPS)

    figure, axes = plt.subplots(1, len(CORNERS), figsize=FIGURE_SIZE, sharey=True)
    for axis, corner, (code, transistor, modelled) in zip(axes, CORNERS, reads):
        axis.bar(taps, ideal, width=0.7, color="0.85", label="coefficient")
        axis.plot(taps, transistor, "o", ms=4, mfc="none", color="tab:blue", label="transistors")
        axis.plot(taps, modelled, "x", ms=4, color="tab:red", label="model")
        axis.set_title(f"{corner}, trim code {code}\ntransistors {worst_pct(transistor, ideal):.3f}%, "
                       f"model {worst_pct(modelled, transistor):.3f}%", fontsize=8)
        axis.set_xlabel("tap")
        axis.set_xticks(range(0, TAPS, 3))
        axis.axhline(0, color="0.5", lw=0.5)
        axis.grid(alpha=0.3)
    # headroom above tap 6 keeps the legend off the markers
    axes[0].set_ylim(-300, 420)
    axes[0].set_ylabel("tap current (uA)")
    axes[0].legend(fontsize=6.5, loc="upper left", ncol=2, handlelength=1.2, columnspacing=0.8)
    figure.suptitle(f"Impulse response after trim against (-1)^k w_k x 2 mA / 64, {', '.join(sorted(sources))}",
                    fontsize=9)
    _finish(figure, source, logs, "Worst tap in % of 2 mA: transistors from the coefficients, model from the transistors.")
    _save(figure, output)


# MODEL SPECTRUM

def periodogram(samples):
    """Blackman-Harris windowed periodogram as power over that of a full-scale sine's peak bin.

    A sine of amplitude 1 on a record bin reads exactly 1 at that bin.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("a finite record of at least 64 samples is needed")
    window = windows.blackmanharris(samples.size, sym=False)
    power = np.abs(np.fft.rfft(samples * window)) ** 2 / (window.sum() / 2) ** 2
    return np.fft.rfftfreq(samples.size, 1.0 / CLOCK_HZ), power


def smoothed(frequency, power, bins=SMOOTHING_BINS, skip=None):
    """Mean power over blocks of bins, leaving out the bins in skip (a boolean mask)."""
    blocks = power.size // bins
    if blocks < 1:
        raise ValueError("fewer bins than one block")
    kept = np.where(skip, np.nan, power) if skip is not None else power
    shape = (blocks, bins)
    return frequency[: blocks * bins].reshape(shape).mean(axis=1), np.nanmean(kept[: blocks * bins].reshape(shape), axis=1)


def model_output(parameters_path, record, work):
    """The bits of one grid record and the model cells' differential output over its gain at the
    record's carrier, warm-up dropped."""
    player = model.built_player()
    bits = grid_bits([record])[0]
    table = model.play(player, parameters_path, bits, work, "spectrum")
    bits = bits[WARMUP_BITS:].astype(float)
    output = model.differential(table)[WARMUP_BITS:]
    return bits, output / carrier_gain(bits, output, record.carrier_hz)


def pole_weight(frequency, pole_s, reference_hz=CLOCK_HZ / 2):
    """Power response of the output pole relative to that at the carrier, as the rejection figure weights it."""
    return (1.0 + (2 * np.pi * reference_hz * pole_s) ** 2) / (1.0 + (2 * np.pi * np.asarray(frequency) * pole_s) ** 2)


def model_spectrum(parameters_path, output, source):
    parameters_path = Path(parameters_path).resolve()
    pole = model.pole_s(model.read_parameters(parameters_path))
    record = ranked(WEIGHTS)[0][0]
    with tempfile.TemporaryDirectory(prefix="crosstap_plots_") as work:
        bits, modelled = model_output(parameters_path, record, Path(work))
    carrier_hz = record.carrier_hz
    folded_hz = model.folded_hz(carrier_hz)

    # The model's records are the cells' charge a period, so the loads' pole weights them afterwards.
    frequency, hold_power = periodogram(bits)
    _, model_power = periodogram(modelled)
    model_power = model_power * pole_weight(frequency, pole, carrier_hz)
    tone_bin = int(round(folded_hz / (frequency[1] - frequency[0])))
    tone = np.abs(np.arange(frequency.size) - tone_bin) <= model.TONE_HALF_WIDTH
    rejection = rejection_db(bits, modelled, pole, reference_hz=carrier_hz)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.axvspan(0, NOISE_BAND_HZ / 1e6, color="0.92", label="DC to 60 MHz")
    for power, label, colour in ((hold_power, "ideal 1-bit hold", "0.4"), (model_power, "model", "tab:blue")):
        centres, mean = smoothed(frequency, power, skip=tone)
        axis.plot(centres / 1e6, 10 * np.log10(mean), lw=1.0, color=colour, label=label)
    axis.plot([folded_hz / 1e6], [10 * np.log10(model_power[tone_bin])], "v", color="tab:blue", ms=5,
              label=f"carrier {carrier_hz / 1e6:.2f} MHz, seen at {folded_hz / 1e6:.2f} MHz")
    axis.set_xlim(0, CLOCK_HZ / 2e6)
    axis.set_ylim(-130, 10)
    axis.set_xlabel("frequency in the record sampled at 200 MHz (MHz)")
    axis.set_ylabel(f"dB of full scale a bin\n({(frequency[1] - frequency[0]) / 1e3:.2f} kHz bins)", fontsize=8)
    axis.set_title(f"Model, {run_label(parameters_path.parent)}, grid record {record.key}:\n"
                   f"DC to 60 MHz noise {rejection:.2f} dB below the ideal hold", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    axis.grid(alpha=0.3)
    _finish(figure, source, [parameters_path],
            f"Cells' differential output over its gain at the carrier, weighted by the output pole "
            f"({pole * 1e9:.3f} ns). Means of {SMOOTHING_BINS} bins, the tone's bins left out. "
            f"Block runs with {block_sources(parameters_path.parent)}.")
    _save(figure, output)


# REJECTION OVER SAMPLES

def read_rejection(log):
    """The model's rejection and the ideal quantized figure of one model run, in dB."""
    rejection, ideal = read_figures(log, ["rejection_db", "rejection_ideal_db"])
    return float(rejection), float(ideal)


def sample_logs(folder, corner, count):
    """command.log of samples 1 to count of a bench, refused unless exactly those samples ran."""
    folder = Path(folder)
    found = sorted(int(path.name.rsplit("_", 1)[1]) for path in folder.glob(f"{corner}_sample_*")
                   if re.fullmatch(rf"{corner}_sample_\d+", path.name))
    if found != list(range(1, count + 1)):
        raise ValueError(f"{folder} holds {corner} samples {found[:5]}{'...' if len(found) > 5 else ''} "
                         f"({len(found)} in all), where 1 to {count} are needed")
    return [folder / f"{corner}_sample_{n}" / "command.log" for n in found]


def rejection_samples(run, output, source, count=REJECTION_SAMPLES):
    logs = sample_logs(Path(run) / "spec" / "model", "slow", count)
    reads = [read_rejection(log) for log in logs]
    rejections = np.array([rejection for rejection, _ in reads])
    ideals = {ideal for _, ideal in reads}
    if len(ideals) != 1:
        raise ValueError(f"the samples print different ideal figures: {sorted(ideals)}")
    ideal = ideals.pop()
    order = np.argsort(rejections)
    meeting = int(np.sum(rejections >= model.REJECTION_LIMIT_DB))

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(np.arange(1, count + 1), rejections[order], "o", ms=4, color="tab:blue", label="model, one sample each")
    axis.axhline(model.REJECTION_LIMIT_DB, color="tab:red", lw=1.2, label=f"limit {model.REJECTION_LIMIT_DB:g} dB")
    axis.axhline(model.STRETCH_LIMIT_DB, color="tab:orange", lw=1.2, ls="--",
                 label=f"stretch {model.STRETCH_LIMIT_DB:g} dB")
    axis.axhline(ideal, color="0.3", lw=1.0, ls=":", label=f"ideal quantized taps {ideal:.2f} dB")
    axis.set_xlabel("sample, sorted by rejection")
    axis.set_ylabel("rejection (dB)")
    axis.set_xlim(0, count + 1)
    axis.xaxis.set_major_locator(MaxNLocator(integer=True))
    low = min(rejections.min(), model.REJECTION_LIMIT_DB)
    axis.set_ylim(np.floor(low - 1), model.STRETCH_LIMIT_DB + 1)
    axis.set_title(f"Model rejection of DC to 60 MHz noise at slow, {count} mismatch samples, "
                   f"{meeting} of {count} at {model.REJECTION_LIMIT_DB:g} dB or more", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    _finish(figure, source, logs, "Worst of the grid records that each sample plays.")
    _save(figure, output)


# SETTLING

def held_edges():
    """(falling edge, held read) in ns for each stopped edge of the settle bench."""
    clock = bench.Clock(len(bench.settle_bits()), stops=bench.SETTLE_EDGES)
    return [(clock.falls[edge], clock.falls[edge] + bench.HOLD_NS - bench.READ_BEFORE_NS) for edge in bench.SETTLE_EDGES]


def settle_slow(run, output, source):
    folder = Path(run) / "spec" / "settle" / "slow"
    data = folder / "settle.dat"
    post = folder / "post.log"
    wave = bench.read_wrdata(data, ["time", "v(outp)", "v(outn)"])
    (settle_ns,) = read_figures(post, ["time_ns"])
    time_ns = wave["time"] * 1e9

    figure, axes = plt.subplots(1, len(bench.SETTLE_EDGES), figsize=FIGURE_SIZE, sharey=True)
    for axis, edge, (fall, held) in zip(axes, bench.SETTLE_EDGES, held_edges()):
        axis.axhspan(-HALF_LSB_V * 1e3, HALF_LSB_V * 1e3, color="0.88", label="half an LSB, 3.9 mV")
        shown = (time_ns >= fall - 1.0) & (time_ns <= fall + 8.0)
        for name, colour in (("v(outp)", "tab:blue"), ("v(outn)", "tab:red")):
            start, level = bench.sample(wave["time"], wave[name], [fall, held])
            axis.plot(time_ns[shown] - fall, (wave[name][shown] - level) * 1e3, lw=1.0, color=colour,
                      label=f"{name[2:-1]}, step {level - start:+.3f} V to {level:.3f} V")
        axis.axvline(settle_ns, color="0.3", ls=":", lw=1.0)
        axis.set_xlim(-1.0, 8.0)
        axis.set_ylim(-20, 20)
        axis.set_xlabel(f"time from falling edge {edge} at the clk pin (ns)")
        axis.set_title(f"edge {edge}", fontsize=9)
        axis.legend(fontsize=7, loc="lower right" if edge == bench.SETTLE_EDGES[0] else "upper right")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output less its held level (mV)")
    figure.suptitle(f"Settling at slow, 1 pF a side, {block_sources(folder)}: worst {settle_ns:.3f} ns (dotted)",
                    fontsize=9)
    _finish(figure, source, [data, post], "Held level read 0.1 ns before the 20 ns stop ends.")
    _save(figure, output)


# FULL SCALE OVER TRIM CODES

def read_trim_table(log):
    """Full scale at every code at 1.8 V and 27 C and at the corner's own supply and temperature, in mA."""
    searched = read_figures(log, [f"fullscale_code_{code}_ma" for code in range(TRIM_CODES)])
    judged = read_figures(log, [f"fullscale_code_{code}_corner_ma" for code in range(TRIM_CODES)])
    return searched, judged


def trim_law_ma(codes):
    """The trim's design law, 2 mA x (56 + code) / 72."""
    return FULL_SCALE_MA * (TRIM_OFFSET + np.asarray(codes, dtype=float)) / (TRIM_OFFSET + TRIM_NOMINAL)


def fullscale_codes(sim, output, source):
    folders = [Path(sim) / "crosstap.sim.trim_table" / "spec" / "trim_table" / corner for corner in CORNERS]
    logs = [folder / "command.log" for folder in folders]
    reads = [read_trim_table(log) for log in logs]
    sources = {block_sources(folder) for folder in folders}
    codes = np.arange(TRIM_CODES)
    law = trim_law_ma(codes)

    figure, (whole, residual) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    whole.axhspan(FULL_SCALE_MA * (1 - TRIM_BAND), FULL_SCALE_MA * (1 + TRIM_BAND), color="0.85", label="2 mA +/-2%")
    for corner, (searched, judged) in zip(CORNERS, reads):
        colour = CORNER_COLOURS[corner]
        whole.plot(codes, searched, "-", lw=1.0, color=colour, label=corner)
        residual.plot(codes, (searched / law - 1) * 100, "o-", ms=2.5, lw=1.0, color=colour,
                      label=f"{corner}, 1.8 V, 27 C")
        residual.plot(codes, (judged / law - 1) * 100, "--", lw=1.0, color=colour, label=f"{corner}, own supply and temperature")
    whole.set_xlabel("trim code")
    whole.set_ylabel("full scale at 1.8 V, 27 C (mA)", fontsize=8)
    whole.legend(fontsize=7, loc="upper left")
    residual.set_xlabel("trim code")
    residual.set_ylabel("off 2 mA x (56 + code) / 72 (%)", fontsize=8)
    residual.legend(fontsize=6.5, loc="lower left", ncol=2, handlelength=1.5, columnspacing=0.8)
    low = min(float(np.min(values / law - 1)) for read in reads for values in read) * 100
    residual.set_ylim(min(low, -0.5) - 0.5, 0.3)
    for axis in (whole, residual):
        axis.set_xlim(-0.5, TRIM_CODES - 0.5)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Full-scale differential current over trim codes, {', '.join(sorted(sources))}", fontsize=9)
    _finish(figure, source, logs,
            "Own supply and temperature: tt 1.8 V 27 C, slow 1.62 V -40 C, fast 1.98 V 125 C.")
    _save(figure, output)


# CONVERT BENCH

def convert(data, output, title, source):
    wave, clock, _, full_scale = bench.convert_record(data)
    bits = bench.convert_bits()
    differential = wave["i(vvldn)"] - wave["i(vvldp)"]
    ideal = measure.ideal_fir(bits, full_scale)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axis.plot(wave["time"] * 1e9, differential * 1e3, lw=0.8, label="differential output current")
    axis.plot(np.array(clock.reads_ns()[1:]), ideal * 1e3, "o", ms=2.5, label="ideal FIR at the reads")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("current (mA)")
    axis.set_title(title)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    _finish(figure, source, [data])
    figure.savefig(output)


# COMMAND LINE

DATASHEET_PLOTS = ("impulse_corners", "model_spectrum", "rejection_samples", "settle_slow", "fullscale_codes")


def datasheet(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m crosstap.plots datasheet",
                                     description="Plots of a whole sign-off run for the datasheet.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/crosstap"),
                        help="folder that signoff run leaves")
    parser.add_argument("--sim", type=Path, default=Path("build/signoff"), help="folder under which signoff sim leaves its runs")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--params", type=Path, help="model parameters (default: slow sample 1 of the run)")
    parser.add_argument("--samples", type=int, default=REJECTION_SAMPLES, help="model samples the run must hold")
    parser.add_argument("--only", nargs="+", choices=DATASHEET_PLOTS, default=DATASHEET_PLOTS)
    parser.add_argument("--commit", required=True, help="commit that the runs were made on, named in each footnote")
    args = parser.parse_args(arguments)
    whole = made_by("signoff run signoff/crosstap.toml", args.commit)
    trim_runs = made_by("make trim-table", args.commit)
    params = args.params or args.run / "spec" / "model" / "slow_sample_1" / "model.params"
    makers = {
        "impulse_corners": lambda path: impulse_corners(args.run, path, whole),
        "model_spectrum": lambda path: model_spectrum(params, path, whole),
        "rejection_samples": lambda path: rejection_samples(args.run, path, whole, args.samples),
        "settle_slow": lambda path: settle_slow(args.run, path, whole),
        "fullscale_codes": lambda path: fullscale_codes(args.sim, path, trim_runs),
    }
    for name in args.only:
        path = args.out / f"{name}.png"
        makers[name](path)
        print(f"wrote {path}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["datasheet"]:
        datasheet(arguments[1:])
        return
    parser = argparse.ArgumentParser(description=__doc__,
                                     epilog="python3 -m crosstap.plots datasheet --help: the datasheet's plots")
    parser.add_argument("data", type=Path, help="convert.dat from a convert run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="convert bench, tt, unit array extracted")
    parser.add_argument("--command", default="signoff sim signoff/crosstap.toml convert --corner tt",
                        help="the run that wrote the data, named in the footnote")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    args = parser.parse_args(arguments)
    convert(args.data, args.output, args.title, made_by(args.command, args.commit))


if __name__ == "__main__":
    main()
