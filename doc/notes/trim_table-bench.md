# Trim table bench: full scale at every trim code

The trim_table bench (benches/trim_table.py) holds the bias, the unit array and the loads at DC and reads the full-scale differential current at every trim code, 0 to 31. It uses the DC sweep of the trim search (crosstap/trim.py, full_scale_at): both full-scale patterns at each code, 64 states in one selector sweep, run once at 1.8 V and 27 C, where the search sets the code, and once at the corner's own supply and temperature. Both sweeps are in one ngspice run, so they see one mismatch sample. No row reads the bench. The datasheet's plot of full scale over the trim codes does.

| Figure | Meaning |
|---|---|
| fullscale_code_K_ma | Full scale at code K, the corner's process, 1.8 V and 27 C (mA) |
| fullscale_code_K_corner_ma | Full scale at code K at the corner's own supply and temperature (mA) |

Each `signoff sim` call empties the bench's folder first, so the plot needs the three corners from one call: `make -f doc/plots.mk trim-table`, which runs `signoff sim signoff/crosstap.toml trim_table --corner tt,slow,fast -j 2`.

## Results

These come from `make -f doc/plots.mk trim-table` on 2026-12-20 at 13:20 UTC, without mismatch. The unit array is its Magic extraction (parasitics "c", the drawing of 13:11 UTC), and the bias and loads are schematic. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 125 C).

- Code 16 is the code nearest 2 mA at 1.8 V and 27 C at every corner. It reads 1.9956 mA at tt (-0.22%), 1.9950 mA at slow (-0.25%) and 1.9964 mA at fast (-0.18%).
- At the corner's own supply and temperature, code 16 reads 1.9920 mA at slow (-0.40%) and 2.0000 mA at fast (0.00%). These match the fullscale row's figures at -40 C at slow and at 125 C at fast in the project's results table (crosstap-fir-dac, Results).
- One code step is 27.56 to 27.74 uA at every corner and condition, 1.38% of 2 mA, so the largest error after trim without mismatch is about 0.7% plus drift.
- The trim follows the law full scale x (56 + code) / 72, taken through code 16, within 0.035% of 2 mA at every code at 1.8 V and 27 C, and within 0.06% at the corners' own supply and temperature.
- Going from 1.8 V and 27 C to the corner's own supply and temperature moves full scale by -0.14 to -0.17% at slow and +0.18 to +0.19% at fast, nearly alike at every code.

| Code | tt (mA) | slow, 1.8 V, 27 C (mA) | slow, 1.62 V, -40 C (mA) | fast, 1.8 V, 27 C (mA) | fast, 1.98 V, 125 C (mA) |
|---|---|---|---|---|---|
| 0 | 1.5526 | 1.5521 | 1.5499 | 1.5532 | 1.5562 |
| 1 | 1.5803 | 1.5798 | 1.5776 | 1.5809 | 1.5839 |
| 2 | 1.6080 | 1.6075 | 1.6052 | 1.6086 | 1.6117 |
| 3 | 1.6357 | 1.6352 | 1.6329 | 1.6363 | 1.6394 |
| 4 | 1.6634 | 1.6628 | 1.6605 | 1.6640 | 1.6671 |
| 5 | 1.6911 | 1.6905 | 1.6882 | 1.6917 | 1.6949 |
| 6 | 1.7188 | 1.7182 | 1.7158 | 1.7194 | 1.7226 |
| 7 | 1.7464 | 1.7459 | 1.7434 | 1.7471 | 1.7504 |
| 8 | 1.7741 | 1.7736 | 1.7711 | 1.7748 | 1.7781 |
| 9 | 1.8018 | 1.8013 | 1.7987 | 1.8025 | 1.8058 |
| 10 | 1.8295 | 1.8290 | 1.8263 | 1.8302 | 1.8336 |
| 11 | 1.8572 | 1.8566 | 1.8539 | 1.8579 | 1.8613 |
| 12 | 1.8849 | 1.8843 | 1.8816 | 1.8856 | 1.8891 |
| 13 | 1.9126 | 1.9120 | 1.9092 | 1.9133 | 1.9168 |
| 14 | 1.9403 | 1.9397 | 1.9368 | 1.9410 | 1.9445 |
| 15 | 1.9680 | 1.9674 | 1.9644 | 1.9687 | 1.9723 |
| 16 | 1.9956 | 1.9950 | 1.9920 | 1.9964 | 2.0000 |
| 17 | 2.0233 | 2.0227 | 2.0196 | 2.0241 | 2.0277 |
| 18 | 2.0510 | 2.0504 | 2.0473 | 2.0518 | 2.0555 |
| 19 | 2.0787 | 2.0781 | 2.0749 | 2.0795 | 2.0832 |
| 20 | 2.1064 | 2.1057 | 2.1025 | 2.1071 | 2.1109 |
| 21 | 2.1340 | 2.1334 | 2.1301 | 2.1348 | 2.1387 |
| 22 | 2.1617 | 2.1611 | 2.1577 | 2.1625 | 2.1664 |
| 23 | 2.1894 | 2.1888 | 2.1852 | 2.1902 | 2.1942 |
| 24 | 2.2171 | 2.2164 | 2.2128 | 2.2179 | 2.2219 |
| 25 | 2.2447 | 2.2441 | 2.2404 | 2.2456 | 2.2496 |
| 26 | 2.2724 | 2.2717 | 2.2680 | 2.2732 | 2.2774 |
| 27 | 2.3001 | 2.2994 | 2.2956 | 2.3009 | 2.3051 |
| 28 | 2.3278 | 2.3271 | 2.3232 | 2.3286 | 2.3328 |
| 29 | 2.3554 | 2.3547 | 2.3507 | 2.3563 | 2.3605 |
| 30 | 2.3831 | 2.3824 | 2.3783 | 2.3839 | 2.3883 |
| 31 | 2.4108 | 2.4100 | 2.4059 | 2.4116 | 2.4160 |

At tt both conditions are 1.8 V and 27 C, and the two columns are equal.

## CPU time

One corner takes 123 s of one core at tt, 138 s at slow and 175 s at fast (`/usr/bin/time signoff sim signoff/crosstap.toml trim_table --corner CORNER`, 2026-12-20, one call each), so the three corners take about 7.3 core-minutes. The one call over three corners read 490 s of CPU (331 s of wall time on two cores). Each run solves 128 DC points, about 1 s each.
