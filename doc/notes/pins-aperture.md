# Pins testbench: din setup and hold read one step on the wrong side

The pins testbench moves the din edge by 50 ps a cycle around the rising edge at the clk pin and reads q0 before the next falling edge to see whether the register took the new value. The first reading printed hold as the latest offset that was taken and setup as the negative of the earliest offset that was missed. Both sit one step inside the window in which din must not change, so at tt it printed setup -0.25 ns and hold 0.20 ns, an aperture of -0.05 ns, which no register has.

A change at an offset that was taken came early enough, and one that was missed came late enough to leave the old value. din must therefore be stable from the latest offset taken to the earliest offset missed, so setup is the negative of the first and hold is the second. The reading now lives in `crosstap/measure.py` (din_aperture_ns), which sorts the sweep, refuses a sweep that does not straddle the sampling instant or in which a change is taken after an earlier one was missed, and is tested on a known aperture in both orders of the sweep. A q0 read between 20% and 80% of the supply is also refused, because it means the read fell on a metastable or late output.

The first run of the new reading at slow refused its sweep: a rising din was taken at 0.70 ns after the edge while a falling din had been missed at 0.65 ns. The register samples a rising D about 0.1 ns later than a falling one (the Liberty's setup likewise differs by direction), and the sweep alternates the direction of the din edge from cycle to cycle. Each direction is now read on its own, every other offset, so in steps of 0.1 ns, and the window is the union of the two (din_window_ns, tested with the later direction first and second). The figures of each direction are printed too.

The sweep also grew from -0.2 to 0.8 ns to -0.2 to 1.0 ns, because the pin buffer of the clock driver moves the sampling instant about 0.37 ns later at slow.

## Results

| Figure | tt | slow | fast | Limit (own rows) |
|---|---|---|---|---|
| din_setup_ns | -0.45 | -0.55 | -0.35 | -2.5 to 2 |
| din_hold_ns | 0.60 | 0.80 | 0.50 | 2 |

From `signoff sim signoff/crosstap.toml pins --corner tt,slow,fast --schematic` on 2026-12-20, with the array as schematic while its layout was being redrawn, and the clock driver with its pin buffer. The slow run is the one whose sweep was refused, and the figures of all three corners come from their waveforms read again by the reading split by direction. Each direction steps 0.1 ns, so each figure is exact to one such step, on the safe side.

A negative setup means that din may still change after the rising edge at the clk pin. The window now lies later than with the single-inverter clock driver, by the buffer's delay on the rising edge (about 0.37 ns at slow), and with 100 ps clk edges, as the pins bench drives them, ends 1.7 ns or more before the next falling edge, on which din changes. With clk edges of 1.0 ns the window lies later, and less than 1.7 ns remains before that edge.
