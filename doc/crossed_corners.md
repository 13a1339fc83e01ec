# Crossed corners

The signoff corners pair slow transistors with low supply, cold and high passives, and fast transistors with high supply, heat and low passives. The specification's rows hold over 1.62 to 1.98 V and -40 to 125 C for every process, so we ran each block's shortest testbench, and the settling and fullscale testbenches of the macro, at the crossings of those ranges. These runs are outside CI. `make crossed-corners` repeats them from the configuration benches/crossed/crossed.toml.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors | What it stresses |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | high | slow devices with the largest gate swing |
| ss_hot_low | ss | 1.62 | 125 | high | the lowest headroom of the cell stack, with the hot load at its highest |
| ff_hot_low | ff | 1.62 | 125 | low | fast, leaky devices at low supply |
| ff_cold_high | ff | 1.98 | -40 | low | the fastest register and the smallest hold margin |
| ss_passives_low | ss | 1.62 | -40 | low | slow devices with a low bias resistor and small capacitors |
| ff_passives_high | ff | 1.62 | 125 | high | the largest load at the lowest supply, the lowest output level |

The crossed configuration gives the unit array its layout, as signoff/crosstap.toml does, so array_block, array_settle and fullscale simulate the array extracted from build/gds (C only) and everything else as schematic. latch_block and bias_block hold no part of the array. The first run of the day had the array as schematic, and its array_block and settle figures are kept below beside the extracted ones. No mismatch sample was run. The block testbenches are those of the block notes, and array_block carries the six-segment load.

## Runs

| Run | Command | Date | CPU, one core a run |
|---|---|---|---|
| 1, array as schematic | `make crossed-corners` with the configuration as it then stood (settle in place of array_settle, no layout) | 2026-12-20 | latch_block 114 to 160 s, bias_block 3 to 7 s, array_block 55 to 105 s, settle 210 to 350 s a corner, 56 minutes in all with the failed fullscale runs |
| 2, array extracted | `signoff sim benches/crossed/crossed.toml array_settle array_block fullscale --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high -j 2 --out build/crossed2` | 2026-12-20 | array_settle 263 to 452 s, array_block 119 to 183 s, fullscale 49 to 86 s a corner, 53 minutes in all |
| 3, array redrawn with 89 fF of output wiring | `signoff sim benches/crossed/crossed.toml array_settle --corner ss_hot_low` and `--corner ff_passives_high,ss_cold_high -j 2 --out build/crossed3`, with the settle reading that takes its expected step from each side's load | 2026-12-20 | array_settle about 5 minutes a corner |
| 4, tap weights of set A, array as schematic, clock driver with its pin buffer | `signoff sim benches/crossed/crossed.toml bias_block --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high -j 1`, the same for array_block with `--schematic`, and `signoff sim benches/crossed/crossed.toml cascode_cost --corner ss_hot_low --schematic` | 2026-12-20 | bias_block about 6 s, array_block 101 to 182 s a corner, cascode_cost 4.5 minutes |
| 5, side currents against the count of cells, array extracted | `signoff sim benches/crossed/crossed.toml cascode_transfer --corner ss_hot_low,slow,fast -j 2 --out build/cascode_transfer_run` on commit 5463e02, after `make layout` (GDS md5 8a7bc217) | 2026-12-21 | 2.1 to 3.0 minutes of ngspice and about 1.3 minutes of grid playback a corner, 8.1 minutes on two cores and 12.0 core-minutes in all |

In run 1 every fullscale run stopped with a Python error, because the trim search module was being changed in the working tree at the time. Run 2 repeated fullscale once the module and the testbench agreed. Run 2 read the GDS that `make layout` had written at 09:04 that day (md5 e4f95a35), without rebuilding it. `make crossed-corners` now builds the layout, then runs latch_block, bias_block, array_block, array_settle and fullscale at the six corners, about 70 minutes of one core, or 35 minutes on two.

## Clock driver, latches and register (latch_block)

Run 1.

| Figure | Budget | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| clk pin falling to clkl_b rising (ps) | | 61 | 66 | 54 | 50 | 83 | 54 |
| clks rising after clkl_b falling (ps) | 60 or more | 186 | 260 | 195 | 143 | 275 | 195 |
| clk pin to dp/dn crossing (ns) | 0.6 | 0.177 | 0.239 | 0.187 | 0.138 | 0.266 | 0.187 |
| Lowest crossing (V) | 1.3 at 1.62 V | 1.768 | 1.450 | 1.416 | 1.743 | 1.485 | 1.416 |
| Lowest switch common node (V) | 0.45 | 0.890 | 0.653 | 0.716 | 0.969 | 0.595 | 0.716 |
| Tap-to-tap skew, no mismatch (ps) | 10 | 0.03 | 0.04 | 0.10 | 0.02 | 0.01 | 0.10 |
| Hold time, lowest tested (ps) | 40 | -160 | -160 | -160 | -160 | -160 | -160 |
| d change after clkl_b falls (ps) | | 403 | 601 | 403 | 288 | 631 | 403 |
| Hold margin (ps) | | 563 | 761 | 563 | 448 | 791 | 563 |
| Largest move of a held output (mV) | | 2.09 | 2.10 | 2.47 | 2.27 | 1.49 | 2.47 |
| Latch power (mW) | | 1.91 | 1.34 | 1.39 | 1.92 | 1.25 | 1.39 |

Every budget holds. The lowest crossing, 1.416 V at ff and 125 C, is the lowest of any corner run so far, and still 0.12 V above the 1.3 V that the cell stack needs at 1.62 V. The smallest hold margin, 448 ps at ff_cold_high, is where the register is fastest. ss_passives_low and ff_passives_high repeat slow and ff_hot_low for this testbench, because it holds no kit resistor or capacitor.

## Bias (bias_block)

Run 1.

| Figure | Budget | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| Cell current, code 0 / 16 / 31 (uA) | 0.8 to 1.2 of code 16 | 24.35 / 31.30 / 37.82 | 24.32 / 31.24 / 37.66 | 24.34 / 31.28 / 37.77 | 24.37 / 31.33 / 37.84 | 24.29 / 31.22 / 37.70 | 24.34 / 31.27 / 37.76 |
| Largest step (%) | 1.4 | 1.388 | 1.387 | 1.387 | 1.388 | 1.388 | 1.387 |
| Monotonic | yes | yes | yes | yes | yes | yes | yes |
| Drift at code 16 over supply and temperature (%) | 1.2 | 0.18 | 0.18 | 0.21 | 0.21 | 0.22 | 0.18 |
| Kick at code 31 (LSB) | 0.1 | 0.0002 | 0.0005 | 0.0003 | 0.0003 | 0.0004 | 0.0003 |
| Switch common node at DC (V) | | 0.929 | 0.679 | 0.754 | 1.013 | 0.625 | 0.754 |
| Common node that keeps the cascode saturated (V) | | 0.503 | 0.746 | 0.706 | 0.471 | 0.496 | 0.706 |
| Unit source margin above vdsat (V) | | 0.120 | 0.103 | 0.090 | 0.095 | 0.111 | 0.090 |
| Cell output resistance at the cascode drain (Mohm) | 2 | 17.4 | 5.6 | 5.7 | 13.2 | 16.8 | 5.7 |

Every budget holds. At 125 C the cascode needs 0.71 to 0.75 V on the common node to stay saturated, not the 0.45 V of the plan, and at ss_hot_low the common node sits at 0.679 V at DC, below that. The cascode then works in its linear region and the switch, which stays saturated with its drain at the output, takes over as the cascode. The unit source keeps 0.1 V above its vdsat, the cell current at the array's output stays within 0.2% (31.19 uA against 31.25 uA, array_block below), and the array's output resistance stays at 40 Mohm, so no row moves. The bias testbench's loss at 0.45 V (5% at 125 C against 0.4% cold) shows what would follow if the node fell that far.

## Array and loads (array_block)

Run 2, array extracted, except where a row says run 1.

| Figure | Budget | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| Load resistance (ohm) | 250 at tt | 275.8 | 299.3 | 226.4 | 208.7 | 207.1 | 301.6 |
| Change from 250 ohm | -15 to +14% (resistor corner) | +10.3% | +19.7% | -9.4% | -16.5% | -17.2% | +20.7% |
| Load noise at 1 MHz (nV/rtHz) | | 1.884 | 2.565 | 2.231 | 1.639 | 1.633 | 2.575 |
| Capacitance on outp less the MIM (fF) | 150 of array | 232.8 | 243.0 | 223.2 | 218.4 | 231.1 | 229.9 |
| The same, array as schematic, run 1 (fF) | | 117.5 | 128.5 | 107.0 | 101.6 | 116.2 | 113.5 |
| The load's own share (fF) | | 15.1 | 15.1 | 10.2 | 10.2 | 10.3 | 15.0 |
| Output resistance of a cell through its switch (Mohm) | 2 | 210 | 40 | 62 | 138 | 115 | 62 |
| Cell current, code 16 (uA) | 31.25 | 31.22 | 31.17 | 31.21 | 31.23 | 31.19 | 31.20 |
| Full scale (mA) | | 2.000 | 1.997 | 1.999 | 2.001 | 1.998 | 1.998 |
| Settling of the block (ns) | | 1.97 | 2.16 | 1.25 | 1.18 | 1.15 | 2.15 |
| Lowest output at code 31 (V) | | 1.319 | 0.905 | 1.078 | 1.479 | 1.124 | 0.898 |
| Lowest switch common node at code 31 (V) | 0.45 | 0.863 | 0.625 | 0.692 | 0.955 | 0.556 | 0.677 |

The extracted array puts 208 to 228 fF of its own on each output, against 91 to 113 fF as schematic and a budget of 150 fF. This is the array's wiring, and it holds at the signoff corners too (237.2 fF on outp at slow, `signoff sim signoff/crosstap.toml array_block --corner slow`, 2026-12-20). It is the largest term in the settling times below.

The resistor corner of the plan (-15% to +14%) is taken at one temperature. The load's temperature coefficient adds to it at the crossings, from -17.2% with low resistors at -40 C to +20.7% with high resistors at 125 C. The lowest output, 0.898 V at ff_passives_high, is below the 0.96 V that the plan's headroom budget assumed (277 ohm), but the common node stays 0.23 V above 0.45 V there.

## Macro rows

| Row | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| settling, 1 pF per side, array redrawn (array_settle, run 3) (ns) | 2.5 | 2.148 | 2.430 | | | | 2.370 |
| settling, 1 pF per side, array extracted (array_settle, run 2) (ns) | 2.5 | 2.199 | 2.486 | 1.476 | 1.309 | 1.422 | not measured (2.427) |
| settling, array as schematic (settle, run 1) (ns) | 2.5 | 1.944 | 2.229 | 1.300 | 1.144 | 1.262 | not measured (2.163) |
| fullscale_untrimmed, code 16 (%) | 20 | 0.222 | 0.364 | 0.228 | 0.146 | 0.428 | 0.259 |
| fullscale_trimmed (%) | 2 | 0.222 | 0.364 | 0.228 | 0.146 | 0.428 | 0.259 |
| Trim code | | 16 | 16 | 16 | 16 | 16 | 16 |
| Lowest switch common node in the settle run, extracted (V) | 0.45 | 0.864 | 0.628 | 0.689 | 0.966 | 0.548 | 0.683 |
| Bias kick one period after a full-scale step, extracted (LSB) | 0.1 | 0.038 | 0.023 | 0.009 | 0.017 | 0.020 | |

The specification sets the settling row at slow and cold, where array_settle reads 2.283 ns at the signoff slow corner on the same GDS (`signoff sim signoff/unit_array.toml array_settle --corner slow --out build/corners_array_settle`, 2026-12-20, 5.4 minutes of one core). The crossings show the margin elsewhere and bind nothing. The slowest is ss_hot_low, at 2.486 ns in run 2 and 2.430 ns on the redrawn array of run 3, because the hot load reads 299 ohm instead of 276 ohm, and the array's junctions and the extracted wiring both add capacitance. ff_passives_high, with the same load and faster devices, reads 2.370 ns in run 3. fullscale is a DC reading, and the extraction holds capacitance only, so its figures match, within 0.001 points, those of two earlier fullscale runs of the same day with the array as schematic (`--out build/crossed_fullscale` and `build/crossed_fullscale2`).

At ff_passives_high the settle reading stopped with an error in runs 1 and 2. The load reads 301.6 ohm there, so a full-scale step is 0.601 V, and the reading then accepted a step only within 20% of the 0.5 V that 250 ohm gives. A reading of the same record with the expected step set to 0.6 V, and the same 3.9 mV band, gives the figures in brackets (a separate script, not kept). The failure was the reading's, not the circuit's. The reading now takes the expected step from each side's own load, read where it carries full scale, and run 3 measures the corner.

## Set A, the pin buffer and the cascode at code 31 (run 4)

Run 4 followed the change of the tap weights to set A (1, 2, 3, 4, 4, 4, 4, 4, 5, 6, 7, 7, 6, 4, 2, 1) and of the clock driver to three stages with a pin buffer. The array's layout was being redrawn for seven switch pairs a tap, so array_block and cascode_cost ran with the array as schematic.

| Figure | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| iref pin at code 16, bias_block (V) | 1.032 | 0.989 | 0.872 | 0.923 | 0.966 | 0.945 |
| Lowest output at code 31, array_block (V) | 1.318 | 0.905 | 1.077 | 1.479 | 1.124 | 0.897 |
| Lowest switch common node at code 31, taps 2 to 13, array_block (V) | 0.842 | 0.618 | 0.680 | 0.924 | 0.543 | 0.667 |
| Common node that keeps the cascode saturated at code 31, bias_block (V) | 0.503 | 0.746 | 0.706 | 0.471 | 0.496 | 0.706 |
| Load resistance, array_block (ohm) | 275.8 | 299.3 | 226.4 | 208.7 | 207.1 | 301.6 |
| Settling of the block, array_block (ns) | 1.71 | 1.93 | 1.08 | 0.96 | 0.96 | 1.93 |

array_block raises its bench bias to 1.2 times the unit current for code 31 and reads the lowest output over the transient, switching included. cascode_cost runs the bias itself at code 31 and reads 0.902 V at ss_hot_low at dc, every unit of the output on, beside 1.024 V at code 16. The headroom budget expected 0.895 V at 125 C with a 300 ohm load.

The iref pin of the macro reads 0.954, 1.031 and 0.871 V at tt, slow and fast in the pins testbench (`signoff sim signoff/crosstap.toml pins --corner tt,slow,fast --schematic`, 2026-12-20), within 2 mV of bias_block at the same corners. Over every corner run, the reference source must therefore reach 0.87 to 1.03 V.

### Cascode out of saturation

At the three hot corners the common node at code 31 falls below the level that keeps the cascode saturated, by up to 0.13 V during switching at ss_hot_low and by 0.03 and 0.04 V at ff_hot_low and ff_passives_high. The cascode then works in its linear region and the switch above it carries the output resistance. We did not move the bias to avoid it (the bias note gives the reason) and measured the cost instead. cascode_cost plays the 8 grid records whose ideal rejection is lowest through the model, with the parameters of block runs at codes 16 and 31 at ss_hot_low, once with the output conductance that each run measured and once with none:

| Figure | Code 16 | Code 31 |
|---|---|---|
| Cell output resistance through its switch (Mohm) | 21.5 | 2.50 |
| Model rejection, worst of the 8 records (dB) | 38.669 | 38.629 |
| The same with no output conductance (dB) | 38.668 | 38.625 |

The cell's output resistance falls ninefold at code 31 and stays above the array's 2 Mohm budget. Removing the conductance moves the rejection by 0.004 dB, and the whole step from code 16 to code 31 moves it by 0.040 dB, both under the 0.1 dB that the architecture's headroom budget allows.

The model gives every cell one linear conductance, and 64 cells always conduct into one side or the other, so this comparison moves mostly the gain, which each record's normalisation removes. It cannot show a cell current that sags only when most cells sit on one side, a static nonlinearity in the count of cells. Run 5 measures that on the transistors.

### Side currents against the count of cells (run 5)

cascode_transfer holds bias, array and loads at trim code 31 and steps the count of cells steered to outp from 0 to 64 in one dc sweep, the array's tap inputs driven directly. The loads are the macro's: the 1 pF MIM capacitor of each side, the top's wire loads on the outputs, the array's ground resistor, and load supplies at the corner's supply. The array is the Magic extraction, which holds capacitance only. Each count is made of whole taps, and two families of subsets make it from opposite ends of the tap line (tap 0 first, then tap 15 first), which differ at 62 of the 65 counts.

The differential current of each period follows from the count on outp that the bits and the crossed weights give. The bench plays every one of the 432 grid records through the measured differential transfer and through a straight line with the same end points, and judges both as the static rejection does, each record normalised to its gain at its carrier. The offset of the end points is taken out of both, as the static rejection's taps leave out every current common to all patterns, and is printed. A positive loss is the line's figure less the measured one.

| Figure | ss_hot_low | slow | fast |
|---|---|---|---|
| Corner | ss, 1.62 V, 125 C, passives high | ss, 1.62 V, -40 C, passives high | ff, 1.98 V, 125 C, passives low |
| outp current with 0 / 32 / 64 cells on it (uA) | 0.002 / 1200.282 / 2397.534 | 0.000 / 1201.836 / 2403.486 | 0.002 / 1207.070 / 2414.039 |
| outn current with 0 / 32 / 64 cells on it (uA) | 0.002 / 1200.282 / 2397.534 | 0.000 / 1201.836 / 2403.486 | 0.002 / 1207.070 / 2414.039 |
| Cell current with all 64 cells on its side, less than with one (%) | 0.194 | 0.013 | 0.007 |
| Lowest output (V) | 0.9024 | 0.9572 | 1.4334 |
| Common node of the first cell of taps 0 and 15 over the sweep (V) | 0.659 to 0.700 | 0.611 to 0.646 | 1.081 to 1.122 |
| Largest departure from the end-point line, in differential steps of one cell | 0.0056 | 0.0002 | 0.0001 |
| Offset of the end points (% of full scale) | 0.0000 | 0.0000 | 0.0000 |
| Largest difference between the two families (uA) | 0.0000 | 0.0000 | 0.0000 |
| Worst of the grid through the line (dB) | 38.8675 | 38.8675 | 38.8675 |
| Worst of the grid through the measured transfer (dB) | 38.8677 | 38.8675 | 38.8675 |
| Rejection lost (dB) | -0.0002 | -0.0000 | -0.0000 |
| Largest loss on one record (dB) | -0.0000 | -0.0000 | -0.0000 |

The worst record is 0.36/102.00/seed_two at every corner, through the line and through the measured transfer, and the line's figure is the ideal weights' grid figure. At ss_hot_low the common node stays below the 0.746 V that keeps the cascode saturated (Bias), and a cell loses 0.194% of its current as its output falls from 1.609 V with one cell to 0.902 V with 64. The two sides sag alike with their own count, so the sag's even part cancels in the differential current, and what is left departs from a straight line by 0.42 uA at most, 0.0056 of a cell's differential step. No record loses rejection through it. Read again with more digits from the same sweep file (tap 0 first, a separate script not kept), every record of the grid gains between 0.00002 and 0.001 dB. At slow and fast the cascode stays saturated, and the sag is 0.013% and 0.007%.

The two families read the same currents to the last digit written. At dc a capacitance-only extraction leaves every cell on the same vbn, vbc, outputs and ground resistor, so a cell's current depends on the count alone. The drawn ground mesh is not in the extraction. Its drop gives each cell a fixed share by its place in the array, but the 64 cells always draw the same total, so that share does not move with the count.

The loss is far below the 0.1 dB of the headroom budget, so the cascode is left in its linear region at ss_hot_low. A table of each side's current against its count in the model would change its figures by less than 0.001 dB, so the model keeps its one conductance a cell.

## Failures

- settling at ff_passives_high: not measured in runs 1 and 2, because the settle reading's step check then rejected the 0.601 V step of a 301.6 ohm load. The reading was mended, and run 3 reads 2.370 ns on the redrawn array.
- fullscale in run 1: every corner stopped with a Python error while the trim search was being changed. The figures above come from run 2.
- The extracted array's capacitance on each output, 208 to 228 fF of its own in run 2, missed the array's 150 fF budget at every crossing, as it did at the signoff corners. The redrawn array carries 89 to 90 fF of output wiring instead of 123 to 125 fF, still above the budget with the devices, and its array_block figures were not run again. No row fails on it, and settling at ss_hot_low keeps 70 ps in run 3.

No block missed a row, so no block was changed for these corners.

## Not run

- `make crossed-corners` in its present form, as one command. Run 1 used its earlier form, and run 2 the testbenches that the change to the extracted array touches.
- Mismatch samples at the crossed corners.
- The convert, impulse and pins testbenches. The block testbenches cover their blocks, and convert takes 10 to 13 minutes a corner.
- In run 4, latch_block, fullscale and array_settle, and cascode_cost at any corner but ss_hot_low.
- In run 5, mismatch samples, trim codes other than 31, the three other crossed corners, and the schematic array.
- Supplies of vdda and vddd set apart from each other. Both follow the corner's supply.
