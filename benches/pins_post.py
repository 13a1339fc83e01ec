import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crosstap import bench  # noqa: E402
from crosstap.measure import pin_charge_ff  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
wave = bench.read_wrdata(run / "pins.dat", ["time", "v(xdut.q0)", "i(vclk_src)", "i(vdin_src)", "i(vrst_src)"])
vdd = float(os.environ["SIGNOFF_VDD"])
clock, _ = bench.pins_sources()

# WHICH SIDE OF THE SAMPLING INSTANT
# q0 is read just before the falling edge that follows each rising edge
reads = bench.sample(wave["time"], wave["v(xdut.q0)"], [fall - bench.READ_BEFORE_NS for fall in clock.falls])
taken = []
for cycle, offset in enumerate(bench.PINS_OFFSETS_NS):
    new = (cycle + 1) % 2
    taken.append(((reads[cycle] > vdd / 2) == bool(new), offset))

taken_offsets = [offset for ok, offset in taken if ok]
missed_offsets = [offset for ok, offset in taken if not ok]
if not taken_offsets or not missed_offsets:
    raise SystemExit("the offset sweep does not straddle the sampling instant")

print(f"din_hold_ns = {max(taken_offsets):.3f}")
print(f"din_setup_ns = {-min(missed_offsets):.3f}")

# PIN LOADS
# Charge that each pin's source delivers over its first rising edge, over the swing: the
# effective input capacitance, switching and Miller charge included.
for pin, source, window in (("clk", "i(vclk_src)", (9.9, 11.0)), ("din", "i(vdin_src)", (9.4, 9.9)),
                            ("rst_n", "i(vrst_src)", (5.8, 6.8))):
    charge = pin_charge_ff(wave["time"], -wave[source], window[0] * 1e-9, window[1] * 1e-9)
    print(f"{pin}_cap_ff = {charge / vdd:.2f}")
