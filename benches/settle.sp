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

* COMMON NODES
* The common node of the first cell of each tap is xtapNN_u0.common in the schematic array and the
* label xtapNN_u0_common in the flat extracted one. Both names are saved, ngspice skips the one that
* does not exist, and settle_post.py reads whichever settle_nodes.dat holds.

* The step stays at 50 ps. With 0.5 ns between edges and 40 ps or less around the stopped edges,
* settling and the clock path at slow moved by up to 11 ps and the common node's dip by 15 mV.
* The transient solves with KLU, where Sparse 1.3 spends about half of it factoring.
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(outp) v(outn) v(vldp) v(vldn) i(vvldp) i(vvldn) v(xdut.vbn) v(xdut.vbc)
save v(xdut.dp0) v(xdut.dn0) v(xdut.dp1) v(xdut.dn1) v(xdut.dp2) v(xdut.dn2) v(xdut.dp3) v(xdut.dn3) v(xdut.dp4) v(xdut.dn4) v(xdut.dp5) v(xdut.dn5) v(xdut.dp6) v(xdut.dn6) v(xdut.dp7) v(xdut.dn7) v(xdut.dp8) v(xdut.dn8) v(xdut.dp9) v(xdut.dn9) v(xdut.dp10) v(xdut.dn10) v(xdut.dp11) v(xdut.dn11) v(xdut.dp12) v(xdut.dn12) v(xdut.dp13) v(xdut.dn13) v(xdut.dp14) v(xdut.dn14) v(xdut.dp15) v(xdut.dn15)
save v(xdut.xarray.xtap00_u0_common) v(xdut.xarray.xtap01_u0_common) v(xdut.xarray.xtap02_u0_common) v(xdut.xarray.xtap03_u0_common) v(xdut.xarray.xtap04_u0_common) v(xdut.xarray.xtap05_u0_common) v(xdut.xarray.xtap06_u0_common) v(xdut.xarray.xtap07_u0_common) v(xdut.xarray.xtap08_u0_common) v(xdut.xarray.xtap09_u0_common) v(xdut.xarray.xtap10_u0_common) v(xdut.xarray.xtap11_u0_common) v(xdut.xarray.xtap12_u0_common) v(xdut.xarray.xtap13_u0_common) v(xdut.xarray.xtap14_u0_common) v(xdut.xarray.xtap15_u0_common)
save v(xdut.xarray.xtap00_u0.common) v(xdut.xarray.xtap01_u0.common) v(xdut.xarray.xtap02_u0.common) v(xdut.xarray.xtap03_u0.common) v(xdut.xarray.xtap04_u0.common) v(xdut.xarray.xtap05_u0.common) v(xdut.xarray.xtap06_u0.common) v(xdut.xarray.xtap07_u0.common) v(xdut.xarray.xtap08_u0.common) v(xdut.xarray.xtap09_u0.common) v(xdut.xarray.xtap10_u0.common) v(xdut.xarray.xtap11_u0.common) v(xdut.xarray.xtap12_u0.common) v(xdut.xarray.xtap13_u0.common) v(xdut.xarray.xtap14_u0.common) v(xdut.xarray.xtap15_u0.common)
option klu
tran 50p 156n
wrdata settle.dat v(clk) v(outp) v(outn) v(vldp) v(vldn) i(vvldp) i(vvldn) v(xdut.vbn) v(xdut.vbc) v(xdut.dp0) v(xdut.dn0) v(xdut.dp1) v(xdut.dn1) v(xdut.dp2) v(xdut.dn2) v(xdut.dp3) v(xdut.dn3) v(xdut.dp4) v(xdut.dn4) v(xdut.dp5) v(xdut.dn5) v(xdut.dp6) v(xdut.dn6) v(xdut.dp7) v(xdut.dn7) v(xdut.dp8) v(xdut.dn8) v(xdut.dp9) v(xdut.dn9) v(xdut.dp10) v(xdut.dn10) v(xdut.dp11) v(xdut.dn11) v(xdut.dp12) v(xdut.dn12) v(xdut.dp13) v(xdut.dn13) v(xdut.dp14) v(xdut.dn14) v(xdut.dp15) v(xdut.dn15)
wrdata settle_nodes.dat all
rusage all
.endc
.end
