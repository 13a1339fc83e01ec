# Shift register through the OpenROAD flow

The shift register (rtl/crosstap_shift_register.sv) goes through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from `flow/run.sh`, which `make flow` calls with build/flow as its output folder. The script runs the flow's `finish` target, from synthesis to the final GDS, and does not run the flow's own `lvs` target, which fails as installed. Plain read_verilog takes the SystemVerilog, so read_slang is not needed.

The flow bench (benches/flow.py) runs the same script into its own run folder, then times the routed register with OpenROAD's OpenSTA (flow/sta.tcl) on the final database and the flow's SPEF, at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with the SDC's 5% derate. It prints the worst setup and hold slack over both corners and the violations left by detailed routing. The timing script first runs check_setup for unconstrained endpoints, ports without delays, clocks and loops, and stops with an error if any is found. The reports are read by crosstap/flow.py, whose tests are in tests/test_flow.py.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | Timing repair at both Liberty corners in one session |
| Clock | 5 ns (200 MHz) on clk | clks from the clock driver |
| Derate | 0.95 early, 1.05 late, cells and nets | In the SDC, so the flow and the bench both apply it |
| CORE_UTILIZATION | 30% | The 16 dfrtp_1 take 400 um2. The core (35.88 x 35.36 um) holds the port buffers and the clock tree, and spans the 27 um pitch of the met4 and met5 straps |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_2 | See the first failure below |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | The SDC is read again with propagated clocks after the tree is built, then repair_timing and detailed_placement run |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns each | Margin for the difference between the flow's estimate and the final extraction |
| NUM_CORES | 1 | OpenROAD runs with `-threads 1` in every step, and the bench's own timing run does too |

## Port delays

The register's clock port is clks, which trails the clk pin by about 0.2 ns at fast and 0.37 ns at slow (the notes "Clock driver (crosstap_clock_driver)", Results, and "Shift register: clock to q against the kit's Liberty", What it means). Every delay counts from clks at the block's port, so the block's own clock tree latency counts against setup at the outputs and in favour of hold.

- din changes on the falling edge of the clk pin, and rst_n is released while clk is low. Relative to clks they change 2.1 to 2.3 ns after its rising edge, so the input delay is 2.0 ns (min) to 2.5 ns (max), with the 0.1 ns source edge.
- The tap latches open on the falling edge of the clk pin, at least 2.1 ns after clks rises at slow, so q must be settled by then. The output delay (max) is 5.0 - 2.1 = 2.9 ns.
- The latches close when clkl_b falls, 0.15 ns or more before clks rises ("Clock driver (crosstap_clock_driver)", Results). That lead is taken as zero and only the latch's 40 ps hold budget is kept, so the output delay (min) is -0.04 ns.
- Each q drives 14 fF (a latch input and its wire), clk is driven by an inv_4 and the data inputs by a buf_4.

## Results

From `signoff sim signoff/crosstap.toml flow --corner tt`, run on 2026-12-20 at 13:00 UTC, on the routed layout with the flow's extraction (OpenRCX).

| Figure | Value |
|---|---|
| setup_slack_ns | 0.425 (slow, clks to q[1] at its port) |
| hold_slack_ns | 0.210 (fast, q[12] to q[13]) |
| route_violations | 0 |
| Cells | 53: 16 dfrtp_1, 18 buf_2 port buffers, 3 clkbuf_8 and 1 clkinv_1 in the clock tree, 15 tap cells (119 fill cells besides) |
| Cell area | 554 um2, 43.7% of the 1269 um2 core |
| Die | 40.53 x 40.53 um (1643 um2) |
| Wire length | 520 um |

The other corner's figures are 1.564 ns setup (fast) and 0.713 ns hold (slow). The slowest output path at slow is 0.51 ns of clock tree, 0.85 ns of clock to q and 0.32 ns of port buffer, against the 2.1 ns required. In a scratch OpenSTA session that loads the same routed result as flow/sta.tcl does, with reports narrowed to the ports, q holds against the latches with 0.395 ns of slack at fast, din reaches its flip-flop with 2.377 ns of setup slack at slow, and rst_n has 2.56 ns of recovery and 1.06 ns of removal slack.

## CPU time

One whole bench run took 100.3 s of user and 13.3 s of system time, 1.9 core-minutes, in 112 s of wall time (the same run, timed with /usr/bin/time). The flow's 19 steps took 69 s of wall time, most of it in clock tree synthesis (9 s), global routing (17 s) and detailed routing (16 s). The rest goes into the flow's make and its start-up scripts, and about 1.4 s into the bench's own timing run.

## Design failures

- Port buffers of the delay cell. The flow's buffer_ports picked sky130_fd_sc_hd__clkdlybuf4s15_1 for every port by itself. On each q it added 0.61 ns at slow, and the worst setup slack was 0.217 ns in the first run (2026-12-20, `flow/run.sh` into a scratch folder, then flow/sta.tcl on its result). Naming buf_2 as the port buffer brought the buffer to 0.32 ns and the slack to 0.425 ns.
- check_setup -verbose checks nothing. With -verbose as its only argument, OpenSTA's check_setup runs none of its checks and reports success, so the timing script names every check. A copy of the SDC without output delays then stopped the timing script with its error, as it must.
- report_worst_slack takes no corner in the installed OpenSTA. The script reads the worst slack of each corner with `worst_slack -corner`, which does.

## Open points

- The flow's register has a clock tree of 0.17 ns (fast) to 0.51 ns (slow) latency, which the simulated register does not have, because the macro's register netlist comes from rtl/synth.ys and drives the 16 clock pins straight from clks. The tree only delays q, which widens the latch hold margin and costs setup to the latch opening, and both are inside the figures above.
- The flow's extraction has one RC model, so the bench times both Liberty corners on the same nominal parasitics, without a max RC at slow and a min RC at fast.
- The flow's GDS was written but not run through DRC or LVS, and the routed register is not used in the macro's simulations.
