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
| C | transient: the time constant of each output after each falling edge, times the side's conductance, the mean of the two edges |
| rise_ps, fall_ps | transient: the clk pin's falling edge (vdd/2) to each tap's dp/dn crossing, both data directions |
| switching charge | transient: each side's load charge over the whole period after a falling edge, beyond its own current at the read, less the same excess of the model without switching charge, per unit of each cell direction |
| noise | .noise of the differential output from 100 kHz to 60 MHz, as a white current a period with the same power in the band |

The noise figure is an estimate: ngspice has no periodic noise analysis, so .noise sees the array at rest in one state, and its flicker noise below a few MHz is spread as white noise.

## Switching charge

The transient steps the latch inputs between the positive and negative patterns, one a period: every tap to outn, then every tap back to outp, and the data change once more ahead of the last period. Both falling edges switch every tap, so they give the rise and fall delays of every tap, the pole of each side after each edge, and the switching charge of each cell direction. Each falling edge is followed by a whole period, from that edge to the next, with the rising edge where the latches close and the data change, as in the preamble of the convert record.

For each side the transistors' excess is the load charge over the period less the period times the load current at the period's read, 0.1 ns before the next falling edge. The model's excess for the same pattern change is computed from its own equations (`crosstap.blocks.model_period_excess`): the side starts settled in the old pattern, each tap steps at its measured crossing by its dc current, and the side follows the pole between the crossings. The difference is the charge that the switching puts on that side over the period: gate charge through the switches, the common node's recharge, any part of the current step that does not follow the crossing, and the clock's feedthrough at both edges. Each side is referred to its own current at the read, so a difference between the transient's levels (clk high) and the dc sweep's (clk low) does not enter the charge.

Every unit moves at each edge, so the edge's charge is shared by its 64 units alike, even and odd taps, and a tap's transition carries its units' share of its cell direction (toward outp or toward outn). The charge that every edge puts on the outputs whatever the data, the clock's feedthrough among it, is then carried by the taps that switch. In the preamble every tap switches, so the model's two-period toggle charge equals the block run's by construction, while a period in which few taps switch carries less of the feedthrough than the transistors do. The toggle_error row holds each side's toggle charge of the convert record's preamble, model against transistors, at every corner.

The parameter file carries the four charges of each tap on its line after fall_ps, in fC, and both the player and `read_parameters` refuse a file without them. The player also writes each period's load charge from one falling edge to the next, which the convert bench compares with the transistors.

## Rejection

The model's averages are the charge that the cells deliver to each output in each period. A period's window runs from the mean switching instant after one falling edge to the same instant after the next. A delay common to every tap then moves no charge between periods, while a tap's own skew moves the share of its change that falls beyond the window's edge into the next or the previous lag. A transition's switching charge counts in the period of the edge that caused it, even where the tap crosses a little before the mean instant. Counted at its instant, it moved a whole period whenever a tap crossed a picosecond early, and once the trunk shields brought the 16 crossings within about 1 ps of each other, the model's nominal rejection at slow followed their sub-picosecond order: 38.519 dB against 38.659 dB with every tap at one delay (`signoff sim signoff/crosstap.toml model --corner slow --samples 0`, 2026-12-20). With the rule it reads 38.660 dB, and a test puts one tap 1 ps either side of the mean instant.

The first cut integrated the load current over windows that started at the falling edge. The 296 ps common delay at slow then moved 6% of every tap into the next lag, and the output pole moved about 7% more. Both act on the sampled record like the kernel (1 - a, a), whose gain at half the clock is 1 - 2a, so the record's carrier fell against its noise near DC and the model read 38.35 dB at tt without mismatch against 39.64 dB for the ideal taps. A continuous-time output loses nothing to a pure delay, and a 0.35 ns pole costs it only about 0.15 dB between the carrier and the band below 60 MHz. So the windows now follow the mean switching instant, and the pole, which is common to every tap, weights the spectrum of the cells' charge as a single pole (crosstap.spectrum.band_power with pole_s). With ideal parameters the model gives the coefficient script's figure, and a tap 1 ns late gives the figure of the hand calculation in tests/test_model.py.

Rejection is then scored as in the coefficient script, at the gain of half the clock, which an alternating record of 512 bits measures on the model itself. SINAD is the tone's power over the rest of the 98 to 102 MHz band, which folds onto 98 to 100 MHz in a record sampled at the clock.

## Simulator

Each sample plays about 200,000 periods. Icarus took 67 s for the three tones, and Verilator 0.2 s a tone, so `make model` builds the player with Verilator once (about 17 s), and the benches refuse a build that is missing or older than its sources. The logic testbench runs the same model in Icarus.

## CPU time

Every bench runs ngspice with the `.spiceinit` that signoff gives it (`ngbehavior=hsa`), under which the kit's subcircuit and parameter expansion of the block deck takes about 3 s, and every point of the dc sweep is solved from scratch by gmin stepping (Model block deck: every dc point solved from scratch). Without that file the expansion takes about 30 s, which the figures of earlier runs by hand included.

The block deck at slow without mismatch, by ngspice's `rusage all` in `signoff sim signoff/crosstap.toml model --corner slow --samples 0` (extracted array, 2026-12-21, other runs sharing the machine):

| Commit | Transient | dc sweep | Block deck (s) | Of which transient (s) |
|---|---|---|---|---|
| ae30684 | two edges, 13.6 ns | 21 points | 88.0 | 26.5 |
| 6ccbef5 | two edges, 13.6 ns | 21 points, no plain Newton attempt | 68.2 | 34.4 |

The transient's share grew in the second run because the machine was busier, which also sets much of the spread below. The deck of 217896a (four edges over 20.4 ns, 22 dc points), run the same way from a plain copy of that commit on the same day, took 156 s of wall time, 86 s of it in the dc sweep and 65 s in the transient, while model_match shared the machine.

In `signoff sim signoff/crosstap.toml model --corner slow --samples 8 -j 1 --out build/signoff/model_s8` at commit 6ccbef5 (2026-12-21, about six other ngspice runs on the 8 cores) the eight mismatch samples' block decks took 61 to 81 s of CPU each and one took 156 s, whose dc sweep needed 8930 iterations in place of about 3850. Each sample then plays 8 grid records and the calibration record at about 0.9 s each, and builds the grid's forms for the static rejection (about 5 s). The nominal run plays 40 records and the three fixed tones, about 55 s of the player.

A 50 ps maximum step in the transient (the same command on ae30684 with the step changed, before the noopiter option) cut it from 26.5 to 23.1 s at slow, but moved the crossings of the first edge about 1.5 ps later against the second's and the skew from 1.17 to 3.07 ps, so the step stays at 25 ps.

## Failures met while building it

- The first player wrote each period's line 1 ps after the falling edge and then waited half a period twice, so its clock ran at 5.001 ns and the cells' charge read 0.02% high in the conductance test. The clock now runs free, and the writes wait on its edges.
- The model first took its time from `$realtime` with no time unit of its own, so under the logic testbench's 1 ns unit every instant read 1000 times too short and the averages came out near zero. The model now sets its own 1 ps unit.
- Icarus refuses to copy a whole unpacked real array in one assignment, which Verilator took, so the read voltages are copied element by element.
