* crosstap_fir_dac top level
.include crosstap_shift_register.spice
.include crosstap_clock_driver.spice
.include crosstap_tap_latch.spice
.include crosstap_unit_array.spice
.include crosstap_bias.spice
.include crosstap_load.spice

.subckt crosstap_fir_dac clk din rst_n iref trim0 trim1 trim2 trim3 trim4 outp outn vdda vddd vldp vldn vss

* CLOCK AND REGISTER
Xclock clk clkl_b clks vddd vss crosstap_clock_driver
Xregister clks din rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddd vss crosstap_shift_register

* TAP LATCHES
Xlatch0 q0 clkl_b dp0 dn0 vddd vss crosstap_tap_latch
Xlatch1 q1 clkl_b dp1 dn1 vddd vss crosstap_tap_latch
Xlatch2 q2 clkl_b dp2 dn2 vddd vss crosstap_tap_latch
Xlatch3 q3 clkl_b dp3 dn3 vddd vss crosstap_tap_latch
Xlatch4 q4 clkl_b dp4 dn4 vddd vss crosstap_tap_latch
Xlatch5 q5 clkl_b dp5 dn5 vddd vss crosstap_tap_latch
Xlatch6 q6 clkl_b dp6 dn6 vddd vss crosstap_tap_latch
Xlatch7 q7 clkl_b dp7 dn7 vddd vss crosstap_tap_latch
Xlatch8 q8 clkl_b dp8 dn8 vddd vss crosstap_tap_latch
Xlatch9 q9 clkl_b dp9 dn9 vddd vss crosstap_tap_latch
Xlatch10 q10 clkl_b dp10 dn10 vddd vss crosstap_tap_latch
Xlatch11 q11 clkl_b dp11 dn11 vddd vss crosstap_tap_latch
Xlatch12 q12 clkl_b dp12 dn12 vddd vss crosstap_tap_latch
Xlatch13 q13 clkl_b dp13 dn13 vddd vss crosstap_tap_latch
Xlatch14 q14 clkl_b dp14 dn14 vddd vss crosstap_tap_latch
Xlatch15 q15 clkl_b dp15 dn15 vddd vss crosstap_tap_latch

* ARRAY, BIAS AND LOADS
* Odd taps enter the array with dp and dn crossed, which gives them the negative sign.
Xarray dp0 dn0 dn1 dp1 dp2 dn2 dn3 dp3 dp4 dn4 dn5 dp5 dp6 dn6 dn7 dp7
+ dp8 dn8 dn9 dp9 dp10 dn10 dn11 dp11 dp12 dn12 dn13 dp13 dp14 dn14 dn15 dp15
+ vbn vbc outp outn vss_array crosstap_unit_array
Xbias iref trim0 trim1 trim2 trim3 trim4 vbn vbc vdda vss crosstap_bias
Xload outp outn vldp vldn vss crosstap_load

* ARRAY GROUND
* The array's extraction holds capacitance only, so its drawn vss mesh enters as one kit metal 3
* resistor between the cells' ground and the macro's vss, where the bias is referenced. Its size
* gives the mean drop of the 64 cell sources at code 31 in the drawn array, 0.082 ohm at 27 C and
* typical sheet resistance (python3 -m crosstap.ground), and the kit's model moves it with
* temperature and corner.
Rground_array vss_array vss sky130_fd_pr__res_generic_m3 w=20 l=35.1

* ESTIMATED WIRE LOADS
* Plain capacitors to vss stand for the routing outside the drawn array, as an extractor would
* write it. Metal 1 and 2 at about 0.1 fF/um over the lengths of a 16-latch row beside the array.
Cw_clkl_b clkl_b vss 60f
Cw_clks clks vss 50f
Cw_q0 q0 vss 10f
Cw_q1 q1 vss 10f
Cw_q2 q2 vss 10f
Cw_q3 q3 vss 10f
Cw_q4 q4 vss 10f
Cw_q5 q5 vss 10f
Cw_q6 q6 vss 10f
Cw_q7 q7 vss 10f
Cw_q8 q8 vss 10f
Cw_q9 q9 vss 10f
Cw_q10 q10 vss 10f
Cw_q11 q11 vss 10f
Cw_q12 q12 vss 10f
Cw_q13 q13 vss 10f
Cw_q14 q14 vss 10f
Cw_q15 q15 vss 10f
* tap lines from the latch row to the array's ports, about 50 um; the array's 63 fF a line is extracted
Cw_dp0 dp0 vss 5f
Cw_dn0 dn0 vss 5f
Cw_dp1 dp1 vss 5f
Cw_dn1 dn1 vss 5f
Cw_dp2 dp2 vss 5f
Cw_dn2 dn2 vss 5f
Cw_dp3 dp3 vss 5f
Cw_dn3 dn3 vss 5f
Cw_dp4 dp4 vss 5f
Cw_dn4 dn4 vss 5f
Cw_dp5 dp5 vss 5f
Cw_dn5 dn5 vss 5f
Cw_dp6 dp6 vss 5f
Cw_dn6 dn6 vss 5f
Cw_dp7 dp7 vss 5f
Cw_dn7 dn7 vss 5f
Cw_dp8 dp8 vss 5f
Cw_dn8 dn8 vss 5f
Cw_dp9 dp9 vss 5f
Cw_dn9 dn9 vss 5f
Cw_dp10 dp10 vss 5f
Cw_dn10 dn10 vss 5f
Cw_dp11 dp11 vss 5f
Cw_dn11 dn11 vss 5f
Cw_dp12 dp12 vss 5f
Cw_dn12 dn12 vss 5f
Cw_dp13 dp13 vss 5f
Cw_dn13 dn13 vss 5f
Cw_dp14 dp14 vss 5f
Cw_dn14 dn14 vss 5f
Cw_dp15 dp15 vss 5f
Cw_dn15 dn15 vss 5f
* bias lines from the bias block to the array's trunks, about 100 um
Cw_vbn vbn vss 10f
Cw_vbc vbc vss 10f
* outputs from the array's trunks to the loads and the pins, about 150 um; the array's 123 fF is extracted
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends crosstap_fir_dac
