# Model: real-number FIR DAC and its block runs

The model (model/crosstap_fir_dac_model.sv) is one SystemVerilog module. It instantiates the RTL shift register, so the register that the logic testbench checks also drives the model, and its 16 tap latches are transparent while clk is low. Each tap k carries its own current I_k and switches at its own instant after the falling edge of clk, rise_ps for a bit going to 1 and fall_ps for a bit going to 0. An even tap steers to outp with its bit at 1, and an odd tap, crossed at the array's inputs, to outn. Each transition of tap k also draws its own charge from each output, beyond the step of its current, one pair (outp, outn) for rising data and one for falling data.

Each output obeys

    C dV/dt = (Vdd - V)/R - I_on - G_on (V - V_ref)

where I_on and G_on are the current and output conductance of the units on that side, V_ref the output voltage at which the tap currents were read, and R and C the load and the output capacitance. Between two switching instants this is one exponential, so the model integrates every period exactly, with no time step. A transition's charge q is drawn at its instant, which lowers the output by q/C, and the load returns it through the pole (with no capacitance the load delivers it at once).

## Parameters

The model bench writes a parameter file for its own run from one ngspice deck of the clock driver, the 16 latches, the extracted array, the bias and the loads, wired as in the top (crosstap/blocks.py). All analyses sit in one deck because ngspice draws mismatch in netlist order, so separate decks would describe different samples.

| Parameter | Block run |
|---|---|
| I_k | dc sweep with clk low: all-zero bits, each tap's bit alone, half the change of the differential current |
| G per unit | dc sweep: each side with all 64 units and its load supply lowered by 0.1 V |
| R | dc sweep: each side's supply less its output, over its current, at full scale |
| C | transient: the time constant of each output after the first falling edge, times the side's conductance |
| rise_ps, fall_ps | transient: the clk pin's falling edge (vdd/2) to each tap's dp/dn crossing, both data directions |
| switching charge | transient: the load charge around each falling edge less that of the taps' current steps through the pole, per unit of each group and data direction |
| noise | .noise of the differential output from 100 kHz to 60 MHz, as a white current a period with the same power in the band |

The noise figure is an estimate: ngspice has no periodic noise analysis, so .noise sees the array at rest in one state, and its flicker noise below a few MHz is spread as white noise.

## Switching charge

The transient steps the latch inputs through five patterns, one a period: every tap to outn, every tap to outp, the odd taps alone to outn, and back. The first two edges give the delays and the pole, as before. At each edge the load charge of each side, from 0.3 ns before the falling edge at the clk pin to 1.8 ns after it, is compared with what the model's own steps would give: each tap's dc current stepping at its measured dp/dn crossing, scaled on each side to the dc change between the two patterns, through the side's pole. The rest is the charge that the switching puts on that side (gate charge through the switches, the common node's recharge, and any part of the current step that does not follow the crossing).

The block run cannot switch taps one at a time without a period each, so the charge is solved per unit for four groups (even and odd taps, rising and falling data) from the four edges, and each tap takes its units' share. The pads of the short taps have source and drain on vss and put nothing on the outputs, so the split by units holds for the cells, while any coupling from a tap line to the output wiring of the extracted array goes with the line and is shared out by units here. The split also assumes that the charges of the two groups add when both switch at one edge.

The parameter file carries the four charges of each tap on its line after fall_ps, in fC, and both the player and `read_parameters` refuse a file without them. The player also writes each period's load charge from one falling edge to the next, which the convert bench compares with the transistors.

The two extra periods lengthen the transient from 9.7 to 20.4 ns. The whole block deck at slow took 71 s of wall time with the 25 ps maximum step, and 95 s inside a convert bench run, both on 2026-12-20 while other runs shared the machine (Convert bench: charge per period, CPU time). At about 20 s more a run, the 41 block runs of the model bench cost some 14 core-minutes more.

## Rejection

The model's averages are the charge that the cells deliver to each output in each period. A period's window runs from the mean switching instant after one falling edge to the same instant after the next. A delay common to every tap then moves no charge between periods, while a tap's own skew moves the share of its change that falls beyond the window's edge into the next or the previous lag. A transition's switching charge counts in the period of the edge that caused it, even where the tap crosses a little before the mean instant. Counted at its instant, it moved a whole period whenever a tap crossed a picosecond early, and once the trunk shields brought the 16 crossings within about 1 ps of each other, the model's nominal rejection at slow followed their sub-picosecond order: 38.519 dB against 38.659 dB with every tap at one delay (`signoff sim signoff/crosstap.toml model --corner slow --samples 0`, 2026-12-20). With the rule it reads 38.660 dB, and a test puts one tap 1 ps either side of the mean instant.

The first cut integrated the load current over windows that started at the falling edge. The 296 ps common delay at slow then moved 6% of every tap into the next lag, and the output pole moved about 7% more. Both act on the sampled record like the kernel (1 - a, a), whose gain at half the clock is 1 - 2a, so the record's carrier fell against its noise near DC and the model read 38.35 dB at tt without mismatch against 39.64 dB for the ideal taps. A continuous-time output loses nothing to a pure delay, and a 0.35 ns pole costs it only about 0.15 dB between the carrier and the band below 60 MHz. So the windows now follow the mean switching instant, and the pole, which is common to every tap, weights the spectrum of the cells' charge as a single pole (crosstap.spectrum.band_power with pole_s). With ideal parameters the model gives the coefficient script's figure, and a tap 1 ns late gives the figure of the hand calculation in tests/test_model.py.

Rejection is then scored as in the coefficient script, at the gain of half the clock, which an alternating record of 512 bits measures on the model itself. SINAD is the tone's power over the rest of the 98 to 102 MHz band, which folds onto 98 to 100 MHz in a record sampled at the clock.

## Simulator

Each sample plays about 200,000 periods. Icarus took 67 s for the three tones, and Verilator 0.2 s a tone, so `make model` builds the player with Verilator once (about 17 s), and the benches refuse a build that is missing or older than its sources. The logic testbench runs the same model in Icarus.

## CPU time

One model bench run at slow took 52 s of one core on 2026-12-20 (`signoff sim signoff/crosstap.toml model --corner slow --samples 0`): about 18 s for the deck's expansion and dc sweep, 14 s for the 9.7 ns transient, 1 s for the noise and 3 s for the model. The transient ran 26 s with a 10 ps maximum step, and the 25 ps step now used moved every delay by about 0.3 ps and the skews by less than 0.05 ps.
A 50 ps maximum step cut the transient to 8 s, but moved the delays of falling data by 0.2 to 0.34 ps against 0.04 to 0.1 ps for rising data, and the skew of the same run from 1.20 to 1.34 ps, so the step stays at 25 ps.

ngspice's own count for the same deck, run alone with `rusage` while other runs shared the machine (2026-12-20), gave 29.8 s of subcircuit and parameter expansion and 9.4 s of netlist parsing out of 52 s, so about half of every run goes into the kit's device models before any analysis starts. In the whole CI run of commit d1120b5 the 41 model runs (40 samples and the nominal run at slow) summed to 48.6 minutes of wall time with the cores shared.

## Failures met while building it

- The first player wrote each period's line 1 ps after the falling edge and then waited half a period twice, so its clock ran at 5.001 ns and the cells' charge read 0.02% high in the conductance test. The clock now runs free, and the writes wait on its edges.
- The model first took its time from `$realtime` with no time unit of its own, so under the logic testbench's 1 ns unit every instant read 1000 times too short and the averages came out near zero. The model now sets its own 1 ps unit.
- Icarus refuses to copy a whole unpacked real array in one assignment, which Verilator took, so the read voltages are copied element by element.
