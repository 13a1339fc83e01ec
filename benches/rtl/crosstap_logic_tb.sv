// Self-checking bench and reset test of the shift register, its tap latches and the model's outputs.
`timescale 1ns / 1ps

module crosstap_logic_tb #(parameter int CYCLES = 4000);

  localparam int TAPS = 16;
  localparam int DIN_SEED = 20117;
  localparam realtime HALF_PERIOD = 2.5;
  localparam realtime SETTLE = 1.0;        // read delay after each clock edge
  localparam real UNIT_MA = 0.03125;
  localparam real TOLERANCE_MA = 1e-9;     // rounding of the model's load integration
  localparam int REPORT_LIMIT = 20;

  // Mid-stream resets, one asserted while clk is high and one while it is low
  localparam int RESET_HIGH_CYCLE = CYCLES * 3 / 8;
  localparam int RESET_LOW_CYCLE = CYCLES * 3 / 4;
  localparam int RESET_CYCLES = 2;         // rising edges held in reset

  logic clk = 1'b0;
  logic rst_n;
  logic din = 1'b0;
  logic [15:0] q, tap;
  real outp_ma, outn_ma, outp_read_ma, outn_read_ma;

  crosstap_fir_dac_model dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // REFERENCE
  function automatic int weight(int k);
    int weights [16] = '{1, 2, 3, 4, 4, 4, 4, 4, 5, 6, 7, 7, 6, 4, 2, 1};
    return weights[k];
  endfunction

  function automatic real ideal_fir_ma(logic [15:0] state);
    real sum = 0.0;
    for (int k = 0; k < TAPS; k++)
      sum += (k % 2 == 0 ? 1.0 : -1.0) * weight(k) * UNIT_MA * (state[k] ? 1.0 : -1.0);
    return sum;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  logic [15:0] expected = '0;    // bits driven, shifted at each rising edge out of reset
  logic [15:0] previous;         // expected before the last rising edge
  logic [15:0] ended;            // state latched at the falling edge before the last one
  integer seed = DIN_SEED;
  integer failures = 0, checks = 0;
  integer reset_unknown = 0, reset_checks = 0;
  integer reports = 0;

  task automatic report(input string what);
    if (reports < REPORT_LIMIT) $display("MISMATCH at %.1f ns: %s", $realtime, what);
    reports++;
  endtask

  // CHECKS
  // A NaN fails every comparison, so each is written as the negation of the passing case.
  task automatic check_stages();
    for (int k = 0; k < TAPS; k++) begin
      checks++;
      if (q[k] !== expected[k]) begin
        failures++;
        report($sformatf("q[%0d] = %b, expected %b", k, q[k], expected[k]));
      end
    end
  endtask

  // While clk is high the latches are closed and still hold the state before the shift.
  task automatic check_held_taps(input logic [15:0] held);
    for (int k = 0; k < TAPS; k++) begin
      checks++;
      if (tap[k] !== held[k]) begin
        failures++;
        report($sformatf("tap[%0d] = %b while clk is high, expected %b", k, tap[k], held[k]));
      end
    end
  endtask

  // The model publishes each period at the falling edge that ends it, so the outputs after an
  // edge belong to the state latched one edge earlier.
  task automatic check_outputs();
    real target, average, read;
    for (int k = 0; k < TAPS; k++) begin
      checks++;
      if (tap[k] !== expected[k]) begin
        failures++;
        report($sformatf("tap[%0d] = %b, expected %b", k, tap[k], expected[k]));
      end
    end
    target = ideal_fir_ma(ended);
    average = outp_ma - outn_ma;
    read = outp_read_ma - outn_read_ma;
    checks += 2;
    if (!(magnitude(average - target) <= TOLERANCE_MA)) begin
      failures++;
      report($sformatf("average %.9f mA, expected %.9f mA", average, target));
    end
    if (!(magnitude(read - target) <= TOLERANCE_MA)) begin
      failures++;
      report($sformatf("read %.9f mA, expected %.9f mA", read, target));
    end
  endtask

  // Every stage must be a known 0 at once, with no clock edge.
  task automatic check_reset_stages();
    for (int k = 0; k < TAPS; k++) begin
      reset_checks++;
      if (q[k] !== 1'b0) begin
        reset_unknown++;
        report($sformatf("q[%0d] = %b after reset", k, q[k]));
      end
    end
  endtask

  // After the first falling edge in reset every tap is a known 0, and after the next one, which
  // ends a period spent in reset, the output is exactly zero.
  task automatic check_reset_taps();
    for (int k = 0; k < TAPS; k++) begin
      reset_checks++;
      if (tap[k] !== 1'b0) begin
        reset_unknown++;
        report($sformatf("tap[%0d] = %b after reset", k, tap[k]));
      end
    end
  endtask

  task automatic check_reset_outputs();
    reset_checks += 2;
    if (!(outp_ma - outn_ma == 0.0)) begin
      reset_unknown++;
      report($sformatf("average %.9f mA after reset", outp_ma - outn_ma));
    end
    if (!(outp_read_ma - outn_read_ma == 0.0)) begin
      reset_unknown++;
      report($sformatf("read %.9f mA after reset", outp_read_ma - outn_read_ma));
    end
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    expected = '0;
    #0.2 check_reset_stages();
  endtask

  // STIMULUS AND CHECKS
  integer released_at;

  initial begin
    // A level set at time 0 raises no event, so rst_n falls at 0.2 ns, before the first clock edge.
    released_at = RESET_CYCLES - 1;
    #0.2 assert_reset();

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      // rising edge, din sampled
      @(posedge clk);
      previous = expected;
      if (rst_n === 1'b1) expected = {expected[14:0], din};
      #(SETTLE) check_stages();
      if (cycle > 0) check_held_taps(previous);   // unknown until the first falling edge
      if (cycle == RESET_HIGH_CYCLE) begin
        #0.3 assert_reset();
        released_at = cycle + RESET_CYCLES;
      end

      // falling edge, din changes
      @(negedge clk);
      din = $random(seed) & 1;
      #(SETTLE) check_outputs();
      ended = expected;
      if (cycle == 0 || cycle == RESET_HIGH_CYCLE || cycle == RESET_LOW_CYCLE + 1) check_reset_taps();
      if (cycle == 1 || cycle == RESET_HIGH_CYCLE + 1 || cycle == RESET_LOW_CYCLE + 2) check_reset_outputs();
      if (cycle == RESET_LOW_CYCLE) begin
        #0.4 assert_reset();
        released_at = cycle + RESET_CYCLES;
      end
      if (cycle == released_at) #0.2 rst_n = 1'b1;
    end

    $display("RESULT cycles %0d", CYCLES);
    $display("RESULT checks %0d", checks);
    $display("RESULT failures %0d", failures);
    $display("RESULT reset_checks %0d", reset_checks);
    $display("RESULT reset_unknown %0d", reset_unknown);
    $finish;
  end

endmodule
