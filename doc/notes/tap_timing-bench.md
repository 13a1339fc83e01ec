# Tap timing bench: switching instants of the 16 taps

The tap timing bench described here has since been folded into the model bench's block runs (crosstap/blocks.py). The deck there starts with clk low and reads both falling edges of a 9.7 ns record with a 25 ps maximum step, so every delay reads about 0.3 ps earlier than with the bench below, and the relative skews agree within 0.05 ps (one run at slow without mismatch, 2026-12-20). The figures below come from the separate bench as it was, and the tap_skew row now reads the model bench, with 40 samples.

The tap_timing bench (benches/tap_timing.py) runs the clock driver, the 16 tap latches and the unit array itself as their load, pads included, with the bias and the loads, so that every switch's common node sits where it does in use. The nets and the odd taps' crossing at the array's inputs are those of the top, and the bench takes the top's estimated wire loads from cells/crosstap_fir_dac.spice. Each output carries a 1 pF MIM capacitor. clk comes from a 50 ohm source with 100 ps edges, and each latch input from its own 50 ohm source, which changes 0.6 ns after every rising edge of clk, about where the register's clock-to-q puts it. Every tap toggles each period, with neighbours opposite, as the register does on an alternating stream.

The clock starts low, so the latches are transparent and follow their inputs from the first instant, whatever the operating point did. The first rising edge closes them, and the first falling edge after it switches every tap. The next two falling edges are read, so that each tap crosses once with dp rising (d from 0 to 1) and once with dp falling.

| Figure | Meaning |
|---|---|
| tap_K_rise_ps, tap_K_fall_ps | From the falling edge of clk at the pin (vdd/2) to the dp/dn crossing of tap K, for dp rising and for dp falling |
| skew_ps | Latest less earliest of the 24 crossings of taps 2 to 13, rising and falling together, because on one clock edge any tap may rise while another falls |
| delay_max_ps | Latest crossing of all 16 taps |

The own row tap_skew holds skew_ps at 10 ps or less in each of 30 samples at slow.

## Results

All figures are on the extracted array (Magic, parasitics "c", the drawing of 2026-12-20 09:04 with w=1 pads), with the clock driver, latches, bias and loads schematic. On the drawing of 10:33, with narrower output rails, one run at slow without mismatch read 1.20 ps of skew (taps 2 to 13 at 295.8 to 296.9 ps), and its samples have not been run.

| Run | Pads | skew_ps | Taps 2 to 13 (ps) |
|---|---|---|---|
| tt, no mismatch (`signoff sim signoff/crosstap.toml tap_timing --corner tt --samples 0`, 2026-12-20) | w=1, drawn | 0.85 | 205.2 to 206.0 |
| slow, 30 samples (`signoff sim signoff/crosstap.toml tap_timing --corner slow --samples 30`, 2026-12-20) | w=1, drawn | 3.90 to 7.19, mean 5.32 | 292.4 to 301.2, tap means 295.6 to 297.8 |

The tap_skew row is met in all 30 samples, with 7.19 ps at worst (sample 22). The spread within a sample comes from the latches' own mismatch. Taps 0 and 15, which the row leaves out, cross 3 to 8 ps later than the others at slow and tt, at the ends of the array's tap-line routing.

The pads' effect on the skew, and the earlier figures with full-width pads, are in the note "Unit array: gate pads made taps 2 and 13 cross late".

## CPU time

One run takes 50 to 61 s of one core at slow and about 85 s at tt on the extracted array, so 30 samples at slow take about 30 core-minutes against the 9 that the CPU guide allows. The record is the shortest that gives a clocked edge and one edge of each direction (three falling edges, 13.7 ns). The transient keeps a 10 ps maximum step. One run at slow without it, and with the first edge 1 ns earlier, took 227 s, longer than any run with it, so it was dropped.
