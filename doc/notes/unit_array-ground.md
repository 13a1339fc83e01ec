# Unit array: ground drop

The cells of the array return their current through a vss mesh. Each row's vss rail runs in metal 1 from the left spine to the right one, climbs through a via 1 strip along its whole length and a via 2 strip just above it, and meets a metal 3 strap, 1.8 um wide, that ends on a vss bus at either side. Each bus is 4 um of metal 3 and metal 4 joined by a via 3 strip along its length, and carries one vss port label on metal 4 at its middle, level with the centre of the eight core rows' rails. The extraction that signoff runs holds capacitance only, so the drop is the project's own figure.

## Method

`python3 -m crosstap.ground build/gds/crosstap_unit_array.gds` (also the `ground-drop` target, which `make layout` runs, and so CI) reads the drawn GDS with the klayout module and builds a resistor network of metal 1 to metal 4 and vias 1 to 3:

- Every merged metal shape is cut into rectangles and each rectangle into tiles of at most 0.5 um a side. Neighbouring tiles join through the sheet resistance between their centres, and each via cut joins the two tiles that hold its centre.
- Sheet and cut resistances, their tc1 and tc2, and tnom (30 C) come from the kit's ngspice files: sky130_fd_pr__model__r+c.model.spice (models sky130_fd_pr__res_generic_m1 to m4 and mrcvia to mrcvia3) and the corner files res_typical__cap_typical, res_high__cap_high and res_low__cap_low.
- Each port is a square of the bus's width centred on its vss label, held at 0 V, which stands for the macro's ground strap landing across the bus.
- Each unit cell (crosstap_unit) draws 2.417 mA / 64 = 37.8 uA, code 31, spread evenly over the metal 1 above its source contacts. Those are the contacts of the crosstap_source device on the side of its gate away from the cascode.
- Only the tiles joined to a port are solved. The command fails, and the build with it, if the GDS is missing or empty, holds no vss label or a label on no metal, holds other than 64 unit cells, has a cell source with no path to a port, or gives 1 mV or more at any of the nine corner and temperature points.

The network starts at the metal 1 over each source, so the source's own contacts are not in it (see Source contacts below). Substrate and local interconnect paths in parallel are left out, which can only raise the figure.

The tests (`tests/test_ground.py`) check a strip of known squares, touching rectangles, vias in parallel, a drawn cell whose strip gives its squares within 3%, that the source is taken on the side away from the cascode, and the failures above. Halving the tile to 0.25 um moves the drawn array's figure by under 0.2%.

## Results

`python3 -m crosstap.ground build/gds/crosstap_unit_array.gds` on the array drawn on 2026-12-20 with the tap-line trunk shields (98,806 tiles, about 6 s):

| Sheet resistance | Temperature (C) | Worst cell (mV) | Mean of 64 cells (mV) | Mean drop over full scale (ohm) |
|---|---|---|---|---|
| typical | -40 | 0.174 | 0.153 | 0.063 |
| typical | 27 | 0.225 | 0.198 | 0.082 |
| typical | 125 | 0.295 | 0.259 | 0.107 |
| high | -40 | 0.215 | 0.188 | 0.078 |
| high | 27 | 0.276 | 0.242 | 0.100 |
| high | 125 | 0.358 | 0.314 | 0.130 |
| low | -40 | 0.143 | 0.126 | 0.052 |
| low | 27 | 0.186 | 0.164 | 0.068 |
| low | 125 | 0.244 | 0.216 | 0.089 |

Every point stays below the 1 mV budget, the worst by a factor of 2.8. The metal 4 shields beside the tap-line trunks join every strap through a via 3, in parallel with the buses, and lowered the worst cell from 0.258 to 0.225 mV at 27 C and typical sheet resistance. On the drawing before the shields the worst cell sat in the lowest core row, as far from the ports as the cells of the top core row, and with both buses held at 0 V over their whole length it read 0.134 mV at 27 C, so the buses carried about half of the drop.

The same command on the array drawn before the mesh, with one vss label on the metal 1 spine at the top left corner, gives 43.5 mV worst and 34.4 mV mean at 27 C and typical sheet resistance (57.2 mV at 125 C), in line with the 19 to 40 mV that the design review estimated by hand at 2 mA. On the present placement without the mesh the figure is 69 mV, because the two empty pad slots of every row break the cells' own metal 1 rails between the pads and the grid. The row's rail in the top cell now runs unbroken from spine to spine.

## Source contacts

Neither the capacitance-only extraction nor the model holds the contacts of a cell's source, and the metal network starts above them. Each unit source is 6 um wide and has 17 licon cuts from diffusion to local interconnect and 16 mcon cuts on to metal 1 (counted from the drawn GDS). The ground command prints their resistance, the licon cuts and the mcon cuts each in parallel with the kit's cut resistances (models mrcn and mrcl1), and their drop at a cell's 37.8 uA at code 31, beside the network's figure and outside its 1 mV limit:

| Sheet and cut resistance | Temperature (C) | Contacts (ohm) | Drop (mV) |
|---|---|---|---|
| typical | -40 / 27 / 125 | 11.01 / 11.28 / 11.45 | 0.416 / 0.426 / 0.432 |
| high | -40 / 27 / 125 | 18.10 / 18.57 / 18.85 | 0.684 / 0.701 / 0.712 |
| low | -40 / 27 / 125 | 6.19 / 6.33 / 6.43 | 0.234 / 0.239 / 0.243 |

(`python3 -m crosstap.ground build/gds/crosstap_unit_array.gds` on 2026-12-21, array as drawn at commit 217896a.)

The contacts drop about twice what the metal does. They are the same in every cell, so they move no tap against another. They do move full scale, and that is cancelled by the bias: its unit source copy (xsr in crosstap_bias, w=6 l=3 at one cell current) sets vbn, and drawn like the cell's source it carries the same cuts at the same current density, so its gate-source voltage holds the same drop and the mirror cancels it to first order. What remains is the spread of the contact resistance and of the cell currents, a few per cent of 0.4 mV. The simulated bias is schematic and holds no contacts either, so the benches leave out both drops together. When the bias is drawn, its unit source copy must take the cell's source contacts exactly.

## In the top netlist

The top (crosstap_fir_dac) joins the array's vss pin to the macro's vss through one kit resistor, sky130_fd_pr__res_generic_m3 with w=20 l=35.1 (0.0817 ohm), which the command prints as the equivalent of the mean drop at 27 C and typical sheet resistance with the trunk shields (l=36.4 before them). The bias and every other block stay on the macro's vss, so the cells' sources sit the whole mean drop above the bias's ground. This is the conservative case for the full-scale rows, since the architecture senses the bias's reference at the array's centre. In ngspice at tt the resistor at l=36.4 read 0.0848 ohm at 27 C, 0.0648 ohm at -40 C and 0.1129 ohm at 125 C, within 1.5% of the network's own figures, because the model's tc1 is that of metal 3 while the vias in the network have lower coefficients. The benches that include the top (settle and every bench of the whole macro) carry it, and the block deck of the model copies it with vss as node 0. The full-scale trim procedure builds its own deck of bias, array and loads, and copies the resistor there too (crosstap/trim.py), so the full-scale rows see the drop at each temperature. At slow the full-scale error at code 16 moved from 0.398 / 0.349 / 0.364% to 0.492 / 0.448 / 0.468% at -40 / 27 / 125 C with it (`signoff sim signoff/crosstap.toml fullscale --corner slow`, 2026-12-20, before the trunk shields).

## Not done

- The bias is not drawn, so the cancellation of the source contacts rests on its unit source copy being drawn with the cell's contacts.
- The bias's reference ground has no separate line from the array's centre, which the architecture plans for the macro's layout.
- The macro's own straps to the two ports are not drawn, so their resistance is outside this figure.
