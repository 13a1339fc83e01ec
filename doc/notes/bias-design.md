# Bias block (crosstap_bias)

The bias turns the 50 uA reference into vbn and vbc for the 64 unit cells, with a 5-bit trim that scales the cell current linearly in code:

    I_cell = 31.25 uA x (56 + code) / 72

This gives 0.778 to 1.208 of nominal in steps of 1.39%, with code 16 at 31.25 uA. No feedback amplifier and no self-biased loop is used, because every branch current is a mirror copy of iref.

## Circuit

The mirror works in two steps.

- iref flows into an nfet diode of 72 units (w=1 l=4, 0.69 uA each) under cascodes of the same count. A res_high_po of about 4.9 kohm carries iref from the pin to gate_n, so the pin itself is the nfet cascode gate, 0.25 V above gate_n. The mirror drains then sit near 0.25 V with no extra bias branch.
- The trimmed branches copy that unit. Fifty-six units are always on, and 1, 2, 4, 8 and 16 more are switched by trim0 to trim4. Each branch has its own cascode. The switch (one nfet w=1 l=0.15 for each unit) sits between the mirror and the cascode, where its gate sees the whole trim level. An always-on copy in the input diode matches its small drop. The branches sum into gate_p, which carries 50 uA at code 16.
- A cascoded pfet mirror of eight w=20 l=1 units takes the sum and gives 5/8 of it, one cell current, to vbn. Two more units feed 0.4 of a cell current to the vbc generator. The pfet cascode gate comes from a triode stack fed by 2.8 uA from gate_n.
- vbn is the top of one exact copy of the unit cell (source w=6 l=3 under cascode w=6 l=0.5, gate at vbc), so the diode's source sees the same drain voltage as the array's.
- vbc comes from a cascode copy at the unit current density (w=2.4 l=0.5) standing on a triode nfet (w=1 l=3) whose gate is vbc. The triode drop follows vdsat of the unit source over code, process and temperature, and the source keeps about 0.1 V above vdsat.
- vbn and vbc each carry a 30 x 30 um MIM capacitor (1.8 pF) to vss, bottom plate on vss.

The pfet threshold is near 1.15 V at -40 C, so the pfet units are wide. This keeps gate_p at 0.42 V or more at 1.62 V and -40 C, which the trim cascodes need. Every group of units is one instance with m and mult equal, so that each group draws the mismatch of its whole area while the branches stay independent.

## Ports

| Pin | Direction | Function |
|---|---|---|
| iref | input | 50 uA sourced into the pin, which sits at 0.87 to 1.03 V |
| trim0 to trim4 | input | Trim code, binary, 0 V or vdda. Code 16 is nominal. |
| vbn | output | Gate of the 64 unit sources |
| vbc | output | Gate of the 64 unit cascodes |
| vdda | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Schematic figures from the block testbench (bias_block), which loads the bias with 64 unit cells (source, cascode and switch pair, as m=64 copies) whose drains sit at 1.2 V. The trim sweep, code 31 headroom and kick use the corner's own supply and temperature. Drift is taken at code 16 over 1.62, 1.8 and 1.98 V and -40, 27 and 125 C against 1.8 V and 27 C at the same process.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| Cell current, code 0 (uA) | 24.35 | 24.30 | 24.41 | |
| Cell current, code 16 (uA) | 31.29 | 31.23 | 31.37 | 31.25, a few % |
| Cell current, code 31 (uA) | 37.80 | 37.72 | 37.90 | |
| Largest step (% of code 16) | 1.388 | 1.388 | 1.387 | 1.4 |
| Monotonic | yes | yes | yes | yes |
| Drift at code 16 (%) | 0.19 | 0.18 | 0.21 | 1.2 |
| Power, iref included (mW) | 0.265 | 0.238 | 0.292 | 0.4 at tt |
| vbn (V) | 0.906 | 0.919 | 0.897 | |
| vbc (V) | 1.232 | 1.216 | 1.268 | |
| Cascode source at code 31 (V) | 0.444 | 0.381 | 0.532 | |
| Source margin above vdsat at code 31 (V) | 0.106 | 0.111 | 0.107 | about 0.1 |
| Cascode floor, node plus cascode vdsat (V) | 0.587 | 0.496 | 0.718 | |
| Common node at code 31, DC (V) | 0.841 | 0.625 | 1.050 | |
| Common node at code 31, lowest in the step (V) | 0.725 | 0.531 | 0.924 | above 0.45 at slow |
| Cell current lost with the common node at 0.45 V (%) | 1.35 | 0.38 | 4.7 | |
| Cell output resistance, 0.8 to 0.9 V (Mohm) | 12.0 | 16.8 | 5.8 | |
| Kick 2.5 ns after a full-scale step (LSB) | 0.0002 | 0.0003 | 0.0001 | 0.1 |

The bench steps the two switch gates of every cell with 100 ps edges, the rising one 60 ps ahead, so the pair crosses at 80% of vdd (1.30 V at 1.62 V) as the latch does.

Mismatch, 30 fixed-seed samples, schematic:

| Figure | tt | slow |
|---|---|---|
| Cell current, code 16 (uA) | 30.57 to 31.96 | 30.38 to 32.01 |
| Largest step (%) | 1.42 to 1.74 | 1.42 to 1.78 |
| Monotonic | 30 of 30 | 30 of 30 |
| Drift at code 16 (%) | 0.15 to 0.64 | 0.18 to 0.64 |
| Source margin at code 31 (V) | 0.091 to 0.118 | 0.095 to 0.122 |

The kick under mismatch reads up to 0.05 LSB, but that is a testbench effect. The m=64 switch copies share one offset, so the common node sits a few tens of mV apart in the two states and the cell output resistance turns that into a static difference.

## Decoupling

A full-scale step dips the common node of every cell and couples charge into vbc (through the cascode overlap) and into vbn. Almost all of it returns once the node recovers, so only a small tail is left at 2.5 ns. It decays with the time constant of the bias lines, about 12 ns without the capacitors. We sized the MIM capacitors by the kick at slow, the worst corner, with a mid-rail crossing as a stress case beside the latch-like one:

| MIM on each line | Crossing | Kick at slow (LSB) | Kick at tt (LSB) |
|---|---|---|---|
| 1 x 1 um | 80% of vdd | 0.0024 | 0.0014 |
| 1 x 1 um | 50% of vdd | 0.016 | 0.009 |
| 30 x 30 um | 80% of vdd | 0.0003 | 0.0002 |
| 30 x 30 um | 50% of vdd | 0.0022 | 0.0012 |

The 30 x 30 um capacitors keep even the stress case 40 times below the 0.1 LSB budget. The crosstap-fir-dac architecture (section Blocks) expected the 8 ns settling of vbn to dominate. Because the charge returns, the residue is set by the part that does not return, not by the settling time.

## Open points

- The largest step meets 1.4% only without mismatch (1.388%). With mismatch it reads 1.42 to 1.78%. We estimate a spread of about 0.17 LSB for the 16-unit branch against the 15 lower units, so any sample exceeds the nominal step somewhere. A nominal step small enough to absorb that would break the 0.8 to 1.2 range, and four times the unit area would only halve the spread (not run). Half the worst step plus the worst drift is 1.5%, inside the 2% full-scale row after trim.
- At slow, 1.62 V, -40 C and code 31 the cascode floor is 0.496 V, so 0.1 V of source margin and a 0.45 V common node do not both hold. The cell loses 0.38% while the node sits at 0.45 V. Narrowing the margin to 0.07 V moves the floor to 0.47 V and saves only 0.05%.
- The common node at slow and code 31 sits at 0.62 V in DC, not the 0.75 V assumed in the crosstap-fir-dac architecture (section Budgets), so the room above 0.45 V is 0.17 V.
- At ss, 1.62 V, 125 C and code 31 the common node sits at 0.68 V in DC, below the 0.75 V floor, because the unit source's vdsat rises to 0.43 V when hot, so the cascode works in its linear region. The cell current there is about 0.3% below its value at 0.8 V. We keep the bias as it is. Holding the cascode in saturation would take vbc 0.07 V lower at that corner with the outputs at 1.2 V, and about 0.13 V lower for the lowest common node that the array testbench reads in switching at code 31 (0.62 V, with the outputs near 0.90 V), out of a source margin of 0.10 V. The vbc generator sets that margin at every corner, so the unit sources would sit at or below their vdsat everywhere. The model shows instead that the lost output resistance costs nothing measurable (next section).

## Cascode out of saturation at code 31

The crossed-corner bench cascode_cost runs the model's block deck (clock driver, latches, array, this bias and the loads, at the corner's supply and temperature) at codes 16 and 31, and plays the 8 grid records whose ideal rejection is lowest through the model with the output conductance that each block run measured and with none. At ss, 1.62 V and 125 C, with the array as schematic:

| Figure | Code 16 | Code 31 |
|---|---|---|
| Cell output resistance through its switch (Mohm) | 21.5 | 2.50 |
| Lowest output at dc, every unit on that side (V) | 1.024 | 0.902 |
| Model rejection, worst of the 8 records (dB) | 38.669 | 38.629 |
| The same with no output conductance (dB) | 38.668 | 38.625 |

The lost output resistance moves the rejection by 0.004 dB at code 31, and the whole step from code 16 to code 31 by 0.040 dB, both under the 0.1 dB that the headroom budget allows (`signoff sim benches/crossed/crossed.toml cascode_cost --corner ss_hot_low --schematic`, 2026-12-20, 4.5 minutes of one core).

## Not run

- Layout, extraction and estimated wire loads inside the block. The testbench adds 200 fF to each bias line for the array wiring.
- Mismatch at the fast corner, and temperature sweeps with mismatch beyond the drift points.
- Noise of vbn and vbc, supply rejection and the transient when the trim code changes.
- The full-scale, impulse and convert rows, which need the other blocks.

## Device count

| Device | Instances | Units |
|---|---|---|
| nfet_01v8 | 26 | 485 |
| pfet_01v8 | 7 | 30 |
| res_high_po, w=1.41 l=20 | 1 | 1 |
| cap_mim_m3_1, 30 x 30 um | 2 | 2 |
