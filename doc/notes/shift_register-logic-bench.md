# Shift register: self-checking bench and reset test

The `rtl` bench runs the shift register RTL inside the real-number model of the macro in Icarus (`benches/rtl/crosstap_logic_tb.sv`, compiled with `iverilog -g2012` together with `rtl/crosstap_shift_register.sv` and `model/crosstap_fir_dac_model.sv`). The model instantiates the same register, so the bench sees the register, the 16 tap latches and both load currents at once. `benches/rtl.py` writes the model's ideal parameters (exact weights, 31.25 uA a unit, no skew, pole, output conductance or noise) into the run folder, compiles and runs the bench, and prints `failures` and `reset_unknown` from the bench's RESULT lines. It exits non-zero when iverilog or vvp fails or a RESULT line is missing, repeated or unreadable, and also when the bench reports no cycle, no check or no reset check.

## Stimulus

- clk at 200 MHz, din from `$random` with the fixed seed `DIN_SEED = 20117`, changed on every falling edge of clk.
- 4000 cycles (`CYCLES`, a parameter that the tests shorten to 200).
- rst_n falls at 0.2 ns, before the first clock edge, and is released 1.2 ns after the second falling edge.
- Two mid-stream resets, both asynchronous and away from any edge. The first is asserted 1.3 ns after rising edge 1500 (clk high, latches closed), the second 1.4 ns after falling edge 3000 (clk low, latches open). Each is released 1.2 ns after a falling edge, two rising edges later.

## Checks

The reference is the bench's own copy of the bits driven, shifted at each rising edge that falls out of reset and cleared when rst_n is asserted, and the ideal FIR sum over k of (-1)^k w_k x 0.03125 mA x (2 tap_k - 1).

| When | Compared | Count |
|---|---|---|
| 1 ns after each rising edge | every q stage with the reference | failures |
| 1 ns after each rising edge, from the second | every tap with the reference before the shift (latches closed) | failures |
| 1 ns after each falling edge | every tap with the reference, and outp_ma - outn_ma and outp_read_ma - outn_read_ma with the ideal FIR within 1e-9 mA | failures |
| 0.2 ns after each reset assertion | every q stage is a known 0 | reset_unknown |
| 1 ns after the first falling edge in each reset | every tap is a known 0, and both differential outputs are exactly 0.0 | reset_unknown |

Every comparison uses `!==` or is written as the negation of the passing case, so an X stage or tap and a NaN output are mismatches. That gives 50 checks a cycle (34 in the first) and 102 reset checks. The largest rounding error of the model's outputs in the clean run is 2.7e-15 mA, and a unit current 1 ppm high already fails thousands of checks, so the 1e-9 mA tolerance hides nothing. The first 20 mismatches are printed with their time.

## Results

Run with `signoff sim signoff/crosstap.toml rtl --corner tt` on 2026-12-20 at 12:59 UTC. These are RTL and model figures, with no schematic or layout involved.

| Figure | Value | Checks |
|---|---|---|
| failures | 0 | 199984 |
| reset_unknown | 0 | 102 |

The planted fault `tests/faults/reset_stage_open.patch` leaves stage 15 out of the reset. Applied with `patch -p1` to a copy of the project and run with the same command on 2026-12-20 at 13:00 UTC, it read failures 18 and reset_unknown 6: q15, tap 15 and both differential outputs (NaN) after the power-up reset, then q15 and tap 15 holding a 1 through the first mid-stream reset.

The bench takes about 7 s of one core with `python3 benches/rtl.py` (vvp about 3.3 s, the rest is the compile and the Python start-up). The `signoff sim` command above took 5.4 to 7.8 s of CPU over three runs.

## Failures met

- The first cut checked the taps only while clk was low. A model whose latches opened while clk was high passed every check, because at the falling edge such a latch closes on the same q that an open latch shows. The taps are now also compared while clk is high, with the state before the shift, and a test runs the bench on that wrong-phase latch.
- A trial bench that set rst_n low in its declaration left every stage X. Icarus raises no negedge for a level given at time 0 in a declaration when the bench is compiled first, so the asynchronous reset never fired. The bench now drives rst_n low at 0.2 ns, before the first clock edge.
