* UNIT CELL
.subckt crosstap_unit_cell dp dn outp outn vbn vbc vss
Xsource mid vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.5% sigma at slow, same size as the bias mirror
Xcascode common vbc mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; low overdrive, over 100 Mohm out
Xswitchp outp dp common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sized with the tap latch
Xswitchn outn dn common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends crosstap_unit_cell

* GATE PAD
* Gate-only switch pair. Taps with fewer than 7 cells take one per missing cell, so every latch sees the same load.
* Half the switch width: with source and drain on vss the channel forms near 0.6 V of gate, while
* a working switch's source sits near 0.7 V, so a full-width pad held about twice the charge up to
* the dp/dn crossing and made taps 2 and 13 cross 7 ps late at slow.
.subckt crosstap_switch_pad dp dn vss
Xswitchp vss dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswitchn vss dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends crosstap_switch_pad

* DUMMY CELL
* The unit cell's devices with every terminal on vss, mid and common included, as drawn.
.subckt crosstap_dummy_cell vss
Xsource vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcascode vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xswitchp vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitchn vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends crosstap_dummy_cell

.subckt crosstap_unit_array dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 dp8 dn8 dp9 dn9 dp10 dn10 dp11 dn11 dp12 dn12 dp13 dn13 dp14 dn14 dp15 dn15
+ vbn vbc outp outn vss

* EVEN TAPS
Xtap00_u0 dp0 dn0 outp outn vbn vbc vss crosstap_unit_cell
Xtap00_pad0 dp0 dn0 vss crosstap_switch_pad
Xtap00_pad1 dp0 dn0 vss crosstap_switch_pad
Xtap00_pad2 dp0 dn0 vss crosstap_switch_pad
Xtap00_pad3 dp0 dn0 vss crosstap_switch_pad
Xtap00_pad4 dp0 dn0 vss crosstap_switch_pad
Xtap00_pad5 dp0 dn0 vss crosstap_switch_pad

Xtap02_u0 dp2 dn2 outp outn vbn vbc vss crosstap_unit_cell
Xtap02_u1 dp2 dn2 outp outn vbn vbc vss crosstap_unit_cell
Xtap02_u2 dp2 dn2 outp outn vbn vbc vss crosstap_unit_cell
Xtap02_pad0 dp2 dn2 vss crosstap_switch_pad
Xtap02_pad1 dp2 dn2 vss crosstap_switch_pad
Xtap02_pad2 dp2 dn2 vss crosstap_switch_pad
Xtap02_pad3 dp2 dn2 vss crosstap_switch_pad

Xtap04_u0 dp4 dn4 outp outn vbn vbc vss crosstap_unit_cell
Xtap04_u1 dp4 dn4 outp outn vbn vbc vss crosstap_unit_cell
Xtap04_u2 dp4 dn4 outp outn vbn vbc vss crosstap_unit_cell
Xtap04_u3 dp4 dn4 outp outn vbn vbc vss crosstap_unit_cell
Xtap04_pad0 dp4 dn4 vss crosstap_switch_pad
Xtap04_pad1 dp4 dn4 vss crosstap_switch_pad
Xtap04_pad2 dp4 dn4 vss crosstap_switch_pad

Xtap06_u0 dp6 dn6 outp outn vbn vbc vss crosstap_unit_cell
Xtap06_u1 dp6 dn6 outp outn vbn vbc vss crosstap_unit_cell
Xtap06_u2 dp6 dn6 outp outn vbn vbc vss crosstap_unit_cell
Xtap06_u3 dp6 dn6 outp outn vbn vbc vss crosstap_unit_cell
Xtap06_pad0 dp6 dn6 vss crosstap_switch_pad
Xtap06_pad1 dp6 dn6 vss crosstap_switch_pad
Xtap06_pad2 dp6 dn6 vss crosstap_switch_pad

Xtap08_u0 dp8 dn8 outp outn vbn vbc vss crosstap_unit_cell
Xtap08_u1 dp8 dn8 outp outn vbn vbc vss crosstap_unit_cell
Xtap08_u2 dp8 dn8 outp outn vbn vbc vss crosstap_unit_cell
Xtap08_u3 dp8 dn8 outp outn vbn vbc vss crosstap_unit_cell
Xtap08_u4 dp8 dn8 outp outn vbn vbc vss crosstap_unit_cell
Xtap08_pad0 dp8 dn8 vss crosstap_switch_pad
Xtap08_pad1 dp8 dn8 vss crosstap_switch_pad

Xtap10_u0 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell
Xtap10_u1 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell
Xtap10_u2 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell
Xtap10_u3 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell
Xtap10_u4 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell
Xtap10_u5 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell
Xtap10_u6 dp10 dn10 outp outn vbn vbc vss crosstap_unit_cell

Xtap12_u0 dp12 dn12 outp outn vbn vbc vss crosstap_unit_cell
Xtap12_u1 dp12 dn12 outp outn vbn vbc vss crosstap_unit_cell
Xtap12_u2 dp12 dn12 outp outn vbn vbc vss crosstap_unit_cell
Xtap12_u3 dp12 dn12 outp outn vbn vbc vss crosstap_unit_cell
Xtap12_u4 dp12 dn12 outp outn vbn vbc vss crosstap_unit_cell
Xtap12_u5 dp12 dn12 outp outn vbn vbc vss crosstap_unit_cell
Xtap12_pad0 dp12 dn12 vss crosstap_switch_pad

Xtap14_u0 dp14 dn14 outp outn vbn vbc vss crosstap_unit_cell
Xtap14_u1 dp14 dn14 outp outn vbn vbc vss crosstap_unit_cell
Xtap14_pad0 dp14 dn14 vss crosstap_switch_pad
Xtap14_pad1 dp14 dn14 vss crosstap_switch_pad
Xtap14_pad2 dp14 dn14 vss crosstap_switch_pad
Xtap14_pad3 dp14 dn14 vss crosstap_switch_pad
Xtap14_pad4 dp14 dn14 vss crosstap_switch_pad

* ODD TAPS
* Their sign is made in the top level, which crosses dp and dn of every odd tap at the array's
* inputs, so every cell here is wired alike.
Xtap01_u0 dp1 dn1 outp outn vbn vbc vss crosstap_unit_cell
Xtap01_u1 dp1 dn1 outp outn vbn vbc vss crosstap_unit_cell
Xtap01_pad0 dp1 dn1 vss crosstap_switch_pad
Xtap01_pad1 dp1 dn1 vss crosstap_switch_pad
Xtap01_pad2 dp1 dn1 vss crosstap_switch_pad
Xtap01_pad3 dp1 dn1 vss crosstap_switch_pad
Xtap01_pad4 dp1 dn1 vss crosstap_switch_pad

Xtap03_u0 dp3 dn3 outp outn vbn vbc vss crosstap_unit_cell
Xtap03_u1 dp3 dn3 outp outn vbn vbc vss crosstap_unit_cell
Xtap03_u2 dp3 dn3 outp outn vbn vbc vss crosstap_unit_cell
Xtap03_u3 dp3 dn3 outp outn vbn vbc vss crosstap_unit_cell
Xtap03_pad0 dp3 dn3 vss crosstap_switch_pad
Xtap03_pad1 dp3 dn3 vss crosstap_switch_pad
Xtap03_pad2 dp3 dn3 vss crosstap_switch_pad

Xtap05_u0 dp5 dn5 outp outn vbn vbc vss crosstap_unit_cell
Xtap05_u1 dp5 dn5 outp outn vbn vbc vss crosstap_unit_cell
Xtap05_u2 dp5 dn5 outp outn vbn vbc vss crosstap_unit_cell
Xtap05_u3 dp5 dn5 outp outn vbn vbc vss crosstap_unit_cell
Xtap05_pad0 dp5 dn5 vss crosstap_switch_pad
Xtap05_pad1 dp5 dn5 vss crosstap_switch_pad
Xtap05_pad2 dp5 dn5 vss crosstap_switch_pad

Xtap07_u0 dp7 dn7 outp outn vbn vbc vss crosstap_unit_cell
Xtap07_u1 dp7 dn7 outp outn vbn vbc vss crosstap_unit_cell
Xtap07_u2 dp7 dn7 outp outn vbn vbc vss crosstap_unit_cell
Xtap07_u3 dp7 dn7 outp outn vbn vbc vss crosstap_unit_cell
Xtap07_pad0 dp7 dn7 vss crosstap_switch_pad
Xtap07_pad1 dp7 dn7 vss crosstap_switch_pad
Xtap07_pad2 dp7 dn7 vss crosstap_switch_pad

Xtap09_u0 dp9 dn9 outp outn vbn vbc vss crosstap_unit_cell
Xtap09_u1 dp9 dn9 outp outn vbn vbc vss crosstap_unit_cell
Xtap09_u2 dp9 dn9 outp outn vbn vbc vss crosstap_unit_cell
Xtap09_u3 dp9 dn9 outp outn vbn vbc vss crosstap_unit_cell
Xtap09_u4 dp9 dn9 outp outn vbn vbc vss crosstap_unit_cell
Xtap09_u5 dp9 dn9 outp outn vbn vbc vss crosstap_unit_cell
Xtap09_pad0 dp9 dn9 vss crosstap_switch_pad

Xtap11_u0 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell
Xtap11_u1 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell
Xtap11_u2 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell
Xtap11_u3 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell
Xtap11_u4 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell
Xtap11_u5 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell
Xtap11_u6 dp11 dn11 outp outn vbn vbc vss crosstap_unit_cell

Xtap13_u0 dp13 dn13 outp outn vbn vbc vss crosstap_unit_cell
Xtap13_u1 dp13 dn13 outp outn vbn vbc vss crosstap_unit_cell
Xtap13_u2 dp13 dn13 outp outn vbn vbc vss crosstap_unit_cell
Xtap13_u3 dp13 dn13 outp outn vbn vbc vss crosstap_unit_cell
Xtap13_pad0 dp13 dn13 vss crosstap_switch_pad
Xtap13_pad1 dp13 dn13 vss crosstap_switch_pad
Xtap13_pad2 dp13 dn13 vss crosstap_switch_pad

Xtap15_u0 dp15 dn15 outp outn vbn vbc vss crosstap_unit_cell
Xtap15_pad0 dp15 dn15 vss crosstap_switch_pad
Xtap15_pad1 dp15 dn15 vss crosstap_switch_pad
Xtap15_pad2 dp15 dn15 vss crosstap_switch_pad
Xtap15_pad3 dp15 dn15 vss crosstap_switch_pad
Xtap15_pad4 dp15 dn15 vss crosstap_switch_pad
Xtap15_pad5 dp15 dn15 vss crosstap_switch_pad

* DUMMY RING
* Ring of the 10 x 10 layout grid around the 8 x 8 core.
Xdummy00 vss crosstap_dummy_cell
Xdummy01 vss crosstap_dummy_cell
Xdummy02 vss crosstap_dummy_cell
Xdummy03 vss crosstap_dummy_cell
Xdummy04 vss crosstap_dummy_cell
Xdummy05 vss crosstap_dummy_cell
Xdummy06 vss crosstap_dummy_cell
Xdummy07 vss crosstap_dummy_cell
Xdummy08 vss crosstap_dummy_cell
Xdummy09 vss crosstap_dummy_cell
Xdummy10 vss crosstap_dummy_cell
Xdummy11 vss crosstap_dummy_cell
Xdummy12 vss crosstap_dummy_cell
Xdummy13 vss crosstap_dummy_cell
Xdummy14 vss crosstap_dummy_cell
Xdummy15 vss crosstap_dummy_cell
Xdummy16 vss crosstap_dummy_cell
Xdummy17 vss crosstap_dummy_cell
Xdummy18 vss crosstap_dummy_cell
Xdummy19 vss crosstap_dummy_cell
Xdummy20 vss crosstap_dummy_cell
Xdummy21 vss crosstap_dummy_cell
Xdummy22 vss crosstap_dummy_cell
Xdummy23 vss crosstap_dummy_cell
Xdummy24 vss crosstap_dummy_cell
Xdummy25 vss crosstap_dummy_cell
Xdummy26 vss crosstap_dummy_cell
Xdummy27 vss crosstap_dummy_cell
Xdummy28 vss crosstap_dummy_cell
Xdummy29 vss crosstap_dummy_cell
Xdummy30 vss crosstap_dummy_cell
Xdummy31 vss crosstap_dummy_cell
Xdummy32 vss crosstap_dummy_cell
Xdummy33 vss crosstap_dummy_cell
Xdummy34 vss crosstap_dummy_cell
Xdummy35 vss crosstap_dummy_cell
.ends crosstap_unit_array
