* crosstap-fir-dac convert bench
.include $ROOT/cells/crosstap_fir_dac.spice
.include $ROOT/benches/convert_stimulus.inc
.include $ROOT/benches/macro_bench.inc

* TRIM CODE 16
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0
Vtrim4 trim4_src 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(outp) v(outn) v(iref) i(vvdda) i(vvddd) i(vvldp) i(vvldn)
tran 50p 255n
wrdata convert.dat v(clk) v(outp) v(outn) v(iref) i(vvdda) i(vvddd) i(vvldp) i(vvldn)
.endc
.end
