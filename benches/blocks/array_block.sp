crosstap unit array and load block bench
* The cell file also brings crosstap_unit_cell for the single cells, when the array itself is
* replaced by its extraction.
.include $ROOT/cells/crosstap_unit_array.spice

.param unit = 31.25u
.param iscale = 1

* SUPPLY AND LOAD
Vsupply vdd 0 {vdd}
Vldp vldp 0 {vdd}
Vldn vldn 0 {vdd}
Xload outp outn vldp vldn 0 crosstap_load
Xcapp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF at nominal
Xcapn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* BENCH BIAS
* A replica cascode on a triode foot sets vbc, so the source drain voltage follows the corner.
Ireference vdd vbn dc {4*unit*iscale}
Xrefcas1 vbn vbc refmid 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefcas2 vbn vbc refmid 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefcas3 vbn vbc refmid 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefcas4 vbn vbc refmid 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefsrc1 refmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefsrc2 refmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefsrc3 refmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrefsrc4 refmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Icascode vdd vbc dc {unit*iscale}
Xcasdiode vbc vbc casfoot 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcasfoot casfoot vbc 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecapn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecapc vbc 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* TAP DRIVERS
* Codes are held 10 ns each: all 0, full positive, full negative, full positive, all 1.
* Every falling edge starts 60 ps after the rising one, so dp and dn cross at 0.8 x vdd as from the tap latch.
Vevenp evenp 0 pwl(0 0 10n 0 10.1n {vdd} 20.06n {vdd} 20.16n 0 30n 0 30.1n {vdd})
Vevenn evenn 0 pwl(0 {vdd} 10.06n {vdd} 10.16n 0 20n 0 20.1n {vdd} 30.06n {vdd} 30.16n 0)
Voddp oddp 0 pwl(0 0 20n 0 20.1n {vdd} 30.06n {vdd} 30.16n 0 40n 0 40.1n {vdd})
Voddn oddn 0 pwl(0 {vdd} 20.06n {vdd} 20.16n 0 30n 0 30.1n {vdd} 40.06n {vdd} 40.16n 0)
Rdp0 evenp dp0 50
Rdn0 evenn dn0 50
Rdp1 oddn dp1 50
Rdn1 oddp dn1 50
Rdp2 evenp dp2 50
Rdn2 evenn dn2 50
Rdp3 oddn dp3 50
Rdn3 oddp dn3 50
Rdp4 evenp dp4 50
Rdn4 evenn dn4 50
Rdp5 oddn dp5 50
Rdn5 oddp dn5 50
Rdp6 evenp dp6 50
Rdn6 evenn dn6 50
Rdp7 oddn dp7 50
Rdn7 oddp dn7 50
Rdp8 evenp dp8 50
Rdn8 evenn dn8 50
Rdp9 oddn dp9 50
Rdn9 oddp dn9 50
Rdp10 evenp dp10 50
Rdn10 evenn dn10 50
Rdp11 oddn dp11 50
Rdn11 oddp dn11 50
Rdp12 evenp dp12 50
Rdn12 evenn dn12 50
Rdp13 oddn dp13 50
Rdn13 oddp dn13 50
Rdp14 evenp dp14 50
Rdn14 evenn dn14 50
Rdp15 oddn dp15 50
Rdn15 oddp dn15 50

* ARRAY
Xarray dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7
+ dp8 dn8 dp9 dn9 dp10 dn10 dp11 dn11 dp12 dn12 dp13 dn13 dp14 dn14 dp15 dn15
+ vbn vbc outp outn 0 crosstap_unit_array

* LOAD NOISE
Vnoise noisesupply 0 dc {vdd} ac 1
Xloadnoise noisep noisen noisesupply noisesupply 0 crosstap_load

* SEGMENT AGAINST LENGTH
* Two lengths of the load's segment give its resistance at zero length (heads and the model's
* added 0.247 um) and per um of body.
Vsegshort segshort 0 dc 1
Xsegshort segshort 0 0 sky130_fd_pr__res_high_po_2p85 l=2
Vseglong seglong 0 dc 1
Xseglong seglong 0 0 sky130_fd_pr__res_high_po_2p85 l=20
Vsegment segment 0 dc 1
Xsegment segment 0 0 sky130_fd_pr__res_high_po_2p85 l=11.91

* LOAD CAPACITANCE
* A second load with its outp side driven and its returns at ac ground shows the poly's own
* capacitance on an output.
Vloadcap loadcap 0 dc {vdd-0.5}
Xloadcap loadcap loadcapn vdd vdd 0 crosstap_load

* MIM REFERENCE
Vcapref capref 0 dc 0
Xcapref capref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SINGLE CELLS
Vsingleout singleout 0 {vdd-0.5}
Vsingleon singleon 0 {vdd}
Vsingleoff singleoff 0 0
Xsingle0 singleon singleoff single0 vdd vbn vbc 0 crosstap_unit_cell
Xsingle1 singleon singleoff single1 vdd vbn vbc 0 crosstap_unit_cell
Xsingle2 singleon singleoff single2 vdd vbn vbc 0 crosstap_unit_cell
Xsingle3 singleon singleoff single3 vdd vbn vbc 0 crosstap_unit_cell
Xsingle4 singleon singleoff single4 vdd vbn vbc 0 crosstap_unit_cell
Xsingle5 singleon singleoff single5 vdd vbn vbc 0 crosstap_unit_cell
Xsingle6 singleon singleoff single6 vdd vbn vbc 0 crosstap_unit_cell
Xsingle7 singleon singleoff single7 vdd vbn vbc 0 crosstap_unit_cell
Vsense0 singleout single0 dc 0 ac 1
Vsense1 singleout single1 0
Vsense2 singleout single2 0
Vsense3 singleout single3 0
Vsense4 singleout single4 0
Vsense5 singleout single5 0
Vsense6 singleout single6 0
Vsense7 singleout single7 0

.control
* LOAD NOISE
* Thermal noise of 250 ohm is 2.04 nV/rtHz at 27 C.
noise v(noisep) vnoise lin 1 1meg 1meg
let load_noise_nv = 1e9*noise1.onoise_spectrum
echo "load_noise_nv = $&load_noise_nv"

save outp outn vldp vldp#branch vldn#branch vbn vbc xsingle0.mid vcapref#branch
+ vsegshort#branch vseglong#branch vsegment#branch vloadcap#branch
+ vsense0#branch vsense1#branch vsense2#branch vsense3#branch vsense4#branch vsense5#branch vsense6#branch vsense7#branch
op
echo "vbn_v = $&v(vbn)"
echo "vbc_v = $&v(vbc)"
echo "mid_v = $&v(xsingle0.mid)"
let r_op = (v(vldp) - v(outp))/(-i(vldp))
set load_op = $&r_op

* LOAD SEGMENT
let segment_short = 1/abs(i(vsegshort))
let segment_long = 1/abs(i(vseglong))
let segment_ohm_per_um = (segment_long - segment_short)/18
let segment_end_ohm = segment_short - 2*segment_ohm_per_um
let segment_ohm = 1/abs(i(vsegment))
let segment_end_pct = 100*segment_end_ohm/segment_ohm
echo "segment_ohm = $&segment_ohm"
echo "segment_end_ohm = $&segment_end_ohm"
echo "segment_end_pct = $&segment_end_pct"

* CELL MATCHING
let i0 = i(vsense0)
let i1 = i(vsense1)
let i2 = i(vsense2)
let i3 = i(vsense3)
let i4 = i(vsense4)
let i5 = i(vsense5)
let i6 = i(vsense6)
let i7 = i(vsense7)
let mean = (i0+i1+i2+i3+i4+i5+i6+i7)/8
let var = ((i0-mean)^2+(i1-mean)^2+(i2-mean)^2+(i3-mean)^2+(i4-mean)^2+(i5-mean)^2+(i6-mean)^2+(i7-mean)^2)/7
let sigma_cell_pct = 100*sqrt(var)/mean
echo "sigma_cell_pct = $&sigma_cell_pct"

* CELL OUTPUT RESISTANCE
ac lin 1 1k 1k
let r_out_mohm = 1e-6/mag(i(vsense0))
echo "r_out_mohm = $&r_out_mohm"

* OUTPUT CAPACITANCE
* The load pole at 100 MHz gives the total on outp, and the bench MIM alone is taken off it.
alter @vsense0[acmag] = 0
alter @vldp[acmag] = 1
alter @vcapref[acmag] = 1
alter @vloadcap[acmag] = 1
ac lin 1 100meg 100meg
let omega = 2*pi*100e6
let c_total = imag(1/v(outp))/(omega*$load_op)
let c_mim = abs(imag(i(vcapref)))/omega
let c_out_ff = 1e15*(c_total - c_mim)
let c_load_ff = 1e15*abs(imag(i(vloadcap)))/omega
echo "c_out_ff = $&c_out_ff"
echo "c_load_ff = $&c_load_ff"

* CODES AND SETTLING
* The run is resampled on a 10 ps grid, so sample n sits at n x 10 ps.
tran 10p 50n 0 10p
linearize outp outn vldp vldp#branch vldn#branch
let diff = i(vldn) - i(vldp)
let i_cell_ua = -1e6*(i(vldp)[1990] + i(vldn)[1990])/64
let fullscale_ma = 1e3*(diff[1990] - diff[2990])/2
let dc_zero_reset_ua = 1e6*diff[990]
let dc_zero_set_ua = 1e6*diff[4990]
let dc_zero_ua = dc_zero_reset_ua
if abs(dc_zero_set_ua) gt abs(dc_zero_reset_ua)
  let dc_zero_ua = dc_zero_set_ua
end
let r_load_ohm = (v(vldp)[1990] - v(outp)[1990])/(-i(vldp)[1990])
echo "i_cell_ua = $&i_cell_ua"
echo "fullscale_ma = $&fullscale_ma"
echo "dc_zero_reset_ua = $&dc_zero_reset_ua"
echo "dc_zero_set_ua = $&dc_zero_set_ua"
echo "dc_zero_ua = $&dc_zero_ua"
echo "r_load_ohm = $&r_load_ohm"

* Settling runs from the dp/dn crossing, 80 ps after the rising edge starts, to the last sample outside 3.9 mV of the level at 9.9 ns.
let first = (time gt 20n)*(time lt 29.9n)
let second = (time gt 30n)*(time lt 39.9n)
let outp_up_ns = 1e9*(vecmax(first*time*(abs(v(outp)-v(outp)[2990]) gt 3.9m)) - 20.08n)
let outn_down_ns = 1e9*(vecmax(first*time*(abs(v(outn)-v(outn)[2990]) gt 3.9m)) - 20.08n)
let outp_down_ns = 1e9*(vecmax(second*time*(abs(v(outp)-v(outp)[3990]) gt 3.9m)) - 30.08n)
let outn_up_ns = 1e9*(vecmax(second*time*(abs(v(outn)-v(outn)[3990]) gt 3.9m)) - 30.08n)
let settle_ns = outp_up_ns
if outn_down_ns gt settle_ns
  let settle_ns = outn_down_ns
end
if outp_down_ns gt settle_ns
  let settle_ns = outp_down_ns
end
if outn_up_ns gt settle_ns
  let settle_ns = outn_up_ns
end
echo "settle_outp_up_ns = $&outp_up_ns"
echo "settle_outn_down_ns = $&outn_down_ns"
echo "settle_outp_down_ns = $&outp_down_ns"
echo "settle_outn_up_ns = $&outn_up_ns"
echo "settle_ns = $&settle_ns"

* HEADROOM AT THE HIGHEST TRIM
alterparam iscale=1.2
reset
save outp xarray.xtap02_u0.common xarray.xtap03_u0.common xarray.xtap04_u0.common xarray.xtap05_u0.common xarray.xtap06_u0.common xarray.xtap07_u0.common xarray.xtap08_u0.common xarray.xtap09_u0.common xarray.xtap10_u0.common xarray.xtap11_u0.common xarray.xtap12_u0.common xarray.xtap13_u0.common
tran 10p 35n 0 10p
let out_min_v = vecmin(v(outp))
echo "out_min_v = $&out_min_v"
let node_min_v = 10
foreach node xarray.xtap02_u0.common xarray.xtap03_u0.common xarray.xtap04_u0.common xarray.xtap05_u0.common xarray.xtap06_u0.common xarray.xtap07_u0.common xarray.xtap08_u0.common xarray.xtap09_u0.common xarray.xtap10_u0.common xarray.xtap11_u0.common xarray.xtap12_u0.common xarray.xtap13_u0.common
  if vecmin(v($node)) lt node_min_v
    let node_min_v = vecmin(v($node))
  end
end
echo "node_min_v = $&node_min_v"
.endc
.end
