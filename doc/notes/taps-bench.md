# Taps bench: tap currents of bias, array and loads at DC

The taps bench described here has since been folded into the model bench's block runs (crosstap/blocks.py), which read the same states through the tap latches with clk low, in the same ngspice run as the tap timing and the noise, so that every analysis sees one mismatch sample. The figures below come from the separate bench as it was, and its rows now read the model bench.

The taps bench (benches/taps.py) holds the bias, the unit array and the loads at DC at the corner and sample, with the trim at code 16. It starts from the all-zero pattern, switches each tap's bit alone, and then reads both full-scale patterns. The bits pass through the top level's crossing of the odd taps in Python (trim.crossed_levels), so that each tap's change carries its sign (-1)^k, as it does in the macro. At the array's own inputs every tap adds alike. Every input is driven through 50 ohm.

Each tap is half the change of the differential current from the all-zero pattern. The bench prints what the model reads from this block run:

| Figure | Meaning |
|---|---|
| tap_K_ua | Signed current of tap K (uA) |
| unit_ua | Mean unit current, the sum of the 16 tap magnitudes over 64 (uA) |
| fullscale_ma | Full scale from the two full-scale patterns (mA) |
| outp_zero_ma, outn_zero_ma | Current of each output in the all-zero pattern (mA) |
| tap2_unit_ratio | Tap 2, a single cell, over unit_ua |
| rejection_static_db | Rejection of a FIR with exactly these taps on the fixed stimulus (dB) |
| rejection_static_ok | 1 at 38 dB or more, else 0 |

The rows rejection_static (mean of rejection_static_ok at least 0.95) and cell_sigma (sigma/mean of tap2_unit_ratio at most 0.008) take 40 samples at slow. The ratio is the figure for the cell spread because the bias mirror's own mismatch moves every cell of a sample together, which trim corrects and which costs no rejection.

## Results

Extracted unit array (Magic, parasitics "c", drawn on 2026-12-20), bias and loads schematic.

At tt without mismatch (`signoff sim signoff/crosstap.toml taps --corner tt --samples 0`, 2026-12-20) every tap reads its weight times 31.182 uA with its sign (tap 2 31.182 uA, tap 7 -249.455 uA), fullscale_ma is 1.99564, each output carries 0.99785 mA in the all-zero pattern, tap2_unit_ratio is 1.00000 and rejection_static_db is 39.640, the ideal figure.

At slow, 40 samples (`signoff sim signoff/crosstap.toml taps --corner slow --samples 40`, 2026-12-20):

| Figure | Min | Mean | Max | Statistic |
|---|---|---|---|---|
| rejection_static_db (dB) | 39.291 | 39.644 | 39.962 | third lowest 39.402 |
| rejection_static_ok | 1 | 1 | 1 | mean 1 (row: 0.95 at least) |
| tap2_unit_ratio | 0.99196 | 1.00071 | 1.0106 | sigma/mean 0.0046 (row: 0.008 at most) |
| unit_ua (uA) | 30.082 | | 31.988 | sigma 0.415 |
| fullscale_ma (mA) | 1.9253 | | 2.0472 | sigma 0.0266 |

The ideal taps give 39.64 dB on the fixed stimulus, so static mismatch alone moves the rejection by -0.35 to +0.32 dB. The common spread of the unit current (1.3% sigma) is the bias mirror's, and it leaves the ratio and the rejection unchanged.

## CPU time

One sample takes about 21 s of one core at slow (40 samples in 14 minutes on one core) and 25 to 35 s at tt, against the 9 s a sample that the CPU guide allows (6 core-minutes for 40). ngspice needs about 180 Newton iterations for each of the 19 DC states under the sign-off's start-up settings, however close the previous state lies, which is about 1 s a state. The bench reads the states as the whole-number points of one dc sweep of a selector source, which costs 0.65 s to 1.1 s a state against about 1.6 s for an op, whose gmin stepping runs each time.
