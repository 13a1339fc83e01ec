Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. A second set of cases came later from a reading of the plan, and a third (F1 to F11)
from a review of the first cut, which read its netlists, benches and waveforms and ran it
again. A fourth (G1 to G11) came from a review of the signed-off macro, and a fifth (H2 to H6)
from a reading of the plan as revised for it; H1 belongs to the two-path mode, which is not built
yet. A sixth (J1 to J5) came from a review of the landing that chose the tap weights on the grid,
run again on a clean clone, and a seventh (K1 to K10) from a review of the two-path mode's plan,
whose parts are not built yet. Each case below was checked against the design, and the fix stands in the plan or in
the project. Where the part that covers a case is not built yet, the table says so, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The impulse bench compared the change in differential current of one tap with
       w_k x 2 mA / 64. A bit moving from 0 to 1 moves w_k units from one output to the other,
       so the change is 2 w_k units, and an ideal tap 6 read 12.5% off.
     - serious
     - A tap is half the change in differential current, compared with (-1)^k w_k x 2 mA / 64
       at a fixed latency. Impulse, convert and model_match share this definition.
     - ``crosstap.measure.impulse_error_pct`` and its tests (ideal reads 0%, doubled tap,
       reversed sign and wrong latency fail); impulse row at every corner.
   * - R2
     - A latch crossing at 60% of vddd (0.97 V at 1.62 V) leaves both switches nearly off at
       the crossing, so the common node falls to about 0.3 V and cascode and source leave
       saturation in every switching cell.
     - serious
     - The latch outputs cross high, at least 1.3 V at 1.62 V, slow and cold, so that the
       common node stays above 0.45 V.
     - ``latch_block`` bench (v_cross_min, node_min_v) and node_min_v of the settle bench at
       the slow corner.
   * - R3
     - The settle bench judged the output against its own level 2.5 ns after the edge, so any
       time constant passed, a slow bias tail read as settled and a latch on the wrong phase
       passed too.
     - serious
     - clk is stopped low for 20 ns after chosen falling edges, and the time runs from the
       falling edge at the clk pin to the last exit from half an LSB of the held level. An
       output that moves in the half period before the edge reads as the whole period. vbn
       and vbc are decoupled with kit MIM capacitors.
     - ``crosstap.measure.settle_time_ns`` and its tests (a slow tail and a wrong-phase edge
       fail); settling row at the slow corner. The wrong-edge rule caught 2 LSB of clock
       feedthrough at the rising edge in the first latch, since fixed
       (``doc/notes/tap_latch-feedthrough.md``).
   * - R4
     - The settling budget took 0.4 ns for clock driver and latch and 1.25 pF of load. Four
       inverting stages at ss_n40C_1v60 take about 0.57 ns and the 1 pF MIM reads 1.124 pF at
       cap high, so the total came to 2.5 to 2.6 ns.
     - serious
     - 0.6 ns for the clock path, 1.124 pF of load and 150 fF of array on each output, 2.31 ns
       in all.
     - ``latch_block`` bench (t_cross_ns at slow); settling row at the slow corner, on the
       schematic until the array is drawn.
   * - R5
     - The rejection budget started from the ideal set's figure at one input level, though
       the figure moves by about 1.5 dB with the level.
     - serious
     - The modulator and a three-tone stimulus are fixed, the worst tone counts, and the ideal
       figure is printed beside the measured one. Cell sigma is held to 0.8% at slow and cold.
     - ``make coefficients`` and ``make level-sweep`` (recorded in ``doc/level_sweep.txt``).
       The rejection row needs the model, which is not built yet.
   * - R6
     - The planted fault "one odd tap left uncrossed" named no tap, and tap 13 (one unit)
       moves the tracking error by only about 3% of full scale.
     - serious
     - The fault uncrossed tap 7, which held 8 units of the first weights, and now tap 11, the
       heaviest odd tap of set A (H6).
     - ``tests/faults/tap11_uncrossed.patch``, on the top netlist, which must fail the
       impulse row at tt (F5).
   * - R7
     - A planted reset fault that sets a stage to 1 leaves a known value, so the reset test
       passes.
     - serious
     - The fault leaves one stage's reset unconnected, so it stays unknown.
     - Not built yet: the logic bench and its fault stand in ``signoff/pending``.
   * - R8
     - With clk stopped high, asserting rst_n clears the register but the closed latches keep
       the last pattern, up to 2 mA.
     - minor
     - The pin table says the output is zero from the next falling edge of clk after reset.
     - convert bench, which starts from reset with clk low.
   * - R9
     - An odd-weight tap cannot have its own centroid at the centre of an even grid.
     - minor
     - Superseded by case 1 below.
     - ``tests/test_placement.py`` (see case 1 and F3).
   * - R10
     - The rejection row and its planted fault each need 40 model samples, so the model
       decides CI time.
     - minor
     - The model must run its three tones in under a minute a sample.
     - Not built yet: the model stands in ``signoff/pending``. CI prints its wall time.
   * - Case 1
     - Placing taps in pairs k and 15 - k about the centre does not cancel a linear gradient,
       because the two taps of a pair have opposite signs. A 3% gradient can leave 0.48 unit
       at DC, a gain of -42.5 dB where an exact zero is required.
     - serious
     - The 32 even-tap cells together, and the 32 odd-tap cells together, each have their
       centroid at the centre of the array. The placement script must check both sums.
     - ``tests/test_placement.py``, which checks both centroids of
       ``layout/crosstap_unit_array_placement.txt``.
   * - Case 2
     - din is sampled by clks, which trails the clk pin by the clock driver's delay, so a
       source that changes din shortly after the rising edge of clk at the pin can be taken
       one bit late.
     - serious
     - din changes on the falling edge of clk, as every bench drives it, and the datasheet
       gives setup and hold at the clk pin over the corners.
     - ``pins`` bench (din_setup_ns, din_hold_ns) with goals in ``signoff/crosstap.toml``.
   * - F1
     - A clean-clone CI run took 35 minutes against the 30-minute aim. The convert bench bound
       the spec check, and the tap 7 fault re-ran it for 16 more minutes. Mismatch samples,
       model samples and fault re-runs still to come add about 150 core-minutes.
     - serious
     - The whole CI stays within about 160 core-minutes. The convert record is 24 preamble
       and 24 modulator bits, the tap 7 fault is aimed at the impulse row at tt and the
       cell-short fault at the model's nominal rejection, the trim search reads nine codes
       about the nominal one before it widens, DC states are read by one sweep, the model's
       block runs share one deck a sample, and each bench's CPU time stands in its note.
     - ``.ci/run``, which prints its wall and CPU time: 1773 s and 178 core-minutes in the
       whole run of commit d1120b5, and 1596 s and 162 core-minutes in that of a87f7f2, so the
       wall time is met and the CPU stays at or a little over the guide.
   * - F2
     - Without mismatch the trim search picks code 16 at every corner, so no CI run moves the
       code and a broken search or trim bit would pass.
     - serious
     - Full-scale rows with 10 mismatch samples at every corner and temperature.
     - The own rows fullscale_untrimmed_samples and fullscale_trimmed_samples (10 samples at
       every corner, worst of -40, 27 and 125 C); ``doc/notes/fullscale-samples.md``.
   * - F3
     - Mirroring taps k and 15 - k about the array centre adds their gradient errors at DC,
       because their signs are opposite. A 3% gradient leaves about 0.5 unit there.
     - serious
     - The even-tap and odd-tap centroids coincide at the array centre, and taps k and 15 - k
       keep their centroids close.
     - ``tests/test_placement.py``, which checks both centroids of the placement table and
       prints the ideal rejection under 3% gradients in x and y.
   * - F4
     - Each load was one res_high_po_5p73 of about half a square, so its contact heads carried
       59 of its 250 ohm and the body 0.42 mA per um of width at code 31.
     - minor
     - Each load is split into parallel segments several squares long, with the current per
       um of width beside the devices.
     - ``doc/notes/load-design.md`` (six segments of 4.2 squares a side); settling and
       fullscale rows.
   * - F5
     - Once the array is drawn, a schematic patch on it no longer changes what is simulated,
       so the tap 7 fault would go uncaught.
     - serious
     - The odd taps' sign is made in the top level, by crossing dp and dn at the array's
       inputs, so every cell is alike and the tap 7 fault is a patch on the top netlist.
     - ``tests/faults/tap11_uncrossed.patch`` (tap 7 before the weights changed), which must
       fail the impulse row.
   * - F6
     - No failure. Static mismatch alone gives 39.25 to 39.86 dB at slow against 39.64 dB
       ideal, which leaves about 1.4 dB for skew, edges, output conductance and gradients.
     - note
     - Static tap currents and tap timing under mismatch get their own rows.
     - The own rows rejection_static, cell_sigma and tap_skew, read from the model bench's
       block runs (40 samples at slow), and the rejection row on the model.
   * - F7
     - The cell's resistance at the cascode drain reads 0.5 to 1 Mohm at ss, 1.62 V and
       125 C, outside the signoff corners, and the clk pin carries about 72 um of gate.
     - minor
     - The model takes its output conductance from a run at each corner, and the datasheet
       gives the worst case and the pin capacitances.
     - Covered. The model bench reads each unit's output resistance in its own block run at
       every corner and sample. At ss, 1.62 V and 125 C it reads 21.4 Mohm a unit with the
       switch in the stack, and the model's rejection 39.41 dB (`signoff sim
       benches/crossed/crossed.toml model --corner ss_hot_low`, 2026-12-20). The pins bench
       reads the clk pin's load, 84.9 fF at tt. Both stand in the datasheet.
   * - F8
     - With latch 13 fed from q14, impulse reads 1.56%, convert 1.81%, and the macro's
       rejection falls to 33.9 dB, so every row that sees the whole macro passes.
     - serious
     - The impulse bench also prints the rejection of the FIR that its measured taps make,
       held by an own row at 38 dB or more at every corner.
     - The impulse_rejection row, and the run with the slip recorded in
       ``doc/notes/impulse-wiring-slip.md``.
   * - F9
     - The settling measurement returned 0.0 ns for a flat trace and 0.89 ns for a step of 6
       units, so a dead or shrunken output passed.
     - serious
     - A step between the held levels more than 20% away from the full-scale step is an
       error.
     - ``crosstap.measure.settle_time_ns`` and its tests (a flat trace, a small step and a
       doubled step fail).
   * - F10
     - The latch_block bench loads every tap with 8 real switch pairs, while most taps carry
       gate-only pads, which hold more charge at the crossing.
     - minor
     - Tap timing is taken with the array itself as the load, pads included.
     - The tap_skew row, now on the model bench's block runs (40 samples at slow). Full-width
       pads read up to 10.6 ps on the earlier tap_timing bench, so the pads are half a switch wide
       (``doc/notes/unit_array-pad-charge.md``).
   * - F11
     - The kit's dfrtp_1 netlist carries no junction areas, so clock-to-q, hold margins, din
       setup and hold and power come out slightly optimistic.
     - minor
     - The simulated clock-to-q is compared with the kit's Liberty at ss_n40C_1v60 and
       ff_n40C_1v95.
     - ``doc/notes/shift_register-clock-to-q.md``.
   * - G1
     - The rejection row held only on its three tones. A 0.6 full-scale tone at 101.45 MHz from
       the integrator state (-0.238, -0.202) gave 38.20 dB on the ideal first weights, and the
       model at slow read below 38 dB in 16 of 40 samples on it.
     - serious
     - The weights are chosen by their worst record on a grid of 432 records (levels 0.10 to
       0.80 in 0.02, six carriers from 100.37 to 102.0 MHz, zero and seed_two starts), and the
       model bench's rejection_db is the worst of the grid records that it plays.
     - The rejection and rejection_nominal rows on the grid; ``make coefficients``
       (``doc/coefficients_search.txt``); ``make rejection-sweep``, the whole grid on the model
       (``doc/rejection_sweep.txt``).
   * - G2
     - The first weights were called the best set, with 39.64 dB as the quantization bound, but a
       local search that moves one unit cannot reach better sets that an exact search finds.
     - serious
     - An exact lattice search (``crosstap/lattice.py``) over every set of 32 even and 32 odd
       units on the grid. The stretch row's reason gives the units that 45 dB needs, 54 a sign.
     - ``tests/test_coefficients.py`` (search against brute force on 8 taps and 8 units a sign,
       the same best set and the same list above a bound); the pending row's reason; three
       attempts in ``doc/stretch_attempts.txt``.
   * - G3
     - The array's cells returned 2 mA through 0.4 um metal 1 to one vss label at a corner, 19 to
       40 mV above the port by hand, which no capacitance-only extraction sees, and its metal's
       temperature coefficient then moved the trimmed full scale by several per cent.
     - serious
     - A ground mesh: metal 1 rails, metal 3 straps over every row, 4 um buses and a vss port on
       both sides. The drop is our own figure from a resistor network of the drawn geometry,
       and the top joins the array's ground to vss through a kit metal 3 resistor of that size.
     - ``crosstap/ground.py`` with ``tests/test_ground.py``, run by ``make layout``, which fails
       at 1 mV: 0.403 mV at worst (``doc/notes/unit_array-ground.md``); the full-scale rows at
       -40 and 125 C with the resistor in the netlist.
   * - G4
     - clkl_b was one inverter on the clk pin, and with 1 ns clk edges settling at slow read
       2.505 ns, while every bench drove 100 ps edges and the datasheet stated no limit.
     - serious
     - A three-stage pin buffer skewed toward the falling edge; the datasheet states 1.0 ns from
       10 to 90% as the slowest clk edge.
     - The settle_slow_clock row at slow (clk edges of 1.25 ns from 0 to 100%).
   * - G5
     - model_match read settled currents only, so a tap switching late or an ideal FIR passed
       both model rows, and the convert record showed charge that the model lacked.
     - serious
     - The model takes the switches' charge per transition from its block run, and the convert
       bench compares each period's differential charge with the model on the same bits after a
       common gain and delay are removed. With the pin buffer the two-period toggle charge reads
       under 1 fC a side, against about 10 fC with the old clock driver at slow
       (``doc/notes/convert-charge-error.md``).
     - The charge_error row at every corner.
   * - G6
     - No test failed with rise and fall swapped, the window taken from rise alone or the pole
       dropped, and the block run's parameter assembly had no test.
     - serious
     - Tests against hand calculations, and the assembly as a function on synthetic tables.
     - ``tests/test_model.py``, ``tests/test_model_rejection.py`` and ``tests/test_blocks.py``.
   * - G7
     - A tone record that went silent read high, because the gain came from a separate
       alternating record.
     - minor
     - A record whose tone is not within 0.5 dB of its level at the calibrated gain is an error.
     - ``tests/test_model_rejection.py`` (a constant output and a halved output fail).
   * - G8
     - The output was normalised at half the clock, not at the tone, 0.1 dB optimistic at
       101.9 MHz.
     - minor
     - Every record is normalised to its own gain at its carrier.
     - ``tests/test_model_rejection.py`` and ``tests/test_coefficients.py``.
   * - G9
     - The pins bench printed setup and hold one 50 ps step on the wrong side each, a negative
       aperture.
     - minor
     - Hold is the earliest offset that misses and setup the negative of the latest offset that
       is taken, each data direction read on its own.
     - ``tests/test_measure.py`` (a known aperture, both orders, a sweep that does not straddle
       the instant); the din_setup and din_hold rows.
   * - G10
     - The datasheet claimed outputs above 0.96 V and code 31 at 1.62 V unsimulated, while the
       crossed corners read 0.905 V, with the cascode in its linear region, and gave no iref
       compliance or pin wiring.
     - minor
     - The datasheet takes these figures from recorded runs. The cascode leaves saturation at
       code 31 at the hot corners, and the model at ss, 1.62 V, 125 C shows it costs 0.040 dB.
     - ``doc/crossed_corners.md`` (run 4, cascode_cost) and the datasheet.
   * - G11
     - A clean-clone CI run took 2116 s and 202 core-minutes on a shared machine.
     - minor
     - About 200 core-minutes at most, 30 minutes on 8 cores. Not met yet: the whole CI of
       28b6a09 took 2133 s and 239 core-minutes, most of it the model bench's 41 block runs.
     - ``.ci/run``, which prints its wall and CPU time (README, CI time, with the cuts still to
       make).
   * - H1
     - Two paths whose cells hold for a whole 5 ns period, offset by half a period, add a factor (1
       + z^-1) at 400 MS/s, which is zero at 200 MHz, and a 2% duty error of clk moves path B by
       100 ps.
     - serious
     - The plan now meets the two paths at the switch gates, one array switching at 400 MS/s, with
       a centred skew trim (the plan's Two-path mode, reviewed again as K1 to K10).
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - H2
     - Between the first grid's levels the figures fell further, and the mismatch allowance was
       taken at 0.45% while cell_sigma allows 0.8%.
     - serious
     - The grid steps 0.02 and holds 102.0 MHz (432 records). ``doc/coefficients.md`` gives the
       5th percentile of the grid worst at both sigmas.
     - The rejection row on the grid; ``make coefficients``.
   * - H3
     - The charge row as first written failed on a common delay that costs no rejection, and
       the leaf block runs lacked the macro's output wiring.
     - serious
     - One common gain and one delay, fitted on the record, are removed first, and the block
       deck copies the top's output wire loads and array ground and simulates the extracted
       array.
     - The charge_error row; ``tests/test_model.py`` (a known gain, delay and error).
   * - H4
     - The settling budget used two clock-path figures and left out the wiring outside the
       array.
     - minor
     - One figure, 0.4 ns from pin to crossing with 1 ns edges, and 50 fF a side outside the
       array. The extracted array reads 0.412 ns at slow (a departure in the README, J4).
     - settle and settle_slow_clock rows, which print clock_path_ns.
   * - H5
     - Code 31 puts the output pin at 0.895 V at 125 C, not 0.90 V.
     - minor
     - The figures corrected, and the cascode's cost at the lower drain voltage shown (G10).
     - The datasheet and ``doc/crossed_corners.md``.
   * - H6
     - "The heaviest tap left uncrossed" named no tap with set A, whose heaviest taps are 10
       (even, never crossed) and 11.
     - minor
     - The fault uncrosses tap 11, the heaviest odd tap.
     - The planted fault tap11_uncrossed, failing impulse_tt.
   * - J1
     - The model's switching charge was wrong on outn: the preamble's two-period toggle read 0.37,
       1.63 and -0.76 fC on the transistors at tt, slow and fast against 7.05, 8.61 and 5.09 fC in
       the model, and charge_error passed with the charge right, zero or many times too large,
       because a common delay absorbs most of it.
     - serious
     - The block run switches every tap at two falling edges, each followed by a whole period, and
       the switching charge per unit and cell direction is the load charge of that period beyond
       the side's own settled current and the model's own response, shared by even and odd taps
       alike, with the pole fitted after each edge. The model's toggle now reads 0.78 / 0.73 fC at
       tt against 0.48 / 0.37 fC on the transistors (0.35 / 0.45 / 0.28 fC apart at tt / slow /
       fast, CI run of 36cff16).
     - The own row toggle_error (convert.toggle_error_fc, 2 fC, every corner);
       ``tests/test_blocks.py`` (a synthetic transient of known charge on each side and edge,
       swapped sides, a sign, a factor of 2, missing and garbled records); ``doc/notes/model-
       switching-charge-toggle.md``.
   * - J2
     - The model gives every cell one linear conductance, so cascode_cost read about zero whatever
       the cascode does, and the cascode's real effect at ss, 1.62 V, 125 C, code 31, a cell
       current that sags only when most cells sit on one side, was measured by no bench.
     - serious
     - Each side's current against the count of cells on it (0 to 64) on the extracted array at
       that corner and code, and the differential transfer played through all 432 grid records
       against a straight line. The loss reads -0.0002 dB (0.0000 dB at slow and fast), far
       under 0.1 dB, so the cascode stays as it is and the model keeps one conductance a cell.
     - ``cascode_transfer`` in ``benches/crossed`` (``make crossed-corners``), recorded in
       ``doc/crossed_corners.md`` run 5 and the datasheet; ``tests/test_transfer.py``.
   * - J3
     - The ground note said the source contacts belong to the device, but neither the extraction
       nor the model holds them: 17 contacts on a 6 um source are 11 to 18 ohm, 0.4 to 0.7 mV at
       a cell's current.
     - minor
     - The ground command counts the drawn source's licon and mcon cuts and prints their share
       beside the metal network (0.43 mV at 27 C typical, 0.71 mV at high sheet resistance), which
       the bias's unit source copy, drawn with the same cuts at the same current, cancels to
       first order. The 1 mV gate stays on the metal network.
     - ``make layout`` (``crosstap.ground``), ``tests/test_ground.py`` (counts on a drawn cell,
       parallel cuts, kit values); ``doc/notes/unit_array-ground.md``.
   * - J4
     - The clock path read 0.412 ns in the README and 0.406 ns in the clock driver's note, from
       runs that neither named.
     - minor
     - One figure from a named run: 0.412 ns at slow with 1 ns edges, 12 ps over the 0.4 ns budget,
       from settle_slow_clock in the whole CI run of commit 36cff16 (0.406 ns was the array before
       its trunk shields). Settling holds at 2.320 ns. It is read again once the latch row is
       drawn.
     - settle_slow_clock at slow, which prints clock_path_ns.
   * - J5
     - The whole CI took 2548 s and 276 core-minutes on a clean clone (2021 s and 226 in the
       project's own run), and 7844 s on two cores, past CI's limit.
     - serious
     - KLU for the whole-macro transients, noopiter in the dc sweeps, a two-edge block run, the
       trim search in the same ngspice process as its use, a coarser impulse step and a shorter din
       sweep. The whole CI of 36cff16 took 1368 s and 143 core-minutes on a shared machine, and
       that of d1f8467 1172 s and 124 core-minutes alone on it, with every row, corner and sample
       kept: inside 30 minutes and the 160 core-minute ceiling, but not the aim of about 100 (120
       at most). What is left is in the README's CI time section.
     - ``.ci/run``, which prints its wall and CPU time: 1773 s and 178 core-minutes in the
       whole run of commit d1120b5, and 1596 s and 162 core-minutes in that of a87f7f2, so the
       wall time is met and the CPU stays at or a little over the guide.
   * - F2
     - Without mismatch the trim search picks code 16 at every corner, so no CI run moves the
       code and a broken search or trim bit would pass.
     - serious
     - Full-scale rows with 10 mismatch samples at every corner and temperature.
     - The own rows fullscale_untrimmed_samples and fullscale_trimmed_samples (10 samples at
       every corner, worst of -40, 27 and 125 C); ``doc/notes/fullscale-samples.md``.
   * - F3
     - Mirroring taps k and 15 - k about the array centre adds their gradient errors at DC,
       because their signs are opposite. A 3% gradient leaves about 0.5 unit there.
     - serious
     - The even-tap and odd-tap centroids coincide at the array centre, and taps k and 15 - k
       keep their centroids close.
     - ``tests/test_placement.py``, which checks both centroids of the placement table and
       prints the ideal rejection under 3% gradients in x and y.
   * - F4
     - Each load was one res_high_po_5p73 of about half a square, so its contact heads carried
       59 of its 250 ohm and the body 0.42 mA per um of width at code 31.
     - minor
     - Each load is split into parallel segments several squares long, with the current per
       um of width beside the devices.
     - ``doc/notes/load-design.md`` (six segments of 4.2 squares a side); settling and
       fullscale rows.
   * - F5
     - Once the array is drawn, a schematic patch on it no longer changes what is simulated,
       so the tap 7 fault would go uncaught.
     - serious
     - The odd taps' sign is made in the top level, by crossing dp and dn at the array's
       inputs, so every cell is alike and the tap 7 fault is a patch on the top netlist.
     - ``tests/faults/tap11_uncrossed.patch`` (tap 7 before the weights changed), which must
       fail the impulse row.
   * - F6
     - No failure. Static mismatch alone gives 39.25 to 39.86 dB at slow against 39.64 dB
       ideal, which leaves about 1.4 dB for skew, edges, output conductance and gradients.
     - note
     - Static tap currents and tap timing under mismatch get their own rows.
     - The own rows rejection_static, cell_sigma and tap_skew, read from the model bench's
       block runs (40 samples at slow), and the rejection row on the model.
   * - F7
     - The cell's resistance at the cascode drain reads 0.5 to 1 Mohm at ss, 1.62 V and
       125 C, outside the signoff corners, and the clk pin carries about 72 um of gate.
     - minor
     - The model takes its output conductance from a run at each corner, and the datasheet
       gives the worst case and the pin capacitances.
     - Covered. The model bench reads each unit's output resistance in its own block run at
       every corner and sample. At ss, 1.62 V and 125 C it reads 21.4 Mohm a unit with the
       switch in the stack, and the model's rejection 39.41 dB (`signoff sim
       benches/crossed/crossed.toml model --corner ss_hot_low`, 2026-12-20). The pins bench
       reads the clk pin's load, 84.9 fF at tt. Both stand in the datasheet.
   * - F8
     - With latch 13 fed from q14, impulse reads 1.56%, convert 1.81%, and the macro's
       rejection falls to 33.9 dB, so every row that sees the whole macro passes.
     - serious
     - The impulse bench also prints the rejection of the FIR that its measured taps make,
       held by an own row at 38 dB or more at every corner.
     - The impulse_rejection row, and the run with the slip recorded in
       ``doc/notes/impulse-wiring-slip.md``.
   * - F9
     - The settling measurement returned 0.0 ns for a flat trace and 0.89 ns for a step of 6
       units, so a dead or shrunken output passed.
     - serious
     - A step between the held levels more than 20% away from the full-scale step is an
       error.
     - ``crosstap.measure.settle_time_ns`` and its tests (a flat trace, a small step and a
       doubled step fail).
   * - F10
     - The latch_block bench loads every tap with 8 real switch pairs, while most taps carry
       gate-only pads, which hold more charge at the crossing.
     - minor
     - Tap timing is taken with the array itself as the load, pads included.
     - The tap_skew row, now on the model bench's block runs (40 samples at slow). Full-width
       pads read up to 10.6 ps on the earlier tap_timing bench, so the pads are half a switch wide
       (``doc/notes/unit_array-pad-charge.md``).
   * - F11
     - The kit's dfrtp_1 netlist carries no junction areas, so clock-to-q, hold margins, din
       setup and hold and power come out slightly optimistic.
     - minor
     - The simulated clock-to-q is compared with the kit's Liberty at ss_n40C_1v60 and
       ff_n40C_1v95.
     - ``doc/notes/shift_register-clock-to-q.md``.
   * - G1
     - The rejection row held only on its three tones. A 0.6 full-scale tone at 101.45 MHz from
       the integrator state (-0.238, -0.202) gave 38.20 dB on the ideal first weights, and the
       model at slow read below 38 dB in 16 of 40 samples on it.
     - serious
     - The weights are chosen by their worst record on a grid of 432 records (levels 0.10 to
       0.80 in 0.02, six carriers from 100.37 to 102.0 MHz, zero and seed_two starts), and the
       model bench's rejection_db is the worst of the grid records that it plays.
     - The rejection and rejection_nominal rows on the grid; ``make coefficients``
       (``doc/coefficients_search.txt``); ``make rejection-sweep``, the whole grid on the model
       (``doc/rejection_sweep.txt``).
   * - G2
     - The first weights were called the best set, with 39.64 dB as the quantization bound, but a
       local search that moves one unit cannot reach better sets that an exact search finds.
     - serious
     - An exact lattice search (``crosstap/lattice.py``) over every set of 32 even and 32 odd
       units on the grid. The stretch row's reason gives the units that 45 dB needs, 54 a sign.
     - ``tests/test_coefficients.py`` (search against brute force on 8 taps and 8 units a sign,
       the same best set and the same list above a bound); the pending row's reason; three
       attempts in ``doc/stretch_attempts.txt``.
   * - G3
     - The array's cells returned 2 mA through 0.4 um metal 1 to one vss label at a corner, 19 to
       40 mV above the port by hand, which no capacitance-only extraction sees, and its metal's
       temperature coefficient then moved the trimmed full scale by several per cent.
     - serious
     - A ground mesh: metal 1 rails, metal 3 straps over every row, 4 um buses and a vss port on
       both sides. The drop is our own figure from a resistor network of the drawn geometry,
       and the top joins the array's ground to vss through a kit metal 3 resistor of that size.
     - ``crosstap/ground.py`` with ``tests/test_ground.py``, run by ``make layout``, which fails
       at 1 mV: 0.403 mV at worst (``doc/notes/unit_array-ground.md``); the full-scale rows at
       -40 and 125 C with the resistor in the netlist.
   * - G4
     - clkl_b was one inverter on the clk pin, and with 1 ns clk edges settling at slow read
       2.505 ns, while every bench drove 100 ps edges and the datasheet stated no limit.
     - serious
     - A three-stage pin buffer skewed toward the falling edge; the datasheet states 1.0 ns from
       10 to 90% as the slowest clk edge.
     - The settle_slow_clock row at slow (clk edges of 1.25 ns from 0 to 100%).
   * - G5
     - model_match read settled currents only, so a tap switching late or an ideal FIR passed
       both model rows, and the convert record showed charge that the model lacked.
     - serious
     - The model takes the switches' charge per transition from its block run, and the convert
       bench compares each period's differential charge with the model on the same bits after a
       common gain and delay are removed. With the pin buffer the two-period toggle charge reads
       under 1 fC a side, against about 10 fC with the old clock driver at slow
       (``doc/notes/convert-charge-error.md``).
     - The charge_error row at every corner.
   * - G6
     - No test failed with rise and fall swapped, the window taken from rise alone or the pole
       dropped, and the block run's parameter assembly had no test.
     - serious
     - Tests against hand calculations, and the assembly as a function on synthetic tables.
     - ``tests/test_model.py``, ``tests/test_model_rejection.py`` and ``tests/test_blocks.py``.
   * - G7
     - A tone record that went silent read high, because the gain came from a separate
       alternating record.
     - minor
     - A record whose tone is not within 0.5 dB of its level at the calibrated gain is an error.
     - ``tests/test_model_rejection.py`` (a constant output and a halved output fail).
   * - G8
     - The output was normalised at half the clock, not at the tone, 0.1 dB optimistic at
       101.9 MHz.
     - minor
     - Every record is normalised to its own gain at its carrier.
     - ``tests/test_model_rejection.py`` and ``tests/test_coefficients.py``.
   * - G9
     - The pins bench printed setup and hold one 50 ps step on the wrong side each, a negative
       aperture.
     - minor
     - Hold is the earliest offset that misses and setup the negative of the latest offset that
       is taken, each data direction read on its own.
     - ``tests/test_measure.py`` (a known aperture, both orders, a sweep that does not straddle
       the instant); the din_setup and din_hold rows.
   * - G10
     - The datasheet claimed outputs above 0.96 V and code 31 at 1.62 V unsimulated, while the
       crossed corners read 0.905 V, with the cascode in its linear region, and gave no iref
       compliance or pin wiring.
     - minor
     - The datasheet takes these figures from recorded runs. The cascode leaves saturation at
       code 31 at the hot corners, and the model at ss, 1.62 V, 125 C shows it costs 0.040 dB.
     - ``doc/crossed_corners.md`` (run 4, cascode_cost) and the datasheet.
   * - G11
     - A clean-clone CI run took 2116 s and 202 core-minutes on a shared machine.
     - minor
     - About 200 core-minutes at most, 30 minutes on 8 cores. Not met yet: the whole CI of
       28b6a09 took 2133 s and 239 core-minutes, most of it the model bench's 41 block runs.
     - ``.ci/run``, which prints its wall and CPU time (README, CI time, with the cuts still to
       make).
   * - H1
     - Two paths whose cells hold for a whole 5 ns period, offset by half a period, add a factor (1
       + z^-1) at 400 MS/s, which is zero at 200 MHz, and a 2% duty error of clk moves path B by
       100 ps.
     - serious
     - The plan now meets the two paths at the switch gates, one array switching at 400 MS/s, with
       a centred skew trim (the plan's Two-path mode, reviewed again as K1 to K10).
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - H2
     - Between the first grid's levels the figures fell further, and the mismatch allowance was
       taken at 0.45% while cell_sigma allows 0.8%.
     - serious
     - The grid steps 0.02 and holds 102.0 MHz (432 records). ``doc/coefficients.md`` gives the
       5th percentile of the grid worst at both sigmas.
     - The rejection row on the grid; ``make coefficients``.
   * - H3
     - The charge row as first written failed on a common delay that costs no rejection, and
       the leaf block runs lacked the macro's output wiring.
     - serious
     - One common gain and one delay, fitted on the record, are removed first, and the block
       deck copies the top's output wire loads and array ground and simulates the extracted
       array.
     - The charge_error row; ``tests/test_model.py`` (a known gain, delay and error).
   * - H4
     - The settling budget used two clock-path figures and left out the wiring outside the
       array.
     - minor
     - One figure, 0.4 ns from pin to crossing with 1 ns edges, and 50 fF a side outside the
       array. The extracted array reads 0.412 ns at slow (a departure in the README, J4).
     - settle and settle_slow_clock rows, which print clock_path_ns.
   * - H5
     - Code 31 puts the output pin at 0.895 V at 125 C, not 0.90 V.
     - minor
     - The figures corrected, and the cascode's cost at the lower drain voltage shown (G10).
     - The datasheet and ``doc/crossed_corners.md``.
   * - H6
     - "The heaviest tap left uncrossed" named no tap with set A, whose heaviest taps are 10
       (even, never crossed) and 11.
     - minor
     - The fault uncrosses tap 11, the heaviest odd tap.
     - The planted fault tap11_uncrossed, failing impulse_tt.
   * - J1
     - The model's switching charge was wrong on outn: the preamble's two-period toggle read 0.37,
       1.63 and -0.76 fC on the transistors at tt, slow and fast against 7.05, 8.61 and 5.09 fC in
       the model, and charge_error passed with the charge right, zero or many times too large,
       because a common delay absorbs most of it.
     - serious
     - The block run switches every tap at two falling edges, each followed by a whole period, and
       the switching charge per unit and cell direction is the load charge of that period beyond
       the side's own settled current and the model's own response, shared by even and odd taps
       alike, with the pole fitted after each edge. The model's toggle now reads 0.78 / 0.73 fC at
       tt against 0.48 / 0.37 fC on the transistors (0.35 / 0.45 / 0.28 fC apart at tt / slow /
       fast, CI run of 36cff16).
     - The own row toggle_error (convert.toggle_error_fc, 2 fC, every corner);
       ``tests/test_blocks.py`` (a synthetic transient of known charge on each side and edge,
       swapped sides, a sign, a factor of 2, missing and garbled records); ``doc/notes/model-
       switching-charge-toggle.md``.
   * - J2
     - The model gives every cell one linear conductance, so cascode_cost read about zero whatever
       the cascode does, and the cascode's real effect at ss, 1.62 V, 125 C, code 31, a cell
       current that sags only when most cells sit on one side, was measured by no bench.
     - serious
     - Each side's current against the count of cells on it (0 to 64) on the extracted array at
       that corner and code, and the differential transfer played through all 432 grid records
       against a straight line. The loss reads -0.0002 dB (0.0000 dB at slow and fast), far
       under 0.1 dB, so the cascode stays as it is and the model keeps one conductance a cell.
     - ``cascode_transfer`` in ``benches/crossed`` (``make crossed-corners``), recorded in
       ``doc/crossed_corners.md`` run 5 and the datasheet; ``tests/test_transfer.py``.
   * - J3
     - The ground note said the source contacts belong to the device, but neither the extraction
       nor the model holds them: 17 contacts on a 6 um source are 11 to 18 ohm, 0.4 to 0.7 mV at
       a cell's current.
     - minor
     - The ground command counts the drawn source's licon and mcon cuts and prints their share
       beside the metal network (0.43 mV at 27 C typical, 0.71 mV at high sheet resistance), which
       the bias's unit source copy, drawn with the same cuts at the same current, cancels to
       first order. The 1 mV gate stays on the metal network.
     - ``make layout`` (``crosstap.ground``), ``tests/test_ground.py`` (counts on a drawn cell,
       parallel cuts, kit values); ``doc/notes/unit_array-ground.md``.
   * - J4
     - The clock path read 0.412 ns in the README and 0.406 ns in the clock driver's note, from
       runs that neither named.
     - minor
     - One figure from a named run: 0.412 ns at slow with 1 ns edges, 12 ps over the 0.4 ns budget,
       from settle_slow_clock in the whole CI run of commit 36cff16 (0.406 ns was the array before
       its trunk shields). Settling holds at 2.320 ns. It is read again once the latch row is
       drawn.
     - settle_slow_clock at slow, which prints clock_path_ns.
   * - J5
     - The whole CI took 2548 s and 276 core-minutes on a clean clone (2021 s and 226 in the
       project's own run), and 7844 s on two cores, past CI's limit.
     - serious
     - KLU for the whole-macro transients, noopiter in the dc sweeps, a two-edge block run, the
       trim search in the same ngspice process as its use, a coarser impulse step and a shorter din
       sweep. The whole CI of 36cff16 took 1368 s and 143 core-minutes with every row, corner and
       sample kept: inside 30 minutes and the 160 core-minute ceiling, but not the aim of about 100
       (120 at most). What is left is in the README's CI time section.
     - ``.ci/run``, which prints its wall and CPU time, and ``make cpu-table`` (README, CI time).
   * - K1
     - Each latch was transparent during its own slot, so a stale bit showed for the select-to-
       output delay and the runt took dp and dn through mid-rail together.
     - serious
     - In two-path mode each latch is transparent during the other path's slot and holds while
       selected.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K2
     - An image row at -50 dBc measured the wanted lower sideband, which an ideal DAC gives at
       +0.17 dB.
     - serious
     - The image row is replaced by skew2 and spur2, and the datasheet describes two sidebands.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K3
     - The output pole costs the 200 MHz carrier 0.89 dB at slow, so the mode's rejection at 1 pF
       falls below 38 dB.
     - serious
     - The mode is specified at 0.5 pF a side, and the model bench also prints its figure at 1 pF.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K4
     - A 6-bit binary skew line cannot reach +/-100 ps with 4 ps steps at every corner, and a
       delay-only line adds 100 to 220 ps to slot B.
     - serious
     - 7 bits with unary upper bits and a replica line at its centre code in the falling path, the
       clk duty cycle held to 50 +/- 1% for the mode.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K5
     - A skew code found at 27 C with 100 ps edges does not hold over temperature and slower edges.
     - serious
     - The search runs at each corner's temperature and supply with 200 ps edges, and the drift
       with the 27 C code is printed.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K6
     - The mode adds about 1,000 transistors to every whole-macro run while the CI already spent
       226 to 283 core-minutes.
     - minor
     - The CI comes down first (J5), and the mode's CPU is planned.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K7
     - The mapping fault named no tap, and taps 15 and 1 stay inside the 3% row.
     - minor
     - The fault feeds tap 11 of path A from the wrong stream.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K8
     - The multiplexer adds 60 to 110 ps to the clock path in both modes, and a running path B adds
       power and feedthrough in single-path mode.
     - minor
     - The clock path is budgeted at 0.5 ns with the multiplexer, and path B's clocks stop in
       single-path mode.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K9
     - An asynchronous mode change while clk is high makes a runt select pulse.
     - minor
     - mode is sampled on a falling edge and applied through glitch-free clock gates; the output is
       valid 16 periods after a change.
     - Not built yet: the two-path mode stands in ``signoff/pending`` (two_path_mode).
   * - K10
     - 277 ohm x 1.374 pF x ln 128 is 1.847 ns, so the settling budget is 2.25 ns, not 2.23 ns.
     - minor
     - Corrected in the plan's budgets.
     - The settling row (2.5 ns), which the budget serves; the budget figure itself is in the plan.
