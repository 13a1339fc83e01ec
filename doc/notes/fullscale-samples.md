# Full scale with mismatch: trim search and judged temperatures

Without mismatch the trim search picks code 16 at every corner, so the locked fullscale rows never move the code, and a broken search or trim bit would pass them. The fullscale_samples bench (benches/fullscale_samples.py) runs the same search on bias, array and loads with a mismatch sample, then judges code 16 and the chosen code at the corner's supply and at -40, 27 and 125 C. It prints the chosen code, code_moved (1 where the code is not 16), the untrimmed and trimmed errors and the trimmed full scale at each temperature (suffixes n40, 27 and 125), and the worst of the three temperatures, untrimmed_error_pct and trimmed_error_pct. The own rows fullscale_untrimmed_samples (20%) and fullscale_trimmed_samples (2%) hold the worst figures in each of 10 samples at every corner.

The search and the judgement run in one ngspice run, so they draw the same sample (see the note "Trim search: a separate deck trimmed another mismatch sample"). The deck holds both full-scale patterns of every code on its selector. The search reads the window of codes with the positive pattern alone, and the judgement reads both patterns at the two codes. The locked fullscale bench uses the same run, at the single temperature of its row.

## Results

Extracted unit array (Magic, parasitics "c", 2026-12-20), bias and loads schematic. 10 samples a corner (`signoff sim signoff/crosstap.toml fullscale_samples --corner CORNER --samples 10`, 2026-12-20).

| Corner | Codes chosen | Samples moved | Worst untrimmed (%) | Worst trimmed (%) |
|---|---|---|---|---|
| slow | 15 (6), 16 (4) | 6 of 10 | 0.37 to 2.20, mean 1.12 | 0.33 to 0.91, mean 0.53 |
| tt | 15 (6), 16 (4) | 6 of 10 | 0.22 to 2.34, mean 1.17 | 0.22 to 0.76, mean 0.52 |
| fast | 15 (6), 16 (4) | 6 of 10 | 0.11 to 2.47, mean 1.23 | 0.11 to 0.91, mean 0.55 |

At slow the untrimmed error ranged from 0.34 to 2.20% at -40 C, 0.33 to 1.83% at 27 C and 0.28 to 1.45% at 125 C, and the trimmed error from 0.18 to 0.88%, 0.003 to 0.70% and 0.05 to 0.91%. Without mismatch the bench reads the same figures as the locked fullscale bench at tt (0.266, 0.218 and 0.157% at -40, 27 and 125 C, code 16).

The first whole run with these rows (`bash .ci/run` in a clean clone, 2026-12-20) took the samples at typical alone, because a row with samples and no corner list runs at the typical corner. The rows now name the three corners.

## CPU time

A sample takes about 53 s of one core at slow, 66 s at tt and 73 s at fast. The search reads 32 states and the judgement 12, at 0.65 to 1.2 s a state (the note "Taps bench: tap currents of bias, array and loads at DC" says why a DC state costs that much), so the 30 samples of the three corners take about 32 core-minutes. The locked fullscale bench takes about 65 s a run at tt (three runs a corner, one for each temperature), about 10 core-minutes for the three corners, against 20 core-minutes for all the full-scale work in the CPU guide.
