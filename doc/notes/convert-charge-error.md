# Convert bench: charge per period, model against transistors

The convert bench runs the whole macro on the convert record (24 preamble bits, then 24 modulator bits, trim code 16), then the model's block deck at the same corner and code, and plays the same bits through the model with those parameters and its noise off. Both decks include the netlist that signoff gives the bench, so the array that the convert simulates, schematic or extracted with its own wiring, is also the one whose pole and switching charge the block run reads, and the block deck copies the top's estimated wire loads (Cw_outp and Cw_outn among them) and the array's ground return.

## Figure

Each period runs from the falling edge at which a bit reaches tap 0 to the next. For the transistors the period's charge on each side is the load current (the negative of i(vvldp) or i(vvldn)) integrated over it, and for the model it is the charge that its loads deliver over the same period. The differential charges are compared after one gain g and one delay d, common to the whole record, are fitted by least squares:

    Q_transistor[n] = g (Q_model[n] + d (R_model[n-1] - R_model[n]))

where R_model[n] is the model's settled differential current at the end of period n. A common delay moves d times the step between two settled levels into the period before, so the fit is linear in g and g d. charge_error_pct is the RMS of what is left, over every period but the first, in % of the 10 pC of a full-scale period (2 mA for 5 ns). The bench refuses a gain more than 10% from 1 and a delay beyond 100 ps, since either means that the two records are not of the same circuit and code.

The bench also prints the fitted delay (charge_delay_ps, positive when the transistors are later), the gain (charge_gain), and the mean charge of a pair of periods in the full preamble, beyond the settled currents, on each side (preamble_toggle_p_fc and preamble_toggle_n_fc for the transistors, with _model_ for the model). Over a pair of periods of a toggle, the pole and any common delay give back what they take, so what remains is the charge that the switching leaves on that side. A common delay takes up most of a wrong switching charge in charge_error_pct, so the own row toggle_error holds toggle_error_fc, the larger of the two sides' differences between the model's toggle and the transistors', at 2 fC at every corner (Model: switching charge on outn many times the transistors').

## Runs

Every run below is `signoff sim signoff/crosstap.toml convert --corner CORNER --schematic` on 2026-12-20, with the array schematic because its layout was being redrawn, so no run of the extracted array was made. The design changed between the runs, as noted.

| Run | Design | Corner | charge_error_pct | charge_delay_ps | Toggle outp / outn, transistors (fC) | Toggle outp / outn, model (fC) |
|---|---|---|---|---|---|---|
| 1 | clk pin drives clkl_b through one inverter, array ground ideal | slow | 0.0890 | -6.01 | 10.17 / -8.81 | 1.82 / 1.81 |
| 2 | as run 1 | tt | 0.0148 | -1.95 | 0.40 / 0.41 | 0.81 / 0.83 |
| 3 | as run 1 | fast | 0.0156 | -3.28 | -2.20 / 2.81 | 0.43 / 0.44 |
| 4 | pin buffer in the clock driver, array ground resistor | slow | 0.0122 | -6.92 | 0.69 / 0.73 | 1.91 / 1.89 |
| 5 | as run 4 | tt | 0.0136 | -5.18 | 0.46 / 0.34 | 0.84 / 0.86 |
| 6 | as run 4 | fast | 0.0111 | -4.21 | 0.02 / 0.58 | 0.45 / 0.46 |

Run 1 is the transistor record of the deck bench that convert was before it became a command bench, scored with the same functions on the model from a block deck with the same header and netlist. The specification's row of 0.1% is met in every run.

Runs 4 to 6 are the design as it stands. Without the switching charge (its parameters set to zero, same records) the model reads 0.0895, 0.0142, 0.0144, 0.0107, 0.0137 and 0.0104% in runs 1 to 6, with fitted delays of 8.0, 13.0, 13.8, 8.9, 9.7 and 13.3 ps. Most of the switching charge acts as a delay of the current step behind the dp/dn crossing, which the fit also takes up, so it moves the fitted delay by about 15 ps and the error hardly at all.

## What is left

- The block deck simulates with a 25 ps maximum step and the convert deck with 50 ps. The same block deck at slow (run 1's cells) read tap delays of 244.3 to 248.5 ps with 25 ps and 237.8 to 241.2 ps with 50 ps, about 7 ps earlier, which is the fitted delay of runs 1 and 4.
- In run 1 every transition toward outp came about 5 ps earlier in the convert record, relative to the model's instants, than in the block deck (10.8 fC on each side, opposite signs), while the transitions toward outn agreed within 1.5 fC. This left an alternating residual of +23 and -4 fC in the full preamble. The cause was not found. With the pin buffer in the clock driver (run 4) the convert's transitions agree with the block deck's within 1 fC in both directions, and in runs 4 to 6 the residual stays within 3 fC in every period.
- The model had no charge at the rising edge of clk, where the latches close. In run 4 it puts about -0.6 fC a period on each side, common to both, which is why the model's toggle read about 1.2 fC above the transistors'. The block run now takes each edge's charge over a whole period, rising edge included, and shares it by units.

## CPU time

In `signoff sim signoff/crosstap.toml convert --corner fast` at commit 6ccbef5 (2026-12-21, about six other ngspice runs on the 8 cores) the convert deck's transient took 760 s of CPU and the block deck 72 s, read from the processes' own counts every 2 s. By ngspice's `rusage all` the block decks at slow and fast took 79 s and 75 s of elapsed time.

A 100 ps maximum step in place of the 50 ps print step was tried on the first 75 ns of the same deck at tt, by hand with the bench's header and `.spiceinit`: 1276 accepted points in place of 1857 and 164 s of analysis in place of 200 s, with every read within 1 nA but the period charges moved by up to 2.5 fC a side, alternating between periods like a shift of the switching instants by about 1 ps. The step stays at 50 ps.
