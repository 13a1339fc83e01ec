* crosstap-fir-dac pins bench, din timing at the clk pin
.include $ROOT/cells/crosstap_fir_dac.spice
.include $ROOT/benches/pins_stimulus.inc
.include $ROOT/benches/macro_bench.inc

* TRIM CODE 16
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0
Vtrim4 trim4_src 0 {vdd}

* The stop is the last cycle's end (crosstap.bench.pins_sources). The step stays at 50 ps: with
* 0.5 ns between edges the window of a rising din at slow read 0.1 ns earlier.
* The transient solves with KLU, where Sparse 1.3 spends about half of it factoring.
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(xdut.q0) v(iref) i(vclk_src) i(vdin_src) i(vrst_src)
option klu
tran 50p 105n
wrdata pins.dat v(clk) v(xdut.q0) v(iref) i(vclk_src) i(vdin_src) i(vrst_src)
rusage all
.endc
.end
