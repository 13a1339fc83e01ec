# Unit array (crosstap_unit_array)

The array holds 64 unit cells in 16 tap groups, with w = 1, 2, 3, 4, 4, 4, 4, 4, 5, 6, 7, 7, 6, 4, 2, 1 cells on tap k (set A of the architecture's tap weights). Each cell (crosstap_unit_cell) is a current source, a cascode and a switch pair, all nfet_01v8:

| Device | Size | Gate | Reason |
|---|---|---|---|
| Source | w=6 l=3 | vbn | Same size as the bias mirror unit. 31.25 uA at about 0.9 V of gate, 0.50% sigma at slow. |
| Cascode | w=6 l=0.5 | vbc | Low overdrive, so the common node can fall to 0.45 V. Output resistance above 100 Mohm. |
| Switch pair | w=2 l=0.15 | dp, dn | The load that the tap latch is designed for |

Every cell is its own instance, so each draws its own mismatch. Cells are named by tap and index (Xtap07_u3).

Every cell is wired alike, its dp switch to outp and its dn switch to outn. The top (crosstap_fir_dac) crosses dp and dn of every odd tap at the array's inputs, which gives those taps the negative sign. After reset every tap holds 0, so the 32 even units steer to outn and the 32 odd units to outp, and the differential output is zero.

Taps with fewer than 7 cells are padded with gate-only switch pairs (crosstap_switch_pad, drain, source and body on vss), so that every latch sees the switch gates of 7 cells, as many as the heaviest taps 10 and 11 have (see the pad charge note for their width). The array holds 48 such pairs, and every tap has at least one cell. A ring of 36 dummy cells (crosstap_dummy_cell, the unit cell's four devices with every terminal on vss, mid and common included) surrounds the 8 x 8 core in the 10 x 10 layout grid.

The schematic carries no wire-load capacitors. The extraction of the drawn array gives its wiring, and the top adds only the wiring outside the array.

## Ports

| Pin | Direction | Function |
|---|---|---|
| dp0, dn0 to dp15, dn15 | input | Switch gates of tap k. dp high steers the tap's cells to outp. |
| vbn | input | Source gates |
| vbc | input | Cascode gates |
| outp, outn | output | Summed cell currents, to the loads |
| vss | ground | Sources, bodies, pads and dummies. One port on each side bus. |

Device count: 256 nfet_01v8 in the 64 cells, 96 in the pads and 144 in the dummy ring, 496 in all.

## Results

Schematic figures from the block testbench (array_block). It holds the array, the loads and a 1 pF MIM capacitor per side. vbn comes from a cascoded reference of four cell replicas fed by a testbench current source. vbc comes from a replica cascode over a triode foot (w=2.5 l=3). dp and dn are PWL sources through 50 ohm with 100 ps edges, and each falling edge starts 60 ps after the rising one, so the pair crosses at 0.8 of vdd.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| Cell current, mean of 64 (uA) | 31.24 | 31.21 | 31.26 | 31.25 |
| Full scale (mA) | 1.9996 | 1.9979 | 2.0010 | 2 |
| Differential current, all taps 0 and all taps 1 (uA) | below 1e-8 | below 1e-8 | below 1e-8 | 0 |
| Cell output resistance (Mohm) | 150 | 115 | 162 | above 2 |
| Capacitance on outp, devices and load resistor (fF) | 101 | 109 | 93 | below 150 with wiring |
| Settling to 3.9 mV from the dp/dn crossing (ns) | 1.35 | 1.71 | 1.05 | |
| Lowest output at 1.2 x cell current (V) | 1.200 | 0.956 | 1.440 | about 0.96 at slow |
| Lowest common node at 1.2 x cell current (V) | 0.753 | 0.534 | 0.985 | above 0.45 at slow |

The cell current sigma was taken at slow with 30 mismatch samples, from 8 single cells that each have their own sense source. Pooled over the 240 cells, the sigma is 0.50% (about 0.45 to 0.54% at 95% confidence), within the 0.8% budget. The differential current with all taps at 0 has a sigma of 1.25 uA over the same samples, which is sqrt(64) x 0.50% x 31.25 uA, as expected for 64 independent cells. In the samples the lowest common node ranged from 0.514 to 0.527 V, and the settling from 1.69 to 1.75 ns.

The settling figure starts at the dp/dn crossing, so the 0.6 ns of the clock driver and latch come on top. It already holds the devices' own capacitance on each output (109 fF at slow), and every further 10 fF of wiring adds about 13 ps at slow (4.85 time constants of 277 ohm).

The headroom was also checked at ss and 1.62 V at 27 C and 125 C, where the load resistance is higher. At 1.2 x cell current the output falls to 0.941 and 0.911 V, the common node stays above 0.570 and 0.619 V, and the cell output resistance is 94 and 40 Mohm.

## Layout

The array is drawn by `layout/crosstap_unit_array.tcl` (`make layout`), which places the kit's nfet_01v8 generator cells from the placement table `layout/crosstap_unit_array_placement.txt` and writes `build/gds/crosstap_unit_array.gds`. `layout/placement.py` searched and wrote the table, and `tests/test_placement.py` checks it.

### Placement

Core rows r and 7 - r form a pair, and each pair holds two even taps of 8 cells together and two odd taps of 8 cells together. With set A the even weights pair up as {1, 7}, {3, 5}, {4, 4} and {6, 2}, and the odd ones as {2, 6}, {7, 1} and two pairs of 4. The inner rows 3 and 4 hold taps 0, 10, 11 and 15, rows 2 and 5 taps 2, 7, 8 and 13, rows 1 and 6 taps 1, 4, 6 and 9, and rows 0 and 7 taps 3, 5, 12 and 14. The taps of odd weight sit in the two inner pairs, because a split of their cells over two rows leaves them off the centre in y by the rows' distance over their weight. Taps k and 15 - k share a row pair where the weights allow it (0 and 15, 2 and 13, 7 and 8, 6 and 9, 3 and 12).

In each pair the even cells take four places in each row, with their columns summed to the centre, so each parity's centroid lies exactly at the array centre and the DC zero holds under any linear gradient. Among those placements `layout/placement.py` takes the one with the tap centroids nearest the centre, then the closest centroids of taps k and 15 - k, then the least rejection lost under a 3% gradient, scored on the 16 grid records of lowest ideal rejection. Every tap of even weight lies exactly at the centre. Taps 10 and 11 lie 0.10 pitch off it, tap 8 0.32, tap 2 0.53 and the single cells of taps 0 and 15 0.71, each as near as its weight allows. The cells of 0 and 15 are neighbours. Many placements tie on the centroids, so the last choice follows the scored grid, and a change of the grid's records can pick another table among equals. The table must then be searched again (`make placement`) and the array drawn again.

Each tap owns one track in each row of its pair, with 4 gates on one and 3 on the other (cells and pads), so every tap line carries 7 switch pairs. Every core row holds 8 cells and 6 pads, and two of its eight pad slots stay empty.

| Figure (`python3 -m pytest -s tests/test_placement.py`, 2026-12-20) | Value |
|---|---|
| Offset of the even-tap and odd-tap centroids from the centre | 0 and 0 |
| Ideal rejection, worst of the scored grid (crosstap.grid.taps_grid_rejection_db) (dB) | 38.87 |
| The same with a 3% gradient across the array in x / in y (dB) | 38.85 / 38.87 |

The test's mirrored table, the committed one with its lowest core row mirrored left to right, keeps every tap's cell count but leaves 0.10 unit at DC under a 3% gradient in x, and the centroid check refuses it.

### Drawing

| Part | Drawing |
|---|---|
| Unit cell, 7.4 x 18.45 um | Source and cascode turned so that their 6 um run along the row and share the mid diffusion. The two switches stand above them, each source strip joined to the cascode drain, each gate contact on top. The switches' diffusion contacts cover the middle 40% of each strip, and their metal 1 the middle 20%. |
| Rails along a row | vbn and vbc in metal 1 over the source and cascode gates, vss in metal 1 over a substrate tap at the bottom of every cell. The top cell adds a vss rail from spine to spine, because empty pad slots break the cells' own. |
| Outputs | outn in metal 2 below the switches, outp in metal 2 above them, both 0.14 um wide. Each drain reaches its rail by one via at the middle of the strip and 1.45 um of metal 2, mirrored, so both outputs are wired alike in every cell. A vss line in metal 2 lies 1.43 um from each rail on its far side. |
| Tap lines | Eight metal 2 tracks above each core row, dp of the row's four taps then their dn, with a vss shield between neighbours. Each switch gate rises in metal 1 through every track and meets its own. The 32 trunks run in metal 4 across the whole array, at least one pad slot apart, each ported at its top end. A vss shield in metal 4 runs 1.3 um from either side of every trunk, so that each line's load does not depend on the other taps' data (see the note on taps 0 and 15 crossing late). |
| Pads | Eight pad slots in each core row, left of the dummy column, six of them filled, drawn like the cell's switches at the width of crosstap_switch_pad (w=1 l=0.15) with source and drain on vss. The pad width and that net are one variable each in the script, and must follow the subcircuit. |
| Dummies | A ring of 36 cells with the unit cell's devices, every terminal strapped to vss |
| Trunks | vbn and vbc on the left, outp and outn on the right, all in metal 4, so no output runs beside a bias line. Each runs from its stub in the first core row to the one in the last, where it is ported. |
| Ground mesh | Each row's vss rail climbs through a via 1 strip and a via 2 strip to a metal 3 strap 1.8 um wide, which ends on a 4 um vss bus of metal 3 and 4 at either side. The left bus lies 0.9 um beyond the bias trunks, the right one 3 um beyond the outn trunk. Each bus carries a vss port at its middle (see the ground note). |

### Results

Figures from `signoff run signoff/unit_array.toml` on 2026-12-20 on the array drawn for set A with the ground mesh and the trunk shields (SIGNOFF PASS, the planted missing gate contact caught by lvs), on the extracted layout, capacitance only. The per-net figures sum every capacitor on the net in that run's extracted netlist.

| Figure | Value | Budget |
|---|---|---|
| drc (kit KLayout deck and Magic's full rules) | no error | 0 |
| lvs | 496 devices and 37 ports match | match |
| Area (um2) | 21002 (113.95 x 184.31 um) | |
| Wiring capacitance, all nets (fF) | 2812 | |
| Wiring on outp / outn, every capacitor on the net (fF) | 92.8 / 94.9 | 200 with the devices |
| of which to vss / between outp and outn (fF) | 56.0 and 56.5 / 15.9 | |
| Wiring on each tap line (fF) | 69.2 to 71.2 | |
| Ground drop at code 31, worst cell (mV) | 0.225 at 27 C, 0.295 at 125 C, 0.358 at 125 C with high sheet resistance | 1 |
| array_settle at slow: settling from the clk pin (ns) | 2.259 | 2.5 (row) |
| array_settle at slow: kick_lsb / node_min_v | 0.017 LSB / 0.515 V | 0.1 LSB / 0.45 V |

The settle deck changed between this run and the one before the mesh, so the settling figures of the two drawings are not compared here. The mesh added 1.9 and 2.4 fF to outp and outn and 2.0 to 3.1 fF to each tap line, where the metal 3 straps pass under their metal 4 trunks (see the wiring note). The area grew by 12% for the two buses. The straps also put about 50 fF more on vbn, over the source gates, which only decouples that bias line. The trunk shields then added 2.2 and 2.1 fF to outp and outn and about 7 fF to each tap line, and the taps cross about 13 ps later at slow. The settle deck was being changed in the same period, so the settling figures before and after the shields (2.258 and 2.259 ns) may not come from the same deck.

## Not run

- Mismatch samples were run at slow only, on the schematic. The extracted array has seen no mismatch run.
- The extracted array has not been run in array_block, whose probes of inner nets name the schematic's hierarchy.
- Wire resistance is not extracted (parasitics "c"). The vss network's resistance is the project's own figure (see the ground note), and the top carries it as one resistor.
- The schematic block figures above (array_block) come from the previous weights. The cells are unchanged, but the bench was not run again for set A.
