import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, blocks, measure, model, spice  # noqa: E402
from crosstap.coefficients import TAPS  # noqa: E402
from crosstap.trim import NOMINAL_CODE  # noqa: E402

IREF_A = 50e-6
PROBES = ["v(clk)", "v(outp)", "v(outn)", "v(iref)", "i(vvdda)", "i(vvddd)", "i(vvldp)", "i(vvldn)"]


def deck(header, netlist, code=NOMINAL_CODE):
    """The whole macro from reset, preamble then modulator bits, at one trim code."""
    lines = [
        "* crosstap-fir-dac convert bench",
        f".include {header}",
        f".include {netlist}",
        bench.top_subcircuit(),
        f".include {bench.ROOT / 'benches' / 'convert_stimulus.inc'}",
        f".include {bench.ROOT / 'benches' / 'macro_bench.inc'}",
        *[f"Vtrim{bit} trim{bit}_src 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5)],
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(PROBES),
        "option klu",  # Sparse 1.3 spends half of a whole-macro transient factoring
        f"tran 50p {bench.Clock(len(bench.convert_bits())).end_ns + 5.0:.1f}n",
        "wrdata convert.dat " + " ".join(PROBES),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


header, netlist, run_dir, vdd, _ = bench.command_environment()

# TRANSISTORS
spice.run(deck(header, netlist), run_dir, "convert")
wave, clock, reads, full_scale = bench.convert_record(run_dir / "convert.dat", PROBES[3:6])
time = wave["time"]
bits = bench.convert_bits()
error = measure.track_error_pct(reads, bits, bench.LATENCY, full_scale, bench.PREAMBLE_BITS)

# POWER
# every supply and the iref pin, averaged over the modulator bits
window = time >= clock.falls[bench.PREAMBLE_BITS] * 1e-9


def mean_mw(power):
    return np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


parts = {
    "vdda": -wave["i(vvdda)"] * vdd,
    "vddd": -wave["i(vvddd)"] * vdd,
    "loads": -(wave["i(vvldp)"] + wave["i(vvldn)"]) * vdd,
    "iref": wave["v(iref)"] * IREF_A,
}
power = {name: mean_mw(values) for name, values in parts.items()}

# MODEL ON THE SAME BITS
# Block runs at the corner and the convert's code, noise off. Row n of the model and period n
# of the transistors both run from the falling edge at which bit n reaches tap 0 to the next.
found = blocks.run(header, netlist, run_dir, NOMINAL_CODE, vdd)
parameters = dict(found["parameters"], noise_ua=0.0)
model.write_parameters(run_dir / "convert_model.params", parameters)
table = model.play(model.built_player(), run_dir / "convert_model.params", bits, run_dir, "convert_model")

edges_s = np.array(clock.falls + [clock.falls[-1] + bench.PERIOD_NS]) * 1e-9
settled_times = np.array(clock.reads_ns()[1:])
sides = {}
for side in ("p", "n"):
    current = -wave[f"i(vvld{side})"]
    sides[side] = (model.period_charges(time, current, edges_s), bench.sample(time, current, settled_times))
transistor = sides["p"][0] - sides["n"][0]
charge_error, delay, gain = model.charge_error(transistor, model.differential(table, "charge") * 1e-15,
                                               model.differential(table, "read") * 1e-3)

# two-period charge of the full preamble, every tap toggling
first, stop = TAPS, bench.PREAMBLE_BITS
toggles = {}
for index, side in enumerate(("p", "n")):
    toggles[f"preamble_toggle_{side}_fc"] = model.toggle_charge(*sides[side], first, stop) * 1e15
    toggles[f"preamble_toggle_{side}_model_fc"] = model.toggle_charge(
        table[:, 4 + index] * 1e-15, table[:, 2 + index] * 1e-3, first, stop) * 1e15
toggle_error = model.toggle_error([toggles[f"preamble_toggle_{side}_fc"] for side in ("p", "n")],
                                  [toggles[f"preamble_toggle_{side}_model_fc"] for side in ("p", "n")])

print(f"fullscale_ma = {full_scale * 1e3:.4f}")
print(f"track_error_pct = {error:.3f}")
for name, figure in power.items():
    print(f"power_{name}_mw = {figure:.3f}")
print(f"power_mw = {sum(power.values()):.3f}")
print(f"charge_error_pct = {charge_error:.4f}")
print(f"charge_delay_ps = {delay * 1e12:.2f}")
print(f"charge_gain = {gain:.5f}")
for name, figure in toggles.items():
    print(f"{name} = {figure:.2f}")
print(f"toggle_error_fc = {toggle_error:.2f}")
for direction, (outp, outn) in found["unit_charges_c"].items():
    print(f"unit_{direction}_p_fc = {outp * 1e15:.4f}")
    print(f"unit_{direction}_n_fc = {outn * 1e15:.4f}")
print(f"cap_p_pf = {parameters['cap_pf'][0]:.4f}")
print(f"cap_n_pf = {parameters['cap_pf'][1]:.4f}")
