# Clock driver: slow clk edges and the first pin buffer

With clk edges of 1.25 ns from 0 to 100% (1.0 ns from 10 to 90%), the single clkl_b inverter on the pin (12/60 um) added about 0.33 ns to the path from the falling edge at the pin to the dp/dn crossing at slow. The settle testbench with such edges had read 2.505 ns on the extracted array, over the 2.5 ns row (design review, Review of the signed-off macro, G4). The first input buffer that was tried, three standard inverters of 1/3, 6/10 and 12/60 um, was slower still, at both edge rates.

| Clock driver | clk edge | Pin to clkl_b (ps) | Pin to crossing (ns) |
|---|---|---|---|
| Single inverter, 12/60 um | 0.1 ns | 83 | 0.266 |
| Single inverter, 12/60 um | 1.25 ns | 383 | 0.598 |
| Three standard inverters, 1/3, 6/10, 12/60 um | 0.1 ns | 241 | 0.424 |
| Three standard inverters, 1/3, 6/10, 12/60 um | 1.25 ns | 578 | 0.761 |
| Buffer as built | 0.1 ns | 132 | 0.304 |

The rows with 1.25 ns edges and the three standard inverters come from a copy of the latch_block testbench with the clk edge as a parameter and without its hold sweep, run through `signoff sim` at slow with `--at edge=100p,1.25n` (2026-12-20, not kept). The other rows are the latch_block testbench itself, which loads every tap line with 8 switch pairs (the clock driver note and the crossed-corner note).

On the macro, the settle testbenches at slow with the array as schematic read:

| Clock driver | clk edge | clock_path_ns | time_ns |
|---|---|---|---|
| Single inverter | 0.1 ns | 0.245 | 2.027 |
| Single inverter | 1.25 ns | 0.578 | 2.364 |
| Buffer as built | 0.1 ns | 0.284 | 2.067 |
| Buffer as built | 1.25 ns | 0.351 | 2.130 |

The buffer's rows are `signoff sim signoff/crosstap.toml settle --corner slow --schematic` and the same for settle_slow_clock. The single inverter's rows ran the same decks through a copy of the configuration whose clock driver was the old cell (2026-12-20, not kept). Its settle_slow_clock post stopped on the check of the clk edge, because the copy lacked the `--slow-clock` flag, and the figures come from the same post run again with the flag.

## Cause

At ss, 1.62 V and -40 C a standard inverter of 1/3 um trips at 0.75 V (46% of the supply, dc sweep), and at that input both its devices sit close to threshold. On a ramp of 1.3 V/ns its output reaches half the supply only once the pin has fallen well past the trip point, and with a fanout of about four every stage after it adds 50 to 80 ps at that corner. The three-stage buffer lost 337 ps on the slow edge, more than the 300 ps that the single inverter lost, and 158 ps on the fast one.

## Fix

- The first stage has a low-Vt pfet (pfet_01v8_lvt, 14/0.35 um) over a 1 um nfet. It trips at 0.59 of vddd at slow, before the pin reaches its 50% point, and the pfet is well on there.
- The second stage has a low-Vt nfet (10 um) for the falling edge that opens the latches, and a plain 8 um pfet for the closing edge.
- The output stage grew from 12/60 to 16/100 um, which sharpens the clkl_b edge into the latches.

Candidates were compared on a second testbench, the driver with 16 tap latches, 65 fF on each tap line, 60 fF on clkl_b and 50 fF on clks, run by ngspice directly on the kit's ss models at 1.62 V and -40 C (2026-12-20, not kept). There the built buffer read 0.326 ns from pin to crossing with 100 ps edges and 0.384 ns with 1.25 ns edges, against 0.287 and 0.620 ns for the single inverter. With a low-Vt pfet of 3 to 6 um in the first stage and a standard second stage, the path read 0.48 to 0.62 ns with slow edges. A weaker nfet and a wider pfet in the first stage, which raise both its trip point and its drive, and a low-Vt nfet in the second brought it below 0.4 ns.

## Outputs that move before the 50% point

The first settle_slow_clock run at fast read 5 ns, the whole period. b1 trips at 69% of vddd at ff, 1.98 V and 125 C, so with 1.25 ns edges the latest dp/dn crossing came only 0.017 ns after the 50% point of the clk edge, and the outputs began to move before it. The settling reading took any move of more than half an LSB in the half period up to the 50% point as a latch open on the wrong phase.

The reading now ends that window where the clk edge starts (the 50% point less half the edge), and takes the step from there, while the time still runs from the 50% point. settle_post.py checks that the clk edges at the pin have the length that its bench claims (`--slow-clock` for settle_slow_clock), and a test keeps an output a half period early reading as the whole period. The same record then reads 1.134 ns. With 100 ps edges the window ends 50 ps earlier than before, and the settle figures at slow did not move.
