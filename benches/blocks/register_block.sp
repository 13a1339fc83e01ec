register block testbench, clock to q of the dfrtp_1 stages

* SUPPLY
vsupply vddd 0 {vdd}

* CLOCK, RESET AND DATA
vclk clk_src 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rst_n 50
* din alternates on the falling edges of clk, so a stage that the pattern has reached toggles on
* every rising edge of clks.
vdin din_src 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
rdin din_src din 50

* CLOCK DRIVER AND REGISTER
xdriver clk clkl_b clks vddd 0 crosstap_clock_driver
xregister clks din rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddd 0
+ crosstap_shift_register

* LATCHES
xlatch0 q0 clkl_b dp0 dn0 vddd 0 crosstap_tap_latch
xlatch1 q1 clkl_b dp1 dn1 vddd 0 crosstap_tap_latch
xlatch2 q2 clkl_b dp2 dn2 vddd 0 crosstap_tap_latch
xlatch3 q3 clkl_b dp3 dn3 vddd 0 crosstap_tap_latch
xlatch4 q4 clkl_b dp4 dn4 vddd 0 crosstap_tap_latch
xlatch5 q5 clkl_b dp5 dn5 vddd 0 crosstap_tap_latch
xlatch6 q6 clkl_b dp6 dn6 vddd 0 crosstap_tap_latch
xlatch7 q7 clkl_b dp7 dn7 vddd 0 crosstap_tap_latch
xlatch8 q8 clkl_b dp8 dn8 vddd 0 crosstap_tap_latch
xlatch9 q9 clkl_b dp9 dn9 vddd 0 crosstap_tap_latch
xlatch10 q10 clkl_b dp10 dn10 vddd 0 crosstap_tap_latch
xlatch11 q11 clkl_b dp11 dn11 vddd 0 crosstap_tap_latch
xlatch12 q12 clkl_b dp12 dn12 vddd 0 crosstap_tap_latch
xlatch13 q13 clkl_b dp13 dn13 vddd 0 crosstap_tap_latch
xlatch14 q14 clkl_b dp14 dn14 vddd 0 crosstap_tap_latch
xlatch15 q15 clkl_b dp15 dn15 vddd 0 crosstap_tap_latch

* WIRE LOADS
* As in the top. dp and dn carry the switch gates and wire of 8 cells as one capacitor, which no
* path back to q can see.
cw_clkl_b clkl_b 0 60f
cw_clks clks 0 50f
cw_q0 q0 0 10f
cw_q1 q1 0 10f
cw_q2 q2 0 10f
cw_q3 q3 0 10f
cw_q4 q4 0 10f
cw_q5 q5 0 10f
cw_q6 q6 0 10f
cw_q7 q7 0 10f
cw_q8 q8 0 10f
cw_q9 q9 0 10f
cw_q10 q10 0 10f
cw_q11 q11 0 10f
cw_q12 q12 0 10f
cw_q13 q13 0 10f
cw_q14 q14 0 10f
cw_q15 q15 0 10f
cdp0 dp0 0 65f
cdn0 dn0 0 65f
cdp1 dp1 0 65f
cdn1 dn1 0 65f
cdp2 dp2 0 65f
cdn2 dn2 0 65f
cdp3 dp3 0 65f
cdn3 dn3 0 65f
cdp4 dp4 0 65f
cdn4 dn4 0 65f
cdp5 dp5 0 65f
cdn5 dn5 0 65f
cdp6 dp6 0 65f
cdn6 dn6 0 65f
cdp7 dp7 0 65f
cdn7 dn7 0 65f
cdp8 dp8 0 65f
cdn8 dn8 0 65f
cdp9 dp9 0 65f
cdn9 dn9 0 65f
cdp10 dp10 0 65f
cdn10 dn10 0 65f
cdp11 dp11 0 65f
cdn11 dn11 0 65f
cdp12 dp12 0 65f
cdn12 dn12 0 65f
cdp13 dp13 0 65f
cdn13 dn13 0 65f
cdp14 dp14 0 65f
cdn14 dn14 0 65f
cdp15 dp15 0 65f
cdn15 dn15 0 65f

* Q LOAD PROBE
* A copy of one stage's load (latch input, next stage's D and wire) on a 100 ps ramp. The charge
* drawn over the swing gives the load that the Liberty tables are read at.
vprobe probe_src 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0)
rprobe probe_src probe 50
xprobe_latch probe 0 probe_dp probe_dn vddd 0 crosstap_tap_latch
xprobe_stage 0 probe vddd 0 0 vddd vddd probe_q sky130_fd_sc_hd__dfrtp_1
cprobe_wire probe 0 10f
cprobe_dp probe_dp 0 65f
cprobe_dn probe_dn 0 65f

.tran 5p 25.5n

.csparam supply={vdd}
.control
save v(clks) v(q0) v(q1) v(q2) v(q3)
save i(vprobe)
run

let half = 0.5*supply
let low_level = 0.2*supply
let high_level = 0.8*supply

* CLKS EDGES
* The rising edges of clk at 17.45 and 22.45 ns.
meas tran edge_a when v(clks)=$&half rise=1 td=16n
meas tran edge_b when v(clks)=$&half rise=1 td=21n
meas tran low_a when v(clks)=$&low_level rise=1 td=16n
meas tran high_a when v(clks)=$&high_level rise=1 td=16n
let clks_slew_ps = 1e12*(high_a - low_a)

* CLOCK TO Q
* Every stage drives a latch and the next stage. From reset the alternating din has reached
* stages 0 to 3 by edge_a, and each of them rises at one of the two edges and falls at the other.
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
let k = 0
while k < 4
  set stage = "$&k"
  meas tran q_rise when v(q$stage)=$&half rise=1 td=$&edge_a
  meas tran q_fall when v(q$stage)=$&half fall=1 td=$&edge_a
  let rise = q_rise - edge_a
  if q_rise gt edge_b
    let rise = q_rise - edge_b
  end
  let fall = q_fall - edge_a
  if q_fall gt edge_b
    let fall = q_fall - edge_b
  end
  let rise_max = max(rise_max, rise)
  let rise_min = min(rise_min, rise)
  let fall_max = max(fall_max, fall)
  let fall_min = min(fall_min, fall)
  let k = k + 1
end
let clk_to_q_rise_ps = 1e12*rise_max
let clk_to_q_rise_min_ps = 1e12*rise_min
let clk_to_q_fall_ps = 1e12*fall_max
let clk_to_q_fall_min_ps = 1e12*fall_min

* Q OUTPUT SLEW
meas tran q_low when v(q0)=$&low_level rise=1 td=$&edge_a
meas tran q_high when v(q0)=$&high_level rise=1 td=$&edge_a
meas tran q_top when v(q0)=$&high_level fall=1 td=$&edge_a
meas tran q_bottom when v(q0)=$&low_level fall=1 td=$&edge_a
let q_rise_slew_ps = 1e12*(q_high - q_low)
let q_fall_slew_ps = 1e12*(q_bottom - q_top)

* Q LOAD
meas tran charge_up integ i(vprobe) from=2.9n to=4n
meas tran charge_down integ i(vprobe) from=7.9n to=9n
let q_load_ff = 1e15*(abs(charge_up) + abs(charge_down))/(2*supply)

echo "clks_slew_ps = $&clks_slew_ps"
echo "q_load_ff = $&q_load_ff"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "clk_to_q_rise_min_ps = $&clk_to_q_rise_min_ps"
echo "clk_to_q_fall_min_ps = $&clk_to_q_fall_min_ps"
echo "q_rise_slew_ps = $&q_rise_slew_ps"
echo "q_fall_slew_ps = $&q_fall_slew_ps"
.endc

.end
