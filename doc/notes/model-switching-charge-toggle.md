# Model: switching charge on outn many times the transistors'

On the convert record the preamble's two-period toggle charge on outn read 0.37, 1.63 and -0.76 fC on the transistors at tt, slow and fast, against 7.05, 8.61 and 5.09 fC in the model (the model's switching charge of commit 217896a, extracted array, design review of the robust-rejection landing, J1). charge_error_pct passed all the same, because a delay common to the record takes up most of a switching charge that is the same on every edge, so no row held the charge itself.

Cause: each edge's charge was the load charge over a 2.1 ns window about the falling edge less a prediction from the dc sweep's levels and one pole fitted after the first edge alone. The prediction and the load charge are each about 4.2 pC, and the dc levels are taken with clk low while the transient's are taken with clk high and with the bias lines still moving, so a few microamps between the two levels read as several fC on a side. The per-unit charges were then solved from four edges, which passed every such error straight to the taps.

Fix:

- The block transient switches every tap at two falling edges (every unit toward outn, then back toward outp), and each edge is followed by a whole period with its rising edge and data change, as in the preamble.
- Each side's charge over a period is referred to that side's own load current at the period's read, and the model's own excess over the same period, from its equations with no switching charge, is taken from it (`crosstap.blocks.period_excess` and `model_period_excess`).
- The pole is fitted after both edges, and each side's capacitance is the mean of the two.
- Every unit moves at each edge, so each edge's charge, clock feedthrough included, is shared by the units of both parities alike, per cell direction.
- The own row toggle_error holds the larger side's difference of the preamble's toggle charge, model against transistors, at 2 fC at every corner, and `tests/test_blocks.py` drives the assembly with a synthetic transient whose charge on each side and edge is known.

## Runs

Each run is `signoff sim signoff/crosstap.toml convert --corner CORNER` (extracted array, other blocks from their schematics) on 2026-12-21.

| Corner | Commit | Toggle outp / outn, transistors (fC) | Toggle outp / outn, model (fC) | toggle_error_fc | charge_error_pct | charge_delay_ps |
|---|---|---|---|---|---|---|
| tt | 217896a | 0.48 / 0.37 | 0.95 / 7.05 | (6.68) | 0.0328 | -8.63 |
| tt | 6ccbef5 | 0.48 / 0.37 | 0.78 / 0.73 | 0.35 | 0.0499 | -10.09 |
| slow | 6ccbef5 | -0.79 / 1.63 | -0.33 / 1.91 | 0.45 | 0.0500 | -9.69 |
| fast | 6ccbef5 | 1.24 / -0.76 | 1.46 / -0.49 | 0.28 | 0.0431 | -9.53 |

The figure in parentheses is computed from the printed toggles of that run, which had no toggle_error row.

charge_error_pct rose from 0.0328 to 0.0499% at tt, and against the README's figures of the whole CI of 35784ec from 0.0334 to 0.0500% at slow and from 0.0265 to 0.0431% at fast, each still well inside the 0.1% row. Replaying the model by hand on the transistor record of the tt run of 217896a, with the block run of the new deck, the residual left after the common gain and delay is mostly a slow offset of about -7 fC a period through the preamble, not switching charge: in the block transient the negative pattern settles 3 uA above its dc level on outn while the positive pattern settles on its dc level, and the model takes its levels from the dc sweep. The charges of 217896a happened to cancel part of that offset. With the switching charge set to zero the same record reads 0.0511%.

In the model bench at slow without mismatch (`signoff sim signoff/crosstap.toml model --corner slow --samples 0`, 217896a against 6ccbef5, 2026-12-21) the taps, delays and skew read the same. The capacitances moved from 1.3684 / 1.4148 pF to 1.4004 / 1.3927 pF (the mean of both edges in place of the first edge's), rejection_db from 38.660 to 38.661 dB, rejection_fixed_db from 39.362 to 39.367 dB and sinad_db from 57.352 to 57.678 dB.
