* crosstap-fir-dac settle bench
.include $ROOT/cells/crosstap_fir_dac.spice
.include $ROOT/benches/settle_stimulus.inc
.include $ROOT/benches/macro_bench.inc

* TRIM CODE 16
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0
Vtrim4 trim4_src 0 {vdd}

* The extracted array is flat: the common node of each tap's labelled first cell is xtapNN_u0_common.
* It is written under the schematic's name, which settle_post.py reads, so this deck needs the layout.
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(outp) v(outn) v(vldp) v(vldn) i(vvldp) i(vvldn) v(xdut.vbn) v(xdut.vbc) v(xdut.xarray.xtap02_u0_common) v(xdut.xarray.xtap03_u0_common) v(xdut.xarray.xtap04_u0_common) v(xdut.xarray.xtap05_u0_common) v(xdut.xarray.xtap06_u0_common) v(xdut.xarray.xtap07_u0_common) v(xdut.xarray.xtap08_u0_common) v(xdut.xarray.xtap09_u0_common) v(xdut.xarray.xtap10_u0_common) v(xdut.xarray.xtap11_u0_common) v(xdut.xarray.xtap12_u0_common) v(xdut.xarray.xtap13_u0_common)
tran 50p 156n
let xdut.xarray.xtap02_u0.common = v(xdut.xarray.xtap02_u0_common)
let xdut.xarray.xtap03_u0.common = v(xdut.xarray.xtap03_u0_common)
let xdut.xarray.xtap04_u0.common = v(xdut.xarray.xtap04_u0_common)
let xdut.xarray.xtap05_u0.common = v(xdut.xarray.xtap05_u0_common)
let xdut.xarray.xtap06_u0.common = v(xdut.xarray.xtap06_u0_common)
let xdut.xarray.xtap07_u0.common = v(xdut.xarray.xtap07_u0_common)
let xdut.xarray.xtap08_u0.common = v(xdut.xarray.xtap08_u0_common)
let xdut.xarray.xtap09_u0.common = v(xdut.xarray.xtap09_u0_common)
let xdut.xarray.xtap10_u0.common = v(xdut.xarray.xtap10_u0_common)
let xdut.xarray.xtap11_u0.common = v(xdut.xarray.xtap11_u0_common)
let xdut.xarray.xtap12_u0.common = v(xdut.xarray.xtap12_u0_common)
let xdut.xarray.xtap13_u0.common = v(xdut.xarray.xtap13_u0_common)
wrdata settle.dat v(clk) v(outp) v(outn) v(vldp) v(vldn) i(vvldp) i(vvldn) v(xdut.vbn) v(xdut.vbc) v(xdut.xarray.xtap02_u0.common) v(xdut.xarray.xtap03_u0.common) v(xdut.xarray.xtap04_u0.common) v(xdut.xarray.xtap05_u0.common) v(xdut.xarray.xtap06_u0.common) v(xdut.xarray.xtap07_u0.common) v(xdut.xarray.xtap08_u0.common) v(xdut.xarray.xtap09_u0.common) v(xdut.xarray.xtap10_u0.common) v(xdut.xarray.xtap11_u0.common) v(xdut.xarray.xtap12_u0.common) v(xdut.xarray.xtap13_u0.common)
.endc
.end
