# Trim search: a separate deck trimmed another mismatch sample

The impulse bench searched the trim code on a DC deck of bias, array and loads, and then ran the whole macro in a second deck. With mismatch both decks carry the same seed, but ngspice draws each instance's mismatch in netlist order, and the macro deck holds the clock driver, register and latches ahead of the array. The two decks therefore held different samples, and the code was searched on one chip and judged on another.

We saw it on one sample at slow, seed 1, with the DC deck of bias, array and loads: code 16 gave 2.00951 mA with the three blocks in the order bias, array, loads, and 2.03056 mA with an extra transistor placed ahead of them and the order reversed (ngspice by hand with signoff's start-up file, 2026-12-20). The same deck with its instances in the same order gives the same figure in every run, with any sources around it.

## Fix

- The impulse bench now searches in the macro's own deck. The trim pins are driven from one selector source, and a dc sweep of the selector reads every code with the macro held in reset at 1.8 V and 27 C. In reset every cell steers to outp or outn, so the current of both loads together is the full scale. The transient then runs in the same deck with the selector at the chosen code. Before the transient, an op at 1.8 V and 27 C reads the full scale again, and the bench stops with an error unless it matches the search within 10 ppm. At tt it matched within 1e-8.
- The fullscale and fullscale_samples benches search and judge in two runs of one deck writer, whose instances never change order, so both runs draw the same sample. Since then both search and judge in one ngspice run (below).
- The taps bench uses the same deck writer as the trim search, so its tap currents come from the same sample as the fullscale_samples figures of the same seed (sample 1 at slow reads 2.00947 mA of full scale at -40 C in the taps bench and 2.0095 mA at code 16 in fullscale_samples).

A trim search and the run that it trims must stay in one deck writer, or in one ngspice run.

## One ngspice run

The impulse, model_match, fullscale and fullscale_samples benches now search in the control block of the deck that they trim, and run what uses the code in the same ngspice process. The control block sweeps the window of codes, finds the code nearest 2 mA, sweeps every code when that code lies on the window's edge, and applies the code with alter. The bench then reads the sweeps back and stops with an error unless windowed_search chooses the same code from them. The impulse bench keeps its op at 1.8 V and 27 C before the transient, which must read the searched full scale at the chosen code within 10 ppm.

## Impulse results

Extracted unit array (Magic, parasitics "c"), other blocks schematic, `signoff sim signoff/crosstap.toml impulse --corner CORNER` with `--samples 0` or `--samples 3`, 2026-12-20.

| Run | Code | error_pct (%) | Worst tap | rejection_db (dB) |
|---|---|---|---|---|
| tt | 16 | 0.035 | 8 | 39.617 |
| slow | 16 | 0.058 | 8 | 39.616 |
| fast | 16 | 0.007 | 8 | 39.620 |
| slow, sample 1 | 15 | 0.037 | 6 | 39.638 |
| slow, sample 2 | 16 | 0.149 | 8 | 39.644 |
| slow, sample 3 | 18 | 0.142 | 7 | 39.604 |

The impulse_samples row (3%, every sample) is met with 0.149% at worst. impulse_rejection (38 dB, at each corner without mismatch) reads 39.616 dB at worst, and the samples read 39.604 dB or more. The consistency check held in all six runs.

## CPU time of the impulse bench

The search in the macro's deck reads 32 codes at about 3 s (tt) to 6 s (slow) each, because every DC point of the whole macro needs the same slow Newton iterations as the smaller decks. One impulse run took 5.6 minutes of one core at tt (search 1.7, transient 3.7), 7.2 at slow (3.2 and 3.7) and 7.0 at fast (3.1 and 3.9) on 2026-12-20, with the extracted array. Three corners and three samples at slow take about 40 core-minutes, against 24 in the CPU guide.
