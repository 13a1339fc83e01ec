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

Every figure below comes from one whole CI run, `bash .ci/run` in a clean clone of commit d1120b5 on 2026-12-20 at 14:48 UTC, which ran `signoff run` on `signoff/crosstap.toml` and `signoff/unit_array.toml`. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, low). The source column says what was simulated: "extracted array" means the unit array as its Magic extraction (capacitance only) with the clock driver, latches, register, bias and loads as transistor schematics, "model" the real-number model with parameters from block runs on the same netlists, "RTL" the register and model in Icarus, and "routed" the register after the stock OpenROAD flow.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Impulse response against the coefficients after trim, worst tap (% of 2 mA) | 3 | 0.035 | 0.058 | 0.007 | extracted array |
| Bitstream to output, RMS error against the ideal FIR (%) | 3 | 0.084 | 0.111 | 0.078 | extracted array |
| Full scale at code 16, at -40 / 27 / 125 C (% from 2 mA) | 20 | 0.27 / 0.22 / 0.16 | 0.40 / 0.35 / 0.36 | 0.15 / 0.09 / 0.00 | extracted array |
| Full scale with the code set at 27 C, at -40 / 27 / 125 C (%) | 2 | 0.27 / 0.22 / 0.16 | 0.40 / 0.35 / 0.36 | 0.15 / 0.09 / 0.00 | extracted array |
| Settling of each output to half an LSB, 1 pF a side (ns) | 2.5 | | 2.231 | | extracted array |
| Rejection of the shaped noise, DC to 60 MHz, share of 40 mismatch samples at 38 dB or more | 0.95 | | 1 (40 of 40) | | model |
| Rejection at 45 dB, stretch (share of 40 samples) | 0.95 | | 0 | | model |
| Power while converting (mW) | 9 | 5.354 | 4.636 | 6.287 | extracted array |
| Model against the transistor impulse, worst tap (% of 2 mA) | 2 | 0.0073 | 0.0074 | 0.0067 | model and extracted array |
| Self-checking RTL bench, mismatches | 0 | 0 | | | RTL |
| Outputs unknown after reset | 0 | 0 | | | RTL |
| Worst setup slack at the slow and fast Liberty corners, 5% derate (ns) | 0 or more | 0.425 | | | routed |
| Worst hold slack, the same (ns) | 0 or more | 0.210 | | | routed |
| Detailed-routing violations | 0 | 0 | | | routed |

The full-scale rows are trimmed at the corner's process, 1.8 V and 27 C, where every corner picks code 16 without mismatch, so the two full-scale rows read alike. Power is the specification's row at tt only, and the slow and fast figures are the same bench's readings. The model's rejection in the 40 samples reads 38.90 dB at worst (third lowest 39.09 dB, median 39.45 dB, best 39.87 dB), against 39.64 dB for the ideal quantized weights.

The project adds its own rows, in the same run:

| Row | Limit | Result | Source |
|---|---|---|---|
| din setup at the clk pin (ns, negative: din may change after the edge) | -2.5 to 2 | -0.25 / -0.35 / -0.25 at tt / slow / fast | extracted array |
| din hold at the clk pin (ns) | 2 | 0.20 / 0.30 / 0.20 | extracted array |
| Rejection of the measured impulse's FIR (dB) | 38 or more | 39.617 / 39.616 / 39.620 | extracted array |
| Static rejection of the block-run tap currents, share of 40 samples at slow | 0.95 | 1 (39.09 to 40.08 dB) | extracted array |
| One cell over the sample's mean unit, sigma/mean, 40 samples at slow | 0.008 | 0.0045 | extracted array |
| Full scale with mismatch, 10 samples a corner, worst of -40, 27 and 125 C (%) | 20 untrimmed, 2 trimmed | 2.47 untrimmed, 0.91 trimmed | extracted array |
| Impulse with mismatch, 3 samples at slow (%) | 3 | 0.037, 0.149, 0.142 | extracted array |
| Tap skew over taps 2 to 13, 40 samples at slow (ps) | 10 | 3.53 to 7.45 | extracted array |
| Model's rejection of its impulse less the transistors' (dB) | 0.5 | 0.023 / 0.024 / 0.020 | model and extracted array |
| Model's rejection at slow without mismatch (dB) | 38 or more | 39.44 | model |

## Timing

| Figure | Value |
|---|---|
| din sampled | on the rising edge of clk, through the clock driver, about 0.2 to 0.35 ns after the edge at the pin. The pins bench reads setup -0.25 / -0.35 / -0.25 ns and hold 0.20 / 0.30 / 0.20 ns at tt / slow / fast, in 50 ps steps of the din edge. |
| din changes | on the falling edge of clk, which leaves more than 2 ns on either side of the sampling instant |
| Cells switch | 0.21 ns at tt (`signoff sim signoff/crosstap.toml model --corner tt --samples 0`, 2026-12-20) and 0.30 ns at slow (the 40 samples) after the falling edge at the clk pin, at the dp/dn crossing of taps 2 to 13 |
| Latency | a bit sampled on a rising edge reaches tap 0 at the next falling edge, so tap k carries it from falling edge k after its own, and the output settles to half an LSB within 2.23 ns of that edge |
| Reset | rst_n low clears the register at once. The latches pass the cleared register while clk is low, so from the next falling edge every tap holds 0, even taps steer to outn and odd taps to outp, and the differential output is zero. At power-up the latches are unknown until the first falling edge. |

The register is simulated from the kit's SPICE netlist of sky130_fd_sc_hd__dfrtp_1, which has no junction areas or internal wiring. Its clock-to-q reads 527 and 470 ps at ss, 1.60 V and -40 C against 826 and 862 ps in the kit's Liberty (register_block bench), so the setup and hold figures above are slightly optimistic. With the Liberty's own figures din must be stable from about 0.03 to 0.32 ns after the rising edge at the pin at ss, still far inside the 2 ns rows.

## Power by supply

| Supply | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| vdda (bias) | 0.174 | 0.156 | 0.192 |
| vddd (register, clock driver, latches) | 1.540 | 1.201 | 2.091 |
| vldp and vldn (loads and array) | 3.593 | 3.227 | 3.960 |
| iref | 0.048 | 0.052 | 0.044 |
| Total | 5.354 | 4.636 | 6.287 |

These are averages over the 24 modulator bits of the convert bench at 0.5 of full scale, with code 16.

## Noise

ngspice has no periodic noise analysis, so the output noise is an estimate. The model bench runs .noise on the block deck at rest (every unit on one side) from 100 kHz to 60 MHz. At slow it reads 0.83 uA RMS of differential output current in that band (median of 40 samples), an average density of about 107 pA per root hertz, or about -142 dB of a full-scale sine per hertz. The model adds it as a white, seeded random current of 1.07 uA RMS a period, which puts the same power in the band. That lies about 25 dB below the shaped noise left in the band, so it lowers the rejection by 0.01 to 0.02 dB, and the SINAD of the quietest tone (0.25 of full scale) by 0.9 dB (one model run at slow without mismatch, with and without the noise, 2026-12-20).

## Trim

Full scale follows the 5-bit trim code as full scale x (56 + code) / 72, within 0.035% of 2 mA at every code at 1.8 V and 27 C. One step is 1.38% of 2 mA, so the code set at 27 C leaves at most 0.7% plus drift. Without mismatch code 16 is nearest 2 mA at every corner. With mismatch the search picks 15 or 16 in the full-scale samples, and 15, 16 or 18 in the impulse samples.

| Code | tt (mA) | slow at 1.8 V, 27 C (mA) | fast at 1.8 V, 27 C (mA) |
|---|---|---|---|
| 0 | 1.5526 | 1.5521 | 1.5532 |
| 8 | 1.7741 | 1.7736 | 1.7748 |
| 15 | 1.9680 | 1.9674 | 1.9687 |
| 16 | 1.9956 | 1.9950 | 1.9964 |
| 17 | 2.0233 | 2.0227 | 2.0241 |
| 24 | 2.2171 | 2.2164 | 2.2179 |
| 31 | 2.4108 | 2.4100 | 2.4116 |

The table comes from the trim_table bench without mismatch (`make trim-table`, 2026-12-20 13:20 UTC, `doc/notes/trim_table-bench.md`, which lists every code at each corner's own supply and temperature too).

## Output conductance and pin loads

Each unit cell's output resistance, with the switch in the stack, reads 206 Mohm at tt without mismatch, 147 to 179 Mohm over the 40 samples at slow, and 21.4 Mohm at ss, 1.62 V and 125 C, the worst case (`signoff sim benches/crossed/crossed.toml model --corner ss_hot_low`, 2026-12-20, rejection 39.41 dB there). All 64 units on one output then add about 3 uS against the load's 3.6 mS. The model takes the conductance from its block run at each corner and sample.

The clk pin loads its source with 77 to 92 fF (slow to fast), din with about 1 fF and rst_n with 28 to 34 fF, from the pins bench of the same CI run.

## Stretch row

The stretch row asks for 45 dB of rejection. The weights come from an exact search of every set of 32 even and 32 odd units on the input grid (`make coefficients`, `doc/coefficients.md`): the best set with taps of 8 units or fewer, the chosen one, reaches 38.87 dB with ideal units, and the best set with no limit on a tap 39.08 dB. 45 dB needs 54 units a sign with 16 taps. Three attempts on the model at slow (`doc/stretch_attempts.txt`) read 37.20 dB for the first weights, 38.65 dB for the chosen weights and 37.68 dB for the best set on the three fixed tones, so no sample can reach the row in this architecture.

## Model

The real-number model (model/crosstap_fir_dac_model.sv) gives each tap its own current, its own switching instants for rising and falling data and the charge that each of its transitions puts on either output, each output its load, capacitance and the units' output conductance, and integrates each output exactly over every clock period. Its parameters come from one ngspice run of the clock driver, latches, extracted array, bias and loads at the corner and sample (`doc/notes/model-design.md`). It is held against the transistors twice: on the impulse response at the same trim code (model_match), and on each period's differential charge of the convert record after one common gain and delay are removed (charge_error).

## Plots

![Impulse response against the coefficients at tt, slow and fast](impulse_corners.png)

![Model output spectrum against the ideal 1-bit hold](model_spectrum.png)

![Rejection of the 40 mismatch samples at slow](rejection_samples.png)

![Settling of the extracted array at slow](settle_slow.png)

![Full scale against trim code at tt, slow and fast](fullscale_codes.png)

![Layout of the unit array](unit_array_layout.png)

Each plot names the run folder and the date of the files it read. `make datasheet-plots` redraws the first four from a whole signoff run, and the full-scale plot from `make trim-table`.
