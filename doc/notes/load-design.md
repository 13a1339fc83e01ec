# Load (crosstap_load)

Each output has six sky130_fd_pr__res_high_po_2p85 segments in parallel, from vldp to outp and from vldn to outn, with the bodies on vss. Each segment is l=11.91 um, 4.2 squares, and reads 1.5 kohm at tt, so a side reads 250 ohm. Every segment is its own instance and draws its own mismatch.

| Pin | Direction | Function |
|---|---|---|
| outp, outn | output | Array outputs |
| vldp, vldn | supply | Load returns, tied to vdda in use |
| vss | ground | Resistor bodies |

## Sizing

The simulator uses the kit's scalable res_high_po model for the fixed-width devices. A segment is a head resistor of 345.8 ohm um divided by the width plus 0.156 um, with no temperature coefficient, in series with a body of 325 ohm per square over the drawn length plus 0.247 um, which carries the temperature coefficient. Two segments of l=2 and l=20 um in the block testbench give the resistance at zero length (the head and the 0.247 um) by extrapolation:

- at w=2.85 um the zero-length resistance is 143.2 ohm at tt, of which 114.8 ohm is the head by the model's formula, and the body adds 113.9 ohm per um;
- a 1.5 kohm segment then needs l=11.91 um, and the zero-length part is 9.5% of it (the head alone 7.7%).

The first load, one res_high_po_5p73 of l=3.13 um a side, had 72.8 ohm at zero length in its 250 ohm (29%, the head alone 24%), so the head's spread and its missing temperature coefficient set a quarter of the load.

A side carries 2 mA at code 16 and 2.42 mA at code 31. Spread over six segments of 2.85 um, that is 0.117 and 0.141 mA per um of width, against 0.42 mA per um in the first load. At 2.42 mA a side dissipates 1.46 mW in about 204 um2 of poly. The models include no self-heating, so this has not been simulated.

The poly's capacitance to the substrate grows with the poly area, which grows with the square of the total width for a fixed resistance. Eight segments of 16.30 um (5.7 squares, head 5.7%, 0.106 mA per um) put 20.6 fF more on each output than the first load (c_out_ff 121.93 against 101.31 fF at tt, array_block, 2026-12-20, schematic). The array and its wiring already exceed the 150 fF budget, so six segments were taken, which add 11.1 fF.

## Results

Schematic figures from the block testbench, `signoff sim signoff/crosstap.toml array_block --corner CORNER`, run on 2026-12-20 with the array as schematic (`--schematic` once the array's layout key was in place). The resistance is read with 2 mA in the outp side. The noise is the output density of a separate load at 1 MHz. It matches the thermal noise of the measured resistance at every corner (2.036, 1.884 and 2.231 nV/rtHz from 4kTR), so the poly resistors make noise in ngspice. The load's capacitance is that of a second load, driven at outp with its returns at ac ground, at 100 MHz. The array total is the testbench's c_out_ff, the whole capacitance on outp less the 1 pF MIM.

| Figure | tt, 27 C | slow (res high), -40 C | fast (res low), 125 C |
|---|---|---|---|
| Resistance of a side (ohm) | 249.96 | 275.76 | 226.44 |
| Change from tt | | +10.3% | -9.4% |
| One segment (ohm) | 1499.8 | 1654.6 | 1358.7 |
| Zero-length share of a segment | 9.5% | 9.7% | 9.3% |
| Noise (nV/rtHz) | 2.036 | 1.884 | 2.231 |
| Load's own capacitance on an output (fF) | 12.7 | 15.1 | 10.2 |
| Whole capacitance on outp less the MIM (fF) | 112.4 | 122.3 | 102.2 |
| Settling of the block, worst output and direction (ns) | 1.36 | 1.72 | 1.07 |

One array_block run takes 1.2 to 1.5 minutes of one core.

At the crossings of supply, temperature, process and passives the load spans 207.1 ohm (res low, -40 C) to 301.6 ohm (res high, 125 C), -17.2% to +20.7% (Crossed corners, Array and loads).

The first load, against the present one, in the same testbench on 2026-12-20. The tt figures of the first load come from `signoff sim` before the change; the slow and fast ones from the same run decks with the first load put back (scratch copies, not kept). The first load's own capacitance at tt was not simulated, and the model's area formula gives 1.6 fF.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Resistance of a side (ohm) | 250.05 | 249.96 | 277.14 | 275.76 | 224.90 | 226.44 |
| Load's own capacitance on an output (fF) | | 12.7 | 1.9 | 15.1 | 1.3 | 10.2 |
| Whole capacitance on outp less the MIM (fF) | 101.3 | 112.4 | 109.1 | 122.3 | 93.2 | 102.2 |
| Settling of the block (ns) | 1.35 | 1.36 | 1.71 | 1.72 | 1.05 | 1.07 |
| Lowest output at code 31 (V) | 1.200 | 1.200 | 0.956 | 0.959 | 1.440 | 1.436 |

In the whole macro at slow, with the array extracted, the settling time is 2.283 ns with this load (`signoff sim signoff/unit_array.toml array_settle --corner slow --out build/corners_array_settle`, 2026-12-20) and 2.276 ns with the first load put back in a copy of the same run deck (not kept), against the 2.5 ns row. The extracted array itself puts about 222 fF on each output at slow, so the load's 15 fF is a small part of the settling time.

## Not run

- Layout. The segments' heads, contacts and the metal that joins them are not drawn, so the head resistance is the model's.
- Mismatch of the load. Both sides carry the same current pattern in turn, and the testbench reads currents in the vldp and vldn sources, so a load mismatch moves only the output voltages.
- Self-heating, which the models do not include.
