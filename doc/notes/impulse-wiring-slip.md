# Impulse bench: a one-stage slip in the top passed the impulse row

A slip of one register stage in the top, latch 13 fed from q14 instead of q13, moves tap 13's single unit one period late. Every row that reads the whole macro resolves about 1.5% of full scale, and one unit on one tap is 1.56%, so the impulse row (3%) passes it. The macro's real rejection is then well below 38 dB.

## Fix

The impulse bench also prints rejection_db, the worst rejection over the three tones of the fixed stimulus of a FIR whose taps are the ones that it measured (half the change of the differential current at each tap's read). The own row impulse_rejection holds it at 38 dB or more at every corner.

## Run with the slip

The slip was applied to a copy of the project (cells/crosstap_fir_dac.spice, `Xlatch13 q14 clkl_b dp13 dn13 vddd vss crosstap_tap_latch`), and the bench was run from that copy on 2026-12-20:

    signoff sim signoff/crosstap.toml impulse --corner tt --samples 0

The unit array was the extracted layout of that morning (parasitics "c"), and the other blocks were schematic.

| Figure | Row | Limit | With the slip | Without (same date, tt) |
|---|---|---|---|---|
| error_pct (%) | impulse | 3 at most | 1.563, tap 13 | 0.035, tap 8 |
| rejection_db (dB) | impulse_rejection | 38 at least | 33.582 | 39.617 |

The impulse row passes with the slip, and impulse_rejection fails by 4.4 dB, close to the 33.9 dB that the one-unit estimate gives. The slip is not a planted fault of the configuration, because each fault reruns its row at every corner and the impulse bench takes about 6 minutes of one core a corner.
