# Tap weights

The weights are set A, 1 2 3 4 4 4 4 4 5 6 7 7 6 4 2 1, the best set of 32 even and 32 odd units
whose largest tap has 8 units or fewer, scored by its worst record over the whole input grid. The
exact search of `make coefficients` finds it (and its time reverse, which scores the same) on the
grid below, and its output is kept in `doc/coefficients_search.txt`.

## Grid and figure

- Modulator: two integrators with unit coefficients in error-feedback form, NTF (1 - z^-1)^2,
  output multiplied by (-1)^n.
- Levels 0.10 to 0.80 of full scale in steps of 0.02, carriers on the odd bins nearest 100.37,
  100.6, 101.0, 101.45, 101.9 and 102.0 MHz, integrators starting at zero and at the state
  seed_two (numpy's default_rng(2) drawn uniform in +/-0.5, (-0.238, -0.202)). That is 432
  records, each 1,024 bits of warm-up and 2^16 bits, tone in sine phase.
- Rejection is the noise from DC to 60 MHz of the ideal 1-bit hold over that of the DAC, with the
  DAC's output normalised to its own gain at the record's carrier, Blackman-Harris windowed. The
  figure of a set is its worst record.
- The three fixed tones (0.25 of full scale at 100.6 MHz, 0.5 at 101.0 MHz, 0.7 at 101.9 MHz, zero
  start) are printed beside the grid as rejection_fixed_db.

The DAC's in-band noise is a quadratic form in its signed taps for every record, and its gain at
the carrier another, so a set is scored from 432 pairs of 16 x 16 forms without filtering the
streams again. The forms agree with direct filtering of a record to 0.01 dB
(`tests/test_coefficients.py`).

## Search

The gain of any set at any carrier is at most the square of its 64 units, so a set that reaches a
bound T on every record has each record's noise below that record's hold noise times 64^2 / T.
Each such record is an ellipsoid in the lattice of weight sets, with the last even and the last odd
tap taking what the others leave of their 32 units. The search (`crosstap/lattice.py`) lists every
lattice point inside the 24 ellipsoids of the records that bind a flat set hardest, one
coordinate at a time as in a sphere decoder, with the taps kept non-negative and under the cap, and
scores every point found on all 432 records. No set outside the list can reach T, so the best set
of the list is the best set, and the bound is lowered in 0.5 dB steps from 46 dB until the list is
not empty. A test compares the search with brute force on a small case (8 taps, 8 units a sign,
8 records): the same best set, and the same list of every set above a bound.

## Results

`make coefficients` on 2026-12-20, ideal DAC, no circuit:

| Set | Weights | Largest tap | Worst of the grid | Worst of the 40 zero-start records at 0.1 steps | Fixed tones | 5th percentile, 0.45% / 0.8% cell sigma |
|---|---|---|---|---|---|---|
| first | 0 0 1 3 5 7 8 8 8 8 7 5 3 1 0 0 | 8 | 37.53 dB (0.66, 102.0 MHz, zero) | 38.54 dB | 39.54 dB | 37.34 / 37.18 dB |
| A, chosen | 1 2 3 4 4 4 4 4 5 6 7 7 6 4 2 1 | 7 | 38.87 dB (0.36, 102.0 MHz, seed_two) | 39.36 dB | 39.58 dB | 38.67 / 38.50 dB |
| B | 1 2 4 7 9 10 9 6 3 1 1 2 3 3 2 1 | 10 | 39.08 dB (0.36, 102.0 MHz, seed_two) | 39.61 dB | 39.81 dB | 38.82 / 38.60 dB |

The percentiles come from 2,000 seeded draws of independent cell errors, each tap the sum of its
cells, worst over the grid. The search ends on A (or its time reverse) with taps of 8 or less
and on B with no limit. The best set on the three fixed tones alone, 1 4 8 12 14 12 8 4 1 with
seven empty taps, reaches 39.91 dB there but only 37.80 dB on the grid. Between grid points the
figure can fall a few hundredths of a dB further, so the datasheet gives the grid with the figure.

## Why set A

- Margin. A leaves 0.87 dB between the ideal grid worst and the 38 dB row, and its 5th percentile
  under the 0.8% cell sigma that the cell_sigma row allows is 38.50 dB, before the output pole,
  skew and edges. B would add 0.21 dB (0.10 dB at the 5th percentile).
- Latch load. Every latch drives as many switch pairs as the heaviest tap, cells and gate pads
  together. A needs 7 pairs a line, one fewer than the first design's 8, so the latch, the clock
  driver and the settling budget stand as they were. B needs 10 pairs a line, 43% more gate charge
  on every latch output. By hand estimate (not simulated), that slows the crossing by about that
  share of the latch's 0.25 ns at slow, about 0.1 ns of the 0.27 ns settling margin (2.23 ns
  against 2.5 ns in the last signed-off run).
- Both sets use all 16 taps, so taps 0, 1, 14 and 15 now carry cells, and the tap_skew row covers
  every tap.

## Normalisation at the carrier

The architecture's table (section Tap weights) scored the sets at the gain of half the clock. At
102.0 MHz the FIR's own gain has fallen, so that figure read high: on our grid it gives 37.65,
39.11 and 39.30 dB for the first set, A and B, against 37.53, 38.87 and 39.08 dB normalised at the
carrier. The fixed tones and the 40 zero-start records reproduce the architecture's figures exactly
when normalised at half the clock (39.64, 39.80 and 39.92 dB; 38.61, 39.41 and 39.76 dB), so the
grid, modulator and window agree with it, and only the normalisation differs. We budget from the
figures normalised at the carrier.

## The stretch row

45 dB is out of reach with 64 units in 16 taps: the best set on the grid reaches 39.08 dB (B).
The search over more units finds the fewest units a sign that reach 45 dB on the grid to be 54
(47.29 dB, 1 3 6 9 11 12 12 12 12 11 9 6 3 1 0 0), while 48 units a sign reach only 44.41 dB and
no count from 33 to 53 reaches 45 dB (`doc/coefficients_search.txt`). The architecture's 48 units
came from scoring at the gain of half the clock. The three recorded attempts on the model are in
`doc/stretch_attempts.txt`.
