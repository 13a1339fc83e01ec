// Plays a bit file through the FIR DAC model and writes one line of currents and charges a period.
`timescale 1ps / 1fs

module crosstap_model_player;

  localparam realtime PERIOD = 5000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic din = 1'b0;
  logic [15:0] q, tap;
  real outp_ma, outn_ma, outp_read_ma, outn_read_ma;

  crosstap_fir_dac_model dut (.*);

  // The load charges are read inside the model, so that its ports stay those that the logic
  // testbench connects.
  task automatic write_line(input integer fd);
    $fwrite(fd, "%.9e %.9e %.9e %.9e %.9e %.9e\n", outp_ma, outn_ma, outp_read_ma, outn_read_ma,
            dut.outp_load_fc, dut.outn_load_fc);
  endtask

  // RESET, THEN ONE BIT A PERIOD
  // din changes on the falling edge of clk, half a period before the rising edge samples it,
  // and the bit reaches tap 0 at the next falling edge. The model publishes each period at the
  // falling edge that ends it, so line n, written one edge later, holds the period in which bit
  // n sits at tap 0, and one more period after the last bit closes the record. Each line holds
  // the cells' average currents, the load currents at the read and the load charges from one
  // falling edge to the next.
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    string bits_path, out_path;
    integer bits_fd, out_fd, bit_value, count;
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "player: no +bits=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "player: no +out=FILE");
    bits_fd = $fopen(bits_path, "r");
    if (bits_fd == 0) $fatal(1, "player: cannot open %s", bits_path);
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "player: cannot write %s", out_path);

    #200 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    count = 0;
    while ($fscanf(bits_fd, "%d", bit_value) == 1) begin
      if (bit_value != 0 && bit_value != 1) $fatal(1, "player: bit %0d is %0d", count, bit_value);
      din = bit_value[0];
      @(negedge clk);
      #1 if (count > 0) write_line(out_fd);
      count++;
    end
    if (!$feof(bits_fd)) $fatal(1, "player: unreadable bit after %0d", count);
    if (count == 0) $fatal(1, "player: no bits in %s", bits_path);
    din = 1'b0;
    @(negedge clk);
    #1 write_line(out_fd);
    $fclose(out_fd);
    $finish;
  end

endmodule
