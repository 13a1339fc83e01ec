# Clock driver: slow clk edges and the first pin buffer

With clk edges of 1.25 ns from 0 to 100% (1.0 ns from 10 to 90%) at slow, the single clkl_b inverter on the pin (12/60 um) took 0.598 ns from the falling edge at the pin to the dp/dn crossing, against 0.266 ns with 100 ps edges. The settle testbench with such edges had read 2.505 ns on the extracted array, over the 2.5 ns row. The first input buffer that replaced it, three standard inverters of 1/3, 6/10 and 12/60 um, was slower still, at both edge rates.

| Clock driver | clk edge | Pin to clkl_b (ps) | Pin to crossing (ns) |
|---|---|---|---|
| Single inverter, 12/60 um | 0.1 ns | 83 | 0.266 |
| Single inverter, 12/60 um | 1.25 ns | 383 | 0.598 |
| Three standard inverters, 1/3, 6/10, 12/60 um | 0.1 ns | 241 | 0.424 |
| Three standard inverters, 1/3, 6/10, 12/60 um | 1.25 ns | 578 | 0.761 |
| Buffer as built, 1/14 low-Vt pfet, 10 low-Vt nfet/8, 16/100 um | 0.1 ns | 132 | 0.304 |
| Buffer as built | 1.25 ns | BUILTOPEN | BUILTCROSS |

The rows with 1.25 ns edges and the three standard inverters come from a copy of the latch_block testbench with the clk edge as a parameter and without its hold sweep, run through `signoff sim` at slow with `--at edge=100p,1.25n` (2026-12-20, not kept). The other rows with 100 ps edges are the latch_block testbench itself (the clock driver note and the crossed-corner note).

## Cause

At ss, 1.62 V and -40 C a standard inverter of 1/3 um trips at 0.75 V (46% of the supply), and at that input both its devices sit close to threshold. On a ramp of 1.3 V/ns its output reaches half the supply only once the pin has fallen well past the trip point, so the first stage alone took 62 ps after the 50% point with 100 ps edges and 167 ps with 1.25 ns edges, and every stage after it added 50 to 80 ps at that corner. A buffer of three such stages added more delay than the single inverter lost on the slow edge.

## Fix

- The first stage has a low-Vt pfet (pfet_01v8_lvt, 14/0.35 um) over a 1 um nfet. It trips at 0.59 of vddd at slow, before the pin reaches its 50% point, and the pfet is well on there.
- The second stage has a low-Vt nfet (10 um) for the falling edge that opens the latches, and a plain 8 um pfet for the closing edge.
- The output stage grew from 12/60 to 16/100 um, which sharpens the clkl_b edge into the latches.

Candidates were compared on a second testbench, the driver with 16 tap latches, 65 fF on each tap line, 60 fF on clkl_b and 50 fF on clks, run by ngspice directly on the kit's ss models at 1.62 V and -40 C (2026-12-20, not kept). There the built buffer read 0.326 ns from pin to crossing with 100 ps edges and 0.384 ns with 1.25 ns edges, against 0.287 and 0.620 ns for the single inverter.
