# Shift register: clock to q against the kit's Liberty

The register's 16 sky130_fd_sc_hd__dfrtp_1 stages are simulated from the kit's SPICE netlist of the cell, which gives no device junction areas and no wiring inside the cell. The kit's Liberty for the same cell was characterised on its layout. We compared the two for the clock-to-q of a stage as it is loaded in the macro.

## Testbench

The register_block testbench runs the clock driver, the whole shift register and 16 tap latches from the clk pin (50 ohm, 100 ps edges), with the top's wire loads: 60 fF on clkl_b, 50 fF on clks and 10 fF on each q. Each q then carries the input buffer of its tap latch, the D pin of the next stage and the wire. A copy of that load on a 100 ps ramp reads 13.6 to 14.0 fF, by the charge drawn over the swing. din alternates, so stages 0 to 3 rise at one clks edge and fall at the next. The delay runs from clks at half the supply to q at half the supply, which are the Liberty's thresholds, and the clks slew is taken from 20% to 80%, as the Liberty's transition is.

The Liberty corners are ss_n40C_1v60 and ff_n40C_1v95, so the testbench was run at those supplies rather than at the signoff corners' 1.62 and 1.98 V:

- `signoff sim signoff/crosstap.toml register_block --corner slow --at vdd=1.6` (ss, res and cap high, -40 C);
- `signoff sim signoff/crosstap.toml register_block --corner fast --at vdd=1.95 --at temp=-40` (ff, res and cap low).

Both ran on 2026-12-20 and took 2.5 to 2.8 minutes of one core each. The Liberty tables (CLK to Q, cell_rise and cell_fall) were read at the simulated clks slew and q load by bilinear interpolation between the surrounding grid points, as a timer does.

## Results

| Figure | ss, 1.60 V, -40 C | ff, 1.95 V, -40 C |
|---|---|---|
| clks slew, 20 to 80% (ps) | 114.9 | 64.0 |
| q load (fF) | 13.6 | 14.0 |
| Clock to q rising, simulated (ps) | 527 | 225 |
| Clock to q rising, Liberty (ps) | 826 | 260 |
| Clock to q falling, simulated (ps) | 470 | 190 |
| Clock to q falling, Liberty (ps) | 862 | 269 |
| Liberty less simulated, rising / falling (ps) | 298 / 393 | 36 / 79 |
| q transition rising / falling, simulated (ps) | 270 / 93 | 139 / 54 |
| q transition rising / falling, Liberty (ps) | 258 / 138 | 101 / 63 |

The simulated flip-flop is faster than the Liberty at both corners, by 36 to 46% of the Liberty figure at ss and 14 to 29% at ff. The difference is far larger than "slightly". A copy of the same testbench with junction areas added to every device of the cell (0.29 um of diffusion beside each gate, a scratch run that is not kept) read 614 ps rising and 537 ps falling at ss, 1.60 V, and 250 and 209 ps at ff, 1.95 V. Junctions then close 87 of the 298 ps (rising) and 67 of the 393 ps (falling) at ss, and 25 of 36 and 19 of 79 ps at ff. The rest is most likely the cell's internal wiring, which the Liberty's layout-based characterisation includes and the kit's netlist does not.

## What it means

The macro is timed by the simulated flip-flop. The Liberty shows that a real stage changes q later than the simulation says.

- Latch hold. The hold margin at the tap latch is the time from the latch closing (clkl_b falling) to the new q, less the latch's hold time. The tap latch note gives that time as 631, 402 and 311 ps at slow, tt and fast, and a hold time below -160 ps, so the smallest simulated margin is about 470 ps, at fast. A slower q only widens it, so the simulated figure is the conservative one. It would shrink only if a real stage were faster than the simulation, and the Liberty is slower at both corners.
- The other side of the latch. The new q must reach the latch before clkl_b rises again, half a period after the rising edge at the clk pin. At ss, 1.60 V the clk pin to clks path takes about 0.37 ns and the Liberty clock to q 0.86 ns, so q settles about 1.2 ns after the rising edge and 1.3 ns ahead of the latch opening.
- din setup and hold at the clk pin. These are set by the flip-flop's own setup and hold and by the clock driver's delay, not by clock to q. The Liberty's D setup at ss_n40C_1v60 is 120 ps for a rising D and 344 ps for a falling D, and its hold is -51 and -88 ps, read at the clks slew and a 60 ps D transition. Its constraint grid has points only at 0.01, 2.5 and 5 ns, so these readings come from the corner of the table. With the clk pin to clks delay of about 0.37 ns, din must then be stable from about 0.03 ns to 0.32 ns after the rising edge at the pin (din_setup about -0.03 ns, din_hold about 0.32 ns), against din_setup -0.28 ns and din_hold 0.32 ns from the pins testbench at slow (README, Results). Both lie far inside the din_setup and din_hold rows (2 ns) and inside the half period that a din changed on the falling edge of clk leaves.
- Power. The register's switching power is also underestimated, because the internal capacitance that slows the Liberty cell also takes charge. The register is 0.3 mW of the 6.6 mW power budget, so even a 50% larger figure leaves the power row far from its 9 mW limit.

## Not run

- The comparison at the signoff corners' own supplies and at 125 C. The kit's Liberty has no corner at 1.62 or 1.98 V, and no ff corner above 100 C.
- Liberty setup and hold against a simulation of the flip-flop alone.
- A netlist of the cell with its layout parasitics. The kit provides none, so the macro's figures stay based on the kit's SPICE netlist.
