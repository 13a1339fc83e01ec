# Macro benches: where the CPU goes

Every ngspice run of the project's own benches now ends its control block with `rusage all`, and `make cpu-table` (crosstap/cputime.py) sums the logs of a signoff run under build/signoff by bench and by planted fault. For each it gives the count of ngspice runs and their elapsed time, split into subcircuit and parameter expansion, analyses and the rest (loading and parsing), in core-minutes. A deck without its log, or a log without the rusage lines, stops the table.

## What a whole-macro run costs

The rusage lines of the impulse deck at tt (7379 equations, 218,441 deck lines with the kit's models) show that expansion is a small part:

| Part | Seconds |
|---|---|
| Netlist loading | 0.8 |
| Subckt and Param expansion | 4.3 to 5.4 |
| Netlist parsing | 1.6 |
| Trim search, 9 dc points (before the cuts) | 46 |
| Impulse transient, 50 ps step (before the cuts) | 281 |

A transient timepoint takes about 5.5 Newton iterations of about 25 ms each (14 ms of device load, 8 ms of factoring and 4 ms of solving with Sparse 1.3), so a bench's CPU follows its count of timepoints and dc points. The 40 to 50 s that we had booked for the expansion of each run is mostly analysis.

## Cuts

- **One run for a search and its use.** The impulse and model_match benches search the trim code in the control block of the macro deck, and run the check op and the transient in the same process. The fullscale and fullscale_samples benches search and judge in one block deck (see the note "Trim search: a separate deck trimmed another mismatch sample"). This saves one load, expansion and parse a bench run, about 7 s for the macro and 3 s for the block deck.
- **No plain Newton attempt in dc sweeps.** Every dc point of the search decks failed its first Newton attempt, however small the step of the selector (0.001 as well), and converged only by gmin stepping, about 180 iterations a point. `option noopiter` goes straight to the stepping. The macro's search fell from 1751 to 842 iterations (46 to 24 s) and the block deck's from 2012 to 901 (15.4 to 7.5 s). The block deck's sweep files were identical and the macro's agreed to 1e-11.
- **Impulse transient step.** `tran 50p T` caps the step at 50 ps, so most timepoints sat between edges where nothing moves. The impulse deck lets the step grow to 0.5 ns and sets the truncation error tolerance to three times ngspice's default (trtol 21), because every read falls on a settled current. At tt the transient fell from 2611 to 944 timepoints, and no tap moved by more than 4 nA (0.0002% of full scale).
- **Shorter din sweep.** The pins bench swept din from -0.2 to 1.0 ns in 25 cycles. It now sweeps from 0.15 to 0.95 ns in 17 cycles, each direction still in 0.1 ns steps, after one cycle at -0.2 ns that carries the din load. The window lay between 0.35 and 0.80 ns at every corner.

## Cuts tried and left out

- **A 0.5 ns step in the pins deck.** The rising din's window at slow read 0.1 ns earlier (setup -0.60 and hold 0.70 ns for that direction, against -0.70 and 0.80 ns with 50 ps), so the deck keeps the 50 ps step.
- **A 0.5 ns step in the settle decks,** with an unloaded PWL source placing a timepoint every 0.1 ns from 0.75 ns before to 4 ns after each stopped edge. At slow it cut a run from 384 to 291 s (settle) and from 466 to 250 s (settle_slow_clock), but it moved the figures. Settling read 2.2598 ns against 2.2582 ns and 2.3095 ns against 2.3202 ns, the clock path 0.3470 against 0.3483 ns and 0.4054 against 0.4120 ns, and the common node's lowest point 0.5004 against 0.5154 V and 0.4966 against 0.5084 V. The 50 ps step had cut the node's dip of about 100 ps, which the finer points reach. Without the grid, settling read 2.1575 ns. The decks keep the 50 ps step until a reference run with a finer step shows which figures are right.
- **Merging settle and settle_slow_clock into one deck.** One expansion, load and parse is about 7 s of a 400 s run, and the unit_array configuration runs the settle deck without the slow-clock transient.
- **trtol 50 in the impulse deck.** At tt it cut the transient's iterations by a further 18% (726 timepoints) and moved no tap by more than 1.8 nA, but it was not run at the other corners.

## KLU for the whole-macro transients

A whole-macro transient spent most of its time factoring under Sparse 1.3. The convert deck at tt (48 periods, 6331 accepted timepoints, 26,281 iterations) took 641 s with Sparse 1.3, of which 189 s factoring and 84 s solving, and 333 s with `option klu` before the transient, of which 35 s factoring and 9 s solving, run side by side by hand on the deck that `signoff sim signoff/crosstap.toml convert --corner tt` wrote at commit 217896a, with signoff's start-up file (2026-12-21). The two runs took the same timepoints and iterations, and their outputs differ by at most 1.1 uV and 3 nA. The convert, impulse (and so model_match), settle, settle_slow_clock and pins decks now switch to KLU for their transient, and each reads the same figures as before to the printed digit: convert at tt 0.031%, 0.0499% and 0.35 fC, impulse at tt 0.033% at code 16, settle at slow 2.2582 ns with the clock path at 0.3483 ns, and pins at tt identical in every figure (`signoff sim signoff/crosstap.toml BENCH --corner CORNER` at commit 36cff16's parent with the change, 2026-12-21). Their transients took 333, 91, 179 and 145 s against about 640, 168, 400 and 290 s.

KLU stays out of the dc sweeps, where it fails to converge the model's block deck (gmin stepping fails at the first point), and out of .noise, which it breaks. The model's block deck keeps Sparse 1.3 for its transient as well: with KLU the same 613 timepoints and 1965 iterations took 57 s against 31 s, its device load doubling, when both ran side by side.

## Results

The runs before the cuts are the decks and benches of commit 217896a, run by hand (ngspice with signoff's start-up file, on the netlists that signoff wrote) or by `signoff sim`. The runs after are `signoff sim signoff/crosstap.toml BENCH --corner CORNER` on the working tree of this change. All are from 2026-12-21, with the unit array extracted and the other blocks schematic, and with up to four other ngspice runs on the 8-core machine, so the seconds (ngspice's elapsed time, summed over a bench run's ngspice runs) vary by about 20% with the load.

| Bench, corner | Figures before | Seconds before | Figures after | Seconds after |
|---|---|---|---|---|
| impulse, tt | 0.033%, worst tap 10, 38.868 dB, code 16 | 339 | 0.033%, worst tap 11, 38.868 dB, code 16 | 168 |
| impulse, slow | | | 0.054%, worst tap 10, 38.868 dB, code 16 | 201 to 246 |
| impulse, slow samples 1 and 2 | | | 0.061% and 0.069% at codes 15 and 17 | 259 and 254 |
| model_match, tt | | | 0.0019%, 0.000 dB | 177 and the block deck |
| model_match, slow | | | 0.0021%, 0.000 dB | 206 and the block deck |
| pins, tt | setup -0.45, hold 0.60 ns; clk 32.91, din 1.08, rst_n 30.52 fF | 389 | the same | 290 |
| pins, slow | setup -0.55, hold 0.80 ns; clk 27.83, din 0.99, rst_n 27.82 fF | 469 | the same | 347 |
| fullscale, tt | 0.345, 0.302 and 0.245% at -40, 27 and 125 C | | the same | 36 for three runs |
| fullscale, slow | | | 0.488, 0.444 and 0.464% | 36 for three runs |
| fullscale_samples, slow sample 2 | code 18, untrimmed 2.7263%, trimmed 0.6825% | 40 | the same | 18 |

The impulse and model_match figures after the cuts equal those of the README's last whole CI (impulse 0.033, 0.054, samples 0.061 and 0.069 at codes 15 and 17, model_match 0.0021 at slow) except model_match at tt, 0.0019% against 0.0018%, and the impulse's worst tap at tt, tap 11 against tap 10, whose errors differ by less than 0.001% of full scale. The iref pin read 0.954 V at tt and 1.0311 V at slow in both pins runs. The pins run at slow after the cuts is ngspice by hand on the deck that signoff wrote, with the step of the committed deck.
