# crosstap-fir-dac datasheet

crosstap-fir-dac is a SKY130 hard macro that turns a 200 MHz, 1-bit delta-sigma bitstream into a differential current carrier between 98 and 102 MHz, with 2 mA full scale into two on-chip 250 ohm loads. The DAC is a 16-tap semi-digital FIR: a shift register of the bitstream drives one retiming latch per tap, and each latch steers a group of cascoded nfet_01v8 unit cells. The tap weights (1, 2, 3, 4, 4, 4, 4, 4, 5, 6, 7, 7, 6, 4, 2, 1 units of 31.25 uA) alternate in sign, so the DAC's own response passes half the clock and rejects the modulator's shaped noise below 60 MHz by 38.87 dB at worst over every level from 0.10 to 0.80 of full scale and every carrier from 100.37 to 102.0 MHz on the input grid (ideal units). Because the even and the odd taps each hold 32 units, the response has an exact zero at DC.

The design has no feedback amplifier and no self-biased block. The bias mirror takes its current from the iref pin alone, so no stability or start-up row applies.

## Block diagram

```
 din, rst_n ----------------> shift register --q[15:0]--> 16 tap latches --dp/dn[15:0]--> unit array --> outp, outn
                                   ^                          ^                           ^                  |
 clk -----> clock driver --clks----+                          |                           |            2 x 250 ohm
                  |                                           |                           |            res_high_po
                  +------------------clkl_b-------------------+                           |            to vldp, vldn
 iref, trim[4:0] --> bias (wide-swing cascode mirror, 5-bit trim) ----------vbn, vbc------+
```

The register shifts on the rising edge of clk. The latches are transparent while clk is low, so every cell switches just after the falling edge, timed by the latches alone. Odd taps enter the array with dp and dn crossed, which gives tap k the sign (-1)^k.

## Pins

| Pin | Direction | Level | Load | Function |
|---|---|---|---|---|
| vdda | supply | 1.62 to 1.98 V | | Bias mirror |
| vddd | supply | 1.62 to 1.98 V | | Shift register, clock driver and latches |
| vldp, vldn | supply | tied to vdda | | Returns of the outp and outn loads; kept apart so that each output current can be read |
| vss | ground | 0 V | | One ground for the whole macro |
| clk | input | CMOS, vddd | 32.9 fF | 200 MHz clock; the register shifts on the rising edge and the cells switch on the falling edge; edges of 1.0 ns (10 to 90%) or faster |
| din | input | CMOS, vddd | 1.08 fF | Bitstream, sampled on the rising edge of clk; must change on the falling edge |
| rst_n | input | CMOS, vddd | 30.5 fF | Asynchronous reset, active low |
| iref | input | current | | 50 uA sourced into the pin, from a source of at least 10 Mohm that reaches 0.87 to 1.03 V |
| trim[4:0] | input | CMOS, vdda | not measured | Full-scale trim, binary, code 16 nominal |
| outp, outn | output | 0.897 to 1.98 V | up to 1 pF a side | Differential current, 250 ohm to vldp and vldn on chip |

The pin loads are the charge that a 50 ohm source with 100 ps edges delivers over the pin's first rising edge, divided by the swing, from the pins bench at tt (`signoff sim signoff/crosstap.toml pins --corner tt,slow,fast --schematic`, 2026-12-20). They include the switching and Miller charge of the first stage, and no wiring: the transistors on the pin only. A placed macro adds the wiring from its pin to those devices. For rst_n, the kit's Liberty gives 57.5 fF for the 16 RESET_B pins of the register against 30.5 fF simulated.

## Operating conditions

| Condition | Range |
|---|---|
| vdda, vddd | 1.62 to 1.98 V, tied together in use |
| Junction temperature | -40 to 125 C |
| clk | 200 MHz, 50% duty, edges of 1.0 ns from 10 to 90% or faster |
| iref | 50 uA |
| External load | up to 1 pF from each of outp and outn to vss |
| Output swing | each output stays above 0.897 V at code 31 at every crossing of 1.62 to 1.98 V and -40 to 125 C (array_block at the crossed corners, `doc/crossed_corners.md`, run 4); 0.905 V at ss, 1.62 V, 125 C |

## Performance

Every figure below comes from one whole CI run, `bash .ci/run` in a clean clone of commit 36cff16 on 2026-12-21 from 06:09 UTC, which ran `signoff run` on `signoff/crosstap.toml` and `signoff/unit_array.toml`. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, low). The source column says what was simulated: "extracted array" means the unit array as its Magic extraction (capacitance only) with the clock driver, latches, register, bias and loads as transistor schematics, "model" the real-number model with parameters from block runs on the same netlists, "RTL" the register and model in Icarus, and "routed" the register after the stock OpenROAD flow.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Impulse response against the coefficients after trim, worst tap (% of 2 mA) | 3 | 0.033 | 0.054 | 0.008 | extracted array |
| Bitstream to output, RMS error against the ideal FIR (%) | 3 | 0.031 | 0.074 | 0.026 | extracted array |
| Full scale at code 16, at -40 / 27 / 125 C (% from 2 mA) | 20 | 0.35 / 0.30 / 0.25 | 0.49 / 0.44 / 0.46 | 0.21 / 0.16 / 0.08 | extracted array |
| Full scale with the code set at 27 C, at -40 / 27 / 125 C (%) | 2 | 0.35 / 0.30 / 0.25 | 0.49 / 0.44 / 0.46 | 0.21 / 0.16 / 0.08 | extracted array |
| Settling of each output to half an LSB, 1 pF a side (ns) | 2.5 | | 2.258 | | extracted array |
| Rejection of the shaped noise, DC to 60 MHz, worst grid record, share of 40 mismatch samples at 38 dB or more | 0.95 | | 1 (40 of 40) | | model |
| Rejection at 45 dB, stretch (share of 40 samples) | 0.95 | | 0 | | model |
| Power while converting (mW) | 9 | 5.568 | 4.795 | 6.595 | extracted array |
| Model against the transistor impulse, worst tap (% of 2 mA) | 2 | 0.0019 | 0.0021 | 0.0017 | model and extracted array |
| Self-checking RTL bench, mismatches | 0 | 0 | | | RTL |
| Outputs unknown after reset | 0 | 0 | | | RTL |
| Worst setup slack at the slow and fast Liberty corners, 5% derate (ns) | 0 or more | 0.425 | | | routed |
| Worst hold slack, the same (ns) | 0 or more | 0.210 | | | routed |
| Detailed-routing violations | 0 | 0 | | | routed |

The full-scale rows are trimmed at the corner's process, 1.8 V and 27 C, where every corner picks code 16 without mismatch, so the two full-scale rows read alike. They include the drop of the array's ground mesh, which the top carries as a kit metal 3 resistor. Power is the specification's row at tt only, and the slow and fast figures are the same bench's readings.

Rejection is judged on the input grid: levels 0.10 to 0.80 of full scale in steps of 0.02, carriers on the odd bins nearest 100.37, 100.6, 101.0, 101.45, 101.9 and 102.0 MHz, and the modulator's integrators starting at zero and at (-0.238, -0.202), 432 records of 2^16 bits, each normalised to the DAC's own gain at its carrier (`doc/coefficients.md`). Between grid points the figure can fall a few hundredths of a dB further. Each mismatch sample plays the 8 records whose ideal figure is lowest for the weights, and the run without mismatch the 40 lowest. The 40 samples read 38.29 dB at worst (second 38.38 dB, third 38.40 dB, median 38.65 dB, best 38.94 dB), against 38.87 dB for the ideal weights. The three fixed tones of the first design are played in the run without mismatch alone, where they read 39.37 dB at worst. The whole grid, played on the model at slow without mismatch and in three samples, holds no record below 38 dB (worst 38.58 dB, `doc/rejection_sweep.txt`). The weights were chosen for the grid's worst record with the bench's modulator. On a white-noise model of the modulator they score about 2 dB below the first weights (the architecture's figure, not run here), so their lead belongs to the bench's modulator, whose shaped noise is far from white.

The project adds its own rows, in the same run:

| Row | Limit | Result | Source |
|---|---|---|---|
| Each period's differential charge, model against transistors on the convert record, RMS after a common gain and delay (% of 10 pC) | 0.1 | 0.0499 / 0.0500 / 0.0431 at tt / slow / fast | model and extracted array |
| Two-period toggle charge of the convert record's preamble, model against transistors, larger side (fC) | 2 | 0.35 / 0.45 / 0.28 at tt / slow / fast | model and extracted array |
| Settling at slow with clk edges of 1.0 ns from 10 to 90% (ns) | 2.5 | 2.320 | extracted array |
| din setup at the clk pin (ns, negative: din may change after the edge) | -2.5 to 2 | -0.45 / -0.55 / -0.35 at tt / slow / fast | extracted array |
| din hold at the clk pin (ns) | 2 | 0.60 / 0.80 / 0.50 | extracted array |
| Rejection of the measured impulse's FIR, worst of the grid (dB) | 38 or more | 38.868 at every corner | extracted array |
| Static rejection of the block-run tap currents on the grid, share of 40 samples at slow | 0.95 | 1 (38.50 to 39.15 dB) | extracted array |
| Tap 0's single cell over the sample's mean unit, sigma/mean, 40 samples at slow | 0.008 | 0.0042 | extracted array |
| Full scale with mismatch, 10 samples a corner, worst of -40, 27 and 125 C (%) | 20 untrimmed, 2 trimmed | 2.73 untrimmed, 1.07 trimmed | extracted array |
| Impulse with mismatch, 3 samples at slow (%) | 3 | 0.061, 0.069, 0.072 | extracted array |
| Tap skew over all 16 taps, 40 samples at slow (ps) | 10 | 3.62 to 7.36 | extracted array |
| Model's rejection of its impulse less the transistors' (dB) | 0.5 | 0.000 at every corner | model and extracted array |
| Model's rejection at slow without mismatch, worst of 40 grid records (dB) | 38 or more | 38.66 | model |

## Timing

| Figure | Value |
|---|---|
| clk edges | 1.0 ns from 10 to 90% at the slowest; the settle_slow_clock row holds settling at 2.320 ns at slow with such edges, measured from the 50% point of the falling edge at the pin |
| din sampled | on the rising edge of clk, through the clock driver, about 0.45 to 0.8 ns after the edge at the pin with 100 ps clk edges, and later with slower clk edges. The pins bench, which drives clk with 100 ps edges, reads setup -0.45 / -0.55 / -0.35 ns and hold 0.60 / 0.80 / 0.50 ns at tt / slow / fast, each data direction read on its own in 0.1 ns steps of the din edge; the worse of the two directions is given. |
| din changes | on the falling edge of clk. With 100 ps clk edges this leaves 1.7 ns or more after the sampling window. With clk edges of 1.0 ns the window lies later, and less than 1.7 ns remains before the next falling edge. |
| Cells switch | 0.35 ns at slow after the falling edge at the clk pin with 100 ps edges, 0.41 ns with 1 ns edges (clock_path_ns of the settle benches), all 16 taps within 7.4 ps of each other in every mismatch sample |
| Latency | a bit sampled on a rising edge reaches tap 0 at the next falling edge, so tap k carries it from falling edge k after its own, and the output settles to half an LSB within 2.26 ns of that edge |
| Reset | rst_n low clears the register at once. The latches pass the cleared register while clk is low, so from the next falling edge every tap holds 0, even taps steer to outn and odd taps to outp, and the differential output is zero. At power-up the latches are unknown until the first falling edge. |

The register is simulated from the kit's SPICE netlist of sky130_fd_sc_hd__dfrtp_1, which has no junction areas or internal wiring. Its clock-to-q reads 527 and 470 ps at ss, 1.60 V and -40 C against 826 and 862 ps in the kit's Liberty (register_block bench, `doc/notes/shift_register-clock-to-q.md`), so the setup and hold figures above are slightly optimistic, by about 0.3 ns at slow, still far inside the 2 ns rows.

## Power by supply

| Supply | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| vdda (bias) | 0.174 | 0.156 | 0.192 |
| vddd (register, clock driver, latches) | 1.756 | 1.362 | 2.402 |
| vldp and vldn (loads and array) | 3.590 | 3.225 | 3.958 |
| iref | 0.048 | 0.052 | 0.044 |
| Total | 5.568 | 4.795 | 6.595 |

These are averages over the 24 modulator bits of the convert bench at 0.5 of full scale, with code 16, in the CI run named under Performance. The clock driver's pin buffer added about 0.14 mW at tt.

## Noise

ngspice has no periodic noise analysis, so the output noise is an estimate. The model bench runs .noise on the block deck at rest (every unit on one side) from 100 kHz to 60 MHz. At slow it reads 0.83 uA RMS of differential output current in that band (median of the 40 samples of the CI run), an average density of about 107 pA per root hertz, or about -142 dB of a full-scale sine per hertz. The model adds it as a white, seeded random current of 1.07 uA RMS a period (median), which puts the same power in the band. That lies about 25 dB below the shaped noise left in the band, so it lowers the worst rejection of the grid by 0.007 dB (38.667 to 38.660 dB), and the SINAD of the quietest fixed tone (0.25 of full scale) by 0.8 dB (59.46 to 58.70 dB). These come from the parameters of the model bench's run at slow without mismatch on commit f657c63, played with and without the noise over the 40 lowest grid records and the fixed tones (2026-12-20).

## Trim

Full scale follows the 5-bit trim code as the full scale of code 16 times (56 + code) / 72, within 0.04% of 2 mA at every code at 1.8 V and 27 C. One step is 1.38% of 2 mA, so the code set at 27 C leaves at most 0.7% plus drift. Without mismatch code 16 is nearest 2 mA at every corner. With mismatch the search picks codes 15 to 18 in the 30 full-scale samples of the CI run (code 17 in 12 of them), and 15, 17 and 17 in the three impulse samples.

| Code | tt (mA) | slow at 1.8 V, 27 C (mA) | fast at 1.8 V, 27 C (mA) |
|---|---|---|---|
| 0 | 1.5514 | 1.5508 | 1.5522 |
| 8 | 1.7727 | 1.7720 | 1.7736 |
| 15 | 1.9663 | 1.9655 | 1.9673 |
| 16 | 1.9940 | 1.9931 | 1.9950 |
| 17 | 2.0216 | 2.0208 | 2.0226 |
| 24 | 2.2151 | 2.2142 | 2.2162 |
| 31 | 2.4086 | 2.4075 | 2.4097 |

The table comes from the trim_table bench without mismatch on the array as drawn now, with the top's ground resistor (`make trim-table` at commit af77c4a, 2026-12-21, `doc/notes/trim_table-bench.md`, which lists every code at each corner's own supply and temperature too).

## Output conductance, headroom and pin loads

Each unit cell's output resistance, with the switch in the stack, reads 145 to 183 Mohm over the 40 samples at slow in the CI run. At ss, 1.62 V and 125 C the cascode leaves saturation at code 31 (common node below its saturation level by up to 0.13 V while switching), and the cell's resistance falls from 21.5 Mohm at code 16 to 2.50 Mohm. The model at that crossed corner shows the cost of the lower output resistance (`signoff sim benches/crossed/crossed.toml cascode_cost --corner ss_hot_low --schematic`, 2026-12-20): the worst of the 8 lowest grid records reads 38.669 dB at code 16 and 38.629 dB at code 31, and removing the output conductance moves it by 0.004 dB, both under the 0.1 dB that the headroom budget allows. The bias was left as it is, because keeping the cascode saturated there would take vbc 0.07 to 0.13 V lower at every corner, beyond the source transistor's 0.10 V margin (`doc/crossed_corners.md`, `doc/notes/bias-design.md`).

The lowest output at code 31 is 0.905 V at ss, 1.62 V, 125 C and 0.897 V at ff with high passives and 125 C, from array_block at the six crossings of the specification's ranges (run 4 of `doc/crossed_corners.md`, array as schematic).

At trim code 31 the cell's cascode leaves saturation at ss, 1.62 V and 125 C, and each output's cell current then falls by 0.194% as the count of cells on that side goes from 1 to 64. Both outputs sag alike, so the differential current departs from a straight line through its end points by at most 0.0056 of one cell's step. Played through this measured transfer, no record of the rejection grid loses rejection (worst 38.868 dB, as through a straight transfer). At ss, 1.62 V, -40 C and at ff, 1.98 V, 125 C the sag is 0.013% and 0.007%. These come from a dc sweep of bias, extracted array and loads against the count of cells on each side (`signoff sim benches/crossed/crossed.toml cascode_transfer --corner ss_hot_low,slow,fast`, commit 5463e02, 2026-12-21, run 5 of `doc/crossed_corners.md`), so the model keeps one output conductance a cell.

The iref pin sits at 0.954 / 1.031 / 0.871 V at tt / slow / fast in the pins bench of the CI run, and at 0.872 to 1.032 V over the crossed corners (bias_block), so the reference source must reach 0.87 to 1.03 V.

The pin loads in the pin table hold the devices on the pin only: clk 27.8 to 38.0 fF, din 1.0 to 1.2 fF and rst_n 27.8 to 33.5 fF from slow to fast in the CI run. The top carries no wiring on the pin nets, so a placed macro adds its own.

## Stretch row

The stretch row asks for 45 dB of rejection. The weights come from an exact search of every set of 32 even and 32 odd units on the input grid (`make coefficients`, `doc/coefficients.md`): the best set with taps of 8 units or fewer, the chosen one, reaches 38.87 dB with ideal units, and the best set with no limit on a tap 39.08 dB. 45 dB needs 54 units a sign with 16 taps. Three attempts on the model at slow (`doc/stretch_attempts.txt`) read 37.36 dB for the first weights, 38.66 dB for the chosen weights and 37.62 dB for the best set on the three fixed tones, so no sample can reach the row in this architecture.

## Model

The real-number model (model/crosstap_fir_dac_model.sv) gives each tap its own current, its own switching instants for rising and falling data and the charge that each of its transitions puts on either output, each output its load, capacitance and the units' output conductance, and integrates each output exactly over every clock period. Its parameters come from one ngspice run of the clock driver, latches, extracted array, bias and loads at the corner and sample (`doc/notes/model-design.md`). Its switching charge comes per unit and cell direction from whole periods of that run, referred to the run's own settled currents. It is held against the transistors three times: on the impulse response at the same trim code (model_match), on each period's differential charge of the convert record after one common gain and delay are removed (charge_error), and on each side's two-period toggle charge of the convert record's preamble (toggle_error), which a common delay cannot absorb.

## Plots

![Impulse response against the coefficients at tt, slow and fast](impulse_corners.png)

![Model output spectrum against the ideal 1-bit hold](model_spectrum.png)

![Rejection of the 40 mismatch samples at slow](rejection_samples.png)

![Settling of the extracted array at slow](settle_slow.png)

![Full scale against trim code at tt, slow and fast](fullscale_codes.png)

![Layout of the unit array](unit_array_layout.png)

Each plot names the run that made it by its command and commit, with the date of the files it read. `make datasheet-plots` redraws the first four from a whole signoff run, and the full-scale plot from `make trim-table`.
