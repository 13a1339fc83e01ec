.subckt crosstap_clock_driver clk clkl_b clks vddd vss

* PIN BUFFER
* The falling clk edge is the one that switches the cells, so every stage is skewed toward it.
* The first stage's low-Vt pfet trips it near 55% of vddd at every corner, where a standard
* pfet trips at 46% at slow and barely conducts there, and a 1 ns edge then added 0.3 ns.
Xn1 b1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, keeps the trip point high
Xp1 b1 clk vddd vddd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 28 to 38 fF on the pin
Xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low Vt for the falling b2 at slow
Xp2 b2 b1 vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; latch closing edge only

* CLKL_B
Xn3 clkl_b b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp3 clkl_b b2 vddd vddd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 ; 16 latches and 60 fF, about 0.4 pF

* CLKS
* Taken from clkl_b through three stages, so the register clock always rises after the latches close.
Xn4 s1 clkl_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp4 s1 clkl_b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5 s2 s1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn6 clks s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 register clock pins and 50 fF
Xp6 clks s2 vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends crosstap_clock_driver
