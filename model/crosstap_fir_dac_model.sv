// Real-number model of the FIR DAC: register, tap latches, unit cells, loads and output pole.
`timescale 1ps / 1fs

module crosstap_fir_dac_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        din,
  output logic [15:0] q,          // register stages
  output logic [15:0] tap,        // latch states that steer the cells
  output real         outp_ma,       // cell currents into each output, averaged over the period that ends here
  output real         outn_ma,
  output real         outp_read_ma,  // load currents at that period's read instant
  output real         outn_read_ma
);

  localparam int TAPS = 16;

  // PARAMETERS
  real period_ns, read_before_ns, supply_v;
  real load_ohm [2], cap_pf [2], ref_v [2];
  real cell_g_us, noise_ua;
  integer seed;
  integer weight [TAPS];
  real current_ua [TAPS], rise_ps [TAPS], fall_ps [TAPS];
  real rise_fc [TAPS][2], fall_fc [TAPS][2];   // charge drawn from outp, outn at each transition

  // STATE
  real volts [2];                 // outp, outn at the integration time
  real window_s;                  // mean switching instant after the falling edge
  logic [15:0] held;              // tap state latched at the last falling edge
  logic [15:0] steering;          // tap state at the integration time
  logic started = 1'b0;
  real load_charge [2];           // charge delivered by each load since the last falling edge

  // Load charge over the last whole period, from one falling edge to the next, for the player
  real outp_load_fc, outn_load_fc;

  crosstap_shift_register register (.clk(clk), .rst_n(rst_n), .din(din), .q(q));

  // LATCHES
  // Transparent while clk is low. At power-up they hold X until the first falling edge.
  initial tap = 'x;
  always_latch if (!clk) tap = q;

  // PARAMETER FILE
  integer fd;

  task automatic expect_word(input string name);
    string word;
    if ($fscanf(fd, "%s", word) != 1 || word != name)
      $fatal(1, "model parameters: expected '%s', read '%s'", name, word);
  endtask

  task automatic read_real(input string name, output real value);
    if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model parameters: no number for '%s'", name);
  endtask

  initial begin
    string path;
    integer index;
    real number;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    expect_word("period_ns");      read_real("period_ns", period_ns);
    expect_word("read_before_ns"); read_real("read_before_ns", read_before_ns);
    expect_word("supply_v");       read_real("supply_v", supply_v);
    expect_word("load_ohm");       read_real("load_ohm", load_ohm[0]); read_real("load_ohm", load_ohm[1]);
    expect_word("cap_pf");         read_real("cap_pf", cap_pf[0]);     read_real("cap_pf", cap_pf[1]);
    expect_word("ref_v");          read_real("ref_v", ref_v[0]);       read_real("ref_v", ref_v[1]);
    expect_word("cell_g_us");      read_real("cell_g_us", cell_g_us);
    expect_word("noise_ua");       read_real("noise_ua", noise_ua);
    expect_word("seed");           read_real("seed", number); seed = $rtoi(number);
    for (int k = 0; k < TAPS; k++) begin
      expect_word("tap");
      read_real("tap", number);
      if ($rtoi(number) != k) $fatal(1, "model parameters: tap %0d out of order", k);
      read_real("weight", number); weight[k] = $rtoi(number);
      read_real("current_ua", current_ua[k]);
      read_real("rise_ps", rise_ps[k]);
      read_real("fall_ps", fall_ps[k]);
      read_real("rise_p_fc", rise_fc[k][0]);
      read_real("rise_n_fc", rise_fc[k][1]);
      read_real("fall_p_fc", fall_fc[k][0]);
      read_real("fall_n_fc", fall_fc[k][1]);
    end
    expect_word("end");
    $fclose(fd);
    if (period_ns <= 0.0 || read_before_ns < 0.0 || read_before_ns >= period_ns)
      $fatal(1, "model parameters: period or read instant out of range");
    for (int side = 0; side < 2; side++) begin
      if (load_ohm[side] <= 0.0 || cap_pf[side] < 0.0) $fatal(1, "model parameters: load out of range");
      volts[side] = ref_v[side];
    end
    for (int k = 0; k < TAPS; k++)
      if (rise_ps[k] < 0.0 || fall_ps[k] < 0.0 || rise_ps[k] >= 1000.0 * period_ns - 1000.0 * read_before_ns
          || fall_ps[k] >= 1000.0 * period_ns - 1000.0 * read_before_ns)
        $fatal(1, "model parameters: tap %0d switches outside its period", k);

    // mean switching instant, weighted by the cells that each tap switches
    window_s = 0.0;
    number = 0.0;
    for (int k = 0; k < TAPS; k++) begin
      window_s += weight[k] * 0.5e-12 * (rise_ps[k] + fall_ps[k]);
      number += weight[k];
    end
    if (number <= 0.0) $fatal(1, "model parameters: no tap carries a cell");
    window_s /= number;
  end

  // CELLS AND LOADS
  // An even tap steers to outp with its bit at 1, and an odd tap, crossed at the array's
  // inputs, to outn. A cell's current is its tap's unit share plus its output conductance
  // times the output's distance from ref_v, where the tap currents were read.
  function automatic int side_of(int k, logic bit_value);
    return (bit_value ^ k[0]) ? 0 : 1;
  endfunction

  // One stretch of constant cells on a side: C dV/dt = (Vdd - V)/R - I - G (V - Vref).
  // Returns the mean voltage over the stretch and moves volts[side] to its end.
  function automatic real settle(int side, real amps, real siemens, real seconds);
    real conductance, target, tau, start, mean;
    conductance = 1.0 / load_ohm[side] + siemens;
    target = (supply_v / load_ohm[side] - amps + siemens * ref_v[side]) / conductance;
    tau = cap_pf[side] * 1e-12 / conductance;
    start = volts[side];
    if (seconds <= 0.0) return start;
    if (tau <= 0.0) begin
      volts[side] = target;
      return target;
    end
    mean = target + (start - target) * tau / seconds * (1.0 - $exp(-seconds / tau));
    volts[side] = target + (start - target) * $exp(-seconds / tau);
    return mean;
  endfunction

  function automatic real gaussian();
    real first, second;
    first = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // Cells on each side for a tap state.
  real amps [2], siemens [2];

  function automatic void load_cells(logic [15:0] state);
    int side;
    for (side = 0; side < 2; side++) begin
      amps[side] = 0.0;
      siemens[side] = 0.0;
    end
    for (int k = 0; k < TAPS; k++) begin
      side = side_of(k, state[k]);
      amps[side] += 1e-6 * current_ua[k];
      siemens[side] += 1e-6 * cell_g_us * weight[k];
    end
  endfunction

  // PENDING SWITCHING INSTANTS
  // At each falling edge the latches open and every tap that changes switches at its own
  // instant after the edge, rise_ps for a bit going to 1 and fall_ps for a bit going to 0.
  real event_time [2 * TAPS];
  real event_window [2 * TAPS];   // start of the window of the edge that scheduled it
  int event_tap [2 * TAPS];
  logic event_bit [2 * TAPS];
  int events = 0;

  function automatic void schedule(real at, real window_start, int k, logic bit_value);
    int slot;
    slot = events;
    while (slot > 0 && event_time[slot - 1] > at) begin
      event_time[slot] = event_time[slot - 1];
      event_window[slot] = event_window[slot - 1];
      event_tap[slot] = event_tap[slot - 1];
      event_bit[slot] = event_bit[slot - 1];
      slot--;
    end
    event_time[slot] = at;
    event_window[slot] = window_start;
    event_tap[slot] = k;
    event_bit[slot] = bit_value;
    events++;
  endfunction

  // PERIOD INTEGRATION
  // A period's window runs from the mean switching instant after one falling edge to the same
  // instant after the next, so a delay common to every tap moves no charge between periods,
  // while each tap's own skew does. Between instants each side is one exponential, so every
  // window is integrated exactly. The window that ends w after edge n holds the switching of
  // edge n only for taps earlier than w, which are known at edge n, so the period that ends at
  // edge n is published there.
  real now_s;
  real charge [2];
  real carried [2];               // switching charge of taps that crossed before their edge's window

  task automatic advance(real stop_s);
    real mean;
    for (int side = 0; side < 2; side++) begin
      mean = settle(side, amps[side], siemens[side], stop_s - now_s);
      charge[side] += (stop_s - now_s) * (amps[side] + siemens[side] * (mean - ref_v[side]));
      load_charge[side] += (stop_s - now_s) * (supply_v - mean) / load_ohm[side];
    end
    now_s = stop_s;
  endtask

  // A transition draws its charge from each output at once. The output capacitance takes it,
  // and the load returns it through the pole; with no capacitance the load delivers it at once.
  // The charge counts in the period of the edge that caused it. A tap that crosses a picosecond
  // before the taps' mean instant would otherwise move its charge a whole period earlier, and
  // the rejection would follow the sub-picosecond order of the taps.
  task automatic inject(int side, real coulombs, logic early);
    if (early) carried[side] += coulombs;
    else charge[side] += coulombs;
    if (cap_pf[side] > 0.0) volts[side] -= coulombs / (1e-12 * cap_pf[side]);
    else load_charge[side] += coulombs;
  endtask

  // Switch the earliest pending tap at its instant.
  task automatic switch_next();
    int k;
    advance(event_time[0]);
    k = event_tap[0];
    steering[k] = event_bit[0];
    load_cells(steering);
    for (int side = 0; side < 2; side++)
      inject(side, 1e-15 * (event_bit[0] ? rise_fc[k][side] : fall_fc[k][side]), event_time[0] < event_window[0]);
    for (int slot = 1; slot < events; slot++) begin
      event_time[slot - 1] = event_time[slot];
      event_window[slot - 1] = event_window[slot];
      event_tap[slot - 1] = event_tap[slot];
      event_bit[slot - 1] = event_bit[slot];
    end
    events--;
  endtask

  always @(negedge clk) begin
    logic [15:0] next;
    real edge_s, read_s, end_s;
    real read_v [2];
    next = q;
    edge_s = 1e-12 * $realtime;
    if ($isunknown(next)) begin
      started = 1'b0;
      outp_ma = $bitstoreal(64'h7ff8000000000000);
      outn_ma = outp_ma;
      outp_read_ma = outp_ma;
      outn_read_ma = outp_ma;
      outp_load_fc = outp_ma;
      outn_load_fc = outp_ma;
    end else if (!started) begin
      // first known state: both outputs at rest
      started = 1'b1;
      held = next;
      steering = next;
      events = 0;
      carried[0] = 0.0;
      carried[1] = 0.0;
      load_cells(steering);
      for (int side = 0; side < 2; side++) begin
        volts[side] = (supply_v / load_ohm[side] - amps[side] + siemens[side] * ref_v[side])
                      / (1.0 / load_ohm[side] + siemens[side]);
        read_v[side] = volts[side];
        load_charge[side] = 0.0;
      end
      now_s = edge_s;
      advance(edge_s + window_s);
      outp_ma = 1e3 * (amps[0] + siemens[0] * (volts[0] - ref_v[0]));
      outn_ma = 1e3 * (amps[1] + siemens[1] * (volts[1] - ref_v[1]));
      outp_read_ma = 1e3 * (supply_v - read_v[0]) / load_ohm[0];
      outn_read_ma = 1e3 * (supply_v - read_v[1]) / load_ohm[1];
      outp_load_fc = 1e15 * (1e-9 * period_ns) * (supply_v - read_v[0]) / load_ohm[0];
      outn_load_fc = 1e15 * (1e-9 * period_ns) * (supply_v - read_v[1]) / load_ohm[1];
    end else begin
      for (int k = 0; k < TAPS; k++)
        if (next[k] !== held[k])
          schedule(edge_s + 1e-12 * (next[k] ? rise_ps[k] : fall_ps[k]), edge_s + window_s, k, next[k]);
      held = next;

      // the window that ends w after this edge: the last edge's taps, the read, this edge,
      // then this edge's taps that switch before w
      end_s = edge_s + window_s;
      read_s = edge_s - 1e-9 * read_before_ns;
      charge[0] = carried[0];
      charge[1] = carried[1];
      carried[0] = 0.0;
      carried[1] = 0.0;
      load_cells(steering);
      while (events > 0 && event_time[0] < read_s) switch_next();
      if (read_s >= now_s) advance(read_s);
      read_v[0] = volts[0];
      read_v[1] = volts[1];
      while (events > 0 && event_time[0] < edge_s) switch_next();
      advance(edge_s);
      outp_load_fc = 1e15 * load_charge[0];
      outn_load_fc = 1e15 * load_charge[1];
      load_charge[0] = 0.0;
      load_charge[1] = 0.0;
      while (events > 0 && event_time[0] < end_s) switch_next();
      advance(end_s);

      outp_ma = 1e3 * charge[0] / (1e-9 * period_ns);
      outn_ma = 1e3 * charge[1] / (1e-9 * period_ns);
      outp_read_ma = 1e3 * (supply_v - read_v[0]) / load_ohm[0];
      outn_read_ma = 1e3 * (supply_v - read_v[1]) / load_ohm[1];
      if (noise_ua > 0.0) begin
        outp_ma += 1e-3 * noise_ua * 0.7071067811865476 * gaussian();
        outn_ma += 1e-3 * noise_ua * 0.7071067811865476 * gaussian();
      end
    end
  end

endmodule
