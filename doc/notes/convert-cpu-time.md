# Convert bench: CPU time of the whole-macro transient

The first convert deck asked ngspice for 10 ps output steps, which also capped its internal step at 10 ps, and it had run 15 minutes of one core on a 640 ns record when it was stopped. The output step is now 50 ps, and the time step control still refines every edge. A convert run now takes 10 to 13 minutes of one core (the three corners of the signoff run of 2026-12-19), against the 3 minutes that the architecture set for 130 clock periods. About 50 s of it is the kit's expansion of its device subcircuits (about 40 ms for each of the 1,300 transistors), and the rest is close to 16,000 time points at about 4 ms of device evaluation for each Newton iteration. Neither falls with a looser deck, so the budget is not met. CI runs the benches in parallel on 8 cores, and the whole signoff run, with the planted fault's rerun of the convert bench, stays near 25 minutes there.

The record is now 24 preamble bits and 40 modulator bits, 64 periods, which is as long as the tracking row needs. With the array extracted it took 684 s of one core a corner in the whole CI run of 2026-12-20 (`bash .ci/run` in a clean clone, all benches sharing 8 cores), and 630 s at tt alone on the schematic array with the machine half loaded. The time per period grows when the cores are shared, so the figure from a whole run is the one to budget.

With the model and its samples in CI, the modulator part of the record was cut from 40 to 24 bits, 48 periods in all, which still scores 24 reads after the preamble against the ideal FIR.

The 50 s of expansion above was measured by hand without the start-up file that signoff gives ngspice. Under that file (`ngbehavior=hsa`) the expansion of the whole macro takes 3 to 8 s, and the transient is nearly all of a run; with KLU for the transient the convert bench now takes about 6 minutes of one core a corner, its block run included (the whole CI run of d1f8467, `doc/notes/macro-bench-cpu.md`).
