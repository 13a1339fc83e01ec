latch block testbench

* SUPPLIES
vclock vdd_clock 0 {vdd}
vlatch vdd_latch 0 {vdd}
vreg vdd_reg 0 {vdd}
vdrain drain 0 1.3

* CLOCK, RESET AND DATA
vclk clk_src 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rst_n 50
* Data changes on the falling edge of clk and alternates, as the bitstream mostly does with its
* signal near half the clock. Odd taps get the complement, as in a shift register.
vdin din_src 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
rdin din_src din 50
vdinb dinb_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rdinb dinb_src dinb 50

* CLOCK DRIVER
xdriver clk clkl_b clks vdd_clock 0 crosstap_clock_driver
cclkb clkl_b 0 60f
cclks clks 0 50f

* REGISTER
* All 16 flip-flops load clks. Outputs 0 to 7 drive latches, so the real clock-to-q race is seen there.
xff0 clks din rst_n 0 0 vdd_reg vdd_reg q0 sky130_fd_sc_hd__dfrtp_1
xff1 clks dinb rst_n 0 0 vdd_reg vdd_reg q1 sky130_fd_sc_hd__dfrtp_1
xff2 clks din rst_n 0 0 vdd_reg vdd_reg q2 sky130_fd_sc_hd__dfrtp_1
xff3 clks dinb rst_n 0 0 vdd_reg vdd_reg q3 sky130_fd_sc_hd__dfrtp_1
xff4 clks din rst_n 0 0 vdd_reg vdd_reg q4 sky130_fd_sc_hd__dfrtp_1
xff5 clks dinb rst_n 0 0 vdd_reg vdd_reg q5 sky130_fd_sc_hd__dfrtp_1
xff6 clks din rst_n 0 0 vdd_reg vdd_reg q6 sky130_fd_sc_hd__dfrtp_1
xff7 clks dinb rst_n 0 0 vdd_reg vdd_reg q7 sky130_fd_sc_hd__dfrtp_1
xff8 clks din rst_n 0 0 vdd_reg vdd_reg q8 sky130_fd_sc_hd__dfrtp_1
xff9 clks dinb rst_n 0 0 vdd_reg vdd_reg q9 sky130_fd_sc_hd__dfrtp_1
xff10 clks din rst_n 0 0 vdd_reg vdd_reg q10 sky130_fd_sc_hd__dfrtp_1
xff11 clks dinb rst_n 0 0 vdd_reg vdd_reg q11 sky130_fd_sc_hd__dfrtp_1
xff12 clks din rst_n 0 0 vdd_reg vdd_reg q12 sky130_fd_sc_hd__dfrtp_1
xff13 clks dinb rst_n 0 0 vdd_reg vdd_reg q13 sky130_fd_sc_hd__dfrtp_1
xff14 clks din rst_n 0 0 vdd_reg vdd_reg q14 sky130_fd_sc_hd__dfrtp_1
xff15 clks dinb rst_n 0 0 vdd_reg vdd_reg q15 sky130_fd_sc_hd__dfrtp_1

* HOLD PROBES
* Latches 8 to 15 take d from bench sources, so that the hold sweep can place a d edge at any time
* around the falling edge of clkl_b. In the first run they toggle 1 ns after clk rises.
vh8 h8_src 0 pulse(0 {vdd} 3.45n 100p 100p 4.9n 10n)
rh8 h8_src h8 50
vh9 h9_src 0 pulse({vdd} 0 3.45n 100p 100p 4.9n 10n)
rh9 h9_src h9 50
vh10 h10_src 0 pulse(0 {vdd} 3.45n 100p 100p 4.9n 10n)
rh10 h10_src h10 50
vh11 h11_src 0 pulse({vdd} 0 3.45n 100p 100p 4.9n 10n)
rh11 h11_src h11 50
vh12 h12_src 0 pulse(0 {vdd} 3.45n 100p 100p 4.9n 10n)
rh12 h12_src h12 50
vh13 h13_src 0 pulse({vdd} 0 3.45n 100p 100p 4.9n 10n)
rh13 h13_src h13 50
vh14 h14_src 0 pulse(0 {vdd} 3.45n 100p 100p 4.9n 10n)
rh14 h14_src h14 50
vh15 h15_src 0 pulse({vdd} 0 3.45n 100p 100p 4.9n 10n)
rh15 h15_src h15 50

* LATCHES
xlatch0 q0 clkl_b dp0 dn0 vdd_latch 0 crosstap_tap_latch
xlatch1 q1 clkl_b dp1 dn1 vdd_latch 0 crosstap_tap_latch
xlatch2 q2 clkl_b dp2 dn2 vdd_latch 0 crosstap_tap_latch
xlatch3 q3 clkl_b dp3 dn3 vdd_latch 0 crosstap_tap_latch
xlatch4 q4 clkl_b dp4 dn4 vdd_latch 0 crosstap_tap_latch
xlatch5 q5 clkl_b dp5 dn5 vdd_latch 0 crosstap_tap_latch
xlatch6 q6 clkl_b dp6 dn6 vdd_latch 0 crosstap_tap_latch
xlatch7 q7 clkl_b dp7 dn7 vdd_latch 0 crosstap_tap_latch
xlatch8 h8 clkl_b dp8 dn8 vdd_latch 0 crosstap_tap_latch
xlatch9 h9 clkl_b dp9 dn9 vdd_latch 0 crosstap_tap_latch
xlatch10 h10 clkl_b dp10 dn10 vdd_latch 0 crosstap_tap_latch
xlatch11 h11 clkl_b dp11 dn11 vdd_latch 0 crosstap_tap_latch
xlatch12 h12 clkl_b dp12 dn12 vdd_latch 0 crosstap_tap_latch
xlatch13 h13 clkl_b dp13 dn13 vdd_latch 0 crosstap_tap_latch
xlatch14 h14 clkl_b dp14 dn14 vdd_latch 0 crosstap_tap_latch
xlatch15 h15 clkl_b dp15 dn15 vdd_latch 0 crosstap_tap_latch

* SWITCH LOADS
* Every tap line drives seven switch pairs, as many as the heaviest tap has cells. They are merged
* into one pair and one sink with m=7, which is exact while the cells match.
* vbn comes from a replica of the cell source and vbc sits 0.25 V above it.
ibias drain vbn 31.25u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
ebuffer vbn_copy 0 vbn 0 1
vcascode vbc vbn_copy 0.25
cdp0 dp0 0 25f
cdn0 dn0 0 25f
xswp0 drain dp0 common0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn0 drain dn0 common0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas0 common0 vbc tail0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc0 tail0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp1 dp1 0 25f
cdn1 dn1 0 25f
xswp1 drain dp1 common1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn1 drain dn1 common1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas1 common1 vbc tail1 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc1 tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp2 dp2 0 25f
cdn2 dn2 0 25f
xswp2 drain dp2 common2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn2 drain dn2 common2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas2 common2 vbc tail2 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc2 tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp3 dp3 0 25f
cdn3 dn3 0 25f
xswp3 drain dp3 common3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn3 drain dn3 common3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas3 common3 vbc tail3 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc3 tail3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp4 dp4 0 25f
cdn4 dn4 0 25f
xswp4 drain dp4 common4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn4 drain dn4 common4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas4 common4 vbc tail4 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc4 tail4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp5 dp5 0 25f
cdn5 dn5 0 25f
xswp5 drain dp5 common5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn5 drain dn5 common5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas5 common5 vbc tail5 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc5 tail5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp6 dp6 0 25f
cdn6 dn6 0 25f
xswp6 drain dp6 common6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn6 drain dn6 common6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas6 common6 vbc tail6 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc6 tail6 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp7 dp7 0 25f
cdn7 dn7 0 25f
xswp7 drain dp7 common7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn7 drain dn7 common7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas7 common7 vbc tail7 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc7 tail7 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp8 dp8 0 25f
cdn8 dn8 0 25f
xswp8 drain dp8 common8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn8 drain dn8 common8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas8 common8 vbc tail8 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc8 tail8 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp9 dp9 0 25f
cdn9 dn9 0 25f
xswp9 drain dp9 common9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn9 drain dn9 common9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas9 common9 vbc tail9 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc9 tail9 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp10 dp10 0 25f
cdn10 dn10 0 25f
xswp10 drain dp10 common10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn10 drain dn10 common10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas10 common10 vbc tail10 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc10 tail10 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp11 dp11 0 25f
cdn11 dn11 0 25f
xswp11 drain dp11 common11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn11 drain dn11 common11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas11 common11 vbc tail11 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc11 tail11 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp12 dp12 0 25f
cdn12 dn12 0 25f
xswp12 drain dp12 common12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn12 drain dn12 common12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas12 common12 vbc tail12 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc12 tail12 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp13 dp13 0 25f
cdn13 dn13 0 25f
xswp13 drain dp13 common13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn13 drain dn13 common13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas13 common13 vbc tail13 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc13 tail13 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp14 dp14 0 25f
cdn14 dn14 0 25f
xswp14 drain dp14 common14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn14 drain dn14 common14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas14 common14 vbc tail14 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc14 tail14 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
cdp15 dp15 0 25f
cdn15 dn15 0 25f
xswp15 drain dp15 common15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn15 drain dn15 common15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas15 common15 vbc tail15 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc15 tail15 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58

.tran 10p 21.5n

.csparam supply={vdd}
.control
save v(clk) v(clkl_b) v(clks)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(dp7) v(dn7)
save v(dp8) v(dn8) v(dp9) v(dn9) v(dp10) v(dn10) v(dp11) v(dn11) v(dp12) v(dn12) v(dp13) v(dn13) v(dp14) v(dn14) v(dp15) v(dn15)
save v(common0) v(common1) v(common2) v(common3) v(common4) v(common5) v(common6) v(common7)
save v(common8) v(common9) v(common10) v(common11) v(common12) v(common13) v(common14) v(common15)
save i(vclock) i(vlatch) i(vreg)
run

* LEVELS
let half = 0.5*supply
let low_rail = 0.05*supply
let high_rail = 0.95*supply

* CLOCK EDGES
meas tran fall_a when v(clk)=$&half fall=1 td=14.5n
meas tran fall_b when v(clk)=$&half fall=1 td=19.5n
meas tran open_edge when v(clkl_b)=$&half rise=1 td=14.5n
meas tran close_edge when v(clkl_b)=$&half fall=1 td=17n
meas tran clks_rise when v(clks)=$&half rise=1 td=17n
meas tran hold_edge when v(clkl_b)=$&half fall=1 td=7n
let clk_to_clkl_b_ps = 1e12*(open_edge - fall_a)
let clks_lag_ps = 1e12*(clks_rise - close_edge)

* CROSSING AND RAILS OF EVERY TAP
* At 15 ns dp rises on even taps and falls on odd taps, at 20 ns the other way round.
let t_cross = 0
let v_cross = 10
let t_rail = 0
let first_a = 1
let last_a = 0
let first_b = 1
let last_b = 0
let k = 0
while k < 16
  set tap = "$&k"
  meas tran cross_a when v(dp$tap)=v(dn$tap) td=14.5n
  meas tran cross_b when v(dp$tap)=v(dn$tap) td=19.5n
  meas tran level_a find v(dp$tap) at=$&cross_a
  meas tran level_b find v(dp$tap) at=$&cross_b
  let first_a = min(first_a, cross_a)
  let last_a = max(last_a, cross_a)
  let first_b = min(first_b, cross_b)
  let last_b = max(last_b, cross_b)
  let t_cross = max(t_cross, max(cross_a - fall_a, cross_b - fall_b))
  let v_cross = min(v_cross, min(level_a, level_b))
  if k % 2 = 0
    meas tran top_a when v(dp$tap)=$&high_rail rise=1 td=14.5n
    meas tran rail_a when v(dn$tap)=$&low_rail fall=1 td=14.5n
    meas tran top_b when v(dn$tap)=$&high_rail rise=1 td=19.5n
    meas tran rail_b when v(dp$tap)=$&low_rail fall=1 td=19.5n
  else
    meas tran top_a when v(dn$tap)=$&high_rail rise=1 td=14.5n
    meas tran rail_a when v(dp$tap)=$&low_rail fall=1 td=14.5n
    meas tran top_b when v(dp$tap)=$&high_rail rise=1 td=19.5n
    meas tran rail_b when v(dn$tap)=$&low_rail fall=1 td=19.5n
  end
  let t_rail = max(t_rail, max(max(top_a, rail_a) - fall_a, max(top_b, rail_b) - fall_b))
  let k = k + 1
end
let t_cross_ns = 1e9*t_cross
let v_cross_min = v_cross
let t_rail_ns = 1e9*t_rail
let tap_skew_ps = 1e12*max(last_a - first_a, last_b - first_b)

* COMMON NODES
let node_min_v = 10
let k = 0
while k < 16
  set tap = "$&k"
  meas tran node_low min v(common$tap) from=12n to=21.5n
  let node_min_v = min(node_min_v, node_low)
  let k = k + 1
end

* HELD OUTPUTS
* Largest move of any dp or dn from its level just before a rising edge of clk until the next
* falling edge. Latches 8 to 15 also see their d change 1 ns into the hold.
let held_move = 0
let k = 0
while k < 16
  set tap = "$&k"
  foreach side dp dn
    meas tran held_a find v($side$tap) at=12.3n
    meas tran peak_a max v($side$tap) from=12.3n to=$&fall_a
    meas tran dip_a min v($side$tap) from=12.3n to=$&fall_a
    meas tran held_b find v($side$tap) at=17.3n
    meas tran peak_b max v($side$tap) from=17.3n to=$&fall_b
    meas tran dip_b min v($side$tap) from=17.3n to=$&fall_b
    let held_move = max(held_move, max(max(peak_a - held_a, held_a - dip_a), max(peak_b - held_b, held_b - dip_b)))
  end
  let k = k + 1
end
let rise_glitch_mv = 1e3*held_move

* REGISTER RACE
let d_after = 1
let k = 0
while k < 8
  set tap = "$&k"
  meas tran q_edge when v(q$tap)=$&half cross=1 td=17n
  let d_after = min(d_after, q_edge - close_edge)
  let k = k + 1
end
let d_after_close_ps = 1e12*d_after

* POWER
meas tran i_clock avg i(vclock) from=10n to=20n
meas tran i_latch avg i(vlatch) from=10n to=20n
meas tran i_reg avg i(vreg) from=10n to=20n
let clock_power_mw = -1e3*supply*i_clock
let latch_power_mw = -1e3*supply*i_latch
let register_power_mw = -1e3*supply*i_reg
let power_mw = clock_power_mw + latch_power_mw

echo "t_cross_ns = $&t_cross_ns"
echo "v_cross_min = $&v_cross_min"
echo "node_min_v = $&node_min_v"
echo "tap_skew_ps = $&tap_skew_ps"
echo "t_rail_ns = $&t_rail_ns"
echo "clk_to_clkl_b_ps = $&clk_to_clkl_b_ps"
echo "rise_glitch_mv = $&rise_glitch_mv"
echo "clks_lag_ps = $&clks_lag_ps"
echo "d_after_close_ps = $&d_after_close_ps"
echo "power_mw = $&power_mw"
echo "clock_power_mw = $&clock_power_mw"
echo "latch_power_mw = $&latch_power_mw"
echo "register_power_mw = $&register_power_mw"

* HOLD SWEEP
* Each rerun moves d of latches 8 to 11 up and of latches 12 to 15 down, at four delays after clkl_b
* falls at 7.5 ns, and reads the outputs at 9.9 ns, before the latches open again.
set d_after_s = "$&d_after_close_ps"
set edge = "$&hold_edge"
set vsup = "$&supply"
set hold_s = "80e-12"
set keep_s = 1
set glitch_s = 0
foreach first 60e-12 -20e-12 -100e-12
  let start = $edge + $first - 50e-12
  set start_s = "$&start"
  alter @vh8[pulse] = [ 0 $vsup $start_s 100p 100p 1u 2u ]
  alter @vh12[pulse] = [ $vsup 0 $start_s 100p 100p 1u 2u ]
  let start = start - 20e-12
  set start_s = "$&start"
  alter @vh9[pulse] = [ 0 $vsup $start_s 100p 100p 1u 2u ]
  alter @vh13[pulse] = [ $vsup 0 $start_s 100p 100p 1u 2u ]
  let start = start - 20e-12
  set start_s = "$&start"
  alter @vh10[pulse] = [ 0 $vsup $start_s 100p 100p 1u 2u ]
  alter @vh14[pulse] = [ $vsup 0 $start_s 100p 100p 1u 2u ]
  let start = start - 20e-12
  set start_s = "$&start"
  alter @vh11[pulse] = [ 0 $vsup $start_s 100p 100p 1u 2u ]
  alter @vh15[pulse] = [ $vsup 0 $start_s 100p 100p 1u 2u ]
  tran 10p 9.9n
  foreach j 0 1 2 3
    let delay = $first - $j*20e-12
    let start = $edge + delay - 50e-12
    let up = 8 + $j
    let down = 12 + $j
    set up = "$&up"
    set down = "$&down"
    meas tran rise_end find v(dp$up) at=9.9n
    meas tran fall_end find v(dp$down) at=9.9n
    meas tran rise_peak max v(dp$up) from=$&start to=9.9n
    meas tran fall_dip min v(dp$down) from=$&start to=9.9n
    let kept = (rise_end lt 0.5*$vsup) * (fall_end gt 0.5*$vsup)
    let disturb = max(rise_peak, $vsup - fall_dip)
    echo "hold sweep: d moves $&delay s after clkl_b falls, old value kept $&kept, largest disturbance $&disturb V"
    let keep_state = $keep_s * kept
    set keep_s = "$&keep_state"
    if keep_state
      set hold_s = "$&delay"
    end
    if delay ge 0
      let glitch = max($glitch_s, disturb)
      set glitch_s = "$&glitch"
    end
  end
end
let hold_time_ps = 1e12*$hold_s
let hold_margin_ps = $d_after_s - hold_time_ps
let hold_glitch_mv = 1e3*$glitch_s
echo "hold_time_ps = $&hold_time_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "hold_glitch_mv = $&hold_glitch_mv"
.endc

.end
