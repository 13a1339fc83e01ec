# crosstap-fir-dac

crosstap-fir-dac is a hard macro for SKY130, a 1-bit semi-digital FIR DAC for the transmit path of
a radio. It turns a 200 MHz delta-sigma bitstream, whose noise is shaped toward DC, into a
differential carrier band of 98 to 102 MHz with 2 mA full scale. The DAC filters the shaped noise
itself: a 16-tap shift register drives one retiming latch per tap, and each latch steers a group of
cascoded nfet_01v8 unit cells into two on-chip 250 ohm loads.

The tap weights are 64 units in 16 taps (1, 2, 3, 4, 4, 4, 4, 4, 5, 6, 7, 7, 6, 4, 2, 1), and
every odd tap enters the array with its switch-gate pair crossed. The crossing gives tap k the sign
(-1)^k, which moves the passband to half the clock, and because the even and the odd taps each hold
32 units the response has an exact zero at DC that no common current error can move. Every tap
uses the same register stage, the same latch and the same unit cell, every latch drives 7 switch
pairs (cells and gate pads), and every cell of the array is wired alike.

The weights are the best set with taps of 8 units or fewer, found by an exact lattice search that
scores each set by its worst record over a grid of 432 inputs: levels 0.10 to 0.80 of full scale
in steps of 0.02, six carriers from 100.37 to 102.0 MHz, and two starting states of the modulator
(`doc/coefficients.md`). Rejection is judged on that grid, not on a few tones.

```
 din, rst_n ----------------> shift register --q[15:0]--> 16 tap latches --dp/dn[15:0]--> unit array --> outp, outn
                                   ^                          ^                           ^                  |
 clk -----> clock driver --clks----+                          |                           |            2 x 250 ohm
                  |                                           |                           |            res_high_po
                  +------------------clkl_b-------------------+                           |            to vldp, vldn
 iref, trim[4:0] --> bias (wide-swing cascode mirror, 5-bit trim) ----------vbn, vbc------+
```

## Results

Every figure below comes from one whole CI run, `bash .ci/run` in a clean clone of commit 36cff16
on 2026-12-21 from 06:09 UTC, which ran `signoff run` on `signoff/crosstap.toml` and
`signoff/unit_array.toml` (their `build/signoff/NAME/spec/values.csv` and run folders). In every
transistor bench the unit array is its Magic extraction (capacitance only), and the clock driver,
latches, register, bias and loads are schematic, with junction areas, the top's estimated wire
loads for the wiring outside the array and the array's ground resistor. signoff's table for
crosstap labels these figures "on the schematic", because that configuration lists schematic
blocks beside the drawn one, while each run's `cells.spice` holds the extracted array. The model
rows come from the real-number model, whose parameters come from block runs on the same
netlists, the logic rows from Icarus, and the flow rows from the routed register. Both
configurations end SIGNOFF PASS. `signoff/pending` also lists what is not built yet: the drawn
latch row, bias and loads with their locked limits, the assembled macro's layout, and the
second path at 180 degrees. The datasheet (`doc/datasheet.md`) gives every row with its
source, the timing, power by supply, noise, trim and plots.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt and function, tracking error against the ideal FIR (%) | 3 | 0.031 | 0.074 | 0.026 |
| impulse, worst tap after trim (% of 2 mA) | 3 | 0.033 | 0.054 | 0.008 |
| fullscale_untrimmed and fullscale_trimmed, code 16, at -40 / 27 / 125 C (%) | 20 and 2 | 0.345 / 0.302 / 0.245 | 0.488 / 0.444 / 0.464 | 0.213 / 0.163 / 0.075 |
| settling, 1 pF per side, crosstap and unit_array (ns) | 2.5 | | 2.258 and 2.258 | |
| rejection, share of 40 samples at 38 dB or more on the grid, model | 0.95 | | 1 (38.29 to 38.94 dB) | |
| rejection_stretch, the same at 45 dB, model (stretch) | 0.95 | | 0 | |
| power while converting (mW) | 9 | 5.568 | | |
| model_match, model against the transistor impulse, worst tap (%) | 2 | 0.0019 | 0.0021 | 0.0017 |
| logic_bench and logic_reset, mismatches and unknown outputs (Icarus) | 0 | 0 and 0 | | |
| flow_setup, flow_hold (ns) and flow_route, routed register | 0 or more, 0 | 0.425, 0.210, 0 | | |

The rejection row is judged on the grid: each of the 40 samples at slow plays the 8 grid records
whose ideal figure is lowest for the weights, and its figure is the worst of them. The worst
sample reads 38.29 dB, the second 38.38 dB and the third 38.40 dB (median 38.65 dB), against
38.87 dB for the chosen weights with ideal units. `make rejection-sweep` played the whole grid
of 432 records on the model at slow, without mismatch and in three samples, and found no record
below 38 dB (worst 38.58 dB, `doc/rejection_sweep.txt`). The stretch row is out of reach in this
architecture: 45 dB needs 54 units a sign with 16 taps, and three attempts on the model read
37.36 to 38.66 dB (`doc/coefficients.md`, `doc/stretch_attempts.txt`). A stretch row gates
nothing, so it is printed and left unmet.

### Own rows

| Row | Limit | Result |
|---|---|---|
| charge_error, each period's differential charge, model against transistors on the convert record (% of 10 pC) | 0.1 | 0.0499 / 0.0500 / 0.0431 at tt / slow / fast |
| toggle_error, the larger side's difference of the preamble's two-period toggle charge, model against transistors (fC) | 2 | 0.35 / 0.45 / 0.28 at tt / slow / fast |
| settle_slow_clock, settling at slow with clk edges of 1.0 ns from 10 to 90% (ns) | 2.5 | 2.320 |
| din_setup, din_hold at the clk pin (ns) | -2.5 to 2, 2 | -0.45 / -0.55 / -0.35 and 0.60 / 0.80 / 0.50 |
| impulse_tt, impulse at tt alone (%) | 3 | 0.033 |
| impulse_rejection, rejection of the measured impulse, worst of the grid (dB) | 38 or more | 38.868 at every corner |
| impulse_samples, 3 samples at slow (%) | 3 | 0.061, 0.069, 0.072 at codes 15, 17, 17 |
| rejection_static, static tap currents on the grid, share of 40 samples at slow | 0.95 | 1 (38.50 to 39.15 dB) |
| cell_sigma, tap 0's single cell over the sample's mean unit, 40 samples at slow | 0.008 | 0.0042 |
| tap_skew, all 16 taps, 40 samples at slow (ps) | 10 | 3.62 to 7.36 |
| fullscale_untrimmed_samples, fullscale_trimmed_samples, 10 a corner (%) | 20, 2 | worst 2.73 and 1.07 |
| model_match_rejection, model's impulse rejection less the transistors' (dB) | 0.5 | 0.000 at every corner |
| rejection_nominal, model at slow without mismatch, worst of 40 grid records (dB) | 38 or more | 38.661 |

The settle benches also print, without a row, the lowest switch common node (node_min_v, 0.515 V
at slow against the 0.45 V that the cell stack needs), the output error left by the bias lines
one period after a full-scale step (kick_lsb, 0.017 LSB at slow) and the clock path from the
clk pin to the latest tap crossing (clock_path_ns, 0.348 ns with 100 ps edges and 0.412 ns with
1 ns edges at slow, settle and settle_slow_clock in the run above). The convert bench prints the
delay fitted between model and transistors (-9.5 to -10.1 ps) and the charge of the preamble's
two-period toggle on each side: 0.48 and 0.37 fC at tt on the transistors against 0.78 and
0.73 fC in the model, -0.79 and 1.63 against -0.33 and 1.91 fC at slow, and 1.24 and -0.76
against 1.46 and -0.49 fC at fast. The model's switching charge is taken per unit and cell
direction from whole periods of its block run, referred to that run's own settled currents
(`doc/notes/model-switching-charge-toggle.md`). Before, the model read 7.05, 8.61 and 5.09 fC on
outn, and charge_error, which a common delay satisfies, could not see it. That row now reads
0.043 to 0.050%, up from 0.027 to 0.033%, because the old charges happened to cancel part of a
slow offset between the block run's dc levels and its transient. The model's rejection at
slow without mismatch moved from 38.660 to 38.661 dB and its fixed tones from 39.362 to
39.367 dB with the new charges.

### Planted faults

| Fault | Part | Caught by |
|---|---|---|
| tap11_uncrossed, tap 11 (7 units, the heaviest odd tap) enters the array uncrossed | top netlist | impulse_tt, 21.84% |
| tap11_cell_short, one cell of tap 11 has both switch gates on a vss shield | layout script | rejection_nominal, 33.53 dB |
| reset_stage_open, stage 15 left out of the reset | RTL | logic_reset, 8 outputs unknown |
| gate_contact_missing, the dp gate of one tap 11 cell loses its via to the dp11 line | layout script | lvs of unit_array (port dp11 lacks one gate) |

In an earlier whole CI run, of commit c049f52, the cell-short fault was aimed at the
specification's rejection row and failed it too, but signoff reran it two samples at a time for
24 minutes (`doc/notes/unit_array-cell-short-fault.md`). A wiring slip that passes every other
row of the first weights, latch 13 fed from q14, read 1.563% on impulse and 33.58 dB on
impulse_rejection at tt in a run on a copy of the project with the slip applied
(`doc/notes/impulse-wiring-slip.md`).

### Unit array

| Figure | Value |
|---|---|
| Area | 21002 um2 (113.95 x 184.31 um) |
| drc, lvs | no error; 496 devices and 37 ports match |
| Wiring on outp / outn, every capacitor on the net in the extraction | 92.8 / 94.9 fF |
| Wiring on each tap line | 69.2 to 71.2 fF |
| Ground drop from any cell's source to the vss ports at code 31 (2.417 mA) | 0.225 mV at 27 C, 0.358 mV at worst (125 C, high sheet resistance); `make layout` in the CI run |
| Source contacts of a cell (17 licon, 16 mcon), outside that figure | 11.3 ohm and 0.43 mV at 27 C, 0.71 mV at high sheet resistance and 125 C; the bias's unit source copy cancels them to first order (`doc/notes/unit_array-ground.md`) |
| Ideal rejection under a 3% gradient across the array, x / y | 38.85 / 38.87 dB, worst of the grid (`tests/test_placement.py`, ideal FIR, no circuit) |

The 64 cells sit in an 8 x 8 core inside a ring of 36 dummies, with the even-tap and odd-tap
centroids both exactly at the array centre, and every tap line carries 7 switch pairs in two
rows. A metal 3 strap over every row's vss rail, with vias at each cell, joins 4 um buses with a
vss port on each side, and a vss shield runs beside every metal 4 tap-line trunk
(`doc/notes/unit_array-design.md`, `doc/notes/unit_array-ground.md`,
`doc/notes/unit_array-single-cell-skew.md`).

![Layout of the unit array](doc/unit_array_layout.png)

![Differential output current of the convert bench at tt against the ideal FIR](doc/convert_tt.png)

### CI time

Three whole CI runs on clean clones gave every figure above unchanged: 36cff16 (the run above)
in 1368 s and 143 core-minutes while other simulations shared the machine, 9750694 (documents
after it) in 1324 s and 134 core-minutes beside one other simulation, and d1f8467 (documents
and the cascode transfer deck built on the trim module's) in 1172 s and 124 core-minutes alone
on the machine, all on 8 cores. The last, of 3461ff7 (one reader of the top's wire loads for
the block and transfer decks, whose decks are unchanged), gave them unchanged again in 1281 s and
134 core-minutes. The last whole CI of the weights' landing (35784ec) took 2021 s
and 226 core-minutes. Every row, corner and sample count is kept. The runs keep the 30 minutes
of wall and the 160 core-minute ceiling, but miss the aim of about 100 core-minutes, and 120 at
most, which the second mode (about 50 more by estimate) and the drawn blocks (about 10 more)
need before they add their runs.

`make cpu-table` sums the ngspice runs of a whole run's folders from the rusage lines at the end
of each deck's control block. Elapsed time is ngspice's own, one thread a run, which is close to
its CPU time while eight or fewer runs share the 8 cores and above it while both configurations
run more. From the run of d1f8467:

| Configuration, bench | ngspice runs | Core-minutes | Expansion | Analyses |
|---|---|---|---|---|
| crosstap, model | 41 | 37.5 | 2.0 | 35.0 |
| crosstap, convert | 6 | 18.7 | 0.5 | 18.0 |
| crosstap, fullscale_samples | 30 | 13.5 | 0.8 | 12.3 |
| crosstap, impulse | 6 | 10.5 | 0.5 | 9.9 |
| crosstap, model_match | 6 | 6.8 | 0.3 | 6.3 |
| crosstap, pins | 3 | 6.7 | 0.3 | 6.4 |
| unit_array, array_settle | 1 | 3.2 | 0.1 | 3.1 |
| crosstap, settle_slow_clock | 1 | 3.0 | 0.1 | 2.9 |
| crosstap, settle | 1 | 2.9 | 0.1 | 2.8 |
| crosstap, fullscale | 9 | 2.7 | 0.3 | 2.2 |
| fault tap11_uncrossed, impulse at tt | 1 | 1.4 | 0.1 | 1.3 |
| fault tap11_cell_short, model at slow | 1 | 0.8 | 0.0 | 0.8 |
| total | 106 | 107.6 | 5.1 | 101.1 |

The other 16 core-minutes are the Python and the model's player in the command benches, about
20 s a model run (the grid's quadratic forms about 5 s, eight records through the player about
7 s, imports about 3 s) or 14 core-minutes over the model bench's 41 runs, then pytest, the
layout and its ground figure, the stock flow, Icarus, and the unit array's drc, lvs and pex.

With signoff's start-up file for ngspice (`ngbehavior=hsa`) the kit's expansion is 3 to 8 s a
run, so the analyses set the CPU: the model's block run spends about 23 s on its 21 dc points,
each solved from scratch by gmin stepping in about 75 iterations, about 27 s on its transient
and about 2 s on its noise, and a whole-macro transient costs about 7 s a clock period with KLU.
The cuts that brought the run here, each with the runs that measured it:

- KLU for every whole-macro transient, the same timepoints and figures in about half the time
  (`doc/notes/macro-bench-cpu.md`).
- `option noopiter` in every dc sweep, which halves its iterations with the same solutions
  (`doc/notes/model-block-deck-dc.md`).
- The model's block run with two edges instead of four and no ONES state, and the fixed tones
  in the nominal model run only (`doc/notes/model-design.md`).
- The trim search and the runs that use its code in one ngspice process (impulse, model_match,
  fullscale, fullscale_samples), the impulse transient's step let grow to 0.5 ns, and a din
  sweep of 18 cycles instead of 26 (`doc/notes/macro-bench-cpu.md`).

What is left for the aim: the model's dc points, which restart gmin stepping at every point
under the start-up file, whose cause in the simulator was not found; the player, which plays a
record of 66,560 periods in about 0.85 s; and the 50 ps step that convert, pins and the settle
benches keep because a coarser one moved their charges, windows and settling (each tried and
measured in those notes).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | Bias, 1.62 to 1.98 V |
| vddd | supply | Shift register, clock driver and latches, 1.62 to 1.98 V |
| vldp, vldn | supply | Returns of the outp and outn loads, tied to vdda in use; separate so that a testbench can read each output current |
| vss | ground | One ground for the whole macro |
| clk | input | 200 MHz clock, edges of 1.0 ns from 10 to 90% or faster. The register shifts on the rising edge and the outputs switch on the falling edge. |
| din | input | Bitstream, sampled on the rising edge of clk. din must change on the falling edge of clk (see Timing). |
| rst_n | input | Asynchronous reset, active low. The register clears at once, and the differential output is zero from the next falling edge of clk. |
| iref | input | Reference current, 50 uA sourced into the pin; the pin sits at 0.87 to 1.03 V |
| trim[4:0] | input | Full-scale trim, binary, code 16 nominal, full scale x (56 + code) / 72 |
| outp, outn | output | Differential output, 250 ohm to vldp and vldn, up to 1 pF of external load per side |

## Timing

din is sampled by the register clock, which comes through the clock driver, so the sampling
instant lies after the rising edge at the clk pin. The `pins` bench sweeps the din edge around
the rising edge of clk and prints the setup and hold at the pin (din_setup_ns, din_hold_ns). A
source must change din on the falling edge of clk, as every bench here does. Both figures are
held within 2 ns at every corner by the project's own rows din_setup and din_hold. Each data
direction is read on its own, hold as the earliest offset that misses and setup as the negative
of the latest offset that is taken, and the worse direction is given.

The register is simulated from the kit's SPICE netlist of sky130_fd_sc_hd__dfrtp_1, which has no
junction areas or internal wiring. Its clock-to-q reads 527 and 470 ps (rising and falling) at
ss, 1.60 V and -40 C, against 826 and 862 ps in the kit's Liberty at ss_n40C_1v60, and 225 and
190 ps against 260 and 269 ps at ff_n40C_1v95 (register_block bench, 2026-12-20,
`doc/notes/shift_register-clock-to-q.md`). A slower register only widens the latch hold margin.
The pin buffer of the clock driver moved the sampling instant about 0.37 ns later at slow, so the
pins bench now reads setup -0.55 ns and hold 0.80 ns there, still far inside the 2 ns rows. Before
the buffer, the Liberty's own setup and hold put the window at about 0.03 to 0.32 ns after the
edge at ss against -0.35 and 0.30 ns from the pins bench; that comparison was not repeated. The pins
bench also reads each pin's load, 28 to 38 fF on clk (77 to 92 fF before the pin buffer), about
1 fF on din and 28 to 34 fF on rst_n, devices only (`doc/datasheet.md`).

## Departures from the architecture

- The latches take one clock, clkl_b, and each latch stores its bit on two small internal nodes
  that drive the switch-gate lines through static inverters. The first latch drove the lines
  directly and leaked 2 LSB of clock feedthrough onto the outputs at every rising edge
  (`doc/notes/tap_latch-feedthrough.md`). clkl is gone. clkl_b comes from the clk pin through a
  three-stage pin buffer skewed toward the falling edge (`doc/notes/clock_driver-design.md`).
- The clock path from the clk pin to the latest tap crossing reads 0.412 ns at slow with 1 ns
  clk edges on the extracted array (clock_path_ns of settle_slow_clock in the run above), 12 ps
  over the 0.4 ns that the settling budget gives it. The settle_slow_clock row still holds at
  2.320 ns (`doc/notes/clock_driver-slow-edge.md`).
- The odd taps' sign is made in the top level, which crosses dp and dn of every odd tap at the
  array's inputs, as the architecture allows. Every cell is then wired alike, and the planted
  fault that leaves tap 11 uncrossed is a patch on the top netlist, which still acts once the
  array is extracted.
- Every rejection figure is normalised to the DAC's own gain at the record's carrier. The
  architecture's table of tap weights normalised at half the clock, which reads high at
  102.0 MHz, so the chosen set scores 38.87 dB on the grid against the 39.18 dB quoted there, and
  45 dB needs 54 units a sign with 16 taps instead of 48 (`doc/coefficients.md`).
- The convert record is 24 preamble bits and 24 modulator bits, not 100. With the start-up file
  that signoff gives ngspice (`ngbehavior=hsa`), the kit's device expansion takes only 3 to 8 s
  a run, so a bench's CPU follows its timepoints and dc points (`doc/notes/macro-bench-cpu.md`).
  Every whole-macro transient solves with KLU, which gives the same timepoints and figures in
  about half the time of Sparse 1.3. The dc sweeps and the model's block deck keep Sparse 1.3,
  because KLU fails their dc points and breaks .noise, and every dc sweep skips the plain Newton
  attempt (`option noopiter`), which failed at every point under that start-up file
  (`doc/notes/model-block-deck-dc.md`).
- The impulse bench's transient lets its step grow to 0.5 ns between edges with three times
  ngspice's default truncation tolerance, because it reads only settled currents. That moved
  model_match from 0.0018 to 0.0019% at tt and from 0.0016 to 0.0017% at fast, and the impulse's
  worst tap at tt from tap 10 to tap 11, whose errors differ by under 0.001% (the CI runs of
  35784ec and 36cff16). The settle, settle_slow_clock, pins and convert decks keep the 50 ps
  step, which their tails and charges need.
- The convert bench is a command bench. It runs the macro deck, then the model's block deck at
  the same corner and trim code, then the model on the same bits, and prints charge_error_pct
  beside the tracking error and power (`doc/notes/convert-charge-error.md`).
- The largest trim step meets 1.4% only without mismatch. With mismatch it reads 1.42 to 1.78%
  in 30 samples at slow (`doc/notes/bias-design.md`). Half a step plus drift stays inside the
  2% row after trim.
- The drawn array puts 92.8 fF of wiring on outp and 94.9 fF on outn, and its devices about
  109 fF at slow, so each output carries about 200 fF against the 150 fF of the first budget
  (`doc/notes/unit_array-layout-wiring.md`). Settling still meets its rows.
- The array's ground drop is our own figure, from a resistor network of the drawn vss shapes
  (`crosstap/ground.py`, run by `make layout`), because the extraction is capacitance only. The
  top joins the array's ground to vss through one kit metal 3 resistor of the mean cell drop, so
  the full-scale rows see it. The bias's reference is the macro's vss at that resistor's far end
  rather than a sense line from the array's centre (`doc/notes/unit_array-ground.md`).
- The gate-only pads are half a switch wide. Full-width pads, with source and drain on vss,
  made taps 2 and 13 of the first weights cross up to 10.6 ps late at slow
  (`doc/notes/unit_array-pad-charge.md`).
- The trim search of the impulse bench runs in the macro's own deck, held in reset, because
  ngspice draws mismatch in netlist order and a separate deck would trim another sample
  (`doc/notes/trim-sample-draws.md`). Every search reads nine codes about code 16 first and
  reads all 32 only when the best code lies on the edge of those nine.
- The model integrates the charge that the cells deliver in each period over a window that
  starts at the taps' mean switching instant, and the output pole weights the spectrum of that
  charge. Windows that started at the falling edge and took the load current turned the common
  296 ps delay and the pole into a false 1.3 dB loss (`doc/notes/model-design.md`). The block
  run switches every tap at two falling edges, toward outn and back, each followed by a whole
  period, and the switching charge per unit and cell direction is what each side's load
  delivers over that period beyond its own settled current and the model's own response, shared
  by even and odd taps alike (`doc/notes/model-switching-charge-toggle.md`).
- The model bench runs its block runs at the mid trim code, because each record is normalised
  to its own gain at its carrier and trim moves every tap alike. model_match runs at the code
  that its own trim search picks. The model bench plays the 40 grid records with the lowest
  ideal figure in its run without mismatch and the 8 lowest in each mismatch sample;
  `make rejection-sweep` plays the whole grid (`doc/rejection_sweep.txt`).
- The taps and tap timing block runs live in the model bench, in one deck a sample, so the rows
  rejection_static, cell_sigma and tap_skew read that bench. tap_skew holds in 40 samples over
  all 16 taps, and cell_sigma reads tap 0, a single cell.
- The model's player runs under Verilator, about 100 times faster than Icarus on long records.
  The logic testbench runs the same model under Icarus.
- The flow builds a clock tree for the register, with 0.17 to 0.51 ns of latency, which the
  register in the macro's transistor benches, driven straight from clks, does not have. The
  flow's extraction has one RC model, so the slow and fast corners are timed on the same
  parasitics (`doc/notes/flow-shift_register.md`).
- The planted cell-short fault fails the own row rejection_nominal, the model's rejection at
  slow without mismatch, instead of the 40-sample rejection row, because signoff reruns a
  fault's samples two at a time (`doc/notes/unit_array-cell-short-fault.md`). The tap 11
  fault likewise fails impulse_tt, the impulse row at tt alone.

## Using it

Two commands cover the normal work, run from the top of the repository:

- `make` synthesises the shift register and writes its SPICE netlist, writes the bench stimuli,
  then runs the convert bench at tt and plots the differential output against the ideal FIR in
  `build/convert_tt.png`.
- `make check` is what CI runs. It rebuilds every generated source and checks it against the
  committed copy, builds the model, runs the pytest suite, draws the unit array, then runs
  `signoff run` whole on both configurations in `signoff/` at once, each into its own log.

Other targets:

| Target | What it does |
|---|---|
| `make model` | Verilates the register, the model and its player into `build/model/` (about 17 s) |
| `make layout` | Draws the unit array into `build/gds/crosstap_unit_array.gds` and checks its ground drop (fails at 1 mV or more) |
| `make flow` | Runs the stock OpenROAD flow on the shift register into `build/flow/` (about 2 minutes) |
| `make rejection-sweep` | Runs the model bench at slow without mismatch and in three samples, then the model over every grid record of each, into `doc/rejection_sweep.txt` (outside CI) |
| `make stretch-attempts` | Plays three weight sets on the model at slow, for the stretch row, into `doc/stretch_attempts.txt` (outside CI) |
| `make crossed-corners` | Block benches, settling and full scale at the crossings of the specification's ranges, the cascode's cost at code 31 and its transfer against the count of cells (outside CI, about 85 minutes of one core, `doc/crossed_corners.md`) |
| `make datasheet-plots` | Redraws the datasheet's plots from the run folders of a whole signoff run |
| `make trim-table` | Runs the trim table bench at tt, slow and fast, for the datasheet's trim plot |
| `make coefficients` | Exact search of the tap weights on the grid, with their ideal figures, into `doc/coefficients_search.txt` (about 1 minute) |
| `make placement` | Searches the array placement again and rewrites its table |
| `make cpu-table` | Sums the ngspice runs of a whole signoff run under `build/signoff` by bench and planted fault, from each log's rusage lines, in core-minutes |
| `make test` | Runs pytest alone |

One bench at one corner runs with `signoff sim signoff/crosstap.toml BENCH --corner tt`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which runs
every bench at the corners and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

Besides it: ngspice, Magic, Yosys (with read_slang), Icarus Verilog for the logic testbench,
Verilator for the model's player, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` for
the shift register, and the SKY130 PDK under `$PDK_ROOT` with sky130_fd_pr and sky130_fd_sc_hd,
GNU make, and Python 3 with numpy, scipy, matplotlib and pytest, which `.ci/run` installs from
PyPI. signoff itself runs KLayout and Netgen for the array's DRC and LVS.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the top `crosstap_fir_dac`, which benches include. `crosstap_shift_register.spice` is generated from the gate netlist. |
| `layout/` | The unit array's Magic script, its placement table and the placement search that writes it, and the layout plot |
| `rtl/` | The shift register in SystemVerilog and its Yosys script |
| `model/` | The real-number model of the macro and the player that streams a bitstream through it |
| `flow/` | The OpenROAD flow settings, constraints and timing script of the shift register |
| `benches/` | The macro benches (convert, impulse, fullscale, settle, settle_slow_clock, pins), the model benches (model, model_match), the mismatch bench fullscale_samples, the logic bench in `benches/rtl/` with its script, the flow bench, the trim table, generated stimuli, the block benches in `benches/blocks/` and the crossed corners in `benches/crossed/` (with the cascode's transfer bench) |
| `crosstap/` | Python: modulator, rejection grid, coefficient search and its lattice enumeration, spectrum, measurements, trim search, block runs and model runs, rejection sweep and stretch attempts, array ground drop and source contacts, the cascode's transfer against the count of cells, flow and logic report readers, netlist and stimulus writers, plots, and the CPU table of a signoff run's ngspice logs |
| `signoff/` | `crosstap.toml` and `unit_array.toml`, the locked `crosstap.limits.toml` and `unit_array.limits.toml`, the locked `latch_row.limits.toml`, `bias.limits.toml` and `load.limits.toml` that wait for their drawn blocks, and `pending` |
| `tests/` | pytest tests with known answers, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, coefficient note, crossed corners, rejection sweep, block notes and design failures in `doc/notes/` |
