# Unit array: taps 0 and 15 crossed late on the extracted array

With set A every tap carries cells, and the tap_skew row counts all 16 taps. On the array drawn for set A, the model bench at slow without mismatch read 8.38 ps of skew (`signoff sim signoff/crosstap.toml model --corner slow --samples 0`, 2026-12-20, extracted array). Taps 0 and 15 crossed about 7.5 ps late with rising data and 3.5 to 4 ps late with falling data, while taps 1 to 14 lay within 1.7 ps of each other. In the six mismatch samples of a model bench run at slow on the same day (run folders build/model6), skew_ps read 8.37 to 10.49 ps against the 10 ps row. The same deck on the schematic array read 3.24 ps, with taps 0 and 15 the earliest (282.7 ps).

| Tap | Rise (ps) | Fall (ps) |
|---|---|---|
| 0 | 341.58 | 338.01 |
| 1 | 333.59 | 334.18 |
| 14 | 333.83 | 334.89 |
| 15 | 341.39 | 337.60 |
| 1 to 14 | 333.20 to 334.89 | |

## Cause

The 32 tap-line trunks ran in metal 4 across the array in the order dp0 to dp15, then dn0 to dn15, about 2.8 um apart with nothing between them. Neighbouring trunks coupled 4.5 to 7 fF each. The odd taps are crossed at the array's inputs, so on the clock edges where every tap switches, which are the edges that the block run times, all 16 dp trunks of the array move one way and all 16 dn trunks the other. A trunk with a neighbour moving the same way then sees no load from it. Only four trunks had another kind of neighbour:

- dp0, the first trunk, lay beside the vbc trunk (4.8 fF), which holds still.
- dn15, the last trunk, had only the core's vss below on its outer side (about 5 fF more to vss than the others).
- dp15 and dn0 met in the middle (6.0 fF) and always moved apart on those edges, so the coupling counted twice.

These four are exactly the lines of taps 0 and 15 (dp15 of the array is the latch's dn15, and dn15 the latch's dp15). Counting a static neighbour once and a neighbour moving the other way twice, their lines carried 62.5 to 68.3 fF against 55.3 to 58.8 fF for every other line. In the transient, each of those lines reached the end of its swing (90% rising, 10% falling) 5 to 16 ps after the others.

The cells and pads of taps 0 and 15 were not the cause. A copy of the layout script with the trunk order rotated by eight taps (dp8 to dp15, dp0 to dp7, then the dn lines alike) moved the lateness to taps 7 and 8, which then sat at the ends and the middle, and left taps 0 and 15 among the others:

| Drawing | Skew (ps) | Tap 0 rise / fall (ps) | Tap 15 rise / fall (ps) | Late taps |
|---|---|---|---|---|
| As drawn | 8.39 | 341.67 / 338.09 | 341.48 / 337.68 | 0, 15 |
| Trunks rotated by eight taps | 8.65 | 333.84 / 333.53 | 334.20 / 333.06 | 7 (340.90 / 337.94), 8 (341.71 / 338.85) |
| 2 um more at both ends, 4 um more between dp15 and dn0 | 7.20 | 339.05 / 336.79 | 339.88 / 337.18 | 0, 15 |
| vss shield 1.1 um from each trunk | 1.14 | 348.71 / 348.37 | 349.28 / 348.44 | none |
| vss shield 1.3 um from each trunk (kept) | 1.17 | 346.85 / 346.47 | 347.32 / 346.47 | none |

Each row is the block deck of the model bench above (its blocks.sp, transient only) run with ngspice at slow without mismatch, on the Magic extraction of a copy of `layout/crosstap_unit_array.tcl` under build/, extracted as signoff does (flattened, `extract all`, `ext2spice cthresh 0`), on 2026-12-20. The first row reproduces the bench's figures within 0.1 ps. Wider gaps helped little, because an end trunk's outer field ends on the vss metal below whatever the gap.

The same coupling made every line's delay depend on the other taps' data. On the block run's edges that switch the odd taps alone, their neighbours in the trunk order held still, and odd taps 1 to 13 crossed 5.2 to 6.8 ps later than on the edges that switch every tap. The tap_skew row sees only the second kind of edge.

## Fix

A vss shield in metal 4 now runs 1.3 um from either side of every tap-line trunk, from the first core row to the last, with a via 3 onto each row's metal 3 ground strap. The trunks sit one pad slot (2.6 um) apart or more, so two neighbouring trunks share one 0.3 um shield, and trunks farther apart get one each. Each line now sees the same vss neighbours whatever the other taps do. On the odd-only edges the odd taps now cross 1.0 to 1.6 ps earlier than on the edges that switch every tap, instead of about 6.5 ps later. The trunk order, the placement table, the pads and the 7 switch pairs of each line are unchanged.

The shields add about 7 fF to each tap line, so every tap crosses about 13 ps later. A shield 1.1 um from each trunk cost 15 ps for the same skew, so 1.3 um was kept.

## Results

| Figure | Before | With shields | Run |
|---|---|---|---|
| skew_ps, slow, no mismatch | 8.38 | 1.17 | model bench, `--samples 0`, extracted array |
| Tap 0 rise / fall (ps) | 341.58 / 338.01 | 346.77 / 346.38 | same |
| Tap 1 rise / fall (ps) | 333.59 / 334.18 | 346.35 / 346.72 | same |
| Tap 14 rise / fall (ps) | 333.83 / 334.89 | 346.65 / 347.49 | same |
| Tap 15 rise / fall (ps) | 341.39 / 337.60 | 347.24 / 346.39 | same |
| rejection_db, slow, no mismatch (dB) | 38.649 | 38.519 | same |
| Wiring on each tap line (fF) | 61.9 to 64.7 | 69.2 to 71.2 | `signoff run signoff/unit_array.toml` |
| Wiring on outp / outn (fF) | 90.5 / 92.8 | 92.8 / 94.9 | same |
| array_settle at slow: settling (ns), kick_lsb, node_min_v (V) | 2.258, 0.016, 0.533 | 2.2585, 0.017, 0.515 | same |
| Ground drop at code 31, worst cell, 27 C / 125 C high sheet (mV) | 0.258 / 0.403 | 0.225 / 0.358 | `make layout` |

The table's runs with shields are `signoff sim signoff/crosstap.toml model --corner slow --samples 0 --out build/h4_nominal`, `signoff run signoff/unit_array.toml` (SIGNOFF PASS, drc and lvs clean with 496 devices and 37 ports, the planted missing gate contact caught by lvs) and `make layout`, all on 2026-12-20 on the extracted array. The before column is the model run above and the array's figures in the design note. The settle deck was being changed in the same period, so the settling figures of the two columns may not come from the same deck. The shields join the ground mesh, so the drop falls a little.

With mismatch, `signoff sim signoff/crosstap.toml model --corner slow --samples 4 -j 2 --out build/h4_samples` on 2026-12-20 read skew_ps of 4.30 to 6.71 ps, against 8.37 to 10.49 ps in the six samples before, and rejection_db of 38.557 to 38.743 dB, against 38.592 to 38.774 dB. Taps 0 and 15 now cross within the spread of the others in every sample:

| Sample | Tap 0 rise / fall (ps) | Tap 1 rise / fall (ps) | Tap 14 rise / fall (ps) | Tap 15 rise / fall (ps) | skew_ps | rejection_db (dB) |
|---|---|---|---|---|---|---|
| 1 | 346.83 / 344.89 | 345.53 / 345.85 | 346.98 / 348.08 | 345.75 / 345.71 | 6.71 | 38.557 |
| 2 | 345.94 / 347.42 | 346.31 / 348.33 | 348.64 / 349.14 | 346.10 / 349.23 | 6.14 | 38.743 |
| 3 | 345.34 / 346.46 | 347.11 / 346.21 | 349.08 / 347.49 | 347.59 / 345.41 | 4.64 | 38.641 |
| 4 | 347.44 / 347.81 | 347.46 / 347.87 | 348.35 / 349.64 | 347.21 / 347.66 | 4.30 | 38.583 |

## Rejection in the model

The nominal rejection fell by 0.13 dB although the skew fell. Replaying the model on the new run's parameters over the three lowest records of the grid (player of `make model`, 2026-12-20) gives:

| Delays in the parameters | rejection_db (dB) |
|---|---|
| As measured (346.3 to 347.5 ps) | 38.519 |
| Every tap at 346.8 ps, or every tap at 500 ps | 38.659 |
| Taps 0 to 7 at 346.0 ps, taps 8 to 15 at 347.6 ps | 38.651 |
| Taps 0 to 7 at 347.6 ps, taps 8 to 15 at 346.0 ps | 38.599 |
| As measured, switching charges set to zero | 38.631 |

The old parameters read 38.638 dB with every tap at one common delay. A picosecond of order among the taps thus moves the figure by up to 0.14 dB, far more than the skew can cost. The model credits each transition's switching charge to the period whose window holds its instant, and each window starts at the taps' weighted mean instant. With all 16 taps within 1.2 ps of that instant, the taps that cross just after it put their charge into the following period, and which taps those are turns on fractions of a picosecond. We therefore read the drop as a property of the model's window, not of the array. The model has not been changed here.

## Planted faults

Both layout faults still apply to the script and act as before. The missing gate contact was caught by lvs in the signoff run above. The cell short was checked on a copy of the script with the patch applied, extracted as above, through the model's block deck and the model on the six lowest records of the grid at slow: 33.45 dB, well below the 38 dB of rejection_nominal. signoff's own fault run of it has not been made.

## Not run

- The 40-sample rows at slow (rejection, rejection_static, cell_sigma, tap_skew) with shields. Four samples were run.
- The tt and fast corners of the model bench with shields.
- The macro benches (convert, impulse, settle, pins, model_match) on the new extraction.
