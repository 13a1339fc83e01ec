# Clock driver (crosstap_clock_driver)

The clock driver buffers the clk pin into clkl_b for the 16 tap latches and into clks for the shift register. The rising edge of clkl_b opens the latches and starts the path that switches the cells, so the falling edge of clk sets the switching instant. A small input buffer sits on the pin, so that a slow clk edge moves that instant little and the pin carries little load. clks is taken from clkl_b, so the register always shifts after every latch has closed.

## Circuit

Three inverters run from the pin to clkl_b, each skewed toward the edge that follows a falling clk.

| Stage | nfet (um) | pfet (um) | Drives | Reason |
|---|---|---|---|---|
| b1 | 1 / 0.15 | 14 / 0.35, low Vt | b2 | Trips above mid-rail at every corner, with the pfet well on at that point |
| b2 | 10 / 0.15, low Vt | 8 / 0.15 | clkl_b stage, 116 um of gate | The nfet makes the falling b2 that opens the latches |
| clkl_b | 16 / 0.15 | 100 / 0.15 | 16 latches and 60 fF, about 0.4 pF | The pfet makes the rising clkl_b |
| clks | 0.5/1, 1/2 and 4/8 | | 16 dfrtp_1 clock pins and 50 fF | Three stages from clkl_b keep clks at least 60 ps behind it |

A clk edge of 1 ns from 10 to 90% moves 1.3 V/ns at 1.62 V. With standard devices, a first stage trips at 46% of the supply at slow, where both of its devices sit near threshold, so its output lags the pin by more than the rest of the path (`doc/notes/clock_driver-slow-edge.md`). The low-Vt pfet of b1 trips it at 0.59 of vddd at slow and at 0.62 to 0.69 elsewhere (dc sweeps at ss and ff, 1.62 and 1.98 V, -40 and 125 C, ngspice on the kit's corner models, 2026-12-20), ahead of the 50% point from which the settling time runs, and conducts well there. With a slow edge the early trip makes up for the time that the first stages need on a slow input. b1 is weak on its falling output, which only closes the latches.

The latch makes its own in-phase copy of clkl_b with a local inverter, so the driver has a single latch clock.

| Port | Direction | Function |
|---|---|---|
| clk | input | Clock pin, 200 MHz, from 50 ohm, edges of 1 ns (10 to 90%) or faster |
| clkl_b | output | Latch clock, complement of clk |
| clks | output | Register clock, in phase with clk, rising after clkl_b falls |
| vddd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Schematic figures from the latch_block testbench with 100 ps clk edges (`signoff sim signoff/crosstap.toml latch_block --corner slow,fast,tt -j 2`, 2026-12-20). That testbench still loads every tap line with 8 switch pairs.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| clk pin falling to clkl_b rising (ps) | 104 | 132 | 88 | |
| clk pin falling to dp/dn crossing (ns) | 0.221 | 0.304 | 0.185 | 0.4 at slow with 1 ns edges |
| clks rising after clkl_b falling (ps) | 189 | 275 | 152 | 60 or more |
| Latch hold margin, q change after clkl_b falls less the hold time (ps) | 561 | 792 | 470 | more than 0 |
| Clock driver power at 200 MHz (mW) | 0.444 | 0.341 | 0.623 | |

The settle testbenches print the same path on the macro, from the falling edge at the clk pin to the latest dp/dn crossing of any tap (clock_path_ns):

| Testbench at slow | Array | clk edges, 0 to 100% | clock_path_ns | time_ns | node_min_v |
|---|---|---|---|---|---|
| settle | schematic | 0.1 ns | 0.284 | 2.067 | 0.626 |
| settle_slow_clock | schematic | 1.25 ns | 0.351 | 2.130 | 0.628 |
| settle | extracted | 0.1 ns | 0.342 | 2.258 | 0.533 |
| settle_slow_clock | extracted | 1.25 ns | 0.406 | 2.320 | 0.531 |
| settle | extracted, with the trunk shields | 0.1 ns | 0.348 | 2.258 | 0.515 |
| settle_slow_clock | extracted, with the trunk shields | 1.25 ns | 0.412 | 2.320 | 0.508 |

The last two rows are the whole CI run of commit 36cff16 (`bash .ci/run` in a clean clone, 2026-12-21 from 06:09 UTC), on the array as drawn now with the vss shields beside its tap-line trunks; they are the clock path that the README and the datasheet give. The other rows ran with `signoff sim signoff/crosstap.toml settle --corner slow --schematic` and the same for settle_slow_clock, the extracted rows without `--schematic` on the array as redrawn for set A (the GDS that `make layout` wrote at 19:25 that day), all on 2026-12-20 with the weights of set A. On the extracted array the 1 ns edge costs 64 ps of clock path and 62 ps of settling, and the clock path exceeds its 0.4 ns budget by 6 ps, while settling keeps 0.18 ns below the 2.5 ns row. The extracted tap lines carry about 63 fF of wiring each, which slows the latch outputs, so the extraction adds about 0.06 ns to the path at both edge rates. With the single inverter that this buffer replaced, the same testbenches read 0.578 ns of clock path and 2.364 ns of settling with 1.25 ns edges, and 0.245 and 2.027 ns with 100 ps edges (`doc/notes/clock_driver-slow-edge.md`). The buffer costs 39 ps with fast edges and saves 227 ps with slow ones.

### Timing against the register

The buffer delays clkl_b and clks alike, so the hold margin of the latches against the register's clock to q is unchanged (470 ps at fast, against about 470 ps before, and 448 ps at ff, 1.98 V and -40 C, as before, `signoff sim benches/crossed/crossed.toml latch_block --corner ff_cold_high`, 2026-12-20). The register now samples din later after the rising edge at the pin, by the buffer's delay on that edge, 0.37 ns at slow (clkl_b falls 0.457 ns after the pin's rising edge, against 0.090 ns with the single inverter). din setup and hold move with it (`doc/notes/pins-aperture.md`).

The new q must reach the latches before they open again. At slow clks rises 0.733 ns after the rising edge at the pin, and with the Liberty's clock to q at ss_n40C_1v60 (0.862 ns) q settles 1.60 ns after that edge, 1.03 ns before clkl_b rises at the next falling edge. With 1 ns clk edges the closing edge comes about 0.27 ns later still (the driver testbench of `doc/notes/clock_driver-slow-edge.md`), which leaves about 0.8 ns.

### Pin load

The pins testbench reads 32.9, 27.8 and 38.0 fF on clk at tt, slow and fast, by the charge that the pin's source delivers over a 100 ps edge (`signoff sim signoff/crosstap.toml pins --corner tt,slow,fast --schematic`, 2026-12-20). That is the devices of b1 alone, with no wiring. The single inverter put 77 to 92 fF there.

## Open points

- b1's trip point lies above mid-rail, so with slow edges the cells switch earlier against the 50% point, most at ff and 125 C, where b1 trips at 69% of vddd. settle_slow_clock at fast reads the latest dp/dn crossing 0.017 ns after the 50% point and settles in 1.134 ns (`signoff sim signoff/crosstap.toml settle_slow_clock --corner fast --schematic`, 2026-12-20), so the outputs there start to move just before the 50% point. The settling reading therefore counts an output as switched on the wrong edge only if it moves before the clk edge starts (`doc/notes/clock_driver-slow-edge.md`).
- The clock path reads 0.412 ns on the extracted array with 1 ns edges in the CI run of 36cff16, 12 ps over its budget (0.406 ns, 6 ps over, on the array before its trunk shields). On the driver testbench of the slow-edge note, a b1 of 0.75/16 um with a 12 um nfet in b2 and a 120 um pfet in the clkl_b stage gained 14 ps, at the cost of about 15% more pin load and a closing edge 0.13 ns later. It was not taken, because settling keeps 0.18 ns of margin and the change would move the din timing again.
- The rising clk edge passes b1's weak nfet, so the latches close 0.46 ns after the rising edge at the pin at slow, and about 0.73 ns with 1 ns edges. Nothing waits on that edge but the register, whose din timing moves with it.

## Not run

- Layout and extraction of the driver itself. In the macro benches its nets carry the top's estimated wire loads only.
- Mismatch, and supply noise on vddd.
- The latch_block testbench with slow clk edges. The settle_slow_clock testbench covers that case on the macro.

## Device count

| Device | Count |
|---|---|
| nfet_01v8 | 5 |
| nfet_01v8_lvt | 1 |
| pfet_01v8 | 5 |
| pfet_01v8_lvt | 1 |
