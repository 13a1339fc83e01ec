import numpy as np
import pytest

from crosstap import model
from crosstap.coefficients import SIGNS, TAPS, WEIGHTS
from crosstap.modulator import CLOCK_HZ, RECORD_BITS

UNIT_UA = 31.25


@pytest.fixture(scope="module")
def player():
    return model.built_player()


def write(tmp_path, parameters, name="model.params"):
    path = tmp_path / name
    model.write_parameters(path, parameters)
    return path


def with_tap(parameters, tap, **changes):
    taps = list(parameters["taps"])
    weight, current, rise, fall = taps[tap]
    values = {"weight": weight, "current_ua": current, "rise_ps": rise, "fall_ps": fall, **changes}
    taps[tap] = (values["weight"], values["current_ua"], values["rise_ps"], values["fall_ps"])
    return dict(parameters, taps=taps)


def single_one(length=24):
    bits = np.zeros(length, dtype=int)
    bits[0] = 1
    return bits


# PERIOD INTEGRATION

def test_impulse_reads_carry_signs_and_weights(player, tmp_path):
    table = model.play(player, write(tmp_path, model.ideal_parameters()), single_one(), tmp_path, "impulse")
    reads = model.differential(table, "read")
    taps = (reads[:TAPS] - reads[TAPS + 2]) / 2.0
    assert taps == pytest.approx(np.array(SIGNS) * np.array(WEIGHTS) * UNIT_UA * 1e-3, abs=1e-12)


PERIOD_PS = 5000.0


def held_overlap_ps(tap, period, rise_ps, fall_ps, start_ps, stop_ps):
    """Hand calculation: time in ps that a single 1 holds tap `tap` inside one period of a record.

    The 1 reaches tap j at edge j, switching rise_ps after it, and leaves at edge j + 1, fall_ps
    after it. The period runs from start_ps after edge `period` to stop_ps after the next edge.
    """
    held = (tap * PERIOD_PS + rise_ps[tap], (tap + 1) * PERIOD_PS + fall_ps[tap])
    window = (period * PERIOD_PS + start_ps, (period + 1) * PERIOD_PS + stop_ps)
    return max(0.0, min(held[1], window[1]) - max(held[0], window[0]))


def test_a_late_falling_edge_moves_only_its_own_share(player, tmp_path):
    # Tap 5 falls 100 ps after the edge and rises on it. The cells' window starts at the cell-
    # weighted mean instant, 4 x 50 / 64 ps, and the loads' period at the edge itself. A tap
    # holding the 1 moves its units from one side to the other, twice its current differentially.
    rise, fall = np.zeros(TAPS), np.zeros(TAPS)
    fall[5] = 100.0
    parameters = with_tap(model.ideal_parameters(), 5, fall_ps=100.0)
    table = model.play(player, write(tmp_path, parameters), single_one(), tmp_path, "late_fall")
    window = WEIGHTS[5] * 50.0 / sum(WEIGHTS)
    change_ma = 2.0 * np.array(SIGNS) * np.array(WEIGHTS) * UNIT_UA * 1e-3
    for row in range(TAPS + 2):
        cells = sum(change_ma[k] * held_overlap_ps(k, row, rise, fall, window, window) for k in range(TAPS)) / PERIOD_PS
        loads = sum(change_ma[k] * held_overlap_ps(k, row, rise, fall, 0.0, 0.0) for k in range(TAPS))  # fC
        assert model.differential(table)[row] == pytest.approx(cells, abs=1e-9)
        assert model.differential(table, "charge")[row] == pytest.approx(loads, abs=1e-5)
    # the 1 leaves tap 5 100 ps late, inside the load's next period
    assert model.differential(table, "charge")[6] == pytest.approx(
        PERIOD_PS * change_ma[6] + 100.0 * change_ma[5], abs=1e-5)


def test_ideal_weights_through_the_pole_match_the_closed_form(player, tmp_path):
    # Every tap steps at the edge into 250 ohm and 1.4 pF (0.35 ns). A step dD at edge m puts
    # dD (T - tau exp(-(n - m) T / tau) (1 - exp(-T / tau))) in period n, and the read 0.1 ns
    # before edge n + 1 is dD (1 - exp(-((n - m + 1) T - 0.1 ns) / tau)).
    parameters = dict(model.ideal_parameters(), cap_pf=(1.4, 1.4))
    table = model.play(player, write(tmp_path, parameters), single_one(), tmp_path, "pole")
    tau, period = 0.35e-9, 5e-9
    levels = np.zeros(TAPS + 3)
    levels[:TAPS] = 2.0 * np.array(SIGNS) * np.array(WEIGHTS) * UNIT_UA * 1e-6
    steps = np.diff(np.concatenate(([0.0], levels)))
    for n in range(TAPS + 3):
        charge = sum(steps[m] * (period - tau * np.exp(-(n - m) * period / tau) * (1.0 - np.exp(-period / tau)))
                     for m in range(n + 1))
        read = sum(steps[m] * (1.0 - np.exp(-((n - m + 1) * period - 0.1e-9) / tau)) for m in range(n + 1))
        assert model.differential(table, "charge")[n] * 1e-15 == pytest.approx(charge, abs=1e-19)
        assert model.differential(table, "read")[n] * 1e-3 == pytest.approx(read, abs=1e-11)
        # the cells' own charge knows nothing of the pole
        assert model.differential(table)[n] * 1e-3 == pytest.approx(levels[n], abs=1e-12)


def with_charges(parameters, tap, charges):
    rows = list(parameters["charges_fc"])
    rows[tap] = charges
    return dict(parameters, charges_fc=rows)


@pytest.mark.parametrize("cap_pf", [0.0, 1.4])
def test_switching_charge_lands_on_its_side_in_its_period(player, tmp_path, cap_pf):
    # Tap 3 draws (10, -4) fC from (outp, outn) when its bit rises and (2, 6) fC when it falls.
    # The 1 reaches tap 3 at edge 3 and leaves at edge 4. Through a pole, exp(-T / tau) of a
    # charge is still on its way at the end of its period.
    base = dict(model.ideal_parameters(), cap_pf=(cap_pf, cap_pf))
    charged = with_charges(base, 3, (10.0, -4.0, 2.0, 6.0))
    plain = model.play(player, write(tmp_path, base, "plain.params"), single_one(), tmp_path, "plain")
    table = model.play(player, write(tmp_path, charged, "charged.params"), single_one(), tmp_path, "charged")
    kept = 1.0 - (np.exp(-5e-9 / (250.0 * cap_pf * 1e-12)) if cap_pf else 0.0)
    outp = table[:, 4] - plain[:, 4]
    outn = table[:, 5] - plain[:, 5]
    assert outp[3] == pytest.approx(10.0 * kept, abs=1e-4)
    assert outn[3] == pytest.approx(-4.0 * kept, abs=1e-4)
    assert outp[4] == pytest.approx(2.0 * kept + 10.0 * (1.0 - kept) * kept, abs=1e-4)
    assert outn[4] == pytest.approx(6.0 * kept - 4.0 * (1.0 - kept) * kept, abs=1e-4)
    assert np.abs(np.delete(outp, [3, 4, 5])).max() < 1e-4
    # the cells' average over each window holds the whole charge
    assert (table[3, 0] - plain[3, 0]) * PERIOD_PS == pytest.approx(10.0, abs=1e-5)
    assert (table[4, 1] - plain[4, 1]) * PERIOD_PS == pytest.approx(6.0, abs=1e-5)


@pytest.mark.parametrize("instant_ps", [299.0, 301.0])
def test_switching_charge_stays_with_its_edge_on_either_side_of_the_mean_instant(player, tmp_path, instant_ps):
    # Every tap crosses at 300 ps but tap 3 at instant_ps, 1 ps either side of the cells' mean
    # instant where the windows start. Its 10 fC rise charge still lands in its own edge's period.
    base = model.ideal_parameters()
    base["taps"] = [(w, current, 300.0, 300.0) for w, current, _, _ in base["taps"]]
    taps = list(base["taps"])
    taps[3] = (taps[3][0], taps[3][1], instant_ps, instant_ps)
    base = dict(base, taps=taps)
    charged = with_charges(base, 3, (10.0, 0.0, 0.0, 0.0))
    plain = model.play(player, write(tmp_path, base, "plain.params"), single_one(), tmp_path, "plain")
    table = model.play(player, write(tmp_path, charged, "charged.params"), single_one(), tmp_path, "charged")
    extra = (table[:, 0] - plain[:, 0]) * PERIOD_PS
    assert extra[3] == pytest.approx(10.0, abs=1e-5)
    assert np.abs(np.delete(extra, 3)).max() < 1e-5


def test_output_conductance_sets_each_sides_current(player, tmp_path):
    # In reset 32 units sit on each side; with g a unit draws g (V - ref_v) more.
    parameters = dict(model.ideal_parameters(), cell_g_us=2.0, ref_v=(1.4, 1.4))
    table = model.play(player, write(tmp_path, parameters), np.zeros(20, dtype=int), tmp_path, "conductance")
    resistance, supply, conductance = 250.0, 1.8, 32 * 2e-6
    current = 32 * UNIT_UA * 1e-6
    volts = (supply / resistance - current + conductance * 1.4) / (1.0 / resistance + conductance)
    assert table[-1, 0] == pytest.approx((supply - volts) / resistance * 1e3, rel=1e-9)
    assert table[-1, 1] == pytest.approx(table[-1, 0], rel=1e-12)


def test_noise_has_the_asked_rms_and_repeats(player, tmp_path):
    parameters = dict(model.ideal_parameters(), noise_ua=10.0)
    path = write(tmp_path, parameters)
    first = model.differential(model.play(player, path, np.zeros(4000, dtype=int), tmp_path, "noise_a"))
    second = model.differential(model.play(player, path, np.zeros(4000, dtype=int), tmp_path, "noise_b"))
    assert np.std(first) * 1e3 == pytest.approx(10.0, rel=0.05)
    assert np.array_equal(first, second)


# PARAMETER FILE

def test_missing_parameter_file_fails(player, tmp_path):
    with pytest.raises(RuntimeError):
        model.play(player, tmp_path / "absent.params", single_one(), tmp_path, "missing")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cap_pf", "cap_nf"),
    lambda text: text.replace("tap 15", "tap 14"),
    lambda text: text.rsplit("tap 15", 1)[0],
    lambda text: text.replace("load_ohm 250.0000 250.0000", "load_ohm 250.0000 x"),
])
def test_garbled_parameter_file_fails(player, tmp_path, change):
    path = tmp_path / "garbled.params"
    path.write_text(change(model.parameter_text(model.ideal_parameters())))
    with pytest.raises(RuntimeError):
        model.play(player, path, single_one(), tmp_path, "garbled")


def test_parameter_text_refuses_bad_values():
    with pytest.raises(ValueError):
        model.parameter_text(dict(model.ideal_parameters(), cell_g_us=float("nan")))
    with pytest.raises(ValueError):
        model.parameter_text(dict(model.ideal_parameters(), taps=model.ideal_parameters()["taps"][:15]))
    with pytest.raises(ValueError):
        model.parameter_text(dict(model.ideal_parameters(), charges_fc=[(0.0, 0.0, 0.0)] * TAPS))
    with pytest.raises(KeyError):
        model.parameter_text({name: value for name, value in model.ideal_parameters().items() if name != "charges_fc"})


def without_charges(text):
    """A parameter file as written before the switching charges: each tap line ends at fall_ps."""
    return "\n".join(" ".join(line.split()[:6]) if line.startswith("tap ") else line
                     for line in text.splitlines()) + "\n"


def test_a_file_without_switching_charges_is_refused(player, tmp_path):
    path = tmp_path / "old.params"
    path.write_text(without_charges(model.parameter_text(model.ideal_parameters())))
    with pytest.raises(ValueError):
        model.read_parameters(path)
    with pytest.raises(RuntimeError):
        model.play(player, path, single_one(), tmp_path, "old")


def test_bits_must_be_one_kind(player, tmp_path):
    with pytest.raises(ValueError):
        model.play(player, write(tmp_path, model.ideal_parameters()), np.array([0, 1, -1]), tmp_path, "mixed")


# SPECTRUM FIGURES

def tone_record(level, bin_index, noise_rms, seed=3):
    n = np.arange(RECORD_BITS)
    generator = np.random.default_rng(seed)
    return level * np.cos(2 * np.pi * bin_index * n / RECORD_BITS) + generator.normal(0.0, noise_rms, RECORD_BITS)


def test_sinad_reads_a_tone_over_white_noise():
    # The band (98 to 100 MHz after folding) holds 2/100 of a white record's power.
    bin_index = int(round(99.0e6 / (CLOCK_HZ / RECORD_BITS)))
    level, noise_rms = 0.5, 1e-3
    expected = 10 * np.log10((level ** 2 / 2) / (noise_rms ** 2 * 2.0 / 100.0))
    figure = model.sinad_db(tone_record(level, bin_index, noise_rms), CLOCK_HZ - 99.0e6 + 0.0)
    assert figure == pytest.approx(expected, abs=0.3)
    # twice the noise costs 6 dB
    doubled = model.sinad_db(tone_record(level, bin_index, 2 * noise_rms), CLOCK_HZ - 99.0e6)
    assert figure - doubled == pytest.approx(6.02, abs=0.3)


def test_sinad_refuses_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        model.sinad_db(tone_record(0.5, 100, 1e-3), 90e6)


def test_gain_at_half_clock_reads_the_alternating_amplitude():
    table = np.zeros((64, 4))
    signs = np.where(np.arange(64) % 2 == 0, 1.0, -1.0)
    table[:, 0] = 1.0 + 0.75 * signs
    table[:, 1] = 1.0 - 0.75 * signs
    assert model.gain_at_half_clock(table) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        model.gain_at_half_clock(np.ones((64, 4)))


def test_parameter_file_reads_back_and_refuses_garbage(tmp_path):
    parameters = with_charges(dict(model.ideal_parameters(), cap_pf=(1.2, 1.3), noise_ua=0.5), 7, (1.5, -2.25, 0.5, 3.0))
    path = write(tmp_path, parameters)
    assert model.parameter_text(model.read_parameters(path)) == model.parameter_text(parameters)
    assert model.read_parameters(path)["charges_fc"][7] == (1.5, -2.25, 0.5, 3.0)
    path.write_text(model.parameter_text(parameters).replace("tap 3 ", "tap 4 "))
    with pytest.raises(ValueError):
        model.read_parameters(path)
    path.write_text(model.parameter_text(parameters).replace("end\n", ""))
    with pytest.raises(ValueError):
        model.read_parameters(path)


# MODEL AGAINST THE TRANSISTORS

def synthetic_record(gain=1.02, delay_s=7e-12, error_pct=0.05, periods=48, seed=5):
    """Each period's charge of a model and of transistors that differ from it by a gain, a delay
    and an error of known RMS that no gain or delay can take up."""
    generator = np.random.default_rng(seed)
    settled = 2e-3 * np.where(generator.random(periods) > 0.5, 1.0, -1.0) * generator.uniform(0.2, 1.0, periods)
    before = np.concatenate(([0.0], settled[:-1]))
    modelled = 5e-9 * settled - 0.35e-9 * (settled - before)
    columns = np.column_stack([modelled[1:], settled[:-1] - settled[1:]])
    noise = generator.normal(size=periods - 1)
    noise -= columns @ np.linalg.lstsq(columns, noise, rcond=None)[0]
    noise *= error_pct / 100.0 * 10e-12 / np.sqrt(np.mean(noise ** 2))
    transistor = np.concatenate(([gain * modelled[0]], gain * (columns @ np.array([1.0, delay_s]) + noise)))
    return transistor, modelled, settled


def test_charge_error_removes_a_common_gain_and_delay():
    transistor, modelled, settled = synthetic_record()
    error, delay, gain = model.charge_error(transistor, modelled, settled)
    assert error == pytest.approx(0.05, rel=1e-6)
    assert delay == pytest.approx(7e-12, rel=1e-6)
    assert gain == pytest.approx(1.02, rel=1e-9)
    # twice the error reads twice, and a later model reads a negative delay
    assert model.charge_error(*synthetic_record(error_pct=0.1))[0] == pytest.approx(0.1, rel=1e-6)
    assert model.charge_error(*synthetic_record(delay_s=-12e-12))[1] == pytest.approx(-12e-12, rel=1e-6)


def test_charge_error_reads_a_delay_that_is_not_common():
    # a delay in half the periods alone is not taken up by the fit
    transistor, modelled, settled = synthetic_record(delay_s=0.0, error_pct=0.0)
    moved = transistor.copy()
    moved[1::2] += 6e-12 * (settled[0:-1:2] - settled[1::2])
    assert model.charge_error(transistor, modelled, settled)[0] < 1e-9
    assert model.charge_error(moved, modelled, settled)[0] > 0.02


@pytest.mark.parametrize("garbled", ["nan", "short", "unequal", "sign", "double", "delay"])
def test_charge_error_refuses_garbled_records(garbled):
    transistor, modelled, settled = synthetic_record()
    if garbled == "nan":
        transistor[10] = np.nan
    elif garbled == "short":
        transistor, modelled, settled = transistor[:6], modelled[:6], settled[:6]
    elif garbled == "unequal":
        settled = settled[:-1]
    elif garbled == "sign":
        transistor = -transistor
    elif garbled == "double":
        transistor = 2.0 * transistor
    else:
        transistor = transistor + 500e-12 * np.concatenate(([0.0], settled[:-1] - settled[1:]))
    with pytest.raises(ValueError):
        model.charge_error(transistor, modelled, settled)


def test_period_charges_integrate_between_edges():
    # 1 mA, then 3 mA from 2.5 ns: 5 pC, then 2.5 + 7.5 pC, then 15 pC
    time = np.linspace(0.0, 16e-9, 16001)
    current = np.where(time < 7.5e-9, 1e-3, 3e-3)
    charges = model.period_charges(time, current, [0.0, 5e-9, 10e-9, 15e-9])
    assert charges == pytest.approx([5e-12, 10e-12, 15e-12], rel=1e-3)
    with pytest.raises(ValueError):
        model.period_charges(time, current, [0.0, 5e-9, 20e-9])
    with pytest.raises(ValueError):
        model.period_charges(time, current, [5e-9, 0.0])
    current[3] = np.nan
    with pytest.raises(ValueError):
        model.period_charges(time, current, [0.0, 5e-9])


def test_toggle_charge_keeps_what_the_pole_and_a_delay_hand_back():
    # A side toggling between 2 and 0 mA through a 0.35 ns pole, 7 ps late, with 12 fC drawn at
    # every rise and -3 fC at every fall: each pair of periods keeps 9 fC beyond its settled level.
    settled = np.tile([2e-3, 0.0], 8)
    before = np.concatenate(([0.0], settled[:-1]))
    step = settled - before
    charges = 5e-9 * settled - (0.35e-9 + 7e-12) * step + np.where(step > 0, 12e-15, -3e-15)
    assert model.toggle_charge(charges, settled, 2, 16) == pytest.approx(9e-15, rel=1e-9)
    assert model.toggle_charge(charges, settled, 3, 15) == pytest.approx(9e-15, rel=1e-9)
    with pytest.raises(ValueError):
        model.toggle_charge(charges, settled, 2, 15)
    with pytest.raises(ValueError):
        model.toggle_charge(charges, settled, 2, 18)


def test_toggle_error_takes_the_worse_side_in_either_order():
    assert model.toggle_error((0.5, 0.4), (1.0, 7.1)) == pytest.approx(6.7)
    assert model.toggle_error((0.4, 0.5), (7.1, 1.0)) == pytest.approx(6.7)
    assert model.toggle_error((1.0, -0.8), (1.5, 0.9)) == pytest.approx(1.7)
    assert model.toggle_error((-0.8, 1.0), (0.9, 1.5)) == pytest.approx(1.7)
    for transistor, modelled in (((0.5,), (1.0, 2.0)), ((0.5, np.nan), (1.0, 2.0)), ((0.5, 0.4), None)):
        with pytest.raises((ValueError, TypeError)):
            model.toggle_error(transistor, modelled)
