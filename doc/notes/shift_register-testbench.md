# Shift register: first register_block run

The first run of the register_block testbench (2026-12-20, `signoff sim signoff/crosstap.toml register_block --corner slow --at vdd=1.6`) stopped with failed measures on every stage above 3 and on the second clks edge.

- Cause. From reset the alternating din moves one stage a clock, so by the fourth rising edge of clks it had reached stages 0 to 3 only, and the deeper stages never toggled. The transient also ended at 23 ns, before q answered the clks edge at 22.9 ns.
- Fix. The clock to q is read on stages 0 to 3, which carry the same load as every other stage, and the transient runs to 25.5 ns. Each stage's rising and falling q are found from the first crossing of each direction after the first edge, so that the reading does not depend on which edge a stage rises at.
