# Unit array (crosstap_unit_array)

The array holds 64 unit cells in 16 tap groups, with w = 0, 0, 1, 3, 5, 7, 8, 8, 8, 8, 7, 5, 3, 1, 0, 0 cells on tap k. Each cell (crosstap_unit_cell) is a current source, a cascode and a switch pair, all nfet_01v8:

| Device | Size | Gate | Reason |
|---|---|---|---|
| Source | w=6 l=3 | vbn | Same size as the bias mirror unit. 31.25 uA at about 0.9 V of gate, 0.50% sigma at slow. |
| Cascode | w=6 l=0.5 | vbc | Low overdrive, so the common node can fall to 0.45 V. Output resistance above 100 Mohm. |
| Switch pair | w=2 l=0.15 | dp, dn | The load that the tap latch is designed for |

Every cell is its own instance, so each draws its own mismatch. Cells are named by tap and index (Xtap07_u3).

Every cell is wired alike, its dp switch to outp and its dn switch to outn. The top (crosstap_fir_dac) crosses dp and dn of every odd tap at the array's inputs, which gives those taps the negative sign. After reset every tap holds 0, so the 32 even units steer to outn and the 32 odd units to outp, and the differential output is zero.

Taps with fewer than 8 cells are padded with gate-only switch pairs (crosstap_switch_pad, drain, source and body on vss), so that every latch sees the switch gates of 8 cells (see the pad charge note for their width). The array holds 64 such pairs, and taps 0, 1, 14 and 15 have only pads. A ring of 36 dummy cells (crosstap_dummy_cell, the unit cell's four devices with every terminal on vss, mid and common included) surrounds the 8 x 8 core in the 10 x 10 layout grid.

The schematic carries no wire-load capacitors. The extraction of the drawn array gives its wiring, and the top adds only the wiring outside the array.

## Ports

| Pin | Direction | Function |
|---|---|---|
| dp0, dn0 to dp15, dn15 | input | Switch gates of tap k. dp high steers the tap's cells to outp. |
| vbn | input | Source gates |
| vbc | input | Cascode gates |
| outp, outn | output | Summed cell currents, to the loads |
| vss | ground | Sources, bodies, pads and dummies |

Device count: 256 nfet_01v8 in the 64 cells, 128 in the pads and 144 in the dummy ring, 528 in all.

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

Core rows r and 7 - r form a pair, and each pair holds four taps, k and 15 - k of two weights: rows 3 and 4 hold taps 2, 5, 10 and 13, rows 2 and 5 taps 3, 4, 11 and 12, rows 1 and 6 taps 6 and 9 (and the pads of 0 and 15), rows 0 and 7 taps 7 and 8 (and the pads of 1 and 14). The 8 even-tap and 8 odd-tap cells of each pair are placed so that each parity's centroid lies exactly at the array centre, so the DC zero holds under any linear gradient. Among those placements the search picked the one with the closest centroids of taps k and 15 - k, then the centroids nearest the centre, then the least rejection lost under a gradient. Taps 6 to 9 sit exactly at the centre. Taps 4 and 11, and 3 and 12, share their centroids. Taps 5 and 10 lie 0.14 pitch apart, and the single cells of taps 2 and 13 are neighbours at the centre.

Each tap owns one track in each row of its pair, and every track carries exactly four gates (cells and pads), so the 32 tap lines are drawn alike.

| Figure (`python3 -m pytest -s tests/test_placement.py`, 2026-12-20) | Value |
|---|---|
| Offset of the even-tap and odd-tap centroids from the centre | 0 and 0 |
| Ideal rejection on the fixed stimulus (dB) | 39.64 |
| Rejection with a 3% gradient across the array in x / in y (dB) | 39.62 / 39.56 |

A placement with taps k and 15 - k point-symmetric about the centre, found first when only the rejection was searched, keeps 39.64 dB in both directions, because the gradient then moves each pair the same way. It breaks the plan's condition that k and 15 - k lie close, so it was not used. Mirroring taps k and 15 - k about the centre breaks the DC zero, and the centroid check refuses such a table. The test's mirrored table (taps 2 to 7 filling the lower half column by column) leaves 0.08 unit at DC under a 3% gradient in x and gives 39.49 dB there.

### Drawing

| Part | Drawing |
|---|---|
| Unit cell, 7.4 x 18.45 um | Source and cascode turned so that their 6 um run along the row and share the mid diffusion. The two switches stand above them, each source strip joined to the cascode drain, each gate contact on top. The switches' diffusion contacts cover the middle 40% of each strip, and their metal 1 the middle 20%. |
| Rails along a row | vbn and vbc in metal 1 over the source and cascode gates, vss in metal 1 over a substrate tap at the bottom of every cell |
| Outputs | outn in metal 2 below the switches, outp in metal 2 above them, both 0.14 um wide. Each drain reaches its rail by one via at the middle of the strip and 1.45 um of metal 2, mirrored, so both outputs are wired alike in every cell. A vss line in metal 2 lies 1.43 um from each rail on its far side. |
| Tap lines | Eight metal 2 tracks above each core row, dp of the row's four taps then their dn, with a vss shield between neighbours. Each switch gate rises in metal 1 through every track and meets its own. The 32 trunks run in metal 4 across the whole array, each ported at its top end. |
| Pads | Eight pad pairs in each core row, left of the dummy column, drawn like the cell's switches at the width of crosstap_switch_pad (w=1 l=0.15) with source and drain on vss. The pad width and that net are one variable each in the script, and must follow the subcircuit. |
| Dummies | A ring of 36 cells with the unit cell's devices, every terminal strapped to vss |
| Trunks | vbn and vbc on the left, outp and outn on the right, all in metal 4, so no output runs beside a bias line. Each runs from its stub in the first core row to the one in the last, where it is ported. |

### Results

Figures from `signoff run signoff/unit_array.toml` on 2026-12-20 with pads of w=1 and the present output wiring (SIGNOFF PASS, the planted missing gate contact caught by lvs), on the extracted layout, capacitance only. The per-net figures sum every capacitor on the net in that run's extracted netlist.

| Figure | Value | Budget |
|---|---|---|
| drc (kit KLayout deck and Magic's full rules) | no error | 0 |
| lvs | 528 devices and 37 ports match | match |
| Area (um2) | 18809 (102.05 x 184.31 um) | |
| Wiring capacitance, all nets (fF) | 2330 | |
| Wiring on outp / outn, every capacitor on the net (fF) | 88.6 / 90.4 | 150 with the devices |
| of which to vss / to the common nodes / to the tap lines / between outp and outn (fF) | 51 / 10 to 17 / 6 to 12 / 16 | |
| Wiring on each tap line (fF) | 61.9 to 64.1 | 25 estimated before |
| array_settle at slow: settling from the clk pin (ns) | 2.233 | 2.5 (row), 2.31 (plan) |
| array_settle at slow: kick_lsb / node_min_v | 0.033 LSB / 0.541 V | 0.1 LSB / 0.45 V |
| CPU of one core: make layout / drc, lvs and pex / array_settle at slow | 1.7 s / 16 s / 273 s | 4 and 3 core-minutes |

The macro benches of signoff/crosstap.toml were also run on 2026-12-20 with the array's layout key. With the present drawing, `signoff sim signoff/crosstap.toml settle --corner slow` gave 2.231 ns, kick_lsb 0.033 and node_min_v 0.547 V (206 s of one core). With the previous output wiring (122.5 and 124.7 fF), in a copy of the project whose benches/settle.sp read the flat probe names (see the probes note), as the project's settle deck now does for both configurations, the same command gave 2.282 ns, and `signoff sim signoff/crosstap.toml impulse --corner tt` gave error_pct 0.035% at trim code 16 (367 s), with the committed crosstap/trim.py and benches/impulse.py. The impulse bench has not been run with the present drawing.

The outputs carry about 90 fF of wiring, so with the devices' 109 fF at slow each output holds about 200 fF against the plan's 150 fF. Most of it is metal 2 over the substrate along 8 rows of 74 um and the trunk, whose edges cost about as much on any metal. The rail width, the switches' contact and metal coverage and the trunk lengths were cut to the present values from 123 fF in the previous drawing (see the wiring note). Settling meets its row with 0.27 ns to spare. The tap lines carry 63 fF each, of which about 42 fF goes to vss, mostly to the shields, which keep every line's load the same whatever its neighbours do.

## Not run

- Mismatch samples were run at slow only, on the schematic. The extracted array has seen no mismatch run.
- The extracted array has not been run in array_block, whose probes of inner nets name the schematic's hierarchy.
- Wire resistance is not extracted (parasitics "c").
