"""The real-number model: its parameter file, runs of it in Icarus, and the figures of its output."""

import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.signal import windows

from crosstap.coefficients import TAPS, WEIGHTS, UNITS, stimulus_bits
from crosstap.modulator import CLOCK_HZ, RECORD_BITS, REJECTION_TONES, WARMUP_BITS, coherent_hz
from crosstap.spectrum import rejection_db
from crosstap.taps import REJECTION_LIMIT_DB  # noqa: F401  the static rows' 38 dB, which the model rows share

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "crosstap_shift_register.sv", ROOT / "model" / "crosstap_fir_dac_model.sv",
           ROOT / "model" / "crosstap_model_player.sv"]

PERIOD_NS = 1e9 / CLOCK_HZ
READ_BEFORE_NS = 0.1
CALIBRATION_BITS = 512
CARRIER_BAND_HZ = (98e6, 102e6)
TONE_HALF_WIDTH = 4          # bins either side of a coherent tone under the Blackman-Harris window
STRETCH_LIMIT_DB = 45.0


# PARAMETER FILE

def ideal_parameters(supply_v=1.8, load_ohm=250.0, unit_ua=2000.0 / UNITS):
    """Exact weights, no skew, no pole, no output conductance and no noise."""
    return {
        "period_ns": PERIOD_NS,
        "read_before_ns": READ_BEFORE_NS,
        "supply_v": supply_v,
        "load_ohm": (load_ohm, load_ohm),
        "cap_pf": (0.0, 0.0),
        "ref_v": (supply_v - load_ohm * 1e-3, supply_v - load_ohm * 1e-3),
        "cell_g_us": 0.0,
        "noise_ua": 0.0,
        "seed": 1,
        "taps": [(WEIGHTS[k], WEIGHTS[k] * unit_ua, 0.0, 0.0) for k in range(TAPS)],
    }


def parameter_text(parameters):
    """The model's parameter file; every value must be finite, and taps are (weight, current_ua, rise_ps, fall_ps)."""
    scalars = ["period_ns", "read_before_ns", "supply_v", "cell_g_us", "noise_ua", "seed"]
    pairs = ["load_ohm", "cap_pf", "ref_v"]
    values = [parameters[name] for name in scalars] + [v for name in pairs for v in parameters[name]]
    taps = parameters["taps"]
    if len(taps) != TAPS or any(len(tap) != 4 for tap in taps):
        raise ValueError(f"{TAPS} taps of (weight, current_ua, rise_ps, fall_ps) are needed")
    values += [v for tap in taps for v in tap]
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise ValueError("a model parameter is not finite")
    lines = [
        f"period_ns {parameters['period_ns']:.6f}",
        f"read_before_ns {parameters['read_before_ns']:.6f}",
        f"supply_v {parameters['supply_v']:.6f}",
        "load_ohm {:.4f} {:.4f}".format(*parameters["load_ohm"]),
        "cap_pf {:.5f} {:.5f}".format(*parameters["cap_pf"]),
        "ref_v {:.6f} {:.6f}".format(*parameters["ref_v"]),
        f"cell_g_us {parameters['cell_g_us']:.6f}",
        f"noise_ua {parameters['noise_ua']:.6f}",
        f"seed {int(parameters['seed'])}",
    ]
    lines += [f"tap {k} {int(w)} {current:.6f} {rise:.3f} {fall:.3f}" for k, (w, current, rise, fall) in enumerate(taps)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters):
    Path(path).write_text(parameter_text(parameters))


def read_parameters(path):
    """The parameters of a file that parameter_text wrote; anything else fails."""
    fields = [line.split() for line in Path(path).read_text().splitlines()]
    try:
        scalars = {line[0]: line[1:] for line in fields if line and line[0] != "tap"}
        taps = [line for line in fields if line and line[0] == "tap"]
        parameters = {name: float(scalars[name][0]) for name in
                      ("period_ns", "read_before_ns", "supply_v", "cell_g_us", "noise_ua", "seed")}
        for name in ("load_ohm", "cap_pf", "ref_v"):
            parameters[name] = tuple(float(value) for value in scalars[name][:2])
        parameters["taps"] = [(int(line[2]), float(line[3]), float(line[4]), float(line[5])) for line in taps]
        if [int(line[1]) for line in taps] != list(range(TAPS)) or "end" not in scalars:
            raise ValueError("the taps are not 0 to 15 in order, or the file has no end")
    except (KeyError, IndexError, ValueError) as error:
        raise ValueError(f"{path}: not a model parameter file ({error})") from error
    return parameters


# RUNS

PLAYER = ROOT / "build" / "model" / "crosstap_model_player"


def build_player(out_dir):
    """Verilate the register, the model and the player into out_dir; returns the executable.

    The model plays 200,000 periods a sample, which Verilator runs about 100 times faster than
    Icarus, so the benches run the build that `make model` leaves.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-j", "1", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "crosstap_model_player", "--Mdir", str((out_dir / "obj_dir").resolve()),
               "-o", str((out_dir / "crosstap_model_player").resolve()), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out_dir / "verilator.log").write_text(result.stdout + result.stderr)
    executable = out_dir / "crosstap_model_player"
    if result.returncode != 0 or not executable.is_file():
        raise RuntimeError(f"verilator failed; see {out_dir / 'verilator.log'}")
    return executable


def built_player(path=PLAYER):
    """The player that `make model` built, refused when missing or older than a source."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run make model")
    built = path.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise RuntimeError(f"{path} is older than {', '.join(stale)}; run make model")
    return path


def play(player, parameters_path, bits, run_dir, name):
    """Currents of one record, one row a period, in mA: the cells' currents into outp and outn
    averaged over the period, then the load currents of outp and outn at its read.

    bits are 0/1 or -1/+1. Row n holds the period in which bit n has reached tap 0.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a record of bits is needed")
    levels = np.where(bits > 0, 1, 0)
    if not np.all(np.isin(bits, (-1, 0, 1))) or (np.any(bits == -1) and np.any(bits == 0)):
        raise ValueError("bits must be all 0/1 or all -1/+1")
    run_dir = Path(run_dir).resolve()
    parameters_path = Path(parameters_path).resolve()
    bits_path = run_dir / f"{name}.bits"
    out_path = run_dir / f"{name}.out"
    bits_path.write_text("\n".join(str(v) for v in levels) + "\n")
    out_path.unlink(missing_ok=True)
    result = subprocess.run([str(player), f"+params={parameters_path}", f"+bits={bits_path}", f"+out={out_path}"],
                            capture_output=True, text=True, cwd=run_dir)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.I):
        raise RuntimeError(f"the model failed on {name}: {(result.stdout + result.stderr).strip()[-400:]}")
    table = np.loadtxt(out_path, ndmin=2)
    if table.shape != (bits.size, 4) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"the model wrote {table.shape[0]} rows for {bits.size} bits, or a value that is not finite")
    return table


def differential(table, column="average"):
    """outp side less outn side: the cells' currents averaged over each period, or the load currents at each read."""
    offset = 0 if column == "average" else 2
    return table[:, offset] - table[:, offset + 1]


# FIGURES

def gain_at_half_clock(table):
    """Differential amplitude of an alternating record, the settled second half, in mA.

    The alternating stream is a tone at half the clock, so this is the gain at the carrier
    band's centre, with skews, the pole and the output conductance in it.
    """
    output = differential(table)
    settled = output[output.size // 2:]
    signs = np.where(np.arange(output.size // 2, output.size) % 2 == 0, 1.0, -1.0)
    gain = abs(float(np.mean(settled * signs)))
    if not gain > 0.0:
        raise ValueError("the alternating record has no amplitude")
    return gain


def calibration_bits():
    return np.where(np.arange(CALIBRATION_BITS) % 2 == 0, 1, -1)


def folded_hz(frequency_hz):
    """Frequency seen in a record sampled at the clock: above half the clock it folds back."""
    return frequency_hz if frequency_hz <= CLOCK_HZ / 2 else CLOCK_HZ - frequency_hz


def sinad_db(output, carrier_hz, band=CARRIER_BAND_HZ):
    """Tone power over the rest of the band's power, Blackman-Harris windowed.

    The record is sampled at the clock, so the band's upper half (100 to 102 MHz) folds onto its
    lower half, and the whole band reads from 98 to 100 MHz.
    """
    output = np.asarray(output, dtype=float)
    if output.size != RECORD_BITS or not np.all(np.isfinite(output)):
        raise ValueError(f"a finite record of {RECORD_BITS} samples is needed")
    if not band[0] <= carrier_hz <= band[1]:
        raise ValueError("the tone lies outside the band")
    window = windows.blackmanharris(output.size, sym=False)
    power = np.abs(np.fft.rfft(output * window)) ** 2
    frequency = np.fft.rfftfreq(output.size, 1.0 / CLOCK_HZ)
    low = min(folded_hz(band[0]), folded_hz(band[1]))
    centre = int(round(folded_hz(carrier_hz) / (CLOCK_HZ / output.size)))
    in_band = frequency >= low
    tone = np.zeros_like(in_band)
    tone[max(centre - TONE_HALF_WIDTH, 0) : centre + TONE_HALF_WIDTH + 1] = True
    rest = float(power[in_band & ~tone].sum())
    if not rest > 0.0:
        raise ValueError("the band holds nothing but the tone")
    return 10.0 * np.log10(float(power[tone].sum()) / rest)


def pole_s(parameters):
    """Mean time constant of the two outputs, load resistance times output capacitance."""
    return float(np.mean([r * c * 1e-12 for r, c in zip(parameters["load_ohm"], parameters["cap_pf"])]))


def calibrated_gain(player, parameters_path, run_dir):
    return gain_at_half_clock(play(player, parameters_path, calibration_bits(), run_dir, "calibration"))


def tone_figures(player, parameters_path, run_dir, gain, level, target_hz, pole=0.0, initial=(0.0, 0.0), name="tone"):
    """Rejection and SINAD of one carrier of the stimulus, the model's output scaled by its gain."""
    bits = stimulus_bits(level, target_hz, initial=initial)
    table = play(player, parameters_path, bits, run_dir, name)
    output = differential(table)[WARMUP_BITS:] / gain
    carrier = CLOCK_HZ / 2 + coherent_hz(target_hz)
    return {
        "level": level,
        "carrier_hz": carrier,
        "rejection_db": rejection_db(bits[WARMUP_BITS:], output, pole),
        "sinad_db": sinad_db(output, carrier),
    }


def rejection_figures(player, parameters_path, run_dir, pole=0.0, tones=REJECTION_TONES):
    """Rejection and SINAD of the model on each tone of the fixed stimulus, with the worst of each.

    The model's averages are the cells' charge a period, and the output pole, a filter common to
    every tap, weights their spectrum as the loads would (pole, in seconds).
    """
    gain = calibrated_gain(player, parameters_path, run_dir)
    figures = [tone_figures(player, parameters_path, run_dir, gain, level, target, pole, name=f"tone_{index}")
               for index, (level, target) in enumerate(tones)]
    return {
        "gain_ma": gain,
        "tones": figures,
        "rejection_db": min(figure["rejection_db"] for figure in figures),
        "sinad_db": min(figure["sinad_db"] for figure in figures),
    }


def ok(figure, limit):
    return int(figure >= limit)
