import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench, measure  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
wave = bench.read_wrdata(run / "pins.dat", ["time", "v(xdut.q0)", "v(iref)", "i(vclk_src)", "i(vdin_src)",
                                            "i(vrst_src)"])
vdd = float(os.environ["SIGNOFF_VDD"])
clock, _ = bench.pins_sources()

# DIN APERTURE
# q0 is read just before the falling edge that follows each rising edge, and holds the new level
# where the register took the change. din rises in even cycles and falls in odd ones.
reads = bench.sample(wave["time"], wave["v(xdut.q0)"], [fall - bench.READ_BEFORE_NS for fall in clock.falls])
levels = measure.sampled_bits(reads[: len(bench.PINS_OFFSETS_NS)], vdd)
rising = [bool((cycle + 1) % 2) for cycle in range(len(bench.PINS_OFFSETS_NS))]
taken = [bool(level) == new for level, new in zip(levels, rising)]
setup, hold, edges = measure.din_window_ns(bench.PINS_OFFSETS_NS, taken, rising)
print(f"din_setup_ns = {setup:.3f}")
print(f"din_hold_ns = {hold:.3f}")
for name, (edge_setup, edge_hold) in edges.items():
    print(f"din_setup_{name}_ns = {edge_setup:.3f}")
    print(f"din_hold_{name}_ns = {edge_hold:.3f}")

# PIN LOADS
# Charge that each pin's source delivers over its first rising edge, over the swing: the
# effective input capacitance of the devices on the pin, switching and Miller charge included.
# No wiring sits on the pin nets in the top, so these loads hold none.
for pin, source in (("clk", "i(vclk_src)"), ("din", "i(vdin_src)"), ("rst_n", "i(vrst_src)")):
    window = bench.PINS_LOAD_WINDOWS_NS[pin]
    charge = measure.pin_charge_ff(wave["time"], -wave[source], window[0] * 1e-9, window[1] * 1e-9)
    print(f"{pin}_cap_ff = {charge / vdd:.2f}")

# IREF PIN
# The voltage that the reference current source must reach, read in the last period of the run
iref_v = bench.sample(wave["time"], wave["v(iref)"], [clock.end_ns - bench.READ_BEFORE_NS])[0]
print(f"iref_v = {iref_v:.4f}")
