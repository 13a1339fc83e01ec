"""The real-number model: its parameter file, runs of it in Icarus, and the figures of its output."""

import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.signal import windows

from crosstap.coefficients import TAPS, WEIGHTS, UNITS
from crosstap.grid import carrier_gain, grid_bits
from crosstap.measure import interval_charge
from crosstap.modulator import CLOCK_HZ, RECORD_BITS, WARMUP_BITS
from crosstap.spectrum import rejection_db
from crosstap.taps import REJECTION_LIMIT_DB  # noqa: F401  the static rows' 38 dB, which the model rows share

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "crosstap_shift_register.sv", ROOT / "model" / "crosstap_fir_dac_model.sv",
           ROOT / "model" / "crosstap_model_player.sv"]

PERIOD_NS = 1e9 / CLOCK_HZ
READ_BEFORE_NS = 0.1
CALIBRATION_BITS = 512
CARRIER_BAND_HZ = (98e6, 102e6)
COLUMNS = 6                  # of a played record
TONE_HALF_WIDTH = 4          # bins either side of a coherent tone under the Blackman-Harris window
STRETCH_LIMIT_DB = 45.0


# PARAMETER FILE

def ideal_parameters(supply_v=1.8, load_ohm=250.0, unit_ua=2000.0 / UNITS):
    """Exact weights, no skew, no pole, no switching charge, no output conductance and no noise."""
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
        "charges_fc": [(0.0, 0.0, 0.0, 0.0)] * TAPS,
    }


def parameter_text(parameters):
    """The model's parameter file; every value must be finite.

    taps are (weight, current_ua, rise_ps, fall_ps), and charges_fc the charge that each tap's
    transitions draw from the outputs beyond its current step, (rise outp, rise outn, fall outp,
    fall outn).
    """
    scalars = ["period_ns", "read_before_ns", "supply_v", "cell_g_us", "noise_ua", "seed"]
    pairs = ["load_ohm", "cap_pf", "ref_v"]
    values = [parameters[name] for name in scalars] + [v for name in pairs for v in parameters[name]]
    taps = parameters["taps"]
    charges = parameters["charges_fc"]
    if len(taps) != TAPS or any(len(tap) != 4 for tap in taps):
        raise ValueError(f"{TAPS} taps of (weight, current_ua, rise_ps, fall_ps) are needed")
    if len(charges) != TAPS or any(len(charge) != 4 for charge in charges):
        raise ValueError(f"{TAPS} charges of (rise outp, rise outn, fall outp, fall outn) are needed")
    values += [v for tap in taps for v in tap] + [v for charge in charges for v in charge]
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
    lines += [f"tap {k} {int(w)} {current:.6f} {rise:.3f} {fall:.3f} " + " ".join(f"{q:.4f}" for q in charge)
              for k, ((w, current, rise, fall), charge) in enumerate(zip(taps, charges))]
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
        if any(len(line) != 10 for line in taps):
            raise ValueError("a tap line lacks its switching charges or carries more")
        parameters["taps"] = [(int(line[2]), float(line[3]), float(line[4]), float(line[5])) for line in taps]
        parameters["charges_fc"] = [tuple(float(value) for value in line[6:10]) for line in taps]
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
    """Currents and charges of one record, one row a period: the cells' currents into outp and
    outn averaged over the period (mA), the load currents of outp and outn at its read (mA),
    then the charge that each load delivers from one falling edge to the next (fC).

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
    if table.shape != (bits.size, COLUMNS) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"the model wrote {table.shape[0]} rows for {bits.size} bits, or a value that is not finite")
    return table


def differential(table, column="average"):
    """outp side less outn side: the cells' currents averaged over each period, the load currents
    at each read, or the load charges of each period."""
    offset = {"average": 0, "read": 2, "charge": 4}[column]
    return table[:, offset] - table[:, offset + 1]


# MODEL AGAINST THE TRANSISTORS
# Each period's charge is compared after one gain and one delay common to the whole record are
# removed. A delay d moves d times the step between two settled levels from a period into the
# one before, so the model's charge delayed by d is Q[n] + d (R[n-1] - R[n]), with R[n] the
# settled current at the end of period n. The fit is linear in g and g d.

FULL_SCALE_CHARGE_C = 2e-3 * PERIOD_NS * 1e-9
GAIN_TOLERANCE = 0.1          # beyond this the records are not of the same circuit and code
DELAY_LIMIT_S = 100e-12       # where the linear delay holds to well under 0.01% of a period's charge


def period_charges(time_s, current_a, edges_s):
    """Charge of a current between successive edges: one value for each pair of neighbours."""
    time_s = np.asarray(time_s, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    edges_s = np.asarray(edges_s, dtype=float)
    if time_s.ndim != 1 or current_a.shape != time_s.shape or time_s.size < 2:
        raise ValueError("a current record as long as its time is needed")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(current_a))) or np.any(np.diff(time_s) <= 0.0):
        raise ValueError("the current record is not finite, or its time does not rise")
    if edges_s.ndim != 1 or edges_s.size < 2 or np.any(np.diff(edges_s) <= 0.0):
        raise ValueError("at least two rising edge times are needed")
    if edges_s[0] < time_s[0] or edges_s[-1] > time_s[-1]:
        raise ValueError("a period lies outside the record")
    return np.array([interval_charge(time_s, current_a, start, stop) for start, stop in zip(edges_s, edges_s[1:])])


def _records(*records):
    arrays = [np.asarray(record, dtype=float) for record in records]
    size = arrays[0].size
    if size < 8 or any(array.ndim != 1 or array.size != size for array in arrays):
        raise ValueError("records of equal length, 8 periods or more, are needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a record holds a value that is not finite")
    return arrays


def charge_error(transistor_c, model_c, model_settled_a):
    """RMS difference of the periods' differential charges after a common gain and delay are removed.

    transistor_c and model_c are each period's charge, model_settled_a the model's current at
    the end of each period. The first period has no settled level before it and is not scored.
    Returns the error in % of a full-scale period's charge, the delay (s, transistors later when
    positive) and the gain (transistors over model).
    """
    transistor, modelled, settled = _records(transistor_c, model_c, model_settled_a)
    columns = np.column_stack([modelled[1:], settled[:-1] - settled[1:]])
    (gain, gain_delay), *_ = np.linalg.lstsq(columns, transistor[1:], rcond=None)
    if not abs(gain - 1.0) <= GAIN_TOLERANCE:
        raise ValueError(f"the transistors' charge is {gain:.3f} times the model's")
    delay = gain_delay / gain
    if not abs(delay) <= DELAY_LIMIT_S:
        raise ValueError(f"the fitted delay of {delay * 1e12:.1f} ps is beyond a small common delay")
    residual = transistor[1:] / gain - columns @ np.array([1.0, delay])
    error = float(np.sqrt(np.mean(residual ** 2)) / FULL_SCALE_CHARGE_C * 100.0)
    return error, float(delay), float(gain)


def toggle_charge(charges_c, settled_a, first, stop, period_s=PERIOD_NS * 1e-9):
    """Mean charge of a pair of periods beyond their settled currents, over periods first to stop - 1.

    Over two periods of a toggle the pole and any common delay hand back what they take, so
    what remains is the charge that the switching itself leaves on the side.
    """
    charges, settled = _records(charges_c, settled_a)
    if not (0 <= first < stop <= charges.size) or (stop - first) % 2 or stop - first < 2:
        raise ValueError("an even number of periods inside the record is needed")
    excess = charges[first:stop] - period_s * settled[first:stop]
    return float(np.mean(excess[0::2] + excess[1::2]))


def toggle_error(transistor_fc, model_fc):
    """Larger of the two sides' difference between the model's toggle charge and the transistors'.

    Each argument holds the (outp, outn) toggle charges, in any one unit.
    """
    transistor = np.asarray(transistor_fc, dtype=float)
    modelled = np.asarray(model_fc, dtype=float)
    if transistor.shape != (2,) or modelled.shape != (2,):
        raise ValueError("an (outp, outn) toggle charge is needed from each record")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))):
        raise ValueError("a toggle charge is not finite")
    return float(np.max(np.abs(modelled - transistor)))


# FIGURES

LEVEL_TOLERANCE_DB = 0.5     # a record's tone against its level at the calibrated gain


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


def output_figures(bits, output, carrier_hz, calibrated, pole=0.0):
    """Rejection and SINAD of one record of output (any unit), normalised to its gain at the carrier.

    bits are the record's +/-1 bits after the warm-up. A record whose tone is not within
    LEVEL_TOLERANCE_DB of its level at the calibrated gain (the alternating record's) is an error,
    since its rejection would then describe a silent or broken output.
    """
    gain = carrier_gain(bits, output, carrier_hz)
    if not calibrated > 0.0:
        raise ValueError("the calibrated gain must be positive")
    departure_db = 20.0 * np.log10(max(gain, 1e-300) / calibrated)
    if abs(departure_db) > LEVEL_TOLERANCE_DB:
        raise ValueError(f"the tone at {carrier_hz / 1e6:.3f} MHz reads {departure_db:+.2f} dB from its level "
                         "at the calibrated gain")
    normalised = np.asarray(output, dtype=float) / gain
    return {
        "gain": gain,
        "departure_db": departure_db,
        "rejection_db": rejection_db(bits, normalised, pole, reference_hz=carrier_hz),
        "sinad_db": sinad_db(normalised, carrier_hz),
    }


def record_figures(player, parameters_path, run_dir, record, calibrated, pole=0.0, name="record"):
    """Figures of one grid record played through the model."""
    bits = grid_bits([record])[0]
    table = play(player, parameters_path, bits, run_dir, name)
    figures = output_figures(bits[WARMUP_BITS:].astype(float), differential(table)[WARMUP_BITS:],
                             record.carrier_hz, calibrated, pole)
    return dict(figures, record=record)


def rejection_figures(player, parameters_path, run_dir, chosen, pole=0.0):
    """Rejection and SINAD of the model on each chosen record, with the worst of each.

    The model's averages are the cells' charge a period, and the output pole, a filter common to
    every tap, weights their spectrum as the loads would (pole, in seconds).
    """
    chosen = list(chosen)
    if not chosen:
        raise ValueError("no record to play")
    calibrated = calibrated_gain(player, parameters_path, run_dir)
    figures = [record_figures(player, parameters_path, run_dir, record, calibrated, pole, name=f"record_{index}")
               for index, record in enumerate(chosen)]
    worst = min(figures, key=lambda figure: figure["rejection_db"])
    return {
        "gain_ma": calibrated,
        "records": figures,
        "rejection_db": worst["rejection_db"],
        "worst_record": worst["record"],
        "sinad_db": min(figure["sinad_db"] for figure in figures),
    }


def ok(figure, limit):
    return int(figure >= limit)
